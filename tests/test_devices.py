import math

import klayout.db as db
import pytest

from smidgen import layers
from smidgen.devices import Drawing, nfet


def draw(**sizes):
    drawing = Drawing("device")
    nfet(drawing, 0, 0, **sizes)
    return drawing


def gates(drawing):
    poly = drawing.region(layers.POLY)
    diff = drawing.region(layers.DIFF)
    return list((poly & diff).merged().each())


# LIMITS
@pytest.mark.parametrize("sizes, name", [
    (dict(w=0.415, l=0.15), "w"),
    (dict(w=0.42, l=0.145), "l"),
    (dict(w=0.84, l=0.15, fingers=0), "fingers"),
])
def test_below_minimum_names_parameter(sizes, name):
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        draw(**sizes)


@pytest.mark.parametrize("sizes, name", [
    (dict(w="wide", l=0.15), "w"),
    (dict(w=1.0, l=-0.5), "l"),
    (dict(w=math.nan, l=0.15), "w"),
    (dict(w=1.0, l=math.inf), "l"),
    (dict(w=1.0, l=0.15, fingers=1.5), "fingers"),
    (dict(w=1.0, l=0.15, fingers="2"), "fingers"),
])
def test_garbled_parameter_raises(sizes, name):
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        draw(**sizes)


# DRAWN GATES
@pytest.mark.parametrize("w, l, fingers", [(0.42, 0.15, 1), (3.0, 1.25, 1), (4.0, 8.0, 2)])
def test_drawn_gate_matches_request(w, l, fingers):
    found = gates(draw(w=w, l=l, fingers=fingers))
    assert len(found) == fingers
    for gate in found:
        area = gate.bbox()
        assert gate.is_box()
        assert area.height() * 0.001 == pytest.approx(w / fingers, abs=1e-9)
        assert area.width() * 0.001 == pytest.approx(l, abs=1e-9)


def test_dummies_are_shorted_to_their_net():
    drawing = Drawing("device")
    row = nfet(drawing, 0, 0, w=1.0, l=0.5, fingers=2, dummies=True)
    assert len(gates(drawing)) == 4
    assert {terminal.net for terminal in row.terminals} == {"s", "d", "g", "VSS"}

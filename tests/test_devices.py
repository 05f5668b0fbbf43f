import math

import klayout.db as db
import pytest

from smidgen import layers, rules
from smidgen.devices import Drawing, Gate, mos_stack, nfet, nm, pfet, tap_ring, via_stack


def draw(**sizes):
    drawing = Drawing("device")
    nfet(drawing, 0, 0, **sizes)
    return drawing


def gates(drawing):
    poly = drawing.region(layers.POLY)
    diff = drawing.region(layers.DIFF)
    return list((poly & diff).merged().each())


def stack(w, length, cascode_length):
    """A mirror finger and its cascode in series, with a dummy on the left, sizes in um."""
    drawing = Drawing("stack")
    strips = [["VSS", Gate("VSS", nm(length)), "VSS"],
              ["s", Gate("g", nm(length)), None, Gate("c", nm(cascode_length), above=True), "d"]]
    row = mos_stack(drawing, 0, 0, nm(w), strips)
    return drawing, row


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


# GATES IN SERIES
@pytest.mark.parametrize("w, length, cascode_length, name", [
    (0.415, 1.0, 0.5, "w"),
    (1.0, 0.145, 0.5, "l"),
    (1.0, 1.0, 0.145, "l"),
])
def test_stack_below_minimum_names_parameter(w, length, cascode_length, name):
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        stack(w, length, cascode_length)


@pytest.mark.parametrize("w, length, cascode_length", [(0.42, 0.15, 0.5), (2.0, 8.0, 2.0)])
def test_stack_gates_match_request(w, length, cascode_length):
    drawing, _ = stack(w, length, cascode_length)
    found = sorted((gate.bbox() for gate in gates(drawing)), key=lambda area: area.left)
    assert len(found) == 3
    for area, wanted in zip(found, (length, length, cascode_length)):
        assert area.height() * 0.001 == pytest.approx(w, abs=1e-9)
        assert area.width() * 0.001 == pytest.approx(wanted, abs=1e-9)


# A gate shorter than its 0.33 um pad needs the pad's overhang on top of poly.2.
@pytest.mark.parametrize("length, gap", [(8.0, 0.21), (0.15, 0.30)])
def test_stack_inner_node_is_uncontacted_poly_space(length, gap):
    drawing, _ = stack(1.0, length, 0.5)
    mirror, cascode = sorted((gate.bbox() for gate in gates(drawing)), key=lambda area: area.left)[1:]
    inner = db.Region(db.Box(mirror.right, mirror.bottom, cascode.left, mirror.top))
    assert (cascode.left - mirror.right) * 0.001 == pytest.approx(gap, abs=1e-9)
    assert (drawing.region(layers.LICON) & inner).is_empty()


def test_stack_terminals_and_sides():
    drawing, row = stack(1.0, 2.0, 1.0)
    assert sorted(terminal.net for terminal in row.terminals) == ["VSS", "VSS", "c", "d", "g", "s"]
    assert {terminal.box.bottom for terminal in row.terminals} == {row.extent.bottom}
    licons = drawing.region(layers.LICON)
    mirror, cascode = sorted((gate.bbox() for gate in gates(drawing)), key=lambda area: area.left)[1:]
    assert not (licons & db.Region(db.Box(mirror.left, mirror.bottom - 500, mirror.right, mirror.bottom))).is_empty()
    assert not (licons & db.Region(db.Box(cascode.left, cascode.top, cascode.right, cascode.top + 500))).is_empty()


@pytest.mark.parametrize("strips, words", [
    ([["s", Gate("g", 150), "d"], ["s", Gate("h", 150), "d"]], "share one net"),
    ([[None, Gate("g", 150), "d"]], "end in a contacted net"),
    ([["s", "g", "d"]], "must run net, Gate"),
    ([["VSS", Gate("VSS", 150), "VSS"]], "not a dummy"),
])
def test_stack_garbled_strips_raise(strips, words):
    with pytest.raises(ValueError, match=words):
        mos_stack(Drawing("stack"), 0, 0, 420, strips)


# P DEVICES
def p_row(**sizes):
    drawing = Drawing("device")
    row = pfet(drawing, 0, 0, **sizes)
    return drawing, row


@pytest.mark.parametrize("sizes", [
    dict(w=2.0, l=0.5, fingers=2, dummies=True),
    dict(w=0.42, l=0.15),
    dict(w=3.0, l=0.15, fingers=3, dummies=True),
])
def test_pfet_well_is_one_shape_over_every_diffusion(sizes):
    drawing, row = p_row(**sizes)
    wells = list(drawing.region(layers.NWELL).merged().each())
    assert len(wells) == 1
    margin = nm(rules.PDIFF_NWELL_ENCLOSURE)
    for diffusion in drawing.region(layers.DIFF).merged().each():
        assert (db.Region(diffusion.bbox().enlarged(margin, margin)) - db.Region(wells[0])).is_empty()
    assert wells[0].bbox().inside(row.extent)


@pytest.mark.parametrize("sizes", [dict(w=2.0, l=0.5, fingers=2, dummies=True), dict(w=0.42, l=0.15)])
def test_pfet_gate_contacts_clear_p_diffusion(sizes):
    drawing, _ = p_row(**sizes)
    diffusion = drawing.region(layers.DIFF)
    poly_contacts = drawing.region(layers.LICON) & drawing.region(layers.POLY)
    assert not poly_contacts.is_empty()
    too_close = poly_contacts.separation_check(diffusion, nm(rules.POLY_LICON_PDIFF_SPACE))
    assert too_close.is_empty()


def test_pfet_shares_well_with_its_tap_ring():
    drawing, row = p_row(w=2.0, l=0.5, fingers=2, dummies=True)
    ring = tap_ring(drawing, row.extent.enlarged(800, 800), "VDD", "n")
    wells = list(drawing.region(layers.NWELL).merged().each())
    assert len(wells) == 1
    margin = nm(rules.NWELL_NTAP_ENCLOSURE)
    assert (drawing.region(layers.TAP).sized(margin) - db.Region(wells[0])).is_empty()
    assert ring.extent == wells[0].bbox()


# VIA STACKS
METALS = [("li", None), ("met1", rules.M1_AREA), ("met2", rules.M2_AREA), ("met3", rules.M3_AREA)]


@pytest.mark.parametrize("bottom, top", [("li", "met1"), ("li", "met2"), ("li", "met3"), ("met1", "met3")])
def test_via_stack_pads_meet_minimum_area(bottom, top):
    drawing = Drawing("stack")
    via_stack(drawing, 0, 0, bottom, top)
    names = [name for name, _ in METALS]
    for name, area in METALS[max(1, names.index(bottom)):names.index(top) + 1]:
        pads = list(drawing.region(layers.METALS[name]).merged().each())
        assert len(pads) == 1
        assert pads[0].area() * 1e-6 >= area

import math
import re

import pytest

from smidgen.mirror import mirror_schematic
from smidgen.mirror_sizes import MirrorSizes
from smidgen.schematic import NFET, mos, to_spice


def devices(text):
    """Instance name, nets, model, w and l of every device line of a netlist."""
    found = {}
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        sizes = dict(re.findall(r"(\w+)='?([^'\s]+)'?", line))
        found[fields[0]] = (fields[1:5], fields[5], float(sizes["w"]), float(sizes["l"]))
    return found


def test_sizes_reach_spice_as_bare_micrometres():
    text = to_spice(mirror_schematic(MirrorSizes()))
    assert "4u" not in text and "8u" not in text
    nets, model, w, l = devices(text)["xma0"]
    assert model == "sky130_fd_pr__nfet_01v8"
    assert (w, l) == (6.0, 8.0)
    assert nets == ["da0", "G", "VSN", "VSS"]


def test_subcircuit_ports_in_order():
    text = re.sub(r"\n\+", " ", to_spice(mirror_schematic(MirrorSizes())))
    header = next(line for line in text.splitlines() if line.upper().startswith(".SUBCKT"))
    assert header.split()[1:] == ["shifted_mirror", "VDD", "VSS", "VSN", "iin", "iout", "ibias", "vcas"]


def test_follower_body_on_its_source():
    nets, _, _, _ = devices(to_spice(mirror_schematic(MirrorSizes())))["xmf"]
    assert nets == ["VDD", "iin", "G", "G"]


def test_ratio_repeats_instances_without_multiplier():
    text = to_spice(mirror_schematic(MirrorSizes(ratio=3)))
    found = devices(text)
    assert sorted(name for name in found if name.startswith("xmb")) == [f"xmb{index}" for index in range(6)]
    assert " m=" not in text and "mult" not in text


def test_each_stack_has_its_own_inner_node():
    found = devices(to_spice(mirror_schematic(MirrorSizes(fingers=4))))
    for index in range(4):
        assert found[f"xma{index}"][0][0] == found[f"xmca{index}"][0][2] == f"da{index}"
        assert found[f"xmb{index}"][0][0] == found[f"xmcb{index}"][0][2] == f"db{index}"
        assert found[f"xmca{index}"][0][0] == "iin" and found[f"xmcb{index}"][0][0] == "iout"


@pytest.mark.parametrize("value", [0, -1.0, math.nan, math.inf, "4", None])
def test_garbled_size_raises_naming_parameter(value):
    with pytest.raises(ValueError, match=r"^w "):
        mos(NFET, value, 8.0)
    with pytest.raises(ValueError, match=r"^l "):
        mos(NFET, 4.0, value)


@pytest.mark.parametrize("ratio", [0, 1.5, "2"])
def test_garbled_ratio_raises(ratio):
    with pytest.raises(ValueError, match="ratio"):
        mirror_schematic(MirrorSizes(ratio=ratio))


def test_unknown_polarity_raises():
    with pytest.raises(ValueError, match="polarity"):
        mirror_schematic(MirrorSizes(polarity="x"))

from dataclasses import replace

import klayout.db as db
import pytest

from smidgen import layers, rules
from smidgen.devices import nm
from smidgen.mirror import mirror_schematic, shifted_mirror_p
from smidgen.mirror_layout import draw_shifted_mirror
from smidgen.mirror_sizes import P_SIZES
from smidgen.schematic import to_spice
from layout_labels import port_labels
from test_mirror_cell import drawn_gates, schematic_gates
from test_schematic import devices

SMALL = replace(P_SIZES, w=3.0, l=6.0, cascode_w=3.0, cascode_l=1.5, mirror_device="pfet_01v8", follower_w=1.5,
                follower_l=0.8, follower_fingers=2, follower_device="pfet_01v8", tail_w=0.84, tail_l=3.0, bias_w=0.6, bias_l=5.0)
LARGE = replace(P_SIZES, w=5.0, l=9.0, fingers=4, cascode_w=5.0, cascode_l=2.5, follower_w=25.0, follower_l=1.2,
                follower_fingers=5, tail_w=1.2, tail_l=4.5, bias_w=0.7, bias_l=7.0)


def region(layout, layer):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))


# SIZES
@pytest.mark.parametrize("sizes", [SMALL, LARGE], ids=["small", "large"])
def test_netlist_sizes_equal_drawn_sizes(sizes):
    assert drawn_gates(draw_shifted_mirror(sizes)) == schematic_gates(sizes)


def test_two_sizes_differ():
    assert schematic_gates(SMALL) != schematic_gates(LARGE)


@pytest.mark.parametrize("sizes", [SMALL, P_SIZES], ids=["plain", "low_vt"])
def test_low_vt_implant_covers_exactly_the_low_vt_gates(sizes):
    layout = draw_shifted_mirror(sizes)
    gates = region(layout, layers.POLY) & region(layout, layers.DIFF)
    drawn = sum(gate.bbox().height() for gate in (gates & region(layout, layers.LVTN)).each_merged()) * layout.dbu
    netlisted = sum(w for _, model, w, _ in devices(to_spice(mirror_schematic(sizes))).values() if model.endswith("_lvt"))
    if sizes.mirror_device.endswith("_lvt"):
        netlisted += 2 * sizes.w / sizes.fingers  # dummies at the ends of the stacked row
    assert round(drawn, 3) == round(netlisted, 3)


@pytest.mark.parametrize("name, value", [
    ("w", 0.83),            # two fingers of 0.415 um, under 0.42 um each
    ("l", 0.345),           # pfet_01v8_lvt
    ("cascode_l", 0.345),
    ("bias_l", 0.345),
    ("follower_l", 0.345),
    ("follower_w", 0.415),
    ("tail_w", 0.415),
    ("tail_l", 0.145),      # pfet_01v8
])
def test_below_minimum_names_parameter(name, value):
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        draw_shifted_mirror(replace(P_SIZES, **{name: value}))


def test_plain_mirror_takes_the_shorter_minimum():
    draw_shifted_mirror(replace(P_SIZES, mirror_device="pfet_01v8", cascode_l=0.345))
    with pytest.raises(ValueError, match=r"^cascode_l\b"):
        draw_shifted_mirror(replace(P_SIZES, mirror_device="pfet_01v8", cascode_l=0.145))


@pytest.mark.parametrize("name, value", [("w", "4"), ("l", None), ("ratio", 1.5), ("fingers", 3), ("cascode_w", 3.0),
                                         ("mirror_device", "nfet_01v8"), ("mirror_device", "nokit_pfet"),
                                         ("follower_device", "nfet_01v8_lvt"), ("polarity", "q")])
def test_garbled_parameter_raises(name, value):
    with pytest.raises(ValueError, match=name):
        draw_shifted_mirror(replace(P_SIZES, **{name: value}))


@pytest.mark.parametrize("name, value", [("mirror_device", "nfet_01v8"), ("follower_device", "nokit_pfet"),
                                         ("ratio", 0), ("polarity", None)])
def test_garbled_schematic_parameter_raises(name, value):
    with pytest.raises(ValueError, match=name):
        mirror_schematic(replace(P_SIZES, **{name: value}))


# SCHEMATIC
def test_devices_and_nets():
    found = devices(to_spice(mirror_schematic(P_SIZES)))
    assert found["xma0"] == (["da0", "G", "VSP", "VDD"], "sky130_fd_pr__pfet_01v8_lvt", 2.0, 8.0)
    assert found["xmcb1"] == (["iout", "vcas", "db1", "VDD"], "sky130_fd_pr__pfet_01v8_lvt", 2.0, 2.0)
    assert found["xmt0"] == (["G", "ibias", "VDD", "VDD"], "sky130_fd_pr__pfet_01v8", 1.0, 4.0)
    assert found["xmr"][0] == ["vcas", "vcas", "VSP", "VDD"]


def test_follower_body_on_its_source():
    nets, model, _, _ = devices(to_spice(mirror_schematic(P_SIZES)))["xmf"]
    assert nets == ["VSS", "iin", "G", "G"]
    assert model == "sky130_fd_pr__pfet_01v8_lvt"


def test_no_multiplier_in_netlist():
    text = to_spice(mirror_schematic(replace(P_SIZES, ratio=3)))
    assert sorted(name for name in devices(text) if name.startswith("xmb")) == [f"xmb{index}" for index in range(6)]
    assert " m=" not in text and "mult" not in text


# LAYOUT
@pytest.fixture(scope="module")
def cell():
    return shifted_mirror_p()


def test_ports_labelled_in_top_cell(cell):
    top = cell.layout.top_cell()
    labels = port_labels(cell.layout)
    assert labels == {"VDD", "VSS", "VSP", "iin", "iout", "ibias", "vcas"}
    assert cell.name == "shifted_mirror_p" and top.name == "shifted_mirror_p"
    assert cell.picoampere_nets == ["iin", "G", "da0", "da1", "db0", "db1", "iout"]


def test_follower_well_is_its_own(cell):
    layout = cell.layout
    wells = list(region(layout, layers.NWELL).merged().each())
    assert len(wells) == 2
    follower, body = sorted(wells, key=lambda well: well.area())
    taps = region(layout, layers.TAP) & db.Region(follower)
    assert taps.count() == 1, "the follower's well holds one n-tap, on G"
    assert db.Region(follower).separation_check(db.Region(body), nm(rules.NWELL_SPACE)).is_empty()

    # every p diffusion sits in one of the two wells with its enclosure
    diffusions = region(layout, layers.DIFF)
    margin = nm(rules.PDIFF_NWELL_ENCLOSURE)
    assert (diffusions.sized(margin) - region(layout, layers.NWELL)).is_empty()
    assert (diffusions & db.Region(follower)).count() == 1


def test_substrate_ring_is_closed_around_the_body_ring(cell):
    layout = cell.layout
    rings = [polygon for polygon in region(layout, layers.TAP).merged().each() if polygon.holes() == 1]
    assert len(rings) == 2
    outer, inner = sorted(rings, key=lambda ring: ring.bbox().area(), reverse=True)
    assert inner.bbox().inside(outer.bbox())
    psdm, nsdm = region(layout, layers.PSDM), region(layout, layers.NSDM)
    assert (db.Region(outer) - psdm).is_empty() and (db.Region(inner) - nsdm).is_empty()
    assert (db.Region(outer) & region(layout, layers.NWELL)).is_empty()


def test_every_p_diffusion_reaches_an_n_tap_contact(cell):
    layout = cell.layout
    ntap_contacts = region(layout, layers.LICON) & region(layout, layers.TAP) & region(layout, layers.NSDM)
    centres = [contact.bbox().center() for contact in ntap_contacts.each()]
    reach = nm(rules.NTAP_REACH)
    for diffusion in region(layout, layers.DIFF).merged().each():
        box = diffusion.bbox()
        for corner in (box.p1, box.p2, db.Point(box.left, box.top), db.Point(box.right, box.bottom)):
            assert min(corner.distance(centre) for centre in centres) < reach, f"diffusion at {box} is far from an n-tap"

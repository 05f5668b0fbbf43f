import re
from collections import defaultdict

import klayout.db as db
import pytest

from smidgen import layers
from smidgen.mirror import mirror_schematic, shifted_mirror
from smidgen.mirror_layout import draw_shifted_mirror
from smidgen.mirror_sizes import MirrorSizes
from smidgen.schematic import to_spice
from layout_labels import port_labels
from test_schematic import devices

SMALL = MirrorSizes(w=3.0, l=6.0, fingers=2, cascode_w=3.0, cascode_l=1.5, follower_w=1.5,
                    follower_l=0.8, follower_fingers=2, follower_device="nfet_01v8", tail_w=0.84, tail_l=3.0, bias_w=0.6, bias_l=5.0)
LARGE = MirrorSizes(w=5.0, l=9.0, fingers=4, cascode_w=5.0, cascode_l=2.5, follower_w=25.0,
                    follower_l=1.2, follower_fingers=5, tail_w=1.2, tail_l=4.5, bias_w=0.7, bias_l=7.0)


def drawn_gates(layout):
    """Total drawn gate width for each gate length, in um, from poly over diffusion."""
    top = layout.top_cell()
    region = lambda pair: db.Region(top.begin_shapes_rec(layout.layer(*pair)))
    poly = region(layers.POLY)
    totals = defaultdict(float)
    for gate in (poly & region(layers.DIFF)).each_merged():
        box = gate.bbox()
        assert gate.is_box(), f"gate at {box} is not a rectangle"
        strip = poly.interacting(db.Region(box)).bbox()
        assert strip.height() > box.height(), f"gate at {box} is not on a vertical poly finger"
        totals[round(box.width() * layout.dbu, 3)] += box.height() * layout.dbu
    return {length: round(width, 3) for length, width in totals.items()}


def schematic_gates(sizes):
    totals = defaultdict(float)
    for _, model, w, l in devices(to_spice(mirror_schematic(sizes))).values():
        if "fet" in model:
            totals[l] += w
    # one dummy finger of the mirror's length at each end of the stacked row
    totals[sizes.l] += 2 * sizes.w / sizes.fingers
    return {length: round(width, 3) for length, width in totals.items()}


@pytest.mark.parametrize("sizes", [SMALL, LARGE], ids=["small", "large"])
def test_netlist_sizes_equal_drawn_sizes(sizes):
    assert drawn_gates(draw_shifted_mirror(sizes)) == schematic_gates(sizes)


def drawn_plates(layout):
    top = layout.top_cell()
    capm = db.Region(top.begin_shapes_rec(layout.layer(*layers.CAPM))).merged()
    return sorted((round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3)) for box in (p.bbox() for p in capm.each()))


def mim_lines(sizes):
    joined = re.sub(r"\n\+", " ", to_spice(mirror_schematic(sizes)))
    return [line.split() for line in joined.splitlines() if "sky130_fd_pr__cap_mim_m3_1" in line.split()[3:4]]


def schematic_plates(sizes):
    return sorted(tuple(float(re.search(rf"\b{key}='?([\d.]+)", " ".join(fields)).group(1)) for key in ("w", "l"))
                  for fields in mim_lines(sizes))


@pytest.mark.parametrize("sizes", [SMALL, LARGE, MirrorSizes(compensation_w=9.0, compensation_l=21.0)],
                         ids=["small", "large", "tall"])
def test_compensation_plate_equals_schematic(sizes):
    assert drawn_plates(draw_shifted_mirror(sizes)) == schematic_plates(sizes) == [(sizes.compensation_w, sizes.compensation_l)]


def test_compensation_from_iin_to_the_body_rail():
    assert [fields[:3] for fields in mim_lines(MirrorSizes())] == [["xcc", "iin", "VSS"]]


def test_no_compensation_draws_no_plate():
    sizes = MirrorSizes(compensation_w=0.0, compensation_l=0.0)
    assert drawn_plates(draw_shifted_mirror(sizes)) == schematic_plates(sizes) == []


def test_tail_copies_repeat_the_instance():
    found = devices(to_spice(mirror_schematic(MirrorSizes(tail_copies=2))))
    assert sorted(name for name in found if name.startswith("xmt")) == ["xmt0", "xmt1"]
    assert all(found[name][0] == ["G", "ibias", "VSS", "VSS"] for name in ("xmt0", "xmt1"))


def test_two_sizes_differ():
    assert schematic_gates(SMALL) != schematic_gates(LARGE)


@pytest.mark.parametrize("name, value", [
    ("w", 0.83),            # two fingers of 0.415 um, under 0.42 um each
    ("l", 0.145),
    ("fingers", 0),
    ("cascode_l", 0.145),
    ("follower_w", 0.415),
    ("tail_w", 0.415),
    ("bias_l", 0.145),
    ("compensation_w", 0.995),
    ("compensation_l", 0.5),
    ("tail_copies", 0),
])
def test_layout_below_minimum_names_parameter(name, value):
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        draw_shifted_mirror(MirrorSizes(**{name: value}))


@pytest.mark.parametrize("name, value", [("w", "4"), ("l", None), ("ratio", 1.5), ("fingers", "2"), ("fingers", 3), ("cascode_w", 3.0),
                                         ("follower_device", "nokit_nfet"), ("polarity", "q"),
                                         ("compensation_w", "15"), ("compensation_l", -1.0), ("compensation_w", float("nan")),
                                         ("tail_copies", 1.5)])
def test_layout_garbled_parameter_raises(name, value):
    with pytest.raises(ValueError, match=name):
        draw_shifted_mirror(MirrorSizes(**{name: value}))


def test_ports_labelled_in_top_cell():
    cell = shifted_mirror()
    labels = port_labels(cell.layout)
    assert {"VDD", "VSS", "VSN", "iin", "iout", "ibias", "vcas"} <= labels
    assert cell.picoampere_nets == ["iin", "G", "da0", "da1", "db0", "db1", "iout"]

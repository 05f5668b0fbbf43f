import klayout.db as db
import pytest

from smidgen import layers, rules
from smidgen.build import build
from smidgen.devices import Drawing, box, nm
from smidgen.dnw_ring import draw_dnw_guard_ring
from smidgen.island import dnw_guard_ring, mirror_island
from smidgen.mirror import picoampere_nets, shifted_mirror
from smidgen.mirror_sizes import P_SIZES, MirrorSizes
from test_mirror_cell import LARGE, SMALL


def region(layout, layer):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


def texts(layout, layer):
    top = layout.top_cell()
    return {shape.text.string: shape.text.trans.disp for shape in top.shapes(layout.layer(*layer)).each() if shape.is_text()}


def rings(layout):
    """The p-tap and the n-tap of the top cell, each merged."""
    tap, well = region(layout, layers.TAP), region(layout, layers.NWELL)
    return (tap & region(layout, layers.PSDM)) - well, tap & region(layout, layers.NSDM) & well


def inside(layout, outer, inner_region):
    return (inner_region - outer).is_empty()


# RING ALONE
@pytest.fixture(scope="module")
def ring_cell():
    return dnw_guard_ring()


def test_both_rings_closed_and_apart(ring_cell):
    layout = ring_cell.layout
    ptap, ntap = rings(layout)
    for ring in (ptap, ntap):
        polygons = list(ring.each())
        assert len(polygons) == 1 and polygons[0].holes() == 1
    assert inside(layout, ntap.holes(), ptap)
    assert ptap.separation_check(ntap, nm(rules.DIFF_SPACE)).is_empty()


def test_ring_spacings_from_rules(ring_cell):
    layout = ring_cell.layout
    ptap, ntap = rings(layout)
    deep, well = region(layout, layers.DNWELL), region(layout, layers.NWELL)
    hole = well.holes()
    assert deep.enclosing_check(hole, nm(rules.NWELL_HOLE_ENCLOSURE)).is_empty()
    assert inside(layout, deep, hole.sized(nm(rules.NWELL_HOLE_ENCLOSURE)))
    assert inside(layout, well.hulls(), deep.sized(nm(rules.NWELL_DNWELL_OVERLAP)))
    assert inside(layout, hole, ptap.sized(nm(rules.PTAP_NWELL_SPACE)))
    assert inside(layout, well, ntap.sized(nm(rules.NWELL_NTAP_ENCLOSURE)))


# Stand-in for LVS, which the sign-off refuses on a cell with no device
def test_ring_ports_on_two_separate_met1_rings(ring_cell):
    layout = ring_cell.layout
    met1 = list(region(layout, layers.MET1).each())
    assert len(met1) == 2 and all(polygon.holes() == 1 for polygon in met1)
    found = texts(layout, layers.label_layer("met1"))
    assert set(found) == {"VDD", "VSS"}
    owner = {name: [index for index, polygon in enumerate(met1) if polygon.inside(point)] for name, point in found.items()}
    assert len(owner["VDD"]) == len(owner["VSS"]) == 1 and owner["VDD"] != owner["VSS"]
    ptap, ntap = rings(layout)
    assert ntap.interacting(db.Region(met1[owner["VDD"][0]])).count() == 1
    assert ptap.interacting(db.Region(met1[owner["VSS"][0]])).count() == 1
    assert "VDD VSS" in ring_cell.netlist and not ring_cell.picoampere_nets and not ring_cell.island


@pytest.mark.parametrize("inner", [box(0, 0, 0, 5000), box(0, 0, 5000, 0), db.Box()])
def test_empty_inner_box_raises(inner):
    with pytest.raises(ValueError, match="^inner must be a box of positive size"):
        draw_dnw_guard_ring(Drawing("ring"), inner)


def test_smallest_inner_box_draws():
    guard = draw_dnw_guard_ring(Drawing("ring"), box(0, 0, 5, 5))
    assert guard.deep.width() >= nm(rules.DNWELL_WIDTH)


def test_same_well_and_substrate_net_raises():
    with pytest.raises(ValueError, match="^well_net and substrate_net must differ"):
        draw_dnw_guard_ring(Drawing("ring"), box(0, 0, 10000, 10000), "VSS", "VSS")


# MIRROR IN ITS ISLAND
@pytest.mark.parametrize("sizes", [MirrorSizes(), SMALL, LARGE])
def test_island_holds_the_mirror_inside_its_rings(sizes):
    cell = mirror_island(sizes)
    layout = cell.layout
    ptap, ntap = rings(layout)
    deep = region(layout, layers.DNWELL)
    outer_ring = [polygon for polygon in ptap.each() if polygon.holes() == 1]
    assert len(outer_ring) == 1
    hole = db.Region(outer_ring[0]).holes()
    for layer in (layers.DIFF, layers.POLY):
        assert inside(layout, hole, region(layout, layer))
    assert inside(layout, deep, ptap)
    # the follower's own n-tap ring lies inside the island's
    island_ring = max(ntap.each(), key=lambda polygon: polygon.bbox().area())
    assert island_ring.holes() == 1 and inside(layout, db.Region(island_ring).holes(), ptap)


@pytest.mark.parametrize("sizes", [MirrorSizes(), SMALL, LARGE])
def test_island_names_every_picoampere_net(sizes):
    cell = mirror_island(sizes)
    assert cell.island and cell.picoampere_nets == picoampere_nets(sizes)
    named = set(texts(cell.layout, layers.label_layer("met2"))) | set(texts(cell.layout, layers.DIFF_LABEL))
    assert set(cell.picoampere_nets) <= named


def test_internal_names_carry_no_pin():
    layout = mirror_island().layout
    pins = region(layout, layers.pin_layer("met2"))
    for name, point in {**texts(layout, layers.label_layer("met2")), **texts(layout, layers.DIFF_LABEL)}.items():
        assert pins.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty() == (name in {"G", "da0", "da1", "db0", "db1"})


def test_open_nodes_lie_on_diffusion_between_gates():
    layout = mirror_island().layout
    diff, poly = region(layout, layers.DIFF), region(layout, layers.POLY)
    for name, point in texts(layout, layers.DIFF_LABEL).items():
        spot = db.Region(db.Box(point, point).enlarged(1, 1))
        assert not diff.interacting(spot).is_empty() and poly.interacting(spot).is_empty(), name


def test_island_schematic_is_the_mirror_renamed():
    bare = shifted_mirror().netlist
    assert mirror_island().netlist == bare.replace("shifted_mirror", "mirror_island")


def test_pmos_island_raises():
    with pytest.raises(ValueError, match="^polarity must be 'n'"):
        mirror_island(P_SIZES)


def test_build_lists_nets_of_islands_only(tmp_path):
    build(tmp_path, ["shifted_mirror", "mirror_island"])
    listed = sorted(path.name for path in (tmp_path / "netlist").glob("*.picoampere"))
    assert listed == ["mirror_island.picoampere"]
    assert (tmp_path / "netlist" / "mirror_island.picoampere").read_text().split() == picoampere_nets(MirrorSizes())

import math
import re
from dataclasses import fields, replace
from functools import cache

import pytest

from smidgen.bias import bias, bias_schematic
from smidgen.bias_sizes import BiasSizes, segments
from smidgen.build import build
from smidgen.schematic import to_spice

KIT = "sky130_fd_pr__"
PORTS = ["VDD", "VSS", "VSN", "V_lo", "V_hi", "ibias", "icas", "icomp", "idelay", "ibuf"]

# Every width and length differs from the default and from every other one, so a size that
# reaches the wrong device fails.
DEFAULT = BiasSizes()
OTHER = BiasSizes(
    unit_w=3.0, unit_l=12.0, pair_w=5.0, pair_l=6.0, pair_ratio=5, cascode_n_w=3.5, cascode_n_l=1.5,
    triode_w=0.6, triode_l=25.0, triode_stack=2, diode_w=0.7, diode_l=18.0, diode_stack=3,
    start_cap_w=9.0, start_cap_l=14.0, injector_w=0.45, injector_l=1.2, sense_w=1.1, sense_l=0.8,
    kick_w=0.55, kick_l=1.3, start_copy_w=0.65,
    branch_w=15.5, branch_l=15.0, input_w=17.0, input_a_w=21.0, input_l=2.5, tail_copies=2, load_w=4.5, load_l=13.0,
    pnp_ratio=4, resistor_w=0.69, segment_l=50.0, r1_l=400.0, r2_l=75.0, high_l=150.0, low_l=210.0,
    filter_l=45.0, filter_cap_w=40.0, filter_cap_l=30.0,
    shift_copy_w=7.0, shift_r_l=180.0, follower_w=8.5, follower_l=3.8, shunt_w=1.4, shunt_l=4.2,
    shift_cap_w=24.0, shift_cap_l=36.0,
    output_w=2.0, cascode_w=1.25)
SIZES = pytest.mark.parametrize("sizes", [DEFAULT, OTHER], ids=["default", "other"])

FETS = {                        # instance: model, width field, length field
    "mpa": ("pfet_01v8_lvt", "unit_w", "unit_l"),
    "mpb": ("pfet_01v8_lvt", "unit_w", "unit_l"),
    "mpc": ("pfet_01v8_lvt", "unit_w", "unit_l"),
    "m2": ("nfet_01v8", "pair_w", "pair_l"),
    "mc": ("nfet_01v8", "cascode_n_w", "cascode_n_l"),
    "ms": ("pfet_01v8_lvt", "unit_w", "unit_l"),
    "mcs": ("nfet_01v8", "start_cap_w", "start_cap_l"),
    "mi": ("pfet_01v8", "injector_w", "injector_l"),
    "mj": ("pfet_01v8", "injector_w", "injector_l"),
    "mrs": ("pfet_01v8_lvt", "start_copy_w", "unit_l"),
    "mrn": ("nfet_01v8", "sense_w", "sense_l"),
    "mk": ("nfet_01v8", "kick_w", "kick_l"),
    "mpra": ("pfet_01v8_lvt", "branch_w", "branch_l"),
    "mprb": ("pfet_01v8_lvt", "branch_w", "branch_l"),
    "mpro": ("pfet_01v8_lvt", "branch_w", "branch_l"),
    "mia": ("nfet_01v8_lvt", "input_w", "input_l"),
    "mib": ("nfet_01v8_lvt", "input_a_w", "input_l"),
    "mla": ("pfet_01v8_lvt", "load_w", "load_l"),
    "mlb": ("pfet_01v8_lvt", "load_w", "load_l"),
    "mpsr": ("pfet_01v8_lvt", "shift_copy_w", "branch_l"),
    "mpsf": ("pfet_01v8_lvt", "shift_copy_w", "branch_l"),
    "msd": ("nfet_01v8", "follower_w", "follower_l"),
    "msf": ("nfet_01v8", "follower_w", "follower_l"),
    "msh": ("nfet_01v8", "shunt_w", "shunt_l"),
    "mp_ibias": ("pfet_01v8_lvt", "output_w", "unit_l"),
    "mp_icomp": ("pfet_01v8_lvt", "output_w", "unit_l"),
    "mp_idelay": ("pfet_01v8_lvt", "output_w", "unit_l"),
    "mp_ibuf": ("pfet_01v8_lvt", "output_w", "unit_l"),
    "mp_icas": ("pfet_01v8_lvt", "cascode_w", "unit_l"),
}
REPEATED = {                    # instance prefix: model, width, length and count fields
    "m1_": ("nfet_01v8", "pair_w", "pair_l", "pair_ratio"),
    "mr": ("nfet_01v8", "triode_w", "triode_l", "triode_stack"),
    "md": ("nfet_01v8", "diode_w", "diode_l", "diode_stack"),
    "mt": ("nfet_01v8", "pair_w", "pair_l", "tail_copies"),
}
RESISTORS = {                   # instance prefix: length field, top node, bottom node
    "r1a": ("r1_l", "a", "VSS"),
    "r1b": ("r1_l", "b", "VSS"),
    "r2": ("r2_l", "b", "e2"),
    "rhi": ("high_l", "V_hi", "tap"),
    "rlo": ("low_l", "tap", "VSS"),
    "rf": ("filter_l", "tap", "V_lo"),
    "r0": ("shift_r_l", "shift_r", "VSS"),
}
OUTPUTS = {"ibias": "output_w", "icomp": "output_w", "idelay": "output_w", "ibuf": "output_w", "icas": "cascode_w"}

COUNTS = ("pair_ratio", "triode_stack", "diode_stack", "pnp_ratio", "tail_copies")
LVT_PFET_LENGTHS = ("unit_l", "branch_l", "load_l")
RESISTOR_LENGTHS = ("segment_l", *(length for length, _, _ in RESISTORS.values()))


# HELPERS
def instances(text):
    """Nets, model without the kit prefix, and parameters of every instance, by instance name."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next(index for index, word in enumerate(words) if word.startswith(KIT))
        parameters = {key: float(value) for key, value in re.findall(r"(\w+)='?([^'\s]+)'?", line)}
        found[words[0][1:]] = (words[1:model], words[model].removeprefix(KIT), parameters)
    return found


@cache
def spice(sizes):
    return to_spice(bias_schematic(sizes))


@cache
def netlist(sizes):
    return instances(spice(sizes))


def series(found, prefix):
    """Instances named by the prefix and an index, in index order."""
    numbered = {int(name[len(prefix):]): found[name] for name in found if re.fullmatch(rf"{prefix}\d+", name)}
    return [numbered[index] for index in sorted(numbered)]


def assert_series(ends, top, bottom):
    assert ends[0][0] == top and ends[-1][1] == bottom
    for upper, lower in zip(ends, ends[1:]):
        assert upper[1] == lower[0]


def expected_fets(sizes):
    size = lambda name: getattr(sizes, name)
    expected = {name: (model, size(w), size(l)) for name, (model, w, l) in FETS.items()}
    for prefix, (model, w, l, count) in REPEATED.items():
        expected.update({f"{prefix}{index}": (model, size(w), size(l)) for index in range(size(count))})
    return expected


def too_small(name):
    """A value of the named size that the kit or the block refuses."""
    if name in COUNTS:
        return 0
    if name == "resistor_w":
        return 1.0              # between the kit's 0.69 and 1.41 um widths
    if name.startswith(("filter_cap", "shift_cap")):
        return 0.99
    if name in RESISTOR_LENGTHS:
        return 0.3              # shorter than the default 0.35 um width
    if name.endswith("_w"):
        return 0.41
    if name in LVT_PFET_LENGTHS:
        return 0.3
    return 0.45                 # above the kit's 0.15 um, below the block's 0.5 um floor


# REFUSED SIZES
BELOW_MINIMUM = [(field.name, too_small(field.name)) for field in fields(BiasSizes)] + [
    ("unit_l", 0.45),
    ("input_a_w", 0.0),
    ("r2_l", -62.0),
    ("resistor_w", 0.36),
]


@pytest.mark.parametrize("name, value", BELOW_MINIMUM, ids=[f"{name}={value}" for name, value in BELOW_MINIMUM])
def test_below_minimum_names_parameter(name, value):
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        bias_schematic(BiasSizes(**{name: value}))


@pytest.mark.parametrize("name, value", [
    ("pair_w", "4"),
    ("unit_l", None),
    ("r1_l", math.nan),
    ("filter_cap_w", math.inf),
    ("branch_w", True),
    ("resistor_w", "0.35"),
    ("pair_ratio", 8.0),
    ("pnp_ratio", "8"),
    ("triode_stack", True),
    ("diode_stack", None),
    ("tail_copies", 3.0),
])
def test_garbled_size_names_parameter(name, value):
    with pytest.raises(ValueError, match=rf"^{name}\b"):
        bias_schematic(BiasSizes(**{name: value}))


# NETLISTED SIZES
def test_other_sizes_change_every_field():
    assert all(getattr(OTHER, field.name) != getattr(DEFAULT, field.name) for field in fields(BiasSizes))
    sizes = [getattr(OTHER, field.name) for field in fields(BiasSizes) if field.name not in COUNTS]
    assert len(set(sizes)) == len(sizes)


@SIZES
def test_fet_sizes_as_asked(sizes):
    found = {name: (model, parameters["w"], parameters["l"])
             for name, (_, model, parameters) in netlist(sizes).items() if "fet" in model}
    assert found == expected_fets(sizes)


@SIZES
@pytest.mark.parametrize("resistor", RESISTORS)
def test_resistor_sizes_as_asked(sizes, resistor):
    length = getattr(sizes, RESISTORS[resistor][0])
    pieces = series(netlist(sizes), resistor)
    lengths = [parameters["l"] for _, _, parameters in pieces]
    assert {model for _, model, _ in pieces} == {"res_xhigh_po"}
    assert {parameters["w"] for _, _, parameters in pieces} == {sizes.resistor_w}
    assert round(sum(lengths), 3) == length
    assert len(set(lengths)) == 1 and lengths[0] <= sizes.segment_l
    assert round(lengths[0] / 0.005, 6) == round(lengths[0] / 0.005)
    fewest = math.ceil(round(length / sizes.segment_l, 9))
    assert fewest <= len(lengths) <= 2 * fewest
    assert all(round(length / 0.005) % count for count in range(fewest, len(lengths)))


@SIZES
def test_capacitors_on_v_lo_and_the_follower_drain(sizes):
    caps = {name: entry for name, entry in netlist(sizes).items() if entry[1] == "cap_mim_m3_1"}
    assert caps == {"cf": (["V_lo", "VSS"], "cap_mim_m3_1", {"w": sizes.filter_cap_w, "l": sizes.filter_cap_l}),
                    "cs": (["shift_drain", "VSS"], "cap_mim_m3_1", {"w": sizes.shift_cap_w, "l": sizes.shift_cap_l})}


@SIZES
def test_pnp_emitters_on_a_and_e2(sizes):
    pnps = {name: entry for name, entry in netlist(sizes).items() if entry[1].startswith("pnp")}
    expected = {"q1": (["VSS", "VSS", "a"], "pnp_05v5_W0p68L0p68", {})}
    expected.update({f"q2_{index}": (["VSS", "VSS", "e2"], "pnp_05v5_W0p68L0p68", {}) for index in range(sizes.pnp_ratio)})
    assert pnps == expected


# CONNECTIONS
def test_subcircuit_ports_in_order():
    text = re.sub(r"\n\+", " ", spice(DEFAULT))
    header = next(line for line in text.splitlines() if line.upper().startswith(".SUBCKT"))
    assert header.split()[1:] == ["bias", *PORTS]


@SIZES
@pytest.mark.parametrize("resistor", RESISTORS)
def test_resistor_runs_between_its_nodes(sizes, resistor):
    _, top, bottom = RESISTORS[resistor]
    assert_series([nets[:2] for nets, _, _ in series(netlist(sizes), resistor)], top, bottom)


@SIZES
def test_every_resistor_body_on_vss(sizes):
    found = netlist(sizes)
    bodies = [nets[2] for nets, model, _ in found.values() if model == "res_xhigh_po"]
    assert len(bodies) == sum(len(series(found, resistor)) for resistor in RESISTORS)
    assert set(bodies) == {"VSS"}


@SIZES
@pytest.mark.parametrize("prefix, top", [("mr", "x"), ("md", "sg")])
def test_stack_from_its_node_to_vss(sizes, prefix, top):
    stack = series(netlist(sizes), prefix)
    assert_series([(nets[0], nets[2]) for nets, _, _ in stack], top, "VSS")
    assert all(nets[1] == "sg" and nets[3] == "VSS" for nets, _, _ in stack)


@SIZES
def test_m1_copies_in_parallel(sizes):
    copies = series(netlist(sizes), "m1_")
    assert [nets for nets, _, _ in copies] == [["y", "ng", "x", "VSS"]] * sizes.pair_ratio


@SIZES
def test_tail_copies_in_parallel(sizes):
    copies = series(netlist(sizes), "mt")
    assert [nets for nets, _, _ in copies] == [["tail", "ng", "VSS", "VSS"]] * sizes.tail_copies


@SIZES
def test_wider_input_on_node_a(sizes):
    gates = {parameters["w"]: nets[1] for nets, model, parameters in netlist(sizes).values() if model == "nfet_01v8_lvt"}
    assert gates == {sizes.input_a_w: "a", sizes.input_w: "b"}


@SIZES
@pytest.mark.parametrize("port, width", OUTPUTS.items())
def test_output_source(sizes, port, width):
    drivers = [entry for entry in netlist(sizes).values() if entry[0][0] == port]
    assert drivers == [([port, "pg", "VDD", "VDD"], "pfet_01v8_lvt", {"w": getattr(sizes, width), "l": sizes.unit_l})]


@SIZES
def test_no_multiplier(sizes):
    assert all(set(parameters) <= {"w", "l"} for _, _, parameters in netlist(sizes).values())
    assert not re.search(r"\b(m|mf|mult)\s*=", spice(sizes), re.IGNORECASE)


@SIZES
def test_sizes_reach_spice_as_bare_micrometres(sizes):
    values = re.findall(r"\b[wl]='?([^'\s]+)", spice(sizes))
    assert values and all(re.fullmatch(r"\d+(\.\d+)?", value) for value in values)


# SEGMENTS
@pytest.mark.parametrize("length, longest, expected", [
    (120.0, 60.0, (2, 60.0)),
    (120.03, 60.0, (3, 40.01)),     # a hair over two segments
    (540.0, 60.0, (9, 60.0)),
    (540.05, 60.0, (10, 54.005)),
    (4.2, 1.4, (3, 1.4)),           # 4.2 / 1.4 is just above 3 in floating point
    (4.25, 1.4, (5, 0.85)),         # four segments would be off the grid
    (59.995, 60.0, (1, 59.995)),
    (10.0, 60.0, (1, 10.0)),
    (0.35, 60.0, (1, 0.35)),
])
def test_segments(length, longest, expected):
    assert segments(length, longest) == expected


# 24001 grid steps, a prime, split equally only into single steps
def test_length_with_no_equal_split_raises():
    with pytest.raises(ValueError, match="24001"):
        segments(120.005, 60.0)
    with pytest.raises(ValueError, match="^r1_l = "):
        bias_schematic(replace(DEFAULT, r1_l=120.005))


# CELL AND BUILD
def test_bias_is_schematic_only():
    cell = bias()
    assert (cell.name, cell.layout, cell.island) == ("bias", None, False)
    assert cell.netlist == spice(DEFAULT)
    assert bias(OTHER).netlist == spice(OTHER)


def test_build_writes_netlist_and_no_gds(tmp_path):
    # A layout left by an earlier build must be removed, not kept beside the new netlist.
    (tmp_path / "gds").mkdir()
    (tmp_path / "gds" / "bias.gds").write_bytes(b"")

    assert build(tmp_path, ["bias"]) == ["bias"]
    assert (tmp_path / "netlist" / "bias.spice").read_text() == spice(DEFAULT)
    assert not (tmp_path / "gds" / "bias.gds").exists()
    assert not (tmp_path / "netlist" / "bias.picoampere").exists()


# The input on a must stay the wider one, or the reference can rest with both pnps off.
@pytest.mark.parametrize("input_a_w", [16.0, 15.995])
def test_input_on_a_not_wider_raises(input_a_w):
    with pytest.raises(ValueError, match="^input_a_w = "):
        bias_schematic(replace(DEFAULT, input_w=16.0, input_a_w=input_a_w))


def test_input_on_a_just_wider_passes():
    bias_schematic(replace(DEFAULT, input_w=16.0, input_a_w=16.005))


@pytest.mark.parametrize("name, value", [("pair_w", 4.001), ("r1_l", 540.002), ("filter_cap_w", 50.0025)])
def test_off_grid_size_raises(name, value):
    with pytest.raises(ValueError, match=rf"^{name} = .* off the 0.005 um grid"):
        bias_schematic(replace(DEFAULT, **{name: value}))

import re
from dataclasses import fields, replace

import pytest

from smidgen.build import build
from smidgen.converter import PORTS, converter_schematic
from smidgen.converter_sizes import COUNTS, ConverterSizes
from smidgen.frontend import PORTS as FRONTEND_PORTS
from smidgen.frontend import frontend_schematic
from smidgen.mim import UNIT
from smidgen.schematic import Block, to_spice

KIT = "sky130_fd_pr__"

# Every width and length differs from the default, so a size that reaches the wrong device fails.
DEFAULT = ConverterSizes()
OTHER = ConverterSizes(
    bias_w=1.5, bias_l=5.0, tail_copies=3, input_w=3.0, input_l=1.5, load_w=1.2, load_l=1.4, sink_copies=2,
    feedback_w=0.6, feedback_l=0.55, feedback_limit_w=0.7, feedback_limit_l=3.5, starve_p_w=1.3, starve_p_l=3.0,
    switch_n_w=0.45, switch_n_l=0.6, switch_p_w=0.65, switch_p_l=0.7, stretch_cap_w=0.8, stretch_cap_l=1.2,
    release_copies=3, driver_n_w=0.75, driver_n_l=0.65, driver_p_w=1.1, driver_p_l=0.75, reset_w=6.0, reset_l=0.8,
    out_n_w=1.7, out_n_l=0.9, out_p_w=3.3, out_p_l=0.95, buffer_tail_copies=3, buffer_input_w=6.5,
    buffer_input_l=7.0, buffer_load_w=2.5, buffer_load_l=6.0)
SIZES = pytest.mark.parametrize("sizes", [DEFAULT, OTHER], ids=["default", "other"])

FETS = {                        # instance: model, width field, length field
    "mdiode_comp": ("nfet_01v8", "bias_w", "bias_l"),
    "mdiode_delay": ("nfet_01v8", "bias_w", "bias_l"),
    "mdiode_buffer": ("nfet_01v8", "bias_w", "bias_l"),
    "mip": ("nfet_01v8_lvt", "input_w", "input_l"),
    "min": ("nfet_01v8_lvt", "input_w", "input_l"),
    "mld": ("pfet_01v8_lvt", "load_w", "load_l"),
    "mlo": ("pfet_01v8_lvt", "load_w", "load_l"),
    "msp": ("pfet_01v8_lvt", "load_w", "load_l"),
    "mfs": ("nfet_01v8", "feedback_w", "feedback_l"),
    "mfl": ("nfet_01v8", "feedback_limit_w", "feedback_limit_l"),
    "mpb": ("pfet_01v8", "starve_p_w", "starve_p_l"),
    "mpn": ("nfet_01v8", "bias_w", "bias_l"),
    "mcp": ("pfet_01v8", "starve_p_w", "starve_p_l"),
    "msw_p0": ("pfet_01v8", "switch_p_w", "switch_p_l"),
    "msw_n0": ("nfet_01v8", "switch_n_w", "switch_n_l"),
    "mcap": ("nfet_01v8", "stretch_cap_w", "stretch_cap_l"),
    "msw_p1": ("pfet_01v8", "switch_p_w", "switch_p_l"),
    "msw_n1": ("nfet_01v8", "switch_n_w", "switch_n_l"),
    "mdn_trip": ("nfet_01v8", "driver_n_w", "driver_n_l"),
    "mdn_delayed": ("nfet_01v8", "driver_n_w", "driver_n_l"),
    "mdp_trip": ("pfet_01v8", "driver_p_w", "driver_p_l"),
    "mdp_delayed": ("pfet_01v8", "driver_p_w", "driver_p_l"),
    "mreset": ("pfet_01v8", "reset_w", "reset_l"),
    "mon": ("nfet_01v8", "out_n_w", "out_n_l"),
    "mop": ("pfet_01v8", "out_p_w", "out_p_l"),
    "mbp": ("nfet_01v8_lvt", "buffer_input_w", "buffer_input_l"),
    "mbn": ("nfet_01v8_lvt", "buffer_input_w", "buffer_input_l"),
    "mbd": ("pfet_01v8_lvt", "buffer_load_w", "buffer_load_l"),
    "mbo": ("pfet_01v8_lvt", "buffer_load_w", "buffer_load_l"),
}
COPIES = {"mct": "tail_copies", "msn": "sink_copies", "mcn": "release_copies", "mbt": "buffer_tail_copies"}


def subcircuit(text, name):
    match = re.search(rf"^\.SUBCKT {name}\n(.*?)^\.ENDS", text, re.M | re.S)
    assert match, f"no subcircuit {name}"
    return match.group(1)


def instances(body):
    """{instance: (nets, model, parameters)} of a subcircuit's body as Hdl21 writes it."""
    found = {}
    for block in re.split(r"\n(?=x)", body.strip()):
        lines = [line[1:].split() if line.startswith("+") else line.split() for line in block.split("\n")
                 if line.strip() and not line.startswith("*")]
        if not lines or not lines[0][0].startswith("x"):
            continue
        name = lines[0][0][1:]
        assert name not in found, f"instance {name} is written twice"
        parameters = dict(re.findall(r"(\w+)='([^']*)'", " ".join(sum(lines[3:], []))))
        found[name] = (lines[1], lines[2][0], parameters)
    return found


def converter_text(sizes=DEFAULT):
    return to_spice(converter_schematic(sizes))


# SIZES OF EVERY DEVICE
@SIZES
def test_every_device_has_its_size(sizes):
    devices = instances(subcircuit(converter_text(sizes), "converter"))
    for name, (model, width, length) in FETS.items():
        _, written, parameters = devices[name]
        assert written == KIT + model, name
        assert float(parameters["w"]) == getattr(sizes, width), name
        assert float(parameters["l"]) == getattr(sizes, length), name
    for prefix, count in COPIES.items():
        copies = [name for name in devices if re.fullmatch(rf"{prefix}\d+", name)]
        assert len(copies) == getattr(sizes, count), prefix
        for name in copies:
            assert devices[name][1] == KIT + "nfet_01v8"
            assert float(devices[name][2]["w"]) == sizes.bias_w and float(devices[name][2]["l"]) == sizes.bias_l
    # every device of the block is named above, so a size that went nowhere shows
    assert len(devices) == len(FETS) + sum(getattr(sizes, count) for count in COPIES.values()) + 1


def test_no_multiplier_and_bare_sizes():
    text = converter_text()
    assert " m=" not in text and "m='" not in text
    assert not re.search(r"[wl]='[\d.]+[a-z]", text)


def test_ports_in_order():
    text = converter_text()
    header = re.search(r"^\.SUBCKT converter\n\+ (.*)$", text, re.M).group(1).split()
    assert header == list(PORTS)


# CONNECTIONS
def test_reset_from_the_reservoir_with_its_body_there():
    devices = instances(subcircuit(converter_text(), "converter"))
    assert devices["mreset"][0] == ["ramp", "rst", "res", "res"]
    assert devices["mbn"][0] == ["res", "res", "buffer_tail", "VSS"]     # the follower's feedback
    assert devices["mip"][0][1] == "ramp" and devices["min"][0][1] == "V_lo"


def test_the_reset_is_on_while_the_comparator_or_its_delayed_copy_is_high():
    devices = instances(subcircuit(converter_text(), "converter"))
    assert devices["mdn_trip"][0][:2] == ["rst", "trip"] and devices["mdn_delayed"][0][:2] == ["rst", "delayed"]
    assert devices["mdp_trip"][0][:3] == ["driver_p", "trip", "VDD"]
    assert devices["mdp_delayed"][0][:3] == ["rst", "delayed", "driver_p"]


def test_capacitors_are_units_of_the_array():
    text = converter_text()
    units = instances(subcircuit(text, "converter_caps"))
    plates = {}
    for nets, model, parameters in units.values():
        assert model == KIT + "cap_mim_m3_1"
        assert float(parameters["w"]) == UNIT and float(parameters["l"]) == UNIT
        plates[nets[0]] = plates.get(nets[0], 0) + 1
        assert nets[1] == "VSS"
    assert plates == {"c_int": 16, "c_res": 80}
    caps = instances(subcircuit(text, "converter"))["caps"]
    assert caps[0] == ["ramp", "res", "VSS"]


# SIZE CHECKS
@pytest.mark.parametrize("change, message", [
    ({"reset_w": 4.003}, "reset_w = 4.003 um is off the 0.005 um grid"),
    ({"switch_n_w": 0.4}, "switch_n_w = 0.4 um is below the 0.42 um minimum of nfet_01v8"),
    ({"driver_p_l": 0.45}, "driver_p_l = 0.45 um is below 0.5 um for pfet_01v8"),
    ({"load_l": 0.45}, "load_l = 0.45 um is below 0.5 um for pfet_01v8_lvt"),
    ({"tail_copies": 0}, "tail_copies must be a whole number of at least 1"),
    ({"sink_copies": 2.0}, "sink_copies must be a whole number of at least 1"),
    ({"bias_l": float("nan")}, "bias_l must be a number of micrometres"),
])
def test_sizes_the_kit_cannot_draw_fail(change, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        converter_schematic(replace(DEFAULT, **change))


def test_every_field_is_checked():
    for field in fields(ConverterSizes):
        bad = 0 if field.name in COUNTS else -1.0
        with pytest.raises(ValueError, match=field.name):
            converter_schematic(replace(DEFAULT, **{field.name: bad}))


# FRONT END
def test_frontend_ports_are_the_plans():
    text = to_spice(frontend_schematic())
    header = re.search(r"^\.SUBCKT frontend\n\+ (.*)$", text, re.M).group(1).split()
    assert header == list(FRONTEND_PORTS)
    assert header == ["VDD", "VSS", "iin", "iref", "w2", "w1", "w0", "cal", "test", "itest", "fout"]


def test_frontend_wiring():
    devices = instances(subcircuit(to_spice(frontend_schematic()), "frontend"))
    assert devices["mirror"][0] == ["VDD", "VSS", "VSN", "iin", "ramp", "ibias", "icas"]
    assert devices["bias"][0] == ["VDD", "VSS", "VSN", "V_lo", "V_hi", "ibias", "icas", "icomp", "idelay", "ibuf"]
    assert devices["converter"][0] == ["VDD", "VSS", "ramp", "V_lo", "V_hi", "icomp", "idelay", "ibuf", "fout"]


def test_build_writes_the_frontend_netlist_and_no_layout(tmp_path):
    assert build(tmp_path, ["frontend"]) == ["frontend"]
    assert (tmp_path / "netlist" / "frontend.spice").is_file()
    assert not (tmp_path / "gds" / "frontend.gds").exists()
    assert not (tmp_path / "netlist" / "frontend.picoampere").exists()


def test_a_repeated_instance_name_raises():
    block = Block("twice", ("a", "b"))
    block.fet("m1", "nfet_01v8", 1.0, 1.0, "a", "b", "a", "a")
    with pytest.raises(ValueError, match="twice has an instance m1 already"):
        block.fet("m1", "nfet_01v8", 2.0, 1.0, "b", "a", "b", "b")

import subprocess
import sys

import pytest

from cases.guard_ring import islands
from smidgen.guard_ring import CannotRun, check

RING_CUT = ["iin: 6 shapes outside every closed p-tap ring", "G: 7 shapes outside every closed p-tap ring",
            "mid: 1 shapes outside every closed p-tap ring", "iout: 5 shapes outside every closed p-tap ring"]


def problems(case):
    return check(*islands.write(case)).problems


# PASSING ISLANDS
def test_clean_island_passes_with_every_terminal():
    result = check(*islands.write("clean"))
    assert result.passed
    assert {name: finding.layout_terminals for name, finding in result.nets.items()} == {"iin": 1, "G": 3, "mid": 2, "iout": 1}
    assert result.nets["G"].shapes == {"poly": 3, "licon": 1, "li": 1, "mcon": 1, "met1": 1}
    assert result.nets["mid"].shapes == {"sd": 1}


def test_wire_ending_on_the_deep_nwell_edge_passes():
    assert problems("edge_on") == []


def test_mim_plates_pass_with_their_terminals():
    result = check(*islands.write("mim"))
    assert result.passed
    assert result.nets["top"].shapes == {"capm": 1, "via3 on capm": 4, "met4": 1}
    assert result.nets["bot"].shapes == {"met3": 1, "via3": 1, "met4": 1}
    assert [(finding.layout_terminals, finding.schematic_terminals) for finding in result.nets.values()] == [(1, 1), (1, 1)]


# FAILING ISLANDS
@pytest.mark.parametrize("case", ["ring_side_cut", "ring_gap", "substrate_ring"])
def test_cut_ring_fails_even_beside_a_closed_ntap_or_substrate_ring(case):
    assert problems(case) == RING_CUT


@pytest.mark.parametrize("case, expected", [
    ("no_label", ["G: no label"]),
    ("label_off_shape", ["iout: label on no shape"]),
    ("unknown_net", ["iout: not a net of the schematic"]),
    ("edge_outside", ["iin: 1 shapes outside deep n-well"]),
    ("fewer_terminals", ["iin: 1 terminals in the layout, fewer than the schematic's 2",
                         "G: 3 terminals in the layout, fewer than the schematic's 4"]),
    ("gate_jumper", ["G: 3 shapes outside every closed p-tap ring"]),
])
def test_failing_case(case, expected):
    assert problems(case) == expected


# INPUTS THAT STOP THE CHECK
def test_missing_gds_cannot_run():
    _, nets, schematic = islands.write("clean")
    with pytest.raises(CannotRun, match="no GDS file .*absent.gds"):
        check(nets.parent / "absent.gds", nets, schematic)


@pytest.mark.parametrize("case, message", [
    ("empty_nets", "lists no net"),
    ("garbled", r"island.spice line 13: cannot parse: xmb0 .* l '1.0'$"),
])
def test_unusable_input_cannot_run(case, message):
    with pytest.raises(CannotRun, match=message):
        check(*islands.write(case))


# COMMAND LINE
@pytest.mark.parametrize("case, status, verdict", [("clean", 0, "PASS"), ("gate_jumper", 1, "FAIL")])
def test_command_line(case, status, verdict):
    gds, nets, schematic = islands.write(case)
    done = subprocess.run([sys.executable, "-m", "smidgen.guard_ring", str(gds), "--nets", str(nets), "--schematic", str(schematic)],
                          capture_output=True, text=True)
    assert done.returncode == status
    assert done.stdout.splitlines()[-1] == f"guard ring: {verdict} island"

import re
from pathlib import Path

import pytest

from smidgen.bias_hand import reference, resistor
from smidgen.bias_sizes import BiasSizes
from spice_run import kit_library, run_deck

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "bias.spice"
BENCH = ROOT / "benches" / "bias_dc.sp"

# One 60 um segment of the block's 0.35 um res_xhigh_po: 2000 * 59.9408 / 0.271152 for the body
# and 2 * 188.2 / 1.681152 for the heads. A DC sweep of that segment alone at tt gave 2.260722 uA
# at 1 V, which is 442.336 kOhm.
SEGMENT_OHM = 442_340.0
SIMULATED_SEGMENT_OHM = 1 / 2.260722e-6


def test_segment_by_hand():
    sizes = BiasSizes(segment_l=60.0)
    assert resistor(sizes, 60.0) == pytest.approx(SEGMENT_OHM, rel=1e-4)
    assert resistor(sizes, 60.0) == pytest.approx(SIMULATED_SEGMENT_OHM, rel=1e-3)


def test_resistor_is_the_sum_of_its_segments():
    sizes = BiasSizes(segment_l=60.0)
    assert resistor(sizes, 180.0) == pytest.approx(3 * resistor(sizes, 60.0), rel=1e-9)
    assert resistor(sizes, 180.1) > resistor(sizes, 180.0)


def test_taps_follow_the_string():
    found = reference(BiasSizes())
    sizes = BiasSizes()
    ratio = resistor(sizes, sizes.low_l) / (resistor(sizes, sizes.low_l) + resistor(sizes, sizes.high_l))
    assert found.v_lo / found.v_hi == pytest.approx(ratio, rel=1e-9)


def test_ptat_term_rises_with_temperature():
    cold, hot = reference(BiasSizes(), -40.0), reference(BiasSizes(), 85.0)
    assert hot.delta_vbe / cold.delta_vbe == pytest.approx((85 + 273.15) / (-40 + 273.15), rel=1e-9)
    assert hot.vbe < cold.vbe


# SIMULATION AGAINST THE HAND VALUES
def operating_point(folder):
    """v(a), v(b), V_hi and V_lo of the bias block alone at tt, 27 C and 1.8 V, from bias_dc's loads."""
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; run python3 -m smidgen.build")
    circuit = BENCH.read_text().split(".control")[0].split("\n", 1)[1]
    deck = "\n".join([
        "* bias block operating point at tt, 27 C",
        f".lib {kit_library()} tt",
        ".option gmin=1e-15 abstol=1e-16 num_threads=1",
        ".temp 27",
        f".include {NETLIST}",
        circuit,
        ".control",
        "op",
        "print v(xdut.a) v(xdut.b) v(V_hi) v(V_lo)",
        ".endc",
        ".end",
    ])
    log = run_deck(folder, deck + "\n")
    values = {}
    for name in ("v(xdut.a)", "v(xdut.b)", "v(v_hi)", "v(v_lo)"):
        found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)", log)
        assert len(found) == 1, f"{name} printed {len(found)} times"
        values[name] = float(found[0])
    return values


# A swapped tap gives 0.36 for 0.64, and a factor of 2 anywhere moves V_hi by 50 % or more.
def test_reference_agrees_with_hand(tmp_path):
    simulated = operating_point(tmp_path)
    hand = reference(BiasSizes(), 27.0)
    assert simulated["v(xdut.a)"] == pytest.approx(hand.vbe, abs=0.01)
    assert simulated["v(xdut.b)"] - simulated["v(xdut.a)"] == pytest.approx(hand.offset, abs=0.003)
    assert simulated["v(v_hi)"] == pytest.approx(hand.v_hi, rel=0.02)
    assert simulated["v(v_lo)"] / simulated["v(v_hi)"] == pytest.approx(hand.v_lo / hand.v_hi, rel=0.002)

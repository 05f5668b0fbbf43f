import re
from pathlib import Path

import pytest

from smidgen.frontend import frontend_schematic
from smidgen.measure import MeasureError
from smidgen.power_measure import BRANCHES, main, measure_startup, measure_static, startup_case
from smidgen.schematic import to_spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "power"
FAST, SLOW = 1e-6, 1e-3
PERIOD = 40e-6                  # s, of the synthetic runs at 10 nA
START = FAST * 1.62 / 1.8       # s, where the fast supply reaches 1.62 V


def case(name, ramp=FAST, current=10e-9, vdd=None):
    return startup_case(CASES / f"startup_{name}.txt", ramp, current, vdd)


def static(folder, vdd=None):
    return measure_static(CASES / folder / "fe_static_0.txt", vdd)


# HAND CALCULATION
def test_hand_period_and_steady_start():
    # Pulses every 40 us from 1.5 periods after the supply reaches 1.62 V: the window of two
    # periods holds the first of them only, since the second comes at 2.5 periods.
    found = case("hand")
    assert found.period == pytest.approx(PERIOD, rel=1e-9)
    # fout crosses half the supply 5 ns into its 10 ns edge
    assert found.steady_periods == pytest.approx(1.5 + 5e-9 / PERIOD, rel=1e-9)
    assert (found.pulses_seen, found.state) == (1, "pulsing")


def test_hand_static_average():
    # 2 uA until 150 us and 3 uA after average to 2.5 uA from 100 us to 200 us
    figures = static("static_run")
    assert figures["idd_ua"] == pytest.approx(2.5, rel=1e-9)
    assert figures["idd_input_ua"] == pytest.approx(2.5, rel=1e-9)
    assert figures["extractor_ua"] == pytest.approx(0.25, rel=1e-9)
    assert figures["reference_ua"] == pytest.approx(2.5 - 0.25 - 0.31 - 0.07 - 0.25 - 0.25 - 0.10, rel=1e-9)
    assert sum(figures[name] for name in BRANCHES.values()) == pytest.approx(figures["idd_ua"], rel=1e-9)
    assert figures["comparator_v"] == 0.0


# WINDOW OF TWO PERIODS
def test_steady_pulses_just_inside_and_past_the_window():
    assert case("steady_inside").pulses_seen == 1
    assert case("steady_outside").pulses_seen == 0


def test_start_up_pulses_do_not_count():
    # Three fast pulses while V_lo comes up, 8 us to 12 us, then the steady ones past the window
    found = case("steady_outside")
    assert found.steady_periods == pytest.approx(2.05 + 5e-9 / PERIOD, rel=1e-9)


def test_pulse_within_the_steady_band_joins_the_steady_pulses():
    # 0.91 periods before the steady pulses joins them, 0.89 does not
    joined = case("steady_joins")
    assert (joined.pulses_seen, joined.steady_periods) == (1, pytest.approx(2.05 - 0.91 + 5e-9 / PERIOD, rel=1e-9))
    assert case("steady_not_joined").pulses_seen == 0


def test_pulses_before_the_supply_reaches_1v62_start_the_count_there():
    # The 1 ms ramp reaches 1.62 V at 0.9 ms, and pulses from 0.5 ms on: two fall in the window
    found = case("slow_before", ramp=SLOW)
    assert found.pulses_seen == 2
    assert found.steady_periods < 0


# STILL PULSING AT THE END
def test_run_that_ends_just_inside_and_past_the_slack():
    assert case("ends_inside").state == "pulsing"
    stopped = case("ends_outside")
    assert (stopped.pulses_seen, stopped.state) == (0, "stopped")


def test_reset_that_never_ends():
    assert case("stuck").pulses_seen == 0
    assert case("stuck").state == "held"


@pytest.mark.parametrize("name", ["no_pulse", "one_pulse"])
def test_too_few_pulses(name):
    found = case(name)
    assert (found.pulses_seen, found.period is None or found.state != "pulsing") == (0, True)


# NO INPUT
def test_parked_with_the_reset_released():
    found = case("parked", current=0.0)
    assert (found.pulses_seen, found.state) == (1, "parked")


@pytest.mark.parametrize("inside, outside", [("parked_drift_inside", "parked_drift_outside"),
                                             ("parked_above_inside", "parked_above_outside"),
                                             ("parked_reset_inside", "parked_reset_outside")])
def test_parked_limits(inside, outside):
    assert case(inside, current=0.0).state == "parked"
    found = case(outside, current=0.0)
    assert found.state != "parked" and found.pulses_seen == 0


def test_pulsing_and_held_with_no_input_are_told_apart():
    pulsing = case("zero_pulsing", current=0.0)
    assert (pulsing.state, pulsing.pulses_seen) == ("pulsing", 0)
    held = case("zero_held", current=0.0)
    assert (held.state, held.pulses_seen) == ("held", 0)


# BROKEN RUNS
@pytest.mark.parametrize("name, ramp, current, message", [
    ("ramp_too_long", FAST, 10e-9, "not after a ramp of 1e-06 s"),
    ("supply_from_high", FAST, 10e-9, "starts at 0.011 V"),
    ("supply_low", FAST, 10e-9, "never reaches 1.62 V"),
    ("supply_moves", FAST, 10e-9, "moves after its ramp"),
    ("input_off", FAST, 10e-9, "input is not 1e-08 A"),
    ("zero_input_off", FAST, 0.0, "input is not zero"),
    ("v_hi_unreal", FAST, 10e-9, "v_hi leaves -5 V to 5 V"),
    ("iin_below_vsn", FAST, 10e-9, "outside VSN"),
    ("garbled", FAST, 10e-9, "not numeric"),
    ("missing_column", FAST, 10e-9, "lacks input"),
    ("absent", FAST, 10e-9, "no such file"),
])
def test_broken_startup_runs_fail(name, ramp, current, message):
    with pytest.raises(MeasureError, match=message):
        case(name, ramp, current)


def test_supply_that_ends_at_1v62_starts_the_window_at_the_end_of_its_ramp():
    # Steady pulses from 1.9 periods after the ramp's end: 1.62 V is reached 1 mV short of it
    found = case("supply_at_1v62", vdd=1.62)
    assert found.pulses_seen == 1
    assert found.steady_periods == pytest.approx(1.9, abs=2e-3)


def test_limits_of_the_broken_runs_just_inside():
    assert case("ramp_just_long").state == "pulsing"
    assert case("v_hi_just_real").state == "pulsing"


def test_supply_other_than_vdd_fails():
    with pytest.raises(MeasureError, match="not at vdd 1.98 V"):
        case("hand", vdd=1.98)


# A WHOLE RUN
def test_whole_run_in_the_bench_order():
    notes = []
    figures = measure_startup(CASES / "startup_run" / "fe_startup_0.txt", 1.8, report=notes.append)
    assert figures["pulses_seen"] == (1, 1, 1, 1, 2, 2)
    assert len(figures["steady_periods"]) == 4
    assert notes[0].startswith("1 us ramp, 0 A: parked")
    assert notes[5].startswith("1 ms ramp, 1e-08 A: pulsing")


def test_whole_run_with_a_file_missing_fails():
    with pytest.raises(MeasureError, match="fe_startup_4.txt: no such file"):
        measure_startup(CASES / "startup_run_missing" / "fe_startup_0.txt")


def test_post_script_prints_every_case(capsys):
    assert main(["fe_startup", str(CASES / "startup_run" / "fe_startup_0.txt")]) == 0
    printed = capsys.readouterr().out
    assert printed.count("pulses_seen = ") == 6
    assert main(["fe_startup", str(CASES / "startup_run_missing" / "fe_startup_0.txt")]) == 1


# FE_STATIC
def test_branches_that_miss_the_supply_current_just_inside_and_past():
    assert static("static_branch_inside")["idd_ua"] == pytest.approx(2.5, rel=1e-9)
    with pytest.raises(MeasureError, match="a device on VDD is missing from them or counted twice"):
        static("static_branch_outside")
    with pytest.raises(MeasureError, match="counted twice"):
        static("static_branch_twice")


def test_comparator_tripped_in_the_window_fails_and_before_it_does_not():
    assert static("static_tripped_before")["comparator_v"] == 0.0
    with pytest.raises(MeasureError, match="converter is not idle at 0.00018 s"):
        static("static_tripped")


@pytest.mark.parametrize("folder", ["static_bump_first", "static_bump_last"])
def test_largest_comparator_output_in_either_order(folder):
    assert static(folder)["comparator_v"] == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("folder", ["static_discharge_100f", "static_discharge_1p", "static_charge_100f"])
def test_slow_ramp_currents_leave_the_converter_idle(folder):
    assert static(folder)["idd_ua"] == pytest.approx(2.5, rel=1e-9)


def test_input_of_the_second_run_just_inside_and_past():
    assert static("static_input_inside")["idd_input_ua"] == pytest.approx(2.5, rel=1e-9)
    with pytest.raises(MeasureError, match="input is not 1e-12 A"):
        static("static_input_outside")


@pytest.mark.parametrize("folder, message", [
    ("static_input_nonzero", "input is not zero"),
    ("static_short", "not from 0 to 0.0002 s"),
    ("static_garbled", "not numeric"),
    ("static_cut", "cut off"),
    ("static_missing", "fe_static_1.txt: no such file"),
])
def test_broken_static_runs_fail(folder, message):
    with pytest.raises(MeasureError, match=message):
        static(folder)


def test_static_supply_other_than_vdd_fails():
    with pytest.raises(MeasureError, match="not at 1.62 V"):
        static("static_run", vdd=1.62)


# THE BENCH'S BRANCHES
def vdd_devices():
    """Instances of the front end, by subcircuit, whose source or drain is on VDD."""
    text = to_spice(frontend_schematic()).replace("\n+", " ")
    found, subcircuit = set(), None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            subcircuit = words[1]
        elif words and words[0].lower().startswith("x") and len(words) > 5 and words[5].startswith("sky130_fd_pr__"):
            if "VDD" in (words[1], words[3]):
                found.add((subcircuit, words[0].lower()))
    return found


def test_every_device_on_vdd_is_in_one_branch_of_the_bench():
    deck = (ROOT / "benches" / "fe_static.sp").read_text().replace("\n+", " ")
    instance = {"xmirror": "shifted_mirror", "xbias": "bias", "xconverter": "converter"}
    counted = []
    for name in BRANCHES:
        match = re.search(rf"^\s*let {name} = (.*)$", deck, re.MULTILINE)
        assert match, f"the bench has no branch {name}"
        counted += [(instance[block], device) for block, device in re.findall(r"@m\.xdut\.(\w+)\.(\w+)\.", match.group(1))]
    assert len(counted) == len(set(counted)), "a device is in two branches"
    assert set(counted) == vdd_devices()

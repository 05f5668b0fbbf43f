import re
from pathlib import Path

import pytest

from smidgen.frontend import frontend_schematic
from smidgen.measure import MeasureError
from smidgen.power_measure import (BRANCHES, PULSE_CHARGE, describe, main, measure_startup, measure_startup_mc,
                                   measure_static, startup_case)
from smidgen.schematic import to_spice

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "power"
FAST, SLOW = 1e-6, 1e-3
PERIOD = 40e-6                  # s, of the synthetic runs at 10 nA
CHARGE = 0.4e-12                # C, of one of their pulses
START = FAST * 1.62 / 1.8       # s, where the fast supply reaches 1.62 V
SLOW_START = SLOW * 1.62 / 1.8
CROSSING = 5e-9                 # s, from a rise of fout to its crossing of half the supply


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
    assert found.charge == pytest.approx(CHARGE, rel=1e-9)
    assert found.steady_periods == pytest.approx(1.5 + CROSSING / PERIOD, rel=1e-9)
    assert (found.pulses_seen, found.state) == (1, "pulsing")
    assert describe(FAST, 10e-9, found) == ("1 us ramp, 1e-08 A: pulsing, period 40 us, charge per pulse 0.4 pC, "
                                            "steady from 1.500 periods after 1.62 V, pulses_seen 1")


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
    assert found.steady_periods == pytest.approx(2.05 + CROSSING / PERIOD, rel=1e-9)


def test_start_up_pulses_spaced_by_the_period_with_half_the_charge_do_not_count():
    # Rises every 40 us from 0.25 periods on, with 5 nA until just after the third, so the first
    # two spacings hold 0.2 pC and the last two about 0.4 pC.
    found = case("chatter_same_spacing")
    assert found.steady_periods == pytest.approx(2.25 + CROSSING / PERIOD, rel=1e-9)
    assert found.pulses_seen == 0


def test_pulse_within_the_steady_band_joins_the_steady_pulses():
    # At a constant current, 0.91 periods before the steady pulses joins them, 0.89 does not.
    joined = case("steady_joins")
    assert (joined.pulses_seen, joined.steady_periods) == (1, pytest.approx(2.05 - 0.91 + CROSSING / PERIOD,
                                                                             rel=1e-9))
    assert case("steady_not_joined").pulses_seen == 0


# CHARGE PER PULSE
def test_spacings_that_follow_the_sensor_current_stay_steady():
    # 13.6 nA until the 1 ms ramp ends and 10 nA after: spacings of 29.4 us and then 40 us, each
    # holding 0.4 pC from 0.51 ms on. Two rises fall within two periods of 0.9 ms.
    found = case("sensor_step", ramp=SLOW)
    assert found.period == pytest.approx(PERIOD, rel=1e-9)
    assert found.charge == pytest.approx(CHARGE, rel=1e-6)
    assert found.steady_periods == pytest.approx((0.51e-3 + CROSSING - SLOW_START) / PERIOD, rel=1e-9)
    assert found.pulses_seen == 2


@pytest.mark.parametrize("name, steady_from, pulses_seen", [
    # The first steady spacing at 12.5 nA holds 9 % or 11 % more or less than 0.4 pC, so it lasts
    # 34.88 us, 35.52 us, 29.12 us or 28.48 us, every one more than 10 % off the period.
    ("more_inside", 1.25, 1),
    ("more_outside", 1.25 + 35.52e-6 / PERIOD, 0),
    ("less_inside", 1.25, 2),
    ("less_outside", 1.25 + 28.48e-6 / PERIOD, 1),
])
def test_charge_of_a_spacing_just_inside_and_past_the_steady_band(name, steady_from, pulses_seen):
    found = case(f"charge_{name}")
    assert found.steady_periods == pytest.approx(steady_from + CROSSING / PERIOD, rel=1e-6)
    assert found.pulses_seen == pulses_seen


@pytest.mark.parametrize("name, charge", [("last_zero", 0.0), ("last_negative", -CHARGE)])
def test_last_spacing_without_positive_charge_gives_no_steady_pulses(name, charge):
    found = case(f"charge_{name}")
    assert found.charge == pytest.approx(charge, abs=1e-18)
    assert (found.state, found.pulses_seen, found.steady_periods) == ("pulsing", 0, None)


def test_spacing_of_negative_charge_ends_the_steady_pulses():
    # The sensor gives -10 nA over most of the first spacing, so the steady pulses begin at the second rise.
    found = case("charge_middle_negative")
    assert found.steady_periods == pytest.approx(1.5 + CROSSING / PERIOD, rel=1e-9)
    assert found.pulses_seen == 1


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


@pytest.mark.parametrize("inside, outside", [("parked_reset_inside", "parked_reset_outside"),
                                             ("parked_trip_inside", "parked_trip_outside"),
                                             ("parked_trip_before_middle", "parked_trip_after_middle")])
def test_parked_limits(inside, outside):
    assert case(inside, current=0.0).state == "parked"
    found = case(outside, current=0.0)
    assert (found.state, found.pulses_seen) == ("neither parked nor pulsing", 0)


@pytest.mark.parametrize("name", ["parked_trip_outside_first", "parked_trip_outside_last"])
def test_comparator_bump_past_the_limit_before_or_after_a_smaller_one(name):
    # 0.101 and 0.05 of the supply, one sample each, in either order
    assert case(name, current=0.0).state == "neither parked nor pulsing"


def test_static_input_just_inside_the_band_of_none():
    assert static("static_input_none_inside")["idd_ua"] == pytest.approx(2.5, rel=1e-9)


def test_input_just_inside_the_band_of_none():
    # 4.5 fA through the sensor's source, which the shunt on its node can carry, counts as none
    assert case("zero_input_inside", current=0.0).state == "parked"


def test_parked_below_v_lo_with_the_comparator_released():
    # The ramp rests 4 mV below V_lo and falls by 5 mV in the second half, so it ends 9 mV below
    found = case("parked_below_v_lo", current=0.0)
    assert (found.state, found.pulses_seen) == ("parked", 1)
    assert found.height == pytest.approx(-0.009, abs=1e-9)
    assert found.drift == pytest.approx(0.005, abs=1e-9)
    assert describe(FAST, 0.0, found) == ("1 us ramp, 0 A: parked, ramp -9.0 mV over V_lo at the end, "
                                          "falling 5.00 mV in its second half, which holds 0 rises of fout and "
                                          "0.000 pC from the sensor, pulses_seen 1")


# DRAINING
def test_one_late_pulse_without_charge_from_the_sensor_drains():
    found = case("draining_one", current=0.0)
    assert (found.state, found.pulses_seen, found.late_pulses, found.late_charge) == ("draining", 1, 1, 0.0)


@pytest.mark.parametrize("name, late_charge, state, pulses_seen", [
    ("two_inside", 0.301e-12, "draining", 1),
    ("two_outside", 0.299e-12, "neither parked nor pulsing", 0),
])
def test_two_late_pulses_need_one_pulse_charge_from_the_sensor(name, late_charge, state, pulses_seen):
    found = case(f"draining_{name}", current=0.0)
    assert found.late_charge == pytest.approx(late_charge, rel=1e-9)
    assert abs(found.late_charge - PULSE_CHARGE) < 0.01 * PULSE_CHARGE
    assert (found.late_pulses, found.state, found.pulses_seen) == (2, state, pulses_seen)


def test_draining_run_is_described_with_its_late_pulses_and_charge():
    # The last reset leaves the ramp at 1.17 V, from which it settles to 0.95 V.
    found = case("draining_two_inside", current=0.0)
    assert describe(FAST, 0.0, found) == ("1 us ramp, 0 A: draining, ramp 150.0 mV over V_lo at the end, falling "
                                          "220.00 mV in its second half, which holds 2 rises of fout and 0.301 pC "
                                          "from the sensor, pulses_seen 1")


def test_pulse_cut_off_by_the_run_end_is_dropped_only_just_after_its_rise():
    inside = case("cut_inside")
    assert (inside.state, inside.pulses_seen, inside.period) == ("pulsing", 1, pytest.approx(PERIOD, rel=1e-9))
    assert (case("cut_outside").state, case("cut_outside").pulses_seen) == ("held", 0)


def test_late_pulse_that_never_ends_is_held():
    found = case("draining_never_ends", current=0.0)
    assert (found.state, found.pulses_seen) == ("held", 0)


def test_late_pulse_without_a_fall_does_not_drain_with_the_reset_released():
    found = case("draining_never_falls", current=0.0)
    assert (found.state, found.pulses_seen) == ("neither parked nor pulsing", 0)


@pytest.mark.parametrize("inside, outside", [("draining_reset_inside", "draining_reset_outside"),
                                             ("draining_trip_inside", "draining_trip_outside")])
def test_draining_limits_at_the_last_sample(inside, outside):
    # 0.91 and 0.89 of the supply on the reset's gate, 0.099 and 0.101 on the comparator
    assert case(inside, current=0.0).state == "draining"
    found = case(outside, current=0.0)
    assert (found.state, found.pulses_seen) == ("pulsing", 0)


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
    ("missing_trip", FAST, 0.0, "lacks trip"),
    ("missing_sensor", FAST, 0.0, "lacks sensor"),
    ("garbled_sensor", FAST, 10e-9, "line 10 is not numeric"),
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
    assert notes[3].startswith("1 ms ramp, 0 A: draining")
    assert notes[5].startswith("1 ms ramp, 1e-08 A: pulsing")


def test_whole_run_with_a_file_missing_fails():
    with pytest.raises(MeasureError, match="fe_startup_4.txt: no such file"):
        measure_startup(CASES / "startup_run_missing" / "fe_startup_0.txt")


def test_post_script_prints_every_case(capsys):
    assert main(["fe_startup", str(CASES / "startup_run" / "fe_startup_0.txt")]) == 0
    printed = capsys.readouterr().out
    assert printed.count("pulses_seen = ") == 6
    assert main(["fe_startup", str(CASES / "startup_run_missing" / "fe_startup_0.txt")]) == 1


# FE_STARTUP_MC
def test_whole_mismatch_sample():
    notes = []
    figures = measure_startup_mc(CASES / "startup_mc_run" / "fe_startup_mc_0.txt", 1.8, report=notes.append)
    assert figures["pulses_seen"] == (1, 1, 1)
    assert len(figures["steady_periods"]) == 1
    assert notes[0].startswith("1 us ramp, 0 A: parked, ramp -7.0 mV over V_lo at the end")
    assert notes[1].startswith("1 us ramp, 1e-08 A: pulsing")
    assert notes[2].startswith("1 ms ramp, 0 A: parked")


def test_mismatch_sample_with_a_file_missing_fails():
    with pytest.raises(MeasureError, match="fe_startup_mc_1.txt: no such file"):
        measure_startup_mc(CASES / "startup_mc_run_missing" / "fe_startup_mc_0.txt")


def test_post_script_of_the_mismatch_bench(capsys):
    assert main(["fe_startup_mc", str(CASES / "startup_mc_run" / "fe_startup_mc_0.txt")]) == 0
    assert capsys.readouterr().out.count("pulses_seen = 1\n") == 3
    assert main(["fe_startup_mc", str(CASES / "startup_mc_run_missing" / "fe_startup_mc_0.txt")]) == 1
    assert "error: fe_startup_mc: " in capsys.readouterr().err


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

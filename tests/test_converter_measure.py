import os
import subprocess
import sys
from pathlib import Path

import pytest

from smidgen.converter_measure import (Wave, line_fit, linearity_point, main, measure_linearity, measure_reset, period,
                                       pulses, ramp_capacitance)
from smidgen.measure import MeasureError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "converter"
CURRENTS = tuple(100e-12 * 100 ** (index / 4) for index in range(5))
C_RAMP = 1.25e-12               # F, of the synthetic sweep
SWING = 0.4                     # V
DEAD = 2e-6                     # s, comparator 0.5 us and held reset 1.5 us


def linearity(case, vdd=None, notes=None):
    return measure_linearity(CASES / case / "fe_linearity_0.txt", vdd, report=None if notes is None else notes.append)


def reset(case):
    return measure_reset(CASES / case / "fe_reset_0.txt")


def hand(name):
    return read_table(CASES / "hand" / name, ("time", "ramp", "fout", "output"))


# HAND CALCULATION
def test_hand_ramp_capacitance():
    # 1 nA for 200 us from 1.1 V to 0.9 V is 0.2 pC, and 0.2 pC / 0.2 V = 1 pF
    table = hand("ramp.txt")
    found = ramp_capacitance(table["time"], table["ramp"], table["output"], 0.0, "ramp.txt")
    assert found == pytest.approx(1e-12, rel=1e-9)


def test_hand_sawtooth_period():
    table = hand("sawtooth.txt")
    rises, pairs = pulses(Wave(table["time"], table["ramp"], table["fout"]), 1.8, "sawtooth.txt")

    # 0.2 V at 1 mV/us between resets is 200 us
    assert period(rises, 1, "sawtooth.txt") == pytest.approx(200e-6, rel=1e-9)
    assert period(rises, 2, "sawtooth.txt") == pytest.approx(200e-6, rel=1e-9)
    with pytest.raises(MeasureError, match="3 pulses of fout, 4 needed for 3 periods"):
        period(rises, 3, "sawtooth.txt")

    # 1 nA * 100 us / 0.1 V = 1 pF, the same ramp between 1.05 V and 0.95 V
    found = ramp_capacitance(table["time"], table["ramp"], table["output"], pairs[0][1], "sawtooth.txt", 1.05, 0.95)
    assert found == pytest.approx(1e-12, rel=1e-6)


# LINE FIT
LINE = (2e12, 5.0)              # Hz/A and Hz


def on_line():
    return [LINE[0] * current + LINE[1] for current in CURRENTS]


def moved(index, factor):
    frequencies = on_line()
    frequencies[index] *= factor
    return line_fit(CURRENTS, frequencies)[2]


def test_line_fit_of_a_line():
    a, b, errors = line_fit(CURRENTS, on_line())
    assert a == pytest.approx(LINE[0], rel=1e-9)
    assert b == pytest.approx(LINE[1], rel=1e-6)
    assert errors == pytest.approx([0.0] * 5, abs=1e-12)


def test_worst_last():
    # 1/f runs 1, 0.32, 0.1, 0.03, 0.01 (mean 0.29, sum of squared deviations 0.69), so the weighting
    # gives 10 nA a leverage of 0.31 and the fit takes only part of its move.
    # 1/5 + 0.28^2 / 0.69 = 0.31, and (1 - 0.31) * 0.99 % = 0.68 % remains
    errors = moved(4, 1.01)
    assert max(range(5), key=lambda index: abs(errors[index])) == 4
    assert errors[4] == pytest.approx(0.0068, abs=1e-4)


def test_moved_first_point_moves_the_line():
    # The 100 pA point nearly sets b alone, so its move shifts the line and the worst error sits at 316 pA.
    # leverage 1/5 + 0.71^2 / 0.69 = 0.93 keeps 0.07 * 0.99 % = 0.07 %, 316 pA takes -0.23 * 0.99 % = -0.22 %
    errors = moved(0, 1.01)
    assert errors[0] == pytest.approx(0.0007, abs=1e-4)
    assert max(range(5), key=lambda index: abs(errors[index])) == 1
    assert errors[1] == pytest.approx(-0.0023, abs=1e-4)


@pytest.mark.parametrize("currents, frequencies, message", [
    (CURRENTS[:2], [200.0, 632.0], "at least three points"),
    (CURRENTS, [200.0] * 4, "5 currents against 4 frequencies"),
    (CURRENTS[:3], [200.0, 0.0, 2000.0], "cannot be fitted"),
])
def test_line_fit_refuses(currents, frequencies, message):
    with pytest.raises(MeasureError, match=message):
        line_fit(currents, frequencies)


# FE_LINEARITY
def test_sweep():
    notes = []
    found = linearity("linearity_sweep", vdd=1.8, notes=notes)

    # f = I / (C Vs + I t_dead), 1 nA / (1.25 pF * 0.4 V + 1 nA * 2 us) = 1 / 502 us = 1992.03 Hz
    assert [note.split(", ")[0] for note in notes] == [
        "1e-10 A: 199.92 Hz", "3.162e-10 A: 631.657 Hz", "1e-09 A: 1992.03 Hz", "3.162e-09 A: 6245.55 Hz",
        "1e-08 A: 19230.8 Hz"]

    # 1 / (5 ms + 2 us) = 199.920 Hz and 1 / (50 us + 2 us) = 19230.8 Hz
    assert found["frequency_low_hz"] == pytest.approx(199.920, abs=1e-3)
    assert found["frequency_high_hz"] == pytest.approx(19230.77, abs=1e-2)

    frequencies = [current / (C_RAMP * SWING + current * DEAD) for current in CURRENTS]
    errors = line_fit(CURRENTS, frequencies)[2]
    assert found["line_error_pct"] == pytest.approx(100 * max(abs(error) for error in errors), rel=1e-6)
    assert found["c_ramp_pf"] == pytest.approx((1.25,) * 5, rel=1e-6)
    assert found["trip_offset_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["comparator_delay_us"] == pytest.approx(0.5, abs=1e-6)
    assert found["held_reset_us"] == pytest.approx(1.5, abs=1e-6)
    assert found["dead_time_us"] == pytest.approx(2.0, abs=1e-6)


def test_ramp_start_just_inside_the_window():
    # 49.9 mV above V_lo, inside 0 to 50 mV, and one period of 5 ms + 2 us
    found = linearity_point(CASES / "linearity_start_just_inside" / "fe_linearity_0.txt", 1)
    assert found["frequency"] == pytest.approx(199.920, abs=1e-3)
    assert found["comparator_delay"] == pytest.approx(0.5e-6, abs=1e-12)


@pytest.mark.parametrize("case, message", [
    ("linearity_no_pulse", "fout never pulses"),
    ("linearity_one_pulse", "1 pulse of fout, 2 needed for 1 period"),
    ("linearity_garbled", "line 7 is not numeric"),
    ("linearity_missing_column", "the header lacks vsn"),
    ("linearity_truncated", "the last line is cut off"),
    ("linearity_gap", "not numbered from 0 without a gap"),
    ("linearity_start_just_outside", "starts 50.1 mV above V_lo, not within 0 to 50 mV"),
    ("linearity_ratio_low", "output is 0.499 times the sensor current"),
    ("linearity_ratio_high", "output is 2.001 times the sensor current"),
    ("linearity_iin_below_vsn", r"v\(iin\) = 0.249 V lies outside VSN = 0.25 V"),
    ("linearity_tripped_at_start", "fout is high at the start"),
    ("linearity_v_lo_moved", "V_lo moves by 5.1 mV within the run"),
    ("linearity_from_316p", "runs from 3.16228e-10 A to 1e-08 A, not from 1e-10 A"),
    ("linearity_missing_trip", "the header lacks trip"),
    ("linearity_never_trips", "fe_linearity_0.txt: the comparator never trips"),
    ("linearity_trip_stalls_below", "fe_linearity_0.txt: the comparator never trips"),
])
def test_broken_linearity_run_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        linearity(case)


def test_linearity_at_another_supply_fails():
    with pytest.raises(MeasureError, match="ran at vdd 1.8 V, not at 1.62 V"):
        linearity("linearity_sweep", vdd=1.62)


def test_linearity_without_files_fails(tmp_path):
    with pytest.raises(MeasureError, match="no fe_linearity_N.txt file"):
        measure_linearity(tmp_path / "fe_linearity_0.txt")


# TRIP LEVEL
def test_output_that_stalls_above_a_fifth_of_the_supply_marks_the_trip():
    # The sweep's first point, whose comparator trips at V_lo, with the output capped at 0.21 of
    # the supply. Its rise from 2 ns before the trip now meets 0.2 after 10 ns * 0.2 / 0.21, so
    # the mark comes 7.52 ns late, while the ramp falls at 80 V/s.
    found = linearity_point(CASES / "linearity_trip_stalls_above" / "fe_linearity_0.txt", 1)
    assert found["trip_offset"] == pytest.approx(-80 * (10e-9 * 0.2 / 0.21 - 2e-9), abs=1e-12)


def test_hand_trip_offset_and_delay():
    # The comparator's output leaves VSS 0.25 us after the ramp crosses 3 mV over V_lo, and fout
    # rises 0.5 us after that. At 100 pA the ramp falls at 100 pA / 1.25 pF = 80 V/s, so it is
    # 80 V/s * 0.25 us = 20 uV lower when the output leaves VSS, and the offset reads 2.98 mV. At
    # 10 nA it falls at 8 mV/us and reaches 2.98 mV 0.02 mV / 8 mV/us = 2.5 ns after 3 mV, 0.75 us
    # before fout's rise.
    found = linearity("linearity_trip_hand")
    assert found["trip_offset_mv"] == pytest.approx(2.98, abs=1e-9)
    assert found["comparator_delay_us"] == pytest.approx(0.75 - 0.0025, abs=1e-9)
    assert found["held_reset_us"] == pytest.approx(1.5, abs=1e-9)
    assert found["dead_time_us"] == pytest.approx(2.2475, abs=1e-9)


@pytest.mark.parametrize("case, offset", [("linearity_trip_above", 6.0), ("linearity_trip_below", -6.0)])
def test_trip_offset_of_either_sign_leaves_the_delay(case, offset):
    # Timed from V_lo at 8 mV/us, 6 mV would have moved the delay by 0.75 us either way.
    found = linearity(case)
    assert found["trip_offset_mv"] == pytest.approx(offset, abs=1e-9)
    assert found["comparator_delay_us"] == pytest.approx(0.5, abs=1e-9)
    assert found["dead_time_us"] == pytest.approx(2.0, abs=1e-9)


def test_trip_level_reached_just_before_and_just_after_the_first_rise():
    # At 10 nA the ramp reaches the level found at 100 pA, 2 mV below V_lo, 10 ns before fout rises,
    # and in the second sweep 10 ns after it.
    assert linearity("linearity_trip_just_before")["comparator_delay_us"] == pytest.approx(0.01, abs=1e-9)
    with pytest.raises(MeasureError, match="fe_linearity_4.txt: the ramp does not fall through the comparator's "
                                           "trip level, -2.000 mV over V_lo, before the first rise of fout"):
        linearity("linearity_trip_just_after")


# FE_RESET
@pytest.mark.parametrize("case, residual", [("reset_low_larger", 1.0), ("reset_high_larger", 1.5)])
def test_reset_residual(case, residual):
    # |404 - 400| / 400 = 1.0 % with 1.62 V the larger, |406 - 400| / 400 = 1.5 % with 1.98 V the larger.
    # The first reset lifts the ramp to 1.25 V at every supply, so only the second shows a residual.
    found = reset(case)
    assert found["residual_pct"] == pytest.approx(residual, abs=1e-6)
    assert found["swing_mv"] == pytest.approx(400.0, abs=1e-6)


def test_reset_whose_v_lo_moves_fails():
    # V_lo 5.1 mV above its first value on the last sample of the 1.62 V run
    with pytest.raises(MeasureError, match="V_lo moves by 5.1 mV within the run"):
        reset("reset_v_lo_moved")


def test_point_whose_v_lo_moves_just_less_than_the_limit_passes():
    # V_lo 4.9 mV above its first value on one sample, inside 5 mV
    found = linearity_point(CASES / "linearity_v_lo_just_steady" / "fe_linearity_0.txt", 1)
    assert found["frequency"] > 0


def test_reset_with_one_complete_pulse_fails():
    with pytest.raises(MeasureError, match="fe_reset_2.txt: 1 complete pulse of fout, 2 needed"):
        reset("reset_one_pulse")


# COMMAND LINE
def run(*arguments):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "smidgen.converter_measure", *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=clean)


def test_command_prints_the_line_error():
    done = run("fe_linearity", str(CASES / "linearity_sweep" / "fe_linearity_0.txt"))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().split("\n")
    assert f"line_error_pct = {linearity('linearity_sweep')['line_error_pct']:.6g}" in lines
    assert lines.count("c_ramp_pf = 1.25") == 5
    notes = done.stderr.strip().split("\n")
    assert len(notes) == 5 and all(line.startswith("note: ") for line in notes)


def test_command_prints_the_reset_residual():
    done = run("fe_reset", str(CASES / "reset_high_larger" / "fe_reset_0.txt"))
    assert done.returncode == 0, done.stderr
    assert done.stdout == "residual_pct = 1.5\nswing_mv = 400\n"


@pytest.mark.parametrize("arguments, message", [
    (("fe_linearity", str(CASES / "linearity_one_pulse" / "fe_linearity_0.txt")), "needed for 1 period"),
    (("fe_reset", str(CASES / "reset_one_pulse" / "fe_reset_0.txt")), "1 complete pulse of fout"),
])
def test_command_fails_without_figures(arguments, message):
    done = run(*arguments)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith(f"error: {arguments[0]}: ") and message in done.stderr


def test_usage_errors(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2
    assert main(["no_bench"]) == 2
    assert main(["fe_linearity", "a", "b"]) == 2
    assert main(["fe_reset"]) == 2
    assert "usage:" in capsys.readouterr().err

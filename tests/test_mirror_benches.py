import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from smidgen.measure import MeasureError, main, measure_mirror_ac, measure_mirror_recovery

ROOT = Path(__file__).resolve().parents[1]
AC = Path(__file__).resolve().parent / "cases" / "mirror_ac"
RECOVERY = Path(__file__).resolve().parent / "cases" / "mirror_recovery"


def peaking(name, op="op.txt", vdd=None, report=None):
    return measure_mirror_ac(AC / name, vdd, AC / op, report=report)["peaking_db"]


def recovery(name, vdd=None):
    return measure_mirror_recovery(RECOVERY / name, vdd)["recovery_ms"]


# PEAKING
def test_peaking_just_over_the_limit():
    assert peaking("peaking_just_over.txt") == pytest.approx(1.01, abs=1e-6)


def test_peaking_just_inside_the_limit():
    assert peaking("peaking_just_inside.txt") == pytest.approx(0.99, abs=1e-6)


@pytest.mark.parametrize("name, worst", [("worst_first.txt", "10 pA with 0 F"), ("worst_last.txt", "10 nA with 2 pF")])
def test_worst_combination_is_taken_and_named(name, worst):
    notes = []
    assert peaking(name, report=notes.append) == pytest.approx(3.0, abs=1e-6)
    assert len(notes) == 1 and worst in notes[0]


def test_first_order_response_has_no_peaking():
    # |1/(1 + s tau)| falls from its low-frequency value, so the maximum is the first point.
    assert peaking("first_order.txt") == pytest.approx(0.0, abs=1e-9)


def test_second_order_response_peaks_as_calculated():
    # 1/(1 + s/(w0 Q) + s^2/w0^2) peaks at Q/sqrt(1 - 1/(4 Q^2)), 6.30 dB for Q = 2.
    q = 2
    assert peaking("second_order_q2.txt") == pytest.approx(20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q))), abs=0.05)


# RESPONSES THAT MUST FAIL
@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "no such file"),
    ("empty.txt", "empty"),
    ("truncated.txt", "cut off"),
    ("garbled.txt", "line 43 is not numeric"),
    ("missing.txt", "no response at 100 pA with 50 fF"),
    ("repeated.txt", "1 nA with 2 pF on iin is written twice"),
    ("repeated_in_place.txt", "1 nA with 2 pF on iin is written twice"),
    ("not_flat.txt", "10 nA with 50 fF on iin is not flat"),
    ("falling_frequency.txt", "does not rise in frequency"),
    ("zero_output.txt", "not positive"),
])
def test_broken_response_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        peaking(name)


@pytest.mark.parametrize("op, message", [
    ("no_such_file.txt", "no such file"),
    ("empty.txt", "empty"),
    ("op_27kv.txt", r"v\(iin\) is 2\d{4}"),
    ("op_below_shift.txt", "outside VSN"),
    ("op_missing.txt", "no operating point at 100 pA with 2 pF"),
    ("op_repeated.txt", "100 pA with 0 F on iin is written twice"),
    ("op_other_current.txt", "not a combination"),
])
def test_broken_operating_point_fails(op, message):
    with pytest.raises(MeasureError, match=message):
        peaking("first_order.txt", op=op)


def test_operating_point_of_another_supply_fails():
    with pytest.raises(MeasureError, match="not at 1.62"):
        peaking("first_order.txt", vdd=1.62)


# RECOVERY
def test_recovery_just_over_the_limit():
    assert recovery("just_over_50ms.txt") == pytest.approx(50.5, abs=0.05)


def test_recovery_just_inside_the_limit():
    assert recovery("just_inside_50ms.txt") == pytest.approx(49.5, abs=0.05)


def test_exponential_approach_settles_as_calculated():
    # 10 pA (1 - exp(-t/tau)) is within 5 % of 10 pA from tau ln 20.
    assert recovery("exponential_10ms.txt") == pytest.approx(10 * math.log(20), rel=0.01)


def test_band_left_early_is_the_last_departure():
    assert recovery("left_early.txt") == pytest.approx(13.0, abs=1e-6)


def test_band_left_late_is_the_last_departure():
    assert recovery("left_late.txt") == pytest.approx(203.0, abs=1e-6)


def test_collapsed_held_state_below_shift_is_measured():
    assert recovery("collapsed_85c.txt") == pytest.approx(150, abs=0.1)


@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "no such file"),
    ("empty.txt", "empty"),
    ("truncated.txt", "cut off"),
    ("garbled.txt", "line 31 is not numeric"),
    ("unsettled.txt", "has not settled"),
    ("settles_late.txt", "last 20 %"),
    ("no_step.txt", "not from 1e-12 A to 1e-11 A"),
    ("held_in_band.txt", "held state was not 1 pA"),
    ("false_solution_85c.txt", r"v\(iin\) is 2\d{4}"),
    ("below_vss.txt", "outside VSS"),
    ("time_not_rising.txt", "time does not rise"),
])
def test_broken_recovery_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        recovery(name)


def test_recovery_of_another_supply_fails():
    with pytest.raises(MeasureError, match="not at 1.62"):
        recovery("left_early.txt", vdd=1.62)


# COMMAND LINE
def run(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "smidgen.measure", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=60,
                          env=env or {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})


def test_command_prints_the_peaking():
    done = run("mirror_ac", str(AC / "worst_last.txt"), str(AC / "op.txt"))
    assert done.returncode == 0, done.stderr
    assert done.stdout == "peaking_db = 3\n"
    assert "note: peaking_db is largest at 10 nA with 2 pF on iin" in done.stderr


def test_command_prints_the_recovery():
    done = run("mirror_recovery", str(RECOVERY / "left_late.txt"))
    assert done.returncode == 0, done.stderr
    assert done.stdout == "recovery_ms = 203\n"


def test_command_reads_the_run_folder(tmp_path):
    shutil.copy(AC / "worst_first.txt", tmp_path / "mirror_ac.txt")
    shutil.copy(AC / "op.txt", tmp_path / "mirror_ac_op.txt")
    shutil.copy(RECOVERY / "left_early.txt", tmp_path / "mirror_recovery.txt")
    env = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"}
    assert run("mirror_ac", env=env).stdout == "peaking_db = 3\n"
    assert run("mirror_recovery", env=env).stdout == "recovery_ms = 13\n"


def test_command_checks_the_run_supply(tmp_path):
    shutil.copy(RECOVERY / "left_early.txt", tmp_path / "mirror_recovery.txt")
    done = run("mirror_recovery", env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.62"})
    assert done.returncode != 0 and done.stdout == "" and "not at 1.62" in done.stderr


@pytest.mark.parametrize("arguments", [
    ("mirror_ac", str(AC / "first_order.txt"), str(AC / "op_27kv.txt")),
    ("mirror_ac", str(AC / "missing.txt"), str(AC / "op.txt")),
    ("mirror_ac", str(AC / "garbled.txt"), str(AC / "op.txt")),
    ("mirror_ac", str(AC / "first_order.txt"), str(AC / "no_such_file.txt")),
    ("mirror_recovery", str(RECOVERY / "unsettled.txt")),
    ("mirror_recovery", str(RECOVERY / "false_solution_85c.txt")),
    ("mirror_recovery", str(RECOVERY / "empty.txt")),
    ("mirror_recovery", str(RECOVERY / "no_such_file.txt")),
])
def test_command_fails_without_figures(arguments):
    done = run(*arguments)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "error:" in done.stderr


def test_command_fails_without_a_run_folder(tmp_path):
    done = run("mirror_ac", env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and done.stdout == "" and "no such file" in done.stderr


def test_command_takes_one_file_for_the_recovery(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["mirror_recovery", str(RECOVERY / "left_early.txt"), str(RECOVERY / "left_late.txt")]) == 2
    assert main(["mirror_recovery"]) == 2
    assert main(["mirror_ac"]) == 2

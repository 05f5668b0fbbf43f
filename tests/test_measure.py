import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from smidgen.measure import MeasureError, main, measure_mirror_dc

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "mirror_dc"


def figures(name, vdd=None, floor=None):
    return measure_mirror_dc(CASES / name, vdd, CASES / (floor or name))


# GAIN ERROR
def test_gain_error_just_over_the_limit():
    assert figures("gain_just_over.txt")["gain_error_pct"] == pytest.approx(20.1, abs=1e-6)


def test_gain_error_just_inside_the_limit():
    assert figures("gain_just_inside.txt")["gain_error_pct"] == pytest.approx(19.9, abs=1e-6)


def test_worst_point_first():
    found = figures("worst_first.txt")
    assert found["gain_error_pct"] == pytest.approx(7.0, abs=1e-6)
    assert found["gain_error_1p_pct"] == pytest.approx(9.0, abs=1e-6)


def test_worst_point_last():
    found = figures("worst_last.txt")
    assert found["gain_error_pct"] == pytest.approx(6.0, abs=1e-6)
    assert found["gain_error_1p_pct"] == pytest.approx(6.0, abs=1e-6)


# RATIO DRIFT
def test_drift_just_over_the_limit():
    assert figures("drift_just_over.txt")["ratio_drift_pct"] == pytest.approx(0.519166, abs=1e-5)


def test_drift_just_inside_the_limit():
    assert figures("drift_just_inside.txt")["ratio_drift_pct"] == pytest.approx(0.498818, abs=1e-5)


# HEADROOM
def test_headroom_is_taken_at_the_top_point():
    assert figures("headroom.txt", vdd=1.62)["headroom_v"] == pytest.approx(0.315, abs=1e-9)


# RATIO AT 100 pA
@pytest.mark.parametrize("name, ratio", [("worst_first.txt", 0.97), ("worst_last.txt", 1.02)])
def test_ratio_is_taken_at_100p_of_the_main_sweep(name, ratio):
    found = measure_mirror_dc(CASES / name, None, CASES / "headroom.txt")
    assert found["ratio_100p"] == pytest.approx(ratio, abs=1e-9)


# FILES THAT MUST FAIL
@pytest.mark.parametrize("name, message", [
    ("no_such_file.txt", "no such file"),
    ("empty.txt", "empty"),
    ("garbled.txt", "line 7 is not numeric"),
    ("truncated.txt", "cut off"),
    ("short_sweep.txt", "no point at 1e-08"),
])
def test_broken_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        figures(name)


def test_false_solution_fails():
    with pytest.raises(MeasureError, match=r"v\(iin\) is 2\d{4}"):
        figures("false_solution_85c.txt")


def test_input_below_shift_fails():
    with pytest.raises(MeasureError, match="outside VSN"):
        figures("below_shift.txt")


def test_supply_of_another_run_fails():
    with pytest.raises(MeasureError, match="not at 1.62"):
        figures("gain_just_inside.txt", vdd=1.62)


def test_missing_window_point_fails(tmp_path):
    lines = (CASES / "worst_last.txt").read_text().split("\n")
    del lines[10]
    (tmp_path / "gap.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="skips"):
        measure_mirror_dc(tmp_path / "gap.txt", floor_path=CASES / "worst_last.txt")


# COMMAND LINE
def run(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "smidgen.measure", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=env or {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})


def test_command_prints_every_figure():
    done = run("mirror_dc", str(CASES / "worst_first.txt"), str(CASES / "worst_first.txt"))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert list(printed) == ["gain_error_pct", "headroom_v", "ratio_drift_pct", "gain_error_1p_pct", "ratio_100p"]
    assert float(printed["gain_error_pct"]) == pytest.approx(7.0, rel=1e-5)
    assert float(printed["ratio_100p"]) == pytest.approx(0.97, rel=1e-5)


def test_command_reads_the_run_folder(tmp_path):
    shutil.copy(CASES / "headroom.txt", tmp_path / "mirror_dc.txt")
    shutil.copy(CASES / "headroom.txt", tmp_path / "mirror_dc_floor.txt")
    done = run("mirror_dc", env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.62"})
    assert done.returncode == 0, done.stderr
    assert "headroom_v = 0.315\n" in done.stdout


@pytest.mark.parametrize("name", ["false_solution_85c.txt", "garbled.txt", "empty.txt", "no_such_file.txt"])
def test_command_fails_without_figures(name):
    done = run("mirror_dc", str(CASES / name), str(CASES / "worst_first.txt"))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "error:" in done.stderr


def test_command_needs_a_file_and_a_known_bench(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["mirror_dc"]) != 0
    assert main(["no_bench", str(CASES / "worst_first.txt")]) != 0


# FLOOR SWEEP
def test_floor_below_shift_withholds_only_the_floor_figure():
    notes = []
    found = measure_mirror_dc(CASES / "worst_first.txt", None, CASES / "below_shift.txt", report=notes.append)
    assert list(found) == ["gain_error_pct", "headroom_v", "ratio_drift_pct", "ratio_100p"]
    assert found["gain_error_pct"] == pytest.approx(7.0, abs=1e-6)
    assert len(notes) == 1 and "outside VSN" in notes[0]


def test_floor_false_solution_withholds_the_floor_figure():
    notes = []
    found = measure_mirror_dc(CASES / "worst_last.txt", None, CASES / "false_solution_85c.txt", report=notes.append)
    assert "gain_error_1p_pct" not in found
    assert "v(iin) is 2" in notes[0]


def test_floor_outside_window_raises_without_a_report():
    with pytest.raises(MeasureError, match="outside VSN"):
        measure_mirror_dc(CASES / "worst_first.txt", None, CASES / "below_shift.txt")


def test_main_sweep_outside_window_fails_whatever_the_floor():
    with pytest.raises(MeasureError, match="outside VSN"):
        measure_mirror_dc(CASES / "below_shift.txt", None, CASES / "worst_first.txt", report=print)


@pytest.mark.parametrize("name, message", [("no_such_file.txt", "no such file"), ("garbled.txt", "not numeric"),
                                           ("empty.txt", "empty"), ("truncated.txt", "cut off")])
def test_broken_floor_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        measure_mirror_dc(CASES / "worst_first.txt", None, CASES / name, report=print)


def test_command_reports_a_withheld_floor():
    done = run("mirror_dc", str(CASES / "worst_first.txt"), str(CASES / "below_shift.txt"))
    assert done.returncode == 0, done.stderr
    assert "gain_error_1p_pct" not in done.stdout
    assert "gain_error_pct = 7\n" in done.stdout
    assert "withheld" in done.stderr

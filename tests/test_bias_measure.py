import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from smidgen.bias_measure import MeasureError, at_temperature, main, measure_bias_dc, measure_bias_startup

ROOT = Path(__file__).resolve().parents[1]
DC = Path(__file__).resolve().parent / "cases" / "bias_dc"
STARTUP = Path(__file__).resolve().parent / "cases" / "bias_startup"


def dc(name, load=None, vdd=None, notes=None):
    return measure_bias_dc(DC / f"{name}.txt", vdd, DC / (load or f"{name}_load.txt"),
                           report=None if notes is None else notes.append)


def startup(fast="fast.txt", slow="slow.txt", op="op.txt", vdd=None, notes=None):
    return measure_bias_startup(STARTUP / op, vdd, STARTUP / fast, STARTUP / slow,
                                report=None if notes is None else notes.append)


# INTERPOLATION AT 27 C
def test_interpolation_between_25_and_30_c():
    # v_lo is 0.800008 V at 25 C and 0.800018 V at 30 C, so 0.800008 + 2/5 * 0.000010 = 0.800012 V at 27 C.
    # The curve itself, 0.80 + 2e-6 * (T - 27)^2, would give 0.800000 V.
    assert dc("hand", vdd=1.8)["v_lo_v"] == pytest.approx(0.800012, abs=1e-9)


def test_interpolation_of_the_extractor():
    # 9.92 nA at 25 C and 10.12 nA at 30 C give 9.92 + 2/5 * 0.20 = 10.00 nA at 27 C
    assert dc("hand")["extractor_na"] == pytest.approx(10.0, abs=1e-9)


def test_interpolation_on_a_short_grid():
    assert at_temperature((20.0, 30.0), (1.0, 2.0)) == pytest.approx(1.7)
    assert at_temperature((27.0, 30.0), (1.0, 2.0)) == 1.0
    with pytest.raises(MeasureError, match="does not reach 27 C"):
        at_temperature((30.0, 35.0), (1.0, 2.0))


# DRIFT
def test_hand_drift_of_v_hi():
    # v_hi is 1.25 V + 80 uV/C * (T - 27), 1.24464 V at -40 C and 1.25464 V at 85 C,
    # so 100 * 0.01 / 1.25 = 0.8 %
    assert dc("hand")["v_hi_drift_pct"] == pytest.approx(0.8, abs=1e-9)


def test_drift_just_over_the_limit():
    assert dc("drift_just_over")["drift_pct"] == pytest.approx(2.01, abs=1e-9)


def test_drift_just_inside_the_limit():
    assert dc("drift_just_inside")["drift_pct"] == pytest.approx(1.99, abs=1e-9)


@pytest.mark.parametrize("name, worst, drift, other", [("rising", "v_lo", 1.5, 0.8), ("falling", "v_hi", 1.2, 0.5)])
def test_drift_is_the_worse_reference(name, worst, drift, other):
    notes = []
    found = dc(name, notes=notes)
    assert found["drift_pct"] == pytest.approx(drift, abs=1e-9)
    assert found[f"{worst}_drift_pct"] == pytest.approx(drift, abs=1e-9)
    assert min(found["v_lo_drift_pct"], found["v_hi_drift_pct"]) == pytest.approx(other, abs=1e-9)
    assert f"drift_pct is the drift of {worst}," in notes[0]


# VSN, EXTRACTOR AND SUPPLY CURRENT
def test_rising_sweep_picks_its_ends():
    # lowest VSN unloaded at -40 C, highest loaded at 85 C, where the load shifts VSN most
    notes = []
    found = dc("rising", notes=notes)
    assert found["vsn_low_v"] == pytest.approx(0.2866, abs=1e-9)
    assert found["vsn_high_v"] == pytest.approx(0.31335, abs=1e-9)
    assert found["vsn_v"] == (found["vsn_low_v"], found["vsn_high_v"])
    assert found["vsn_load_shift_mv"] == pytest.approx(1.75, abs=1e-6)
    assert found["extractor_low_na"] == pytest.approx(7.32, abs=1e-9)
    assert found["extractor_high_na"] == pytest.approx(12.32, abs=1e-9)
    assert found["idd_ua"] == pytest.approx(2.242, abs=1e-9)
    assert notes[1:] == ["lowest vsn 0.2866 V at -40 C, no load", "highest vsn 0.31335 V at 85 C, 20 nA load"]


def test_falling_sweep_picks_its_ends():
    # lowest VSN loaded at 85 C, highest unloaded at -40 C, where the load shifts VSN most
    notes = []
    found = dc("falling", notes=notes)
    assert found["vsn_low_v"] == pytest.approx(0.2879, abs=1e-9)
    assert found["vsn_high_v"] == pytest.approx(0.3134, abs=1e-9)
    assert found["vsn_v"] == (found["vsn_low_v"], found["vsn_high_v"])
    assert found["vsn_load_shift_mv"] == pytest.approx(1.75, abs=1e-6)
    assert found["extractor_low_na"] == pytest.approx(7.68, abs=1e-9)
    assert found["extractor_high_na"] == pytest.approx(12.68, abs=1e-9)
    assert found["idd_ua"] == pytest.approx(2.268, abs=1e-9)
    assert notes[1:] == ["lowest vsn 0.2879 V at 85 C, 20 nA load", "highest vsn 0.3134 V at -40 C, no load"]


def test_references_at_27_c():
    found = dc("rising", vdd=1.8)
    assert found["v_lo_v"] == pytest.approx(0.80, abs=1e-9)
    assert found["v_hi_v"] == pytest.approx(1.25, abs=1e-9)


# DC FILES THAT MUST FAIL
@pytest.mark.parametrize("name, load, message", [
    ("no_such_file", None, "no such file"),
    ("empty", None, "empty"),
    ("garbled", None, "line 10 is not numeric"),
    ("truncated", None, "cut off"),
    ("missing_column", None, "lacks vsn"),
    ("temp_gap", None, "skips from 25 C to 35 C"),
    ("temp_short", None, "runs from -40 C to 80 C"),
    ("temp_repeated", None, "does not rise from 5 C to 5 C"),
    ("hand", "extra_point_load.txt", "temperatures differ"),
    ("hand", "load_changes_load.txt", "load on VSN changes"),
    ("hand_load", "hand.txt", "load on VSN is 2e-08 A, not 0 A"),
    ("hand", "hand.txt", "load on VSN is 0 A, not 2e-08 A"),
    ("supply_changes", "hand_load.txt", "supply changes"),
    ("hand", "other_supply_load.txt", "supply is 1.62 V"),
    ("references_swapped", "hand_load.txt", "v_lo .* is not below v_hi"),
    ("vsn_false_solution", "hand_load.txt", "vsn is 23000 V at 85 C, outside 0 to VDD"),
    ("v_lo_collapsed", "hand_load.txt", "v_lo is 0 V at -40 C"),
    ("extractor_dead", "hand_load.txt", "extractor is 0 A at -40 C, not positive"),
    ("idd_negative", "hand_load.txt", "supply_current is -1.732e-06 A at -40 C"),
    ("hand", "no_such_file.txt", "no_such_file.txt: no such file"),
    ("hand", "truncated.txt", "truncated.txt: the last line is cut off"),
])
def test_broken_dc_run_fails(name, load, message):
    with pytest.raises(MeasureError, match=message):
        dc(name, load or "hand_load.txt")


def test_dc_supply_of_another_run_fails():
    with pytest.raises(MeasureError, match="not at 1.62"):
        dc("hand", vdd=1.62)


def test_dc_load_file_defaults_to_the_neighbour(tmp_path):
    shutil.copy(DC / "rising.txt", tmp_path / "bias_dc.txt")
    shutil.copy(DC / "rising_load.txt", tmp_path / "bias_dc_load.txt")
    assert measure_bias_dc(tmp_path / "bias_dc.txt")["vsn_high_v"] == pytest.approx(0.31335, abs=1e-9)


# SETTLING
def test_nominal_ramps_settle():
    assert startup(vdd=1.8) == {"settle_fast_ms": pytest.approx(0.05), "settle_slow_ms": pytest.approx(1.2),
                                "started": 1, "startup_na": pytest.approx(0.15)}


def test_ramp_settling_just_late_is_not_started():
    notes = []
    found = startup(slow="slow_just_late.txt", notes=notes)
    assert found["settle_slow_ms"] == pytest.approx(2.01)
    assert found["started"] == 0
    assert notes == ["the slow ramp settles at 2.01 ms, after 2 ms"]


def test_ramp_settling_just_in_time_is_started():
    found = startup(slow="slow_just_in_time.txt")
    assert found["settle_slow_ms"] == pytest.approx(1.99)
    assert found["started"] == 1


def test_late_fast_ramp_is_not_started():
    notes = []
    found = startup(fast="fast_just_late.txt", notes=notes)
    assert found["settle_fast_ms"] == pytest.approx(2.01)
    assert found["settle_slow_ms"] == pytest.approx(1.2)
    assert found["started"] == 0
    assert notes == ["the fast ramp settles at 2.01 ms, after 2 ms"]


@pytest.mark.parametrize("name, note", [
    ("extractor_just_outside.txt", "extractor +10.1 % (band +/-10 %)"),
    ("v_lo_just_outside.txt", "v_lo -1.1 % (band +/-1 %)"),
    ("vsn_just_outside.txt", "vsn +1.1 % (band +/-1 %)"),
    ("vsn_ringing.txt", "vsn -4 % (band +/-1 %)"),
])
def test_ramp_ending_outside_its_band_has_not_settled(name, note):
    notes = []
    found = startup(slow=name, notes=notes)
    assert "settle_slow_ms" not in found
    assert found["started"] == 0
    assert len(notes) == 1 and notes[0].startswith("the slow ramp has not settled") and notes[0].endswith(note)


@pytest.mark.parametrize("name", ["extractor_just_inside.txt", "v_lo_just_inside.txt", "vsn_just_inside.txt"])
def test_ramp_ending_just_inside_its_band_settles(name):
    found = startup(slow=name)
    assert found["settle_slow_ms"] == pytest.approx(1.2)
    assert found["started"] == 1


def test_last_departure_sets_the_settling_time():
    # v_hi is 1.5 % low at the one sample at 1.8 ms, so the final stretch starts at 1.85 ms
    assert startup(slow="left_and_returned.txt")["settle_slow_ms"] == pytest.approx(1.85)


def test_startup_current_is_its_magnitude():
    # the op file holds -0.15 nA
    assert startup()["startup_na"] == pytest.approx(0.15)


# START-UP FILES THAT MUST FAIL
@pytest.mark.parametrize("files, message", [
    ({"fast": "no_such_file.txt"}, "no such file"),
    ({"slow": "empty.txt"}, "empty"),
    ({"slow": "garbled.txt"}, "line 15 is not numeric"),
    ({"fast": "truncated.txt"}, "cut off"),
    ({"slow": "missing_column.txt"}, "lacks v_hi"),
    ({"fast": "slow.txt", "slow": "fast.txt"}, "slow.txt: the supply reaches vdd at 999.4 us, later than 2 us"),
    ({"slow": "fast.txt"}, "fast.txt: the supply reaches vdd at 0.0009994 ms, earlier than 0.9 ms"),
    ({"op": "op_dead.txt"}, "extractor carries -2.1e-17 A, so the op found a dead state"),
    ({"op": "op_dead_references.txt"}, "not in order inside 0 to VDD"),
    ({"op": "op_vsn_dead.txt"}, "vsn is 0 V, not between 0 and v_lo"),
    ({"op": "op_two_rows.txt"}, "2 rows of values"),
    ({"op": "no_such_file.txt"}, "no such file"),
    ({"slow": "not_from_zero.txt"}, "the supply starts at 1.8 V"),
    ({"slow": "short_run.txt"}, "ends at 2 ms, before 2.5 ms"),
    ({"slow": "time_repeated.txt"}, "time does not rise"),
    ({"slow": "supply_short.txt"}, "supply ends at 1.75 V"),
    ({"slow": "in_band_at_start.txt"}, "in band from the first point"),
])
def test_broken_startup_run_fails(files, message):
    with pytest.raises(MeasureError, match=message):
        startup(**files)


def test_startup_supply_of_another_run_fails():
    with pytest.raises(MeasureError, match="not at 1.62"):
        startup(vdd=1.62)


# COMMAND LINE
def run(*arguments, env=None):
    clean = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    return subprocess.run([sys.executable, "-m", "smidgen.bias_measure", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env=env or clean)


def printed(stdout):
    return [tuple(line.split(" = ")) for line in stdout.strip().split("\n")]


def test_command_prints_every_dc_figure():
    done = run("bias_dc", str(DC / "falling.txt"), str(DC / "falling_load.txt"))
    assert done.returncode == 0, done.stderr
    lines = printed(done.stdout)
    assert [name for name, _ in lines] == [
        "v_lo_v", "v_hi_v", "v_lo_drift_pct", "v_hi_drift_pct", "drift_pct", "vsn_low_v", "vsn_high_v",
        "vsn_v", "vsn_v", "vsn_load_shift_mv", "extractor_na", "extractor_low_na", "extractor_high_na", "idd_ua"]
    assert [value for name, value in lines if name == "vsn_v"] == ["0.2879", "0.3134"]
    assert dict(lines)["drift_pct"] == "1.2"
    assert dict(lines)["idd_ua"] == "2.268"
    notes = done.stderr.strip().split("\n")
    assert len(notes) == 3 and all(line.startswith("note: ") for line in notes)


def test_command_reads_the_run_folder(tmp_path):
    for name, run_name in (("op.txt", "bias_startup_op.txt"), ("fast.txt", "bias_startup_fast.txt"),
                           ("slow_just_late.txt", "bias_startup_slow.txt")):
        shutil.copy(STARTUP / name, tmp_path / run_name)
    done = run("bias_startup", env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout) == [("settle_fast_ms", "0.05"), ("settle_slow_ms", "2.01"), ("started", "0"),
                                    ("startup_na", "0.15")]
    assert done.stderr == "note: the slow ramp settles at 2.01 ms, after 2 ms\n"


def test_command_run_folder_at_another_supply_fails(tmp_path):
    shutil.copy(DC / "hand.txt", tmp_path / "bias_dc.txt")
    shutil.copy(DC / "hand_load.txt", tmp_path / "bias_dc_load.txt")
    done = run("bias_dc", env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.62"})
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("error: bias_dc: ") and "not at 1.62 V" in done.stderr


@pytest.mark.parametrize("arguments", [
    ("bias_dc", str(DC / "garbled.txt"), str(DC / "hand_load.txt")),
    ("bias_dc", str(DC / "hand.txt"), str(DC / "empty.txt")),
    ("bias_startup", str(STARTUP / "op_dead.txt"), str(STARTUP / "fast.txt"), str(STARTUP / "slow.txt")),
    ("bias_startup", str(STARTUP / "op.txt"), str(STARTUP / "slow.txt"), str(STARTUP / "fast.txt")),
])
def test_command_fails_without_figures(arguments):
    done = run(*arguments)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith(f"error: {arguments[0]}: ")


def test_usage_errors(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 2
    assert main(["no_bench"]) == 2
    assert main(["bias_dc", "a", "b", "c"]) == 2
    assert main(["bias_dc"]) == 2
    assert "usage:" in capsys.readouterr().err


def test_direct_call_prints_each_vsn_value(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main(["bias_dc", str(DC / "rising.txt"), str(DC / "rising_load.txt")]) == 0
    out = capsys.readouterr().out
    assert out.count("vsn_v = ") == 2
    assert "vsn_v = 0.2866\nvsn_v = 0.31335\n" in out

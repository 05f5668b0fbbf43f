import shutil
from pathlib import Path

import pytest

from smidgen.bias_table import dc_table, figures, main, runs, startup_table
from smidgen.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "bias_dc"
DC_POST = """note: drift_pct is the drift of v_hi
v_lo_v = 0.8011
v_hi_v = 1.2518
v_lo_drift_pct = 0.21
v_hi_drift_pct = 0.22
drift_pct = 0.22
vsn_low_v = 0.2507
vsn_high_v = 0.2532
vsn_v = 0.2507
vsn_v = 0.2532
vsn_load_shift_mv = 0.034
extractor_na = 53.1
extractor_low_na = 46.4
extractor_high_na = 59.4
idd_ua = 1.88
"""
STARTUP_POST = """retried_fast = 1
settle_fast_ms = 0.058
settle_slow_ms = 0.746
started = 1
startup_na = 11.0
"""


def spec_folder(tmp_path, dc_post=DC_POST, startup_post=STARTUP_POST):
    dc = tmp_path / "bias_dc" / "tt_vdd_1.8"
    dc.mkdir(parents=True)
    (dc / "post.log").write_text(dc_post)
    shutil.copy(CASES / "hand.txt", dc / "bias_dc.txt")
    startup = tmp_path / "bias_startup" / "ss_temp_-40_vdd_1.98"
    startup.mkdir(parents=True)
    (startup / "post.log").write_text(startup_post)
    return tmp_path


def test_tables_carry_the_figures(tmp_path):
    spec = spec_folder(tmp_path)
    dc = dc_table(spec)
    assert "tt, 1.8 V" in dc and "0.8011, 1.2518" in dc and "0.2507 to 0.2532" in dc
    startup = startup_table(spec)
    assert "ss, -40 C, 1.98 V" in startup and "0.058" in startup and "fast" in startup


def test_unsettled_ramp_is_written_as_such(tmp_path):
    spec = spec_folder(tmp_path, startup_post="settle_fast_ms = 0.058\nstarted = 0\nstartup_na = 11.0\n")
    assert "not settled" in startup_table(spec)


def test_run_folders_are_keyed_by_corner_temperature_and_supply(tmp_path):
    spec = spec_folder(tmp_path)
    assert list(runs(spec, "bias_dc")) == [("tt", None, 1.8)]
    assert list(runs(spec, "bias_startup")) == [("ss", -40.0, 1.98)]


@pytest.mark.parametrize("text, message", [
    ("v_lo_v = 0.8\nthis is not a figure\n", "unreadable line"),
    ("v_lo_v = 0.8e\n", "v_lo_v is not a number"),
    ("note: only a note\n", "no figures"),
])
def test_garbled_post_log_fails(tmp_path, text, message):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(MeasureError, match=message):
        figures(tmp_path)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        figures(tmp_path)


def test_missing_figure_or_runs_fail(tmp_path):
    spec = spec_folder(tmp_path, dc_post=DC_POST.replace("idd_ua = 1.88\n", ""))
    assert main([str(spec), str(spec), "--out", str(tmp_path / "table.rst"), "--source", "a test"]) == 1
    assert not (tmp_path / "table.rst").exists()
    (tmp_path / "empty" / "bias_dc").mkdir(parents=True)
    with pytest.raises(MeasureError, match="no runs"):
        runs(tmp_path / "empty", "bias_dc")


def test_main_writes_the_named_source(tmp_path):
    spec = spec_folder(tmp_path)
    assert main([str(spec), str(spec), "--out", str(tmp_path / "table.rst"), "--source", "a test run"]) == 0
    assert (tmp_path / "table.rst").read_text().startswith("Made by ``python -m smidgen.bias_table`` from a test run")

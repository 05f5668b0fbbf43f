import shutil
from pathlib import Path

import pytest

from smidgen.measure import MeasureError
from smidgen.mirror_plot import (CORNERS, HEADROOM_VDD, NOMINAL_VDD, TEMPERATURES, Point, read_curve, read_headroom,
                                 read_points, run_folder, write_table)

CASES = Path(__file__).resolve().parent / "cases" / "mirror_plot"


def run(folder, main="main.txt", floor="floor.txt"):
    """A run folder of mirror_dc holding the named cases."""
    folder.mkdir(parents=True, exist_ok=True)
    if main:
        shutil.copy(CASES / main, folder / "mirror_dc.txt")
    if floor:
        shutil.copy(CASES / floor, folder / "mirror_dc_floor.txt")
    return folder


def point(folder):
    currents, errors = read_curve(folder, "mirror_dc")
    return Point("tt", 27, currents, errors, 0.5)


# TABLE POINTS
def test_reads_the_table_points(tmp_path):
    found = point(run(tmp_path))
    assert [found.error_at(current) for current in (1e-12, 10e-12, 100e-12, 1e-9, 10e-9)] == pytest.approx(
        [5.0, 2.0, 0.5, 0.1, 0.3], abs=1e-6)


def test_curve_takes_the_floor_below_the_main_sweep(tmp_path):
    found = point(run(tmp_path))
    assert len(found.currents) == 17
    assert found.currents[0] == pytest.approx(1e-12)
    assert found.error_at(1.7782794100e-12) == pytest.approx(3.0, abs=1e-6)
    assert found.error_at(3.1622776602e-11) == pytest.approx(4.0, abs=1e-6)


def test_collapsed_floor_point_is_withheld(tmp_path):
    found = point(run(tmp_path, floor="floor_collapsed.txt"))
    assert found.error_at(1e-12) is None
    assert found.error_at(1.7782794100e-12) == pytest.approx(3.0, abs=1e-6)
    assert len(found.currents) == 16


def test_headroom_at_the_top_point(tmp_path):
    assert read_headroom(run(tmp_path, "headroom.txt", None), "mirror_dc") == pytest.approx(0.315, abs=1e-9)


# FILES THAT MUST FAIL
@pytest.mark.parametrize("main, floor, message", [
    (None, "floor.txt", "mirror_dc.txt: no such file"),
    ("main.txt", None, "mirror_dc_floor.txt: no such file"),
    ("main_garbled.txt", "floor.txt", "line 5 is not numeric"),
    ("main.txt", "floor_short.txt", "no point at 1e-12"),
    ("headroom.txt", "floor.txt", "not at 1.8"),
])
def test_broken_run_fails(tmp_path, main, floor, message):
    with pytest.raises(MeasureError, match=message):
        read_curve(run(tmp_path, main, floor), "mirror_dc")


def test_headroom_of_another_supply_fails(tmp_path):
    with pytest.raises(MeasureError, match="not at 1.62"):
        read_headroom(run(tmp_path, "main.txt", None), "mirror_dc")


# NINE POINTS
def nine_runs(out):
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            run(run_folder(out, "mirror_dc", corner, temperature, NOMINAL_VDD))
            run(run_folder(out, "mirror_dc", corner, temperature, HEADROOM_VDD), "headroom.txt")


def test_reads_nine_points_in_order(tmp_path):
    nine_runs(tmp_path)
    points = read_points(tmp_path, "mirror_dc")
    assert [(found.corner, found.temperature) for found in points] == [
        (corner, temperature) for corner in CORNERS for temperature in TEMPERATURES]
    assert all(found.headroom == pytest.approx(0.315, abs=1e-9) for found in points)


def test_missing_run_fails_naming_its_point(tmp_path):
    nine_runs(tmp_path)
    (run_folder(tmp_path, "mirror_dc", "ss", 85, NOMINAL_VDD) / "mirror_dc_floor.txt").unlink()
    with pytest.raises(MeasureError, match="ss, 85 C: .*no such file"):
        read_points(tmp_path, "mirror_dc")


def test_table_marks_a_withheld_point(tmp_path):
    points = [point(run(tmp_path / "hot", floor="floor_collapsed.txt")), point(run(tmp_path / "warm"))]
    write_table(points, tmp_path / "table.rst", "Made by a test.")
    rows = (tmp_path / "table.rst").read_text().split("   * - ")[2:]
    assert rows[0].split("\n     - ")[2] == "withheld"
    assert rows[1].split("\n     - ")[2] == "5.000"

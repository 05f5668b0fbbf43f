import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from spice_run import run_deck

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "mim_array.spice"
FREQUENCY = 1e6
AGREEMENT = 0.10

# KIT MODEL AT TT
# sw_cap_mim_ca and sw_cap_mim_dw of the nominal capacitor corner, which the tt
# library includes; C = ca * (w + dw) * (l + dw) with w and l in um.
AREA_CAPACITANCE = 2e-15        # F/um2
WIDTH_GROWTH = 0.15             # um
UNIT = 5.44                     # drawn top plate, um

# HAND VALUES
UNIT_CAPACITANCE = 2e-15 * 5.59 * 5.59      # 62.4962 fF
EXPECTED = {"c_int": 16 * UNIT_CAPACITANCE, "c_res": 80 * UNIT_CAPACITANCE}   # 999.94 fF and 4999.70 fF


@pytest.fixture(scope="module")
def library():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        pytest.fail(f"the kit's model library is missing ({path})")
    return path


@pytest.fixture(scope="module")
def extracted():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if EXTRACTED.exists():
        EXTRACTED.unlink()
    done = subprocess.run(["signoff", "extract", "signoff/smidgen.toml", "mim_array"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, f"signoff extract failed: {(done.stdout + done.stderr)[-600:]}"
    assert EXTRACTED.is_file(), "signoff extract wrote no build/extracted/mim_array.spice"
    return EXTRACTED


def test_hand_values_use_the_kit_parameters(library):
    text = (library.parent / "continuous" / "parameters_cap_nom.spice").read_text()
    area = re.search(r"\.param sw_cap_mim_ca = \{([0-9.e+-]+)\+corner_factor", text)
    growth = re.search(r"\.param sw_cap_mim_dw = \{([0-9.e+-]+)\+corner_factor", text)
    assert area and growth, "the kit's nominal capacitor parameters were not found"
    assert float(area[1]) == AREA_CAPACITANCE
    assert float(growth[1]) * 1e6 == pytest.approx(WIDTH_GROWTH)
    assert UNIT_CAPACITANCE == pytest.approx(AREA_CAPACITANCE * (UNIT + WIDTH_GROWTH) ** 2)
    assert re.search(r"(?m)^\.lib tt\b(?:(?!^\.endl).)*parameters_cap_nom\.spice", library.read_text(), re.S | re.M)


def simulate(folder, library, netlist):
    """Each group driven alone with 1 V at 1 MHz, every other port at ground, in one ngspice run."""
    deck = "\n".join([
        "* mim_array port capacitances at tt, 27 C",
        f".lib {library} tt",
        ".option gmin=1e-15 abstol=1e-16 num_threads=1",
        ".temp 27",
        f".include {netlist}",
        "Vint_drive int_a 0 dc 0 ac 1",
        "Vres_held res_a 0 dc 0",
        "Xint int_a res_a 0 mim_array",
        "Vint_held int_b 0 dc 0",
        "Vres_drive res_b 0 dc 0 ac 1",
        "Xres int_b res_b 0 mim_array",
        ".control",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let c_int_f = -imag(i(vint_drive)) / (2 * pi * {FREQUENCY:g})",
        f"let c_res_f = -imag(i(vres_drive)) / (2 * pi * {FREQUENCY:g})",
        "print c_int_f c_res_f",
        ".endc",
        ".end",
    ])
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return read_capacitances(run_deck(folder, deck + "\n"))


def read_capacitances(log):
    found = {}
    for name in EXPECTED:
        values = re.findall(rf"(?m)^\s*{name}_f\s*=\s*(\S+)", log)
        if len(values) != 1:
            raise ValueError(f"{name}_f is printed {len(values)} times, not once")
        value = float(values[0])
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name}_f = {values[0]} is no capacitance")
        found[name] = value
    return found


def test_read_capacitances_fails_on_garbled_log():
    with pytest.raises(ValueError, match="c_int_f is printed 0 times"):
        read_capacitances("c_res_f = 5e-12\n")
    with pytest.raises(ValueError, match="c_res_f = -5e-12 is no capacitance"):
        read_capacitances("c_int_f = 1e-12\nc_res_f = -5e-12\n")
    with pytest.raises(ValueError):
        read_capacitances("c_int_f = 1e-12\nc_res_f = nan\n")
    assert read_capacitances("c_int_f = 1.0e-12\nc_res_f = 5.0e-12\n") == {"c_int": 1e-12, "c_res": 5e-12}


def test_extracted_port_capacitance_agrees_with_kit_model(library, extracted, tmp_path):
    measured = simulate(tmp_path / "ac", library, extracted)
    print("mim_array at tt, 27 C: " + ", ".join(
        f"{name} {measured[name] * 1e15:.2f} fF against {EXPECTED[name] * 1e15:.2f} fF "
        f"({100 * (measured[name] / EXPECTED[name] - 1):+.2f} %)" for name in EXPECTED))
    for name, value in EXPECTED.items():
        assert abs(measured[name] / value - 1) <= AGREEMENT, f"{name}: {measured[name] * 1e15:.2f} fF, hand value {value * 1e15:.2f} fF"

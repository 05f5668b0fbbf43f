import re
from pathlib import Path

import pytest

from smidgen.measure import check_sweep, read_mirror_dc
from spice_run import kit_library, run_deck

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "shifted_mirror.spice"
SWEEP = ROOT / "benches" / "mirror_dc.sp"
OPERATING_POINT = Path(__file__).resolve().parent / "cases" / "mirror_op" / "mirror_op.sp"

VDD = 1.8
TOP = 10e-9
AGREEMENT = 0.5                 # percentage points


@pytest.fixture(scope="module")
def models():
    library = kit_library()
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; run python3 -m smidgen.build")
    return library


def bench_parameter(name):
    found = re.search(rf"(?m)^\.param {name}=(\S+)", SWEEP.read_text())
    assert found, f"{SWEEP.name} sets no {name}"
    return found[1]


def simulate(deck, folder, library, vout):
    """Run a bench deck at tt and 27 C as signoff would, and return its folder."""
    body = [line for line in deck.read_text().split("\n")[1:] if line.strip().lower() != ".end"]
    text = "\n".join([
        f"* {deck.stem} at tt, 27 C",
        f".lib {library} tt",
        ".option gmin=1e-15 abstol=1e-16 num_threads=1",
        ".temp 27",
        f".include {NETLIST}",
        *body,
        f".param vdd={VDD} vout={vout} icascode={bench_parameter('icascode')}",
        ".end",
    ])
    run_deck(folder, text + "\n")
    return folder


# The cascode is squeezed at 0.40 V, so the ratio sits about 2 % below unity there
# and a factor of 2 or an inverted ratio would differ by far more than the agreement.
@pytest.mark.parametrize("vout", [0.8, 0.4])
def test_sweep_agrees_with_operating_point(models, tmp_path, vout):
    sweep = read_mirror_dc(simulate(SWEEP, tmp_path / "sweep", models, vout) / "mirror_dc.txt")
    check_sweep(sweep, VDD)
    assert sweep.input[-1] == pytest.approx(TOP, rel=1e-5)
    swept = 100 * (sweep.output[-1] / sweep.input[-1] - 1)

    point = read_mirror_dc(simulate(OPERATING_POINT, tmp_path / "point", models, vout) / "mirror_op.txt")
    check_sweep(point, VDD)
    assert len(point.input) == 1 and point.input[0] == pytest.approx(TOP, rel=1e-5)
    single = 100 * (point.output[0] / point.input[0] - 1)

    assert abs(swept - single) <= AGREEMENT, f"gain error at 10 nA: {swept:.4f} % swept, {single:.4f} % alone"

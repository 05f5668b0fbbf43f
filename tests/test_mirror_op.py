import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from smidgen.measure import check_sweep, read_mirror_dc

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "shifted_mirror.spice"
SWEEP = ROOT / "benches" / "mirror_dc.sp"
OPERATING_POINT = Path(__file__).resolve().parent / "cases" / "mirror_op" / "mirror_op.sp"

VDD = 1.8
TOP = 10e-9
AGREEMENT = 0.5                 # percentage points
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"


@pytest.fixture(scope="module")
def models():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not os.environ.get("PDK_ROOT") or not library.is_file():
        pytest.fail(f"the kit's model library is missing ({library})")
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} is missing; run python3 -m smidgen.build")
    return library


def bench_parameter(name):
    found = re.search(rf"(?m)^\.param {name}=(\S+)", SWEEP.read_text())
    assert found, f"{SWEEP.name} sets no {name}"
    return found[1]


def simulate(deck, folder, library, vout):
    """Run a bench deck at tt and 27 C as signoff would, and return its folder."""
    folder.mkdir()
    (folder / ".spiceinit").write_text(SPICEINIT)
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
    (folder / "run.sp").write_text(text + "\n")

    # A hung solver must fail the test, so the run has a limit.
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.split("\n") if re.match(r"\s*(error|fatal)\b", line, re.I)]
    assert done.returncode == 0 and not errors, f"ngspice failed on {deck.name}: {errors[:3] or done.returncode}"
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

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n"


def kit_library():
    """The kit's combined model library, or a failed test where it or ngspice is missing."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not os.environ.get("PDK_ROOT") or not library.is_file():
        pytest.fail(f"the kit's model library is missing ({library})")
    return library


def run_deck(folder, text, name="run"):
    """Run a deck in its own folder with signoff's start-up settings, and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)

    # A hung solver must fail the test, so the run has a limit.
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.split("\n") if re.match(r"\s*(error|fatal)\b", line, re.I)]
    assert done.returncode == 0 and not errors, f"ngspice failed on {name}.sp: {errors[:3] or done.returncode}"
    return log

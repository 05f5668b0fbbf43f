import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


# A patch that no longer applies makes its fault an error in the sign-off, so every patch must
# still apply to the tree as it is.
@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_fault_patch_applies_to_the_tree(patch):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_every_patch_says_it_is_a_deliberate_test_bug():
    assert PATCHES
    for patch in PATCHES:
        assert patch.read_text().startswith("Deliberate test bug: "), patch.name

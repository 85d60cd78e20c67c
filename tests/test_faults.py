"""The planted faults still apply to the tree they are planted in."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_planted_faults():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_fault_applies(patch):
    """A patch whose context no longer matches would leave its fault unplanted, and signoff's faults check fails."""
    assert shutil.which("patch"), "patch is not installed; the README lists it as needed"
    run = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    first = patch.read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug"), first

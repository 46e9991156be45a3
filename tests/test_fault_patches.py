"""Every planted fault still applies to the tree it is meant for."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_patches_exist():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_applies(patch):
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=[path.stem for path in PATCHES])
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().splitlines()[0].lower().startswith("deliberate test bug")

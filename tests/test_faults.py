import glob
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


def test_there_are_faults():
    assert PATCHES


@pytest.mark.parametrize("path", PATCHES, ids=[os.path.basename(p) for p in PATCHES])
def test_fault_applies_to_the_present_tree(path):
    with open(path) as handle:
        head = handle.read().split("\n---", 1)[0]
    assert "deliberate test bug" in head.lower()
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", path], cwd=ROOT, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stdout + done.stderr

"""The review runs' patches still apply to the tree they change."""

import subprocess

import pytest

from conftest import ROOT

PATCHES = sorted((ROOT / "tests" / "review").glob("*.patch"))


def test_there_are_review_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-f", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

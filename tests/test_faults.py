# ==============================================================================
# test_faults.py : planted faults apply to the sources and say what they are
# ==============================================================================

import subprocess
from pathlib import Path

import pytest

FAULTS = sorted((Path(__file__).parent / "faults").glob("*.patch"))


def test_faults_exist():
    assert FAULTS


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_patch_is_marked(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_patch_applies(patch, repo_root):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", str(patch)],
                            cwd=repo_root, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

# ==============================================================================
# conftest.py : shared paths for the EMTAL tests
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture(scope="session")
def repo_root():
    return ROOT


@pytest.fixture(scope="session")
def mult4_json(tmp_path_factory):
    """The single-rail array of mult4 through flow/mult4.ys, in a copy of the
    folders that the script writes to."""
    assert shutil.which("yosys"), "yosys is not on PATH"
    root = tmp_path_factory.mktemp("mult4")
    (root / "rtl").mkdir()
    (root / "build" / "mult4").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "mult4.v", root / "rtl" / "mult4.v")
    result = subprocess.run(["yosys", "-q", "-s", str(ROOT / "flow" / "mult4.ys")], cwd=root,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return root / "build" / "mult4" / "mult4_array.json"

# ==============================================================================
# test_build.py : builder and Magic driver errors
# ==============================================================================

import subprocess
import sys

import pytest

from emtal import magic
from emtal.magic import MagicError

STARTUP = ("sky130A", "libs.tech", "magic", "sky130A.magicrc")


# ------------------------------------------------------------------------------
# Builder
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cells", [["nokit_cell"], ["emtal_tap", "nokit_cell"]])
def test_unknown_cell(cells, repo_root, tmp_path):
    build = tmp_path / "build"
    result = subprocess.run(
        [sys.executable, "-m", "emtal.build", *cells, "--build", str(build)],
        cwd=repo_root, capture_output=True, text=True, timeout=120,
    )
    assert result.returncode != 0
    assert "unknown cells: nokit_cell" in result.stderr
    assert not build.exists()


# ------------------------------------------------------------------------------
# Magic start-up file
# ------------------------------------------------------------------------------

def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MagicError, match="PDK_ROOT is not set"):
        magic.magicrc()


def test_pdk_root_empty(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(MagicError, match="PDK_ROOT is not set"):
        magic.magicrc()


@pytest.mark.parametrize("depth", [0, 3])
def test_startup_file_missing(depth, monkeypatch, tmp_path):
    tmp_path.joinpath(*STARTUP[:depth]).mkdir(parents=True, exist_ok=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MagicError, match="start-up file .*sky130A.magicrc is missing"):
        magic.magicrc()


def test_startup_file_found(monkeypatch, tmp_path):
    path = tmp_path.joinpath(*STARTUP)
    path.parent.mkdir(parents=True)
    path.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert magic.magicrc() == path


def test_run_stops_before_magic(monkeypatch, tmp_path):
    def started(*args, **kwargs):
        raise AssertionError("Magic was started")

    # a Magic on PATH, so that only the missing kit can stop the run
    monkeypatch.setattr(magic.shutil, "which", lambda name: "/usr/bin/" + name)
    monkeypatch.setattr(magic.subprocess, "run", started)
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MagicError, match="PDK_ROOT is not set"):
        magic.run(["emtal_tap"], tmp_path / "mag", tmp_path / "gds", tmp_path / "lef", tmp_path / "magic")

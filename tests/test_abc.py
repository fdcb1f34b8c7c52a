# ==============================================================================
# test_abc.py : Yosys and ABC mapping onto the committed Liberty
# ==============================================================================

import json
import re
import shutil
import subprocess

import pytest

CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
THRESHOLD_GATES = ["emtal_th12_1", "emtal_th13_1", "emtal_th22_1", "emtal_th23w2_1", "emtal_th23w2s_1"]


class MappingError(RuntimeError):
    pass


def map_adder(repo_root, liberty, folder):
    """The adder of tests/cases mapped by ABC onto a Liberty file, with the
    threshold gates kept out; returns the netlist and its cell types."""
    yosys = shutil.which("yosys")
    assert yosys, "Yosys is not on PATH"
    keep_out = " ".join(f"-dont_use {name}" for name in THRESHOLD_GATES)
    netlist, cells = folder / "adder4_mapped.v", folder / "adder4_mapped.json"
    script = folder / "map.ys"
    script.write_text("\n".join([
        f"read_verilog {repo_root / 'tests/cases/adder4.v'}",
        "synth -flatten -top adder4",
        f"abc -liberty {liberty} {keep_out}",
        "opt_clean",
        # flatten leaves $scopeinfo records of the adder slices, which hold no logic
        "delete t:$scopeinfo",
        "rename adder4 adder4_mapped",
        f"write_verilog -noattr {netlist}",
        f"write_json {cells}",
    ]) + "\n")
    result = subprocess.run([yosys, "-q", "-s", str(script)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, cwd=folder, env={"PATH": shutil.os.environ["PATH"],
                                                                       "TMPDIR": "/tmp", "TERM": "xterm"})
    if result.returncode != 0 or not cells.is_file():
        raise MappingError(f"yosys failed (exit {result.returncode}): {result.stdout}{result.stderr}")
    module = json.loads(cells.read_text())["modules"]["adder4_mapped"]
    return netlist, sorted(cell["type"] for cell in module["cells"].values())


def simulate(repo_root, netlist, folder):
    """Errors of the mapped adder against its RTL over all 512 inputs."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    binary = folder / "adder4.vvp"
    compiled = subprocess.run(["iverilog", "-o", str(binary), str(repo_root / "verilog/emtal.v"),
                               str(repo_root / "tests/cases/adder4.v"), str(netlist),
                               str(repo_root / "tests/cases/adder4_tb.v")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    found = re.search(r"^ADDER4 (\d+) vectors (\d+) errors$", run.stdout, re.M)
    assert run.returncode == 0 and found, run.stdout + run.stderr
    assert int(found.group(1)) == 512, run.stdout
    return int(found.group(2))


# ------------------------------------------------------------------------------
# Committed libraries
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_adder_maps_onto_the_library(repo_root, tmp_path, corner):
    netlist, types = map_adder(repo_root, repo_root / f"lib/emtal_{corner}.lib", tmp_path)
    assert types, "the mapped adder holds no cell"
    assert all(name.startswith("emtal_") for name in types), types
    assert not set(types) & set(THRESHOLD_GATES), types
    assert simulate(repo_root, netlist, tmp_path) == 0


# ------------------------------------------------------------------------------
# Garbled libraries
# ------------------------------------------------------------------------------

def test_truncated_library_fails(repo_root, tmp_path):
    text = (repo_root / "lib/emtal_tt_025C_1v80.lib").read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(MappingError):
        map_adder(repo_root, garbled, tmp_path)


def test_missing_library_fails(repo_root, tmp_path):
    with pytest.raises(MappingError):
        map_adder(repo_root, tmp_path / "nokit.lib", tmp_path)


@pytest.mark.parametrize("cell, right, wrong", [("emtal_nand2_1", "!(A&B)", "(A&B)"),
                                                ("emtal_nor2_1", "!(A|B)", "(A|B)")])
def test_wrong_function_fails_in_simulation(repo_root, tmp_path, cell, right, wrong):
    """A Liberty that states a wrong function for a cell that ABC uses gives
    a netlist that the cell models, which keep the true function, refute."""
    text = (repo_root / "lib/emtal_tt_025C_1v80.lib").read_text()
    start = text.index(f'cell ("{cell}")')
    end = text.index("\n    cell (", start)
    block = text[start:end]
    assert block.count(f'function : "{right}";') == 1
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:start] + block.replace(f'"{right}"', f'"{wrong}"') + text[end:])
    netlist, types = map_adder(repo_root, garbled, tmp_path)
    assert cell in types, f"ABC did not use {cell}, so this case shows nothing: {types}"
    assert simulate(repo_root, netlist, tmp_path) > 0

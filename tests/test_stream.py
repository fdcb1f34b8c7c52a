# ==============================================================================
# test_stream.py : DEF routing and cell GDS streamed into one GDS
# ==============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
SCRIPT   = ROOT / "flow" / "stream.py"
CASE     = ROOT / "tests" / "cases" / "stream_net_def.txt"
CELLS    = ("emtal_nand2_1", "emtal_tap")
TECH_LEF = ("sky130A", "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")
KIT_LYT  = ("sky130A", "libs.tech", "klayout", "tech", "sky130A.lyt")
PLATFORM = ("platforms", "sky130hd", "sky130hd.lyt")
TOP      = "stream_block"

# layers the routing may use, as layer and datatype
ROUTING_LAYERS = {
    (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
    (70, 20), (70, 44), (71, 20), (69, 16), (69, 5), (235, 4),
}

# The venv has no klayout module, so the result is read back by $PYTHON_EXE.
PROBE = """
import json, sys
import klayout.db as db

request = json.load(sys.stdin)
layout = db.Layout()
layout.read(request["gds"])
top = layout.top_cell()

def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()

texts = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for item in top.begin_shapes_rec(index).each():
        if item.shape().is_text():
            text = item.shape().text.transformed(item.trans())
            texts.append([info.layer, info.datatype, text.string, text.x, text.y])

cells = {}
for cell in layout.each_cell():
    layers = []
    for index in layout.layer_indexes():
        if not cell.shapes(index).is_empty():
            info = layout.get_info(index)
            layers.append([info.layer, info.datatype])
    cells[cell.name] = layers

json.dump({
    "tops":      [cell.name for cell in layout.top_cells()],
    "cells":     cells,
    "instances": [[inst.cell.name, str(inst.trans)] for inst in top.each_inst()],
    "texts":     texts,
    "covered":   [(db.Region(db.Box(*box)) - region(layer, datatype)).is_empty()
                  for layer, datatype, box in request["boxes"]],
}, sys.stdout)
"""


# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def python_exe():
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set; the stream script needs its klayout module")
    return path


@pytest.fixture(scope="module")
def tech_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root).joinpath(*TECH_LEF)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("cells")
    result = subprocess.run(
        [sys.executable, "-m", "emtal.build", *CELLS, "--build", str(build)],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return build


# KLayout takes the format from the suffix, so the case is given as a .def
# beside the output.
def stream_command(python_exe, tech_lef, built, out, definition=None, lefs=None, gds=None):
    if definition is None:
        definition = Path(out).parent / "stream_net.def"
        definition.write_text(CASE.read_text())
    lefs = lefs if lefs is not None else [built / "lef" / f"{cell}.lef" for cell in CELLS]
    gds  = gds  if gds  is not None else [built / "gds" / f"{cell}.gds" for cell in CELLS]
    return [
        python_exe, str(SCRIPT),
        "--def", str(definition),
        "--lef", str(tech_lef), str(ROOT / "lef" / "emtal_site.lef"), *map(str, lefs),
        "--gds", *map(str, gds),
        "--top", TOP,
        "--out", str(out),
    ]


def run(command, env=None):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300,
                          env=env if env is not None else os.environ.copy())


def probe(python_exe, gds, boxes=()):
    result = subprocess.run(
        [python_exe, "-c", PROBE], input=json.dumps({"gds": str(gds), "boxes": list(boxes)}),
        capture_output=True, text=True, timeout=300,
    )
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


# ------------------------------------------------------------------------------
# Streamed net
# ------------------------------------------------------------------------------

# boxes in nm that the streamed layout must cover
BOXES = {
    "met1 segment":       (68, 20, (1150, 1120, 1605, 1260)),
    "via cut":            (68, 44, (1075, 1115, 1225, 1265)),
    "mcon cut":           (67, 44, (1520, 1105, 1690, 1275)),
    "met2 segment":       (69, 20, (1080, 1190, 1220, 4430)),
    "met2 pin drawing":   (69, 20, (1080, 4100, 1220, 4760)),
    "met2 pin":           (69, 16, (1080, 4100, 1220, 4760)),
    "met1 rail VGND":     (68, 20, (0, -240, 4600, 240)),
    "met1 rail VPWR":     (68, 20, (0, 2140, 4600, 2620)),
    "met4 strap":         (71, 20, (2880, 0, 4480, 4760)),
    "met3 under strap":   (70, 20, (2915, 2215, 4445, 2545)),
    "die boundary":       (235, 4, (0, 0, 4600, 4760)),
}


@pytest.fixture(scope="module")
def final(python_exe, tech_lef, built, tmp_path_factory):
    out = tmp_path_factory.mktemp("stream") / "final.gds"
    result = run(stream_command(python_exe, tech_lef, built, out))
    assert result.returncode == 0, result.stderr
    return out


@pytest.fixture(scope="module")
def streamed(python_exe, final):
    return probe(python_exe, final, BOXES.values())


@pytest.mark.parametrize("name", list(BOXES))
def test_routing_on_drawn_layers(streamed, name):
    assert streamed["covered"][list(BOXES).index(name)], f"{name} is not streamed on {BOXES[name][:2]}"


def test_pin_label(streamed):
    labels = [text for text in streamed["texts"] if text[:2] == [69, 5]]
    assert labels == [[69, 5, "a", 1150, 4430]]


def test_cuts_of_the_via_stack(streamed):
    via_cells = [name for name in streamed["cells"] if name.startswith("VIA_via")]
    layers = {tuple(layer) for name in via_cells for layer in streamed["cells"][name]}
    assert {(68, 44), (69, 44), (70, 44)} <= layers


def test_routing_layers_numbered(streamed):
    routing = [TOP] + [name for name in streamed["cells"] if name.startswith("VIA_")]
    for name in routing:
        assert {tuple(layer) for layer in streamed["cells"][name]} <= ROUTING_LAYERS, name


def test_cells_from_gds(streamed):
    assert streamed["tops"] == [TOP]
    masters = sorted(name for name in streamed["cells"] if not name.startswith("VIA_") and name != TOP)
    assert masters == sorted(CELLS)

    # poly and tap diffusion exist only in the real cells, never in a LEF abstract
    assert [66, 20] in streamed["cells"]["emtal_nand2_1"]
    assert [65, 44] in streamed["cells"]["emtal_tap"]


def test_flipped_row(streamed):
    placements = dict(streamed["instances"])
    assert placements["emtal_nand2_1"] == "r0 460,0"
    assert placements["emtal_tap"] == "m0 2760,4760"


# ------------------------------------------------------------------------------
# Layer map
# ------------------------------------------------------------------------------

GARBLED_LYT = "<technology><reader-options><lefdef>\n"
PARTIAL_LYT = """<?xml version="1.0" encoding="utf-8"?>
<technology>
 <name>nokit</name>
 <reader-options>
  <lefdef>
   <layer-map>layer_map('met1.drawing : 68/20';'met2.drawing : 69/20')</layer-map>
  </lefdef>
 </reader-options>
</technology>
"""


def flow_home_with(tmp_path, content):
    path = tmp_path.joinpath(*PLATFORM)
    path.parent.mkdir(parents=True)
    if isinstance(content, Path):
        path.symlink_to(content)
    elif content is not None:
        path.write_text(content)
    return tmp_path


@pytest.mark.parametrize("case, message", [
    ("unset",   "FLOW_HOME is not set"),
    ("empty",   "FLOW_HOME is not set"),
    ("no lyt",  "sky130hd.lyt is missing"),
    ("garbled", "cannot read .*sky130hd.lyt"),
    ("kit lyt", "empty LEF/DEF layer map"),
    ("partial", "no layer map entry for .*met4.drawing"),
])
def test_layer_map_missing(case, message, python_exe, tech_lef, built, tmp_path):
    env = os.environ.copy()
    homes = {
        "no lyt":  None,
        "garbled": GARBLED_LYT,
        "kit lyt": tech_lef.parents[4].joinpath(*KIT_LYT),
        "partial": PARTIAL_LYT,
    }
    if case == "unset":
        env.pop("FLOW_HOME", None)
    elif case == "empty":
        env["FLOW_HOME"] = ""
    else:
        env["FLOW_HOME"] = str(flow_home_with(tmp_path / "flow", homes[case]))

    out = tmp_path / "final.gds"
    result = run(stream_command(python_exe, tech_lef, built, out), env)
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert not out.exists()


# ------------------------------------------------------------------------------
# Cell masters and inputs
# ------------------------------------------------------------------------------

def test_cell_without_gds(python_exe, tech_lef, built, tmp_path):
    out = tmp_path / "final.gds"
    result = run(stream_command(python_exe, tech_lef, built, out, gds=[built / "gds" / "emtal_nand2_1.gds"]))
    assert result.returncode != 0
    assert "no GDS for emtal_tap" in result.stderr
    assert not out.exists()


def test_cell_nowhere(python_exe, tech_lef, built, tmp_path):
    definition = tmp_path / "nokit.def"
    definition.write_text(CASE.read_text().replace("tap0 emtal_tap", "tap0 emtal_nokit_1"))
    out = tmp_path / "final.gds"
    result = run(stream_command(python_exe, tech_lef, built, out, definition=definition))
    assert result.returncode != 0
    assert "no GDS for emtal_nokit_1" in result.stderr
    assert not out.exists()


def test_unknown_via(python_exe, tech_lef, built, tmp_path):
    definition = tmp_path / "nokit.def"
    definition.write_text(CASE.read_text().replace("( 1605 * ) L1M1_PR", "( 1605 * ) NOKIT_PR"))
    out = tmp_path / "final.gds"
    result = run(stream_command(python_exe, tech_lef, built, out, definition=definition))
    assert result.returncode != 0
    assert "reader warnings on" in result.stderr
    assert "Invalid via name: NOKIT_PR" in result.stderr
    assert not out.exists()


def test_cell_without_lef(python_exe, tech_lef, built, tmp_path):
    out = tmp_path / "final.gds"
    result = run(stream_command(python_exe, tech_lef, built, out, lefs=[built / "lef" / "emtal_nand2_1.lef"]))
    assert result.returncode != 0
    assert "emtal_tap has no LEF macro" in result.stderr
    assert not out.exists()


def test_gds_of_another_cell(python_exe, tech_lef, built, tmp_path):
    shutil.copy(built / "gds" / "emtal_nand2_1.gds", tmp_path / "emtal_tap.gds")
    out = tmp_path / "final.gds"
    gds = [built / "gds" / "emtal_nand2_1.gds", tmp_path / "emtal_tap.gds"]
    result = run(stream_command(python_exe, tech_lef, built, out, gds=gds))
    assert result.returncode != 0
    assert "must hold exactly one top cell named emtal_tap, not emtal_nand2_1" in result.stderr
    assert not out.exists()


def test_gds_given_twice(python_exe, tech_lef, built, tmp_path):
    out = tmp_path / "final.gds"
    gds = [built / "gds" / f"{cell}.gds" for cell in (*CELLS, CELLS[0])]
    result = run(stream_command(python_exe, tech_lef, built, out, gds=gds))
    assert result.returncode != 0
    assert "emtal_nand2_1 is given by two GDS files" in result.stderr


@pytest.mark.parametrize("broken, message", [
    ("def missing", "DEF .*nokit.def is missing"),
    ("lef missing", "LEF .*nokit.lef is missing"),
    ("gds missing", "cell GDS .*nokit.gds is missing"),
    ("def garbled", "cannot read .*nokit.def"),
    ("gds garbled", "cannot read .*nokit.gds"),
])
def test_input_missing_or_garbled(broken, message, python_exe, tech_lef, built, tmp_path):
    kind, state = broken.split()
    path = tmp_path / f"nokit.{kind}"
    if state == "garbled":
        path.write_text("DESIGN nokit ;\nCOMPONENTS x ;\n" if kind == "def" else "garbled\n")

    out = tmp_path / "final.gds"
    lefs = [built / "lef" / f"{cell}.lef" for cell in CELLS]
    gds  = [built / "gds" / f"{cell}.gds" for cell in CELLS]
    arguments = {
        "def": dict(definition=path),
        "lef": dict(lefs=lefs + [path]),
        "gds": dict(gds=gds + [path]),
    }[kind]
    result = run(stream_command(python_exe, tech_lef, built, out, **arguments))
    assert result.returncode != 0
    assert re.search(message, result.stderr), result.stderr
    assert not out.exists()


def test_top_named_like_a_cell(python_exe, tech_lef, built, tmp_path):
    out = tmp_path / "final.gds"
    command = stream_command(python_exe, tech_lef, built, out)
    command[command.index("--top") + 1] = "emtal_tap"
    result = run(command)
    assert result.returncode != 0
    assert "top cell emtal_tap has the name of a cell" in result.stderr


# ------------------------------------------------------------------------------
# Master checks on an altered result
# ------------------------------------------------------------------------------

# The reader itself never gives these faults, so they are put into a streamed
# layout and the check is called directly.
ALTER = """
import sys
from pathlib import Path
import klayout.db as db
sys.path.insert(0, sys.argv[1])
import stream

layout = db.Layout()
layout.read(sys.argv[2])
layouts = {}
for path in sys.argv[4:]:
    layouts[Path(path).stem] = db.Layout()
    layouts[Path(path).stem].read(path)

if sys.argv[3] == "extra shape":
    cell = layout.cell("emtal_nand2_1")
    cell.shapes(layout.layer(66, 20)).insert(db.Box(0, 0, 150, 150))
else:
    layout.cell("emtal_tap").name = "emtal_tap$1"

try:
    stream.check_masters(layout, layout.top_cell(), layouts, set(layouts))
except stream.StreamError as error:
    print(error)
    sys.exit(1)
"""


@pytest.mark.parametrize("fault, message", [
    ("extra shape", "cell emtal_nand2_1 differs from its GDS"),
    ("copy",        "cells streamed more than once: emtal_tap\\$1"),
])
def test_master_faults(fault, message, python_exe, final, built):
    gds = [str(built / "gds" / f"{cell}.gds") for cell in CELLS]
    result = subprocess.run([python_exe, "-c", ALTER, str(SCRIPT.parent), str(final), fault, *gds],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 1, result.stdout + result.stderr
    assert re.search(message, result.stdout), result.stdout

# ==============================================================================
# stream.py : cell GDS and DEF routing into one GDS
# ==============================================================================

import argparse
import ctypes
import os
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

PLATFORM_TECH = Path("platforms", "sky130hd", "sky130hd.lyt")
VIA_PREFIX    = "VIA_"
OUTLINE       = "prBoundary.boundary"
MACRO         = re.compile(r"^\s*MACRO\s+(\S+)", re.MULTILINE)

# name suffix and datatype of each purpose, as the platform map names them
ROUTING = (".drawing", 20)
VIAS    = (".drawing", 44)
PINS    = (".pin",     16)
LABELS  = (".label",    5)


class StreamError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def need_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise StreamError(f"{what} {path} is missing")
    return path.resolve()


def platform_layer_map():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise StreamError("FLOW_HOME is not set, so the sky130hd LEF/DEF layer map cannot be read")
    path = need_file(Path(flow_home) / PLATFORM_TECH, "platform technology")

    technology = db.Technology()
    try:
        technology.load(str(path))
    except RuntimeError as error:
        raise StreamError(f"cannot read {path}: {error}") from None

    # every link is kept, because KLayout frees a temporary configuration early
    options = technology.load_layout_options
    config  = options.lefdef_config
    layer_map = config.layer_map.dup()
    if not layer_map.to_string().strip():
        raise StreamError(f"{path} has an empty LEF/DEF layer map")
    return layer_map


def cell_layouts(paths):
    layouts = {}
    for path in paths:
        path = need_file(path, "cell GDS")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise StreamError(f"cannot read {path}: {error}") from None

        tops = [cell.name for cell in layout.top_cells()]
        if tops != [path.stem]:
            raise StreamError(f"{path} must hold exactly one top cell named {path.stem}, not {', '.join(tops) or 'none'}")
        if path.stem in layouts:
            raise StreamError(f"cell {path.stem} is given by two GDS files")
        layouts[path.stem] = layout
    return layouts


def lef_macros(paths):
    return {name for path in paths for name in MACRO.findall(path.read_text())}


# ------------------------------------------------------------------------------
# DEF reader set-up
# ------------------------------------------------------------------------------

def reader_options(layer_map, lef_files, layouts):
    config = db.LEFDEFReaderConfiguration()
    config.layer_map           = layer_map
    config.create_other_layers = True
    config.dbu                 = 0.001
    config.lef_files           = [str(path) for path in lef_files]
    config.read_lef_with_def   = False

    config.routing_suffix,         config.routing_datatype         = ROUTING
    config.special_routing_suffix, config.special_routing_datatype = ROUTING
    config.via_geometry_suffix,    config.via_geometry_datatype    = VIAS
    config.pins_suffix,            config.pins_datatype            = PINS
    config.labels_suffix,          config.labels_datatype          = LABELS
    config.via_cellname_prefix = VIA_PREFIX

    config.produce_routing         = True
    config.produce_special_routing = True
    config.produce_via_geometry    = True
    config.produce_pins            = True
    config.produce_labels          = True
    config.produce_cell_outlines   = True
    config.cell_outline_layer      = OUTLINE

    # no markers in a mask GDS
    config.produce_blockages           = False
    config.produce_placement_blockages = False
    config.produce_regions             = False
    config.produce_obstructions        = False
    config.produce_lef_pins            = False
    config.produce_lef_labels          = False
    config.net_property_name           = None
    config.instance_property_name      = None

    # masters from the cells' GDS only, never from the LEF abstracts
    config.macro_resolution_mode = 2
    config.macro_layouts         = list(layouts.values())

    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    return options


# The reader only warns on a via it does not know and leaves the via out, so
# its log is caught, and every warning stops the stream.
def read_def(path, options):
    layout = db.Layout()
    with tempfile.TemporaryFile() as log:
        sys.stdout.flush()
        saved = os.dup(1)
        os.dup2(log.fileno(), 1)
        try:
            layout.read(str(path), options)
        except RuntimeError as error:
            raise StreamError(f"cannot read {path}: {error}") from None
        finally:
            ctypes.CDLL(None).fflush(None)
            os.dup2(saved, 1)
            os.close(saved)
            log.seek(0)
            text = log.read().decode(errors="replace")
            sys.stdout.write(text)
            sys.stdout.flush()

    warnings = [line for line in text.splitlines() if line.lstrip().lower().startswith("warning")]
    return layout, warnings


# ------------------------------------------------------------------------------
# Checks of the streamed layout
# ------------------------------------------------------------------------------

def shape_counts(layout, cell):
    counts = {}
    for index in layout.layer_indexes():
        size = cell.shapes(index).size()
        if size:
            info = layout.get_info(index)
            counts[(info.layer, info.datatype)] = size
    return counts


def check_masters(layout, top, layouts, macros):
    problems = []

    ghosts = sorted(cell.name for cell in layout.each_cell() if cell.is_ghost_cell())
    if ghosts:
        problems.append(f"no GDS for {', '.join(ghosts)}")

    copies = sorted(cell.name for cell in layout.each_cell() if "$" in cell.name)
    if copies:
        problems.append(f"cells streamed more than once: {', '.join(copies)}")

    used = {layout.cell(index).name for index in top.each_child_cell()}
    for name in sorted(used):
        if name.startswith(VIA_PREFIX) or name in ghosts:
            continue
        if name not in layouts:
            problems.append(f"cell {name} has no GDS")
            continue
        if name not in macros:
            problems.append(f"cell {name} has no LEF macro, so its placement cannot be trusted")

        source = layouts[name]
        cell   = layout.cell(name)
        if (shape_counts(layout, cell) != shape_counts(source, source.top_cell())
                or cell.bbox() != source.top_cell().bbox()):
            problems.append(f"cell {name} differs from its GDS")

    if problems:
        raise StreamError("; ".join(problems))


# The reader gives a layer with no map entry a number of its own, which
# would stream the routing onto a layer that no rule deck knows.
def check_layers(layout, layer_map):
    unmapped = set()
    for index in layout.layer_indexes():
        name = layout.get_info(index).name
        if not name or layer_map.is_mapped(db.LayerInfo(name)):
            continue
        if any(not cell.shapes(index).is_empty() for cell in layout.each_cell()):
            unmapped.add(name)
    if unmapped:
        raise StreamError(f"no layer map entry for {', '.join(sorted(unmapped))}")


# ------------------------------------------------------------------------------
# Pins on the drawing datatype
# ------------------------------------------------------------------------------

# The reader writes DEF pin shapes on the pin datatype alone, and a pin shape
# that reaches past its wire would then be no metal at all.
def add_pin_metal(layout, top, layer_map):
    for index in list(layout.layer_indexes()):
        name = layout.get_info(index).name
        if not name.endswith(PINS[0]) or top.shapes(index).is_empty():
            continue
        drawing = db.LayerInfo(name[: -len(PINS[0])] + ROUTING[0])
        if not layer_map.is_mapped(drawing):
            raise StreamError(f"no layer map entry for {drawing.name}")
        target = layout.layer(layer_map.mapping(layer_map.logical(drawing)))
        top.shapes(target).insert(top.shapes(index))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def stream(def_file, lef_files, gds_files, top_name, out):
    layer_map = platform_layer_map()
    def_file  = need_file(def_file, "DEF")
    lef_files = [need_file(path, "LEF") for path in lef_files]
    layouts   = cell_layouts(gds_files)
    if top_name in layouts:
        raise StreamError(f"top cell {top_name} has the name of a cell")

    layout, warnings = read_def(def_file, reader_options(layer_map, lef_files, layouts))

    tops = layout.top_cells()
    if len(tops) != 1:
        raise StreamError(f"{def_file} gives {len(tops)} top cells")
    top = tops[0]

    check_masters(layout, top, layouts, lef_macros(lef_files))
    if warnings:
        more = f" and {len(warnings) - 3} more" if len(warnings) > 3 else ""
        raise StreamError(f"reader warnings on {def_file}: {'; '.join(warnings[:3])}{more}")
    check_layers(layout, layer_map)
    add_pin_metal(layout, top, layer_map)
    top.name = top_name

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    save.gds2_write_timestamps = False
    layout.write(str(out), save)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stream.py")
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--gds", nargs="+", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        layout = stream(args.def_file, args.lef, args.gds, args.top, args.out)
    except StreamError as error:
        sys.exit(f"stream: {error}")

    cells = sum(1 for _ in layout.each_cell())
    print(f"streamed {args.top} with {cells} cells into {args.out}")


if __name__ == "__main__":
    main()

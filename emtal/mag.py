# ==============================================================================
# mag.py : Magic .mag writer for generated cells
# ==============================================================================

import math
from dataclasses import dataclass, field
from pathlib import Path

from .template import GRID, TemplateError, to_grid


class MagError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Magic types by plane, highest precedence first
# ------------------------------------------------------------------------------

# A contact type spans two planes in Magic, so it masks the plain types of
# both; otherwise Magic's paint rules would decide what a crossing becomes.
PLANES = {
    "well":   ["nwell", "pwell"],
    "active": ["ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont",
               "scnmos", "scpmoshvt", "ndiff", "pdiff", "psubdiff", "nsubdiff",
               "poly"],
    "locali": ["ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont",
               "viali", "locali"],
    "metal1": ["viali", "metal1"],
}

OWN_PLANE = {
    "nwell": "well", "pwell": "well",
    "ndiffc": "active", "pdiffc": "active", "psubdiffcont": "active",
    "nsubdiffcont": "active", "polycont": "active", "scnmos": "active",
    "scpmoshvt": "active", "ndiff": "active", "pdiff": "active",
    "psubdiff": "active", "nsubdiff": "active", "poly": "active",
    "viali": "metal1", "locali": "locali", "metal1": "metal1",
}

LAYER_ORDER = ["nwell", "pwell", "scnmos", "scpmoshvt", "ndiff", "pdiff",
               "psubdiff", "nsubdiff", "ndiffc", "pdiffc", "psubdiffcont",
               "nsubdiffcont", "poly", "polycont", "locali", "viali", "metal1"]

LABEL_LAYERS = {"locali", "metal1", "nwell", "pwell"}
PORT_CLASSES = {"input", "output", "inout", "bidirectional"}
PORT_USES = {"signal", "power", "ground"}
HINT_LAYERS = {"NSDM", "PSDM", "HVTP", "NPC", "STDCELL"}


@dataclass
class Label:
    layer: str
    box: tuple
    text: str
    port: int = 0
    use: str = "signal"
    direction: str = "input"
    shape: str = ""


@dataclass
class Layout:
    name: str
    width: float
    height: float
    rects: dict = field(default_factory=dict)
    labels: list = field(default_factory=list)
    hints: dict = field(default_factory=dict)
    properties: dict = field(default_factory=dict)

    # --------------------------------------------------------------------------
    # Drawing, in um
    # --------------------------------------------------------------------------

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in OWN_PLANE:
            raise MagError(f"{self.name}: unknown layer '{layer}'")
        box = _box(self.name, layer, x0, y0, x1, y1)
        self.rects.setdefault(layer, []).append(box)
        return box

    def label(self, layer, x0, y0, x1, y1, text, port=0, use="signal",
              direction="input", shape=""):
        if layer not in LABEL_LAYERS:
            raise MagError(f"{self.name}: label '{text}' on '{layer}', which takes no port")
        box = _box(self.name, layer, x0, y0, x1, y1, allow_empty=True)
        self.labels.append(Label(layer, box, text, port, use, direction, shape))

    def hint(self, layer, x0, y0, x1, y1):
        if layer not in HINT_LAYERS:
            raise MagError(f"{self.name}: unknown mask hint '{layer}'")
        self.hints.setdefault(layer, []).append(_box(self.name, layer, x0, y0, x1, y1))


def _box(cell, layer, x0, y0, x1, y1, allow_empty=False):
    values = (x0, y0, x1, y1)
    for value in values:
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MagError(f"{cell}: {layer} rectangle {values} has a coordinate that is not a number")
    try:
        box = tuple(to_grid(value) for value in values)
    except TemplateError as error:
        raise MagError(f"{cell}: {layer} rectangle {values}: {error}") from None
    if box[2] < box[0] or box[3] < box[1] or (not allow_empty and (box[2] == box[0] or box[3] == box[1])):
        raise MagError(f"{cell}: {layer} rectangle {values} is empty or inverted")
    return box


# ------------------------------------------------------------------------------
# Plane flattening
# ------------------------------------------------------------------------------

def _flatten(rects, plane_types):
    """Paint each plane in precedence order and cut it into maximal strips."""
    boxes = [(layer, box) for layer in plane_types for box in rects.get(layer, [])]
    if not boxes:
        return {}
    xs = sorted({value for _, box in boxes for value in (box[0], box[2])})
    ys = sorted({value for _, box in boxes for value in (box[1], box[3])})
    xi = {value: index for index, value in enumerate(xs)}
    yi = {value: index for index, value in enumerate(ys)}
    owner = [[None] * (len(xs) - 1) for _ in range(len(ys) - 1)]
    for layer in reversed(plane_types):
        for box in rects.get(layer, []):
            for row in range(yi[box[1]], yi[box[3]]):
                for column in range(xi[box[0]], xi[box[2]]):
                    owner[row][column] = layer

    # runs along x in each row, then joined upwards where a run repeats exactly
    open_runs = {}
    finished = {}
    for row in range(len(ys) - 1):
        runs = []
        column = 0
        while column < len(xs) - 1:
            layer = owner[row][column]
            start = column
            while column < len(xs) - 1 and owner[row][column] == layer:
                column += 1
            if layer is not None:
                runs.append((layer, xs[start], xs[column]))
        next_open = {}
        for run in runs:
            if run in open_runs:
                next_open[run] = open_runs.pop(run)
            else:
                next_open[run] = ys[row]
        for (layer, x0, x1), y0 in open_runs.items():
            finished.setdefault(layer, []).append((x0, y0, x1, ys[row]))
        open_runs = next_open
    for (layer, x0, x1), y0 in open_runs.items():
        finished.setdefault(layer, []).append((x0, y0, x1, ys[-1]))
    return finished


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def mag_text(layout):
    if not isinstance(layout, Layout):
        raise MagError(f"expected a Layout, got {type(layout).__name__}")
    name = layout.name
    if not isinstance(name, str) or not name.isascii() or not name.isidentifier():
        raise MagError(f"cell name '{name}' is missing or not a plain identifier")
    try:
        width, height = to_grid(layout.width), to_grid(layout.height)
    except TemplateError as error:
        raise MagError(f"{name}: cell size {layout.width} x {layout.height}: {error}") from None
    if width <= 0 or height <= 0:
        raise MagError(f"{layout.name}: cell size {layout.width} x {layout.height} is not positive")

    painted = {}
    for plane, plane_types in PLANES.items():
        own = {layer: boxes for layer, boxes in layout.rects.items()
               if layer in plane_types and (OWN_PLANE[layer] == plane or plane == "locali")}
        for layer, boxes in _flatten(own, plane_types).items():
            if OWN_PLANE[layer] == plane:
                painted.setdefault(layer, []).extend(boxes)

    ports = {}
    for label in layout.labels:
        if not label.text:
            raise MagError(f"{layout.name}: a label on {label.layer} has no text")
        if label.port:
            if label.direction not in PORT_CLASSES or label.use not in PORT_USES:
                raise MagError(f"{layout.name}: port '{label.text}' has class '{label.direction}' and use '{label.use}'")
            known = ports.setdefault(label.text, label.port)
            if known != label.port:
                raise MagError(f"{layout.name}: port '{label.text}' is numbered both {known} and {label.port}")
        if not _covered(label, painted):
            raise MagError(f"{layout.name}: label '{label.text}' does not lie on {label.layer}")
    numbers = sorted(ports.values())
    if numbers != list(range(1, len(numbers) + 1)):
        raise MagError(f"{layout.name}: port numbers {numbers} are not 1 to {len(numbers)}")

    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for layer in LAYER_ORDER:
        if layer in painted:
            lines.append(f"<< {layer} >>")
            lines += [f"rect {x0} {y0} {x1} {y1}" for x0, y0, x1, y1 in sorted(painted[layer], key=lambda b: (b[1], b[0], b[3], b[2]))]
    if layout.labels:
        lines.append("<< labels >>")
        for label in layout.labels:
            x0, y0, x1, y1 = label.box
            lines.append(f"flabel {label.layer} s {x0} {y0} {x1} {y1} 0 FreeSans 200 0 0 0 {label.text}")
            if label.port:
                extra = f" {label.shape}" if label.shape else ""
                lines.append(f"port {label.port} nsew {label.use} {label.direction}{extra}")
    lines.append("<< properties >>")
    lines.append(f"string FIXED_BBOX 0 0 {width} {height}")
    for key in sorted(layout.properties):
        lines.append(f"string {key} {layout.properties[key]}")
    for layer in sorted(layout.hints):
        values = " ".join(f"{x0} {y0} {x1} {y1}" for x0, y0, x1, y1 in sorted(layout.hints[layer]))
        lines.append(f"string MASKHINTS_{layer} {values}")
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def _covered(label, painted):
    x0, y0, x1, y1 = label.box
    targets = [label.layer]
    if label.layer == "locali":
        targets += ["ndiffc", "pdiffc", "polycont", "viali", "psubdiffcont", "nsubdiffcont"]
    if label.layer == "metal1":
        targets.append("viali")
    boxes = [box for layer in targets for box in painted.get(layer, [])]
    if x0 == x1 or y0 == y1:
        return any(bx0 <= x0 and by0 <= y0 and x1 <= bx1 and y1 <= by1 for bx0, by0, bx1, by1 in boxes)
    overlap = sum(max(0, min(x1, bx1) - max(x0, bx0)) * max(0, min(y1, by1) - max(y0, by0))
                  for bx0, by0, bx1, by1 in boxes)
    return overlap == (x1 - x0) * (y1 - y0)


def write_mag(layout, folder):
    text = mag_text(layout)
    path = Path(folder) / f"{layout.name}.mag"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def um(units):
    return round(units * GRID, 3)

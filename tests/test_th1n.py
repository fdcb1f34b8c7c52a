# ==============================================================================
# test_th1n.py : fit of the static TH12 and TH13 generators
# ==============================================================================

import re

import pytest

from emtal.cells import GENERATORS, th12_1, th13_1
from emtal.mag import mag_text
from emtal.template import GRID, TEMPLATE, TemplateError

# generator, sites, nMOS and pMOS gates
CELLS = [(th12_1, 5, 3, 3), (th13_1, 6, 4, 4)]
SUPPLIES = {"VGND", "VNB", "VPB", "VPWR"}


def gates(text, layer):
    section = text.split(f"<< {layer} >>\n")[1].split("<<")[0]
    return len(re.findall(r"^rect ", section, re.M))


def units(um):
    return round(um / GRID)


def ids(value):
    return getattr(value, "NAME", value)


@pytest.mark.parametrize("module, sites, nmos, pmos", CELLS, ids=ids)
def test_default_build(module, sites, nmos, pmos):
    assert GENERATORS[module.NAME] is module
    assert module.SITES == sites
    layout = module.build()
    assert layout.width == TEMPLATE.width(sites)
    assert sorted(label.text for label in layout.labels if label.port) == sorted(module.PORTS)
    text = mag_text(layout)
    assert gates(text, "scnmos") == nmos
    assert gates(text, "scpmoshvt") == pmos


@pytest.mark.parametrize("module", [cell[0] for cell in CELLS], ids=ids)
def test_signal_pins_cover_a_track_crossing(module):
    t = TEMPLATE
    lefts = {units(t.vtrack(index) - t.mcon / 2) for index in range(module.SITES)}
    band = (units(t.htrack(2) - t.mcon / 2), units(t.htrack(3) + t.mcon / 2))
    signals = [label for label in module.build().labels if label.port and label.use == "signal"]
    assert sorted(label.text for label in signals) == sorted(set(module.PORTS) - SUPPLIES)
    for label in signals:
        x0, y0, x1, y1 = label.box
        assert label.layer == "locali"
        assert (y0, y1) == band
        assert x0 in lefts and x1 - x0 == units(t.mcon)


def signal_metal(layout):
    t = TEMPLATE
    rails = {(units(-t.rail_width / 2), units(t.rail_width / 2)),
             (units(t.height - t.rail_width / 2), units(t.height + t.rail_width / 2))}
    return [box for box in layout.rects.get("metal1", []) if (box[1], box[3]) not in rails]


def test_th12_has_no_signal_metal():
    assert signal_metal(th12_1.build()) == []


def test_th13_strap_stays_on_track_1():
    track = units(TEMPLATE.htrack(1))
    boxes = signal_metal(th13_1.build())
    assert boxes
    assert all(box[1] < track < box[3] for box in boxes)


# ------------------------------------------------------------------------------
# One step past the limit: pin A loses its crossing first in both cells
# ------------------------------------------------------------------------------

def test_th12_longest_gates_that_fit():
    layout = th12_1.build(TEMPLATE.with_values(length=0.28))
    assert layout.width == TEMPLATE.width(5)


def test_th12_longer_gates_are_rejected():
    with pytest.raises(TemplateError, match="from the pin A"):
        th12_1.build(TEMPLATE.with_values(length=0.29))


def test_th13_widest_contact_gap_that_fits():
    layout = th13_1.build(TEMPLATE.with_values(licon_gate_space_sc=0.06))
    assert layout.width == TEMPLATE.width(6)


def test_th13_wider_contact_gap_is_rejected():
    with pytest.raises(TemplateError, match="from the pin A"):
        th13_1.build(TEMPLATE.with_values(licon_gate_space_sc=0.065))

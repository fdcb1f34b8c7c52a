# ==============================================================================
# test_buf_2.py : fit checks of the buf_2 generator
# ==============================================================================

import re

import pytest

from emtal.cells import GENERATORS, buf_2
from emtal.mag import mag_text
from emtal.template import TEMPLATE, TemplateError


def gates(layout, layer):
    """Drawn (length, width) of each gate, and the left edges, in um."""
    section = mag_text(layout).split(f"<< {layer} >>\n")[1].split("<<")[0]
    boxes = [tuple(int(v) for v in box) for box in re.findall(r"rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)", section)]
    sizes = sorted((round((x1 - x0) * 0.005, 3), round((y1 - y0) * 0.005, 3)) for x0, y0, x1, y1 in boxes)
    return sizes, sorted(round(x0 * 0.005, 3) for x0, _, _, _ in boxes)


def track_box(i, j):
    x, y, half = TEMPLATE.vtrack(i), TEMPLATE.htrack(j), TEMPLATE.mcon / 2
    return round(x - half, 3), round(y - half, 3), round(x + half, 3), round(y + half, 3)


def covers(box, inner):
    return box[0] <= inner[0] and box[1] <= inner[1] and box[2] >= inner[2] and box[3] >= inner[3]


def overlaps(box, other):
    return box[0] < other[2] and other[0] < box[2] and box[1] < other[3] and other[1] < box[3]


def test_registered():
    assert GENERATORS[buf_2.NAME] is buf_2


# ------------------------------------------------------------------------------
# Drawn sizes
# ------------------------------------------------------------------------------

def test_default_sizes():
    layout = buf_2.build()
    assert layout.width == TEMPLATE.width(4) == 1.84
    assert gates(layout, "scnmos")[0] == [(0.15, 0.42), (0.15, 0.48), (0.15, 0.48)]
    assert gates(layout, "scpmoshvt")[0] == [(0.15, 0.6), (0.15, 0.835), (0.15, 0.835)]


@pytest.mark.parametrize("width", [0.445, 0.6, 0.835])
def test_input_pmos_widths_that_fit(width):
    layout = buf_2.build(TEMPLATE.with_values(buf2_input_pwidth=width))
    assert gates(layout, "scpmoshvt")[0] == sorted([(0.15, width), (0.15, 0.835), (0.15, 0.835)])


def test_pins_hold_a_crossing_free_of_met1():
    layout = buf_2.build()
    met1 = [tuple(round(v * 0.005, 3) for v in box) for box in layout.rects["metal1"]]
    free = {}
    for label in layout.labels:
        if label.text in ("A", "X"):
            box = tuple(round(v * 0.005, 3) for v in label.box)
            free[label.text] = [(i, j) for i in range(4) for j in range(1, 6)
                                if covers(box, track_box(i, j))
                                and not any(overlaps(track_box(i, j), other) for other in met1)]
    assert free == {"A": [(1, 2)], "X": [(2, 1), (2, 2), (2, 4), (2, 5)]}


# ------------------------------------------------------------------------------
# Fit in 4 sites, reached through the diffusion step or the A gate pad
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [{"diff_overhang": 0.255}, {"poly_licon_encl": 0.055}])
def test_first_output_gate_at_the_last_fitting_place(changes):
    _, lefts = gates(buf_2.build(TEMPLATE.with_values(**changes)), "scnmos")
    assert lefts == [0.395, 0.875, 1.295]


@pytest.mark.parametrize("changes", [{"diff_overhang": 0.26}, {"poly_licon_encl": 0.06}])
def test_past_four_sites_is_rejected(changes):
    with pytest.raises(TemplateError, match="end at 1.71, past 4 sites"):
        buf_2.build(TEMPLATE.with_values(**changes))


# ------------------------------------------------------------------------------
# Input devices: contacts of the narrowed columns, and the rule table
# ------------------------------------------------------------------------------

def test_input_nmos_at_the_vgnd_contact_limit():
    layout = buf_2.build(TEMPLATE.with_values(min_width=0.41, model_min_width=0.41))
    assert gates(layout, "scnmos")[0][0] == (0.15, 0.41)


def test_input_nmos_past_the_vgnd_contact_limit():
    with pytest.raises(TemplateError, match="input nMOS is too narrow for a VGND contact"):
        buf_2.build(TEMPLATE.with_values(min_width=0.405, model_min_width=0.405))


def test_input_pmos_past_the_contact_limit():
    with pytest.raises(TemplateError, match="input pMOS is too narrow for contacts above the A pin"):
        buf_2.build(TEMPLATE.with_values(buf2_input_pwidth=0.44))


@pytest.mark.parametrize("width", [0.42, 0.835])
def test_input_pmos_width_inside_the_table(width):
    assert TEMPLATE.with_values(buf2_input_pwidth=width).buf2_input_pwidth == width


@pytest.mark.parametrize("width, words", [(0.415, "under the least width"), (0.84, "over the 0.835 um")])
def test_input_pmos_width_past_the_table(width, words):
    with pytest.raises(TemplateError, match=words):
        TEMPLATE.with_values(buf2_input_pwidth=width)


@pytest.mark.parametrize("value", ["0.6", None, float("nan"), True, 0.6023])
def test_input_pmos_width_garbled(value):
    with pytest.raises(TemplateError, match="buf2_input_pwidth"):
        TEMPLATE.with_values(buf2_input_pwidth=value)

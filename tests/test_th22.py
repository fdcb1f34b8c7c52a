# ==============================================================================
# test_th22.py : th22_1 width and its output pad
# ==============================================================================

from emtal.cells import th22_1
from emtal.slots import SlotCell
from emtal.template import TEMPLATE


def drawn():
    cell = SlotCell(th22_1.NAME, th22_1.SITES, th22_1.PORTS, th22_1.COLUMNS, th22_1.ROUTES, TEMPLATE)
    cell.draw()
    return cell


def test_row_margin_in_seven_sites():
    # rows end 0.02 um inside the margin of 7 sites
    assert th22_1.SITES == 7
    assert drawn().diff_end == 3.065
    assert round(TEMPLATE.width(7) - TEMPLATE.diff_edge, 3) == 3.085


def test_output_pad_on_track_4_stands_upright():
    cell = drawn()
    y = round(TEMPLATE.htrack(4) / 0.005)
    pads = [box for box in cell.layout.rects["metal1"]
            if box[1] < y < box[3] and box[3] - box[1] > 28 and box[2] - box[0] < 100]
    widths = sorted((box[2] - box[0], box[3] - box[1]) for box in pads)
    # the pad at the n2 column keeps its enclosure beside the mcon
    assert widths == [(46, 58), (58, 46)]
    assert max(box[2] for box in pads) <= round((cell.w - TEMPLATE.met1_space / 2) / 0.005)

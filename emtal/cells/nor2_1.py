# ==============================================================================
# nor2_1.py : two-input NOR, 3 sites
# ==============================================================================

from ..draw import RowCell, r3
from ..template import TEMPLATE, TemplateError

NAME = "emtal_nor2_1"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
SITES = 3


def build(t=TEMPLATE):
    cell = RowCell(NAME, SITES, PORTS, t)
    cell.frame()
    c, gap, length = t.licon, t.licon_gate_space, t.length
    encl, li_end = t.diff_licon_encl, t.li_licon_encl_end
    pin_bottom, pin_top = cell.pin_band

    # columns: VGND/VPWR | B | Y/p1 | A | VGND/Y
    (left, middle, right), (gate_b, gate_a) = cell.columns([length, length], gap)
    diff_end = r3(right + c + encl)
    if diff_end > cell.w - t.diff_edge + 1e-9:
        raise TemplateError(f"{NAME}: the devices do not fit in {SITES} sites")

    # Either nMOS pulls Y down alone, against two pMOS in series for the rise,
    # so they take the least width: wider ones would only skew the edges
    # further and load the inputs more.
    nbottom, ntop = t.gate_ndiff_bottom, r3(t.gate_ndiff_bottom + t.min_width)
    pbottom, ptop = t.pdiff_bottom, t.gate_pdiff_top

    # diffusion and gates
    cell.rect("ndiff", t.diff_edge, nbottom, diff_end, ntop)
    cell.rect("pdiff", t.diff_edge, pbottom, diff_end, ptop)
    for x in (gate_b, gate_a):
        cell.gate("scnmos", x, length, nbottom, ntop)
        cell.gate("scpmoshvt", x, length, pbottom, ptop)
        cell.rect("poly", x, nbottom - t.poly_endcap, x + length, ptop + t.poly_endcap)
    b_cut = cell.side_pad(gate_b, length, -1)
    a_cut = cell.side_pad(gate_a, length, 1)

    # supplies
    supply_low = r3(pin_top + t.li_space + li_end)
    for x in (left, right):
        cell.ground_contact(x, nbottom)
    cell.supply_contacts(left, supply_low, r3(ptop - encl))

    # output: nMOS drain up the middle column, over the node between the two
    # pMOS, and across the top of the pMOS drain at the right
    low_cut = cell.low_cut
    signal_top = r3(t.height - t.li_rail_width / 2 - t.li_space)
    cell.cut("ndiffc", middle, low_cut)
    _, y_high = cell.cut_column("pdiffc", right, supply_low, r3(min(ptop - encl, signal_top - li_end)))
    y_top = r3(y_high + li_end)
    cell.rect("locali", right, supply_low - li_end, right + c, y_top)
    cell.rect("locali", middle, y_top - t.li_width, right + c, y_top)
    cell.pin("Y", middle, low_cut - li_end, middle + c, y_top, "output")

    # inputs
    cell.pin("B", r3(t.vtrack(0) - t.mcon / 2), pin_bottom, b_cut + c, pin_top, "input")
    cell.pin("A", a_cut, pin_bottom, r3(t.vtrack(SITES - 1) + t.mcon / 2), pin_top, "input")
    return cell.layout

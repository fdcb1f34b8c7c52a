# ==============================================================================
# nand2_1.py : two-input NAND, 3 sites
# ==============================================================================

from ..draw import RowCell, r3
from ..template import TEMPLATE

NAME = "emtal_nand2_1"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
SITES = 3


def build(t=TEMPLATE):
    cell = RowCell(NAME, SITES, PORTS, t)
    cell.frame()
    c, gap = t.licon, t.licon_gate_space
    length = t.length

    # columns: VGND/VPWR | B | Y | A | Y/VPWR
    left = r3(t.diff_edge + t.diff_licon_encl)
    gate_b = r3(left + c + gap)
    middle = r3(gate_b + length + gap)
    gate_a = r3(middle + c + gap)
    right = r3(gate_a + length + gap)
    diff_end = r3(right + c + t.diff_licon_encl)

    nbottom, ntop = t.gate_ndiff_bottom, t.ndiff_top
    pbottom, ptop = t.pdiff_bottom, t.gate_pdiff_top

    # diffusion and gates
    cell.rect("ndiff", t.diff_edge, nbottom, diff_end, ntop)
    cell.rect("pdiff", t.diff_edge, pbottom, diff_end, ptop)
    for x in (gate_b, gate_a):
        cell.gate("scnmos", x, length, nbottom, ntop)
        cell.gate("scpmoshvt", x, length, pbottom, ptop)
        cell.rect("poly", x, nbottom - t.poly_endcap, x + length, ptop + t.poly_endcap)

    # gate contacts, pads reaching outwards to tracks 0 and 2
    cb = t.gate_contact_bottom
    pad_bottom, pad_top = cell.pad_band
    edge_pad = r3(t.poly_space / 2)
    b_cut = r3(edge_pad + t.poly_licon_encl)
    a_cut = r3(cell.w - edge_pad - t.poly_licon_encl - c)
    cell.rect("poly", edge_pad, pad_bottom, gate_b + length, pad_top)
    cell.rect("poly", gate_a, pad_bottom, cell.w - edge_pad, pad_top)
    cell.cut("polycont", b_cut, cb)
    cell.cut("polycont", a_cut, cb)

    # source and drain contacts
    li_end = t.li_licon_encl_end
    low_cut = cell.low_cut
    corner = t.diff_licon_encl_corner
    cell.cut("ndiffc", left, r3(nbottom + corner))
    cell.cut("ndiffc", right, low_cut)
    top_n = r3(nbottom + corner + c)
    pin_bottom, pin_top = cell.pin_band
    vdd_low, _ = cell.cut_column("pdiffc", left, r3(pin_top + t.li_space + li_end), ptop - t.diff_licon_encl)
    cell.cut_column("pdiffc", right, r3(pin_top + t.li_space + li_end), ptop - t.diff_licon_encl)
    y_low, y_high = cell.cut_column("pdiffc", middle, pbottom + t.diff_licon_encl, ptop - t.diff_licon_encl)

    # supplies
    rail_top = t.li_rail_width / 2
    cell.rect("locali", left, -rail_top, left + c, top_n + li_end)
    for x in (left, right):
        cell.rect("locali", x, vdd_low - li_end, x + c, t.height + rail_top)

    # output: pMOS drain down to the nMOS drain at the right
    cell.rect("locali", middle, low_cut - li_end, middle + c, y_high + li_end)
    cell.rect("locali", middle, low_cut - li_end, right + c, low_cut + c + li_end)
    cell.pin("Y", middle, low_cut - li_end, middle + c, y_high + li_end, "output")

    # inputs
    cell.pin("B", r3(t.vtrack(0) - t.mcon / 2), pin_bottom, b_cut + c, pin_top, "input")
    cell.pin("A", a_cut, pin_bottom, r3(t.vtrack(2) + t.mcon / 2), pin_top, "input")
    return cell.layout

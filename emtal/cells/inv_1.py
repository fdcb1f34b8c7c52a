# ==============================================================================
# inv_1.py : inverter, 3 sites
# ==============================================================================

from ..draw import RowCell, r3
from ..template import TEMPLATE, TemplateError

NAME = "emtal_inv_1"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
SITES = 3


def build(t=TEMPLATE):
    cell = RowCell(NAME, SITES, PORTS, t)
    cell.frame()
    c, gap, length = t.licon, t.licon_gate_space, t.length
    encl, li_end = t.diff_licon_encl, t.li_licon_encl_end
    nbottom, ntop = t.gate_ndiff_bottom, t.ndiff_top
    pbottom, ptop = t.pdiff_bottom, t.gate_pdiff_top
    pin_bottom, pin_top = cell.pin_band

    # columns: VGND/VPWR | A | Y
    (supply, output), (gate,) = cell.columns([length], gap)
    diff_end = r3(output + c + encl)
    if diff_end > cell.w - t.diff_edge + 1e-9:
        raise TemplateError(f"{NAME}: the devices do not fit in {SITES} sites")

    # diffusion and gate
    cell.rect("ndiff", t.diff_edge, nbottom, diff_end, ntop)
    cell.rect("pdiff", t.diff_edge, pbottom, diff_end, ptop)
    cell.gate("scnmos", gate, length, nbottom, ntop)
    cell.gate("scpmoshvt", gate, length, pbottom, ptop)
    cell.rect("poly", gate, nbottom - t.poly_endcap, gate + length, ptop + t.poly_endcap)
    a_cut = cell.side_pad(gate, length, -1)

    # supplies
    cell.ground_contact(supply, nbottom)
    cell.supply_contacts(supply, r3(pin_top + t.li_space + li_end), r3(ptop - encl))

    # output
    low_cut = cell.low_cut
    cell.cut("ndiffc", output, low_cut)
    _, y_high = cell.cut_column("pdiffc", output, r3(pbottom + encl), r3(ptop - encl))
    cell.pin("Y", output, low_cut - li_end, output + c, y_high + li_end, "output")

    # input
    cell.pin("A", r3(t.vtrack(0) - t.mcon / 2), pin_bottom, a_cut + c, pin_top, "input")
    return cell.layout

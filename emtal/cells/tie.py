# ==============================================================================
# tie.py : tie-high and tie-low outputs, 3 sites
# ==============================================================================

from ..draw import RowCell, r3
from ..template import TEMPLATE, TemplateError

NAME = "emtal_tie"
PORTS = ["HI", "LO", "VGND", "VNB", "VPB", "VPWR"]
SITES = 3


def build(t=TEMPLATE):
    cell = RowCell(NAME, SITES, PORTS, t)
    cell.frame()
    c, gap, length = t.licon, t.licon_gate_space, t.length
    encl, li_end = t.diff_licon_encl, t.li_licon_encl_end
    pad_bottom, pad_top = cell.pad_band
    nbottom, ntop = t.gate_ndiff_bottom, r3(t.gate_ndiff_bottom + t.min_width)
    pbottom, ptop = t.pdiff_bottom, r3(t.pdiff_bottom + t.min_width)

    # columns: the nMOS run from the left side (VGND | HI | LO) and the pMOS
    # run to the right side (HI | LO | VPWR), each gate on its own poly
    (ground, low), (gate_n,) = cell.columns([length], gap)
    p_first = r3(cell.w - t.diff_edge - encl - 2 * c - 2 * gap - length)
    (high, supply), (gate_p,) = cell.columns([length], gap, p_first)
    if gate_p - gate_n - length < t.poly_space - 1e-9:
        raise TemplateError(f"{NAME}: the HI and LO gates are closer than poly.2 in {SITES} sites")

    # diffusion and gates
    cell.rect("ndiff", t.diff_edge, nbottom, low + c + encl, ntop)
    cell.rect("pdiff", high - encl, pbottom, cell.w - t.diff_edge, ptop)
    cell.gate("scnmos", gate_n, length, nbottom, ntop)
    cell.gate("scpmoshvt", gate_p, length, pbottom, ptop)
    cell.rect("poly", gate_n, nbottom - t.poly_endcap, gate_n + length, pad_top)
    cell.rect("poly", gate_p, pad_bottom, gate_p + length, ptop + t.poly_endcap)
    hi_cut = cell.side_pad(gate_n, length, -1)
    lo_cut = cell.side_pad(gate_p, length, 1)

    # LO: nMOS drain up to the pMOS gate contact across the gate-contact band
    low_cut = cell.low_cut
    lo_bottom, lo_top = r3(t.gate_contact_bottom - li_end), r3(t.gate_contact_top + li_end)
    cell.cut("ndiffc", low, low_cut)
    cell.rect("locali", low, lo_bottom, max(lo_cut + c, t.vtrack(SITES - 1) + t.mcon / 2), lo_top)
    cell.pin("LO", low, low_cut - li_end, low + c, lo_top, "output")

    # HI: pMOS drain across the band above LO to the nMOS gate contact
    hi_bottom = r3(lo_top + t.li_space)
    hi_top = r3(hi_bottom + t.li_width)
    _, hi_high = cell.cut_column("pdiffc", high, r3(pbottom + encl), r3(ptop - encl))
    cell.rect("locali", high, hi_bottom, high + c, max(hi_top, hi_high + li_end))
    cell.rect("locali", t.vtrack(0) - t.mcon / 2, hi_bottom, high + c, hi_top)
    cell.pin("HI", r3(t.vtrack(0) - t.mcon / 2), lo_bottom, hi_cut + c, hi_top, "output")

    # supplies, VPWR clear of LO below it
    cell.ground_contact(ground, nbottom)
    cell.supply_contacts(supply, r3(max(pbottom + encl, hi_bottom + li_end)), r3(ptop - encl))
    return cell.layout

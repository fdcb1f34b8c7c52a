# ==============================================================================
# buf_2.py : buffer of drive 2, X = A, 4 sites
# ==============================================================================

from ..draw import RowCell, r3
from ..template import TEMPLATE, TemplateError

NAME = "emtal_buf_2"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
SITES = 4


def build(t=TEMPLATE):
    cell = RowCell(NAME, SITES, PORTS, t)
    cell.frame()
    # Contacts keep licon.11a from the gates, which holds because Magic writes
    # areaid.sc over the cell.
    c, gap = t.licon, t.licon_gate_space_sc
    length = t.length
    li_end = t.li_licon_encl_end
    corner = t.diff_licon_encl_corner
    nbottom, ntop = t.gate_ndiff_bottom, t.ndiff_top
    pbottom, ptop = t.pdiff_bottom, t.gate_pdiff_top
    cb = t.gate_contact_bottom
    pad_bottom, pad_top = cell.pad_band
    pin_bottom, pin_top = cell.pin_band
    strap_y = t.htrack(3)

    # The input inverter sits on diffusion narrowed from the gate-contact
    # band outwards, so that both rows step up to full width in the shared
    # supply column. The step keeps poly.4 from the A gate's end caps and
    # leaves poly.7 of diffusion before the first output gate.
    in_nbottom = r3(ntop - t.min_width)
    in_ptop = r3(pbottom + t.buf2_input_pwidth)

    # In the gate-contact band n runs on li1 as near the left side as the
    # met1 pad of its strap allows, and the A contact follows at li.3.
    band_left = r3(max(t.li_space / 2, t.met1_space / 2 + t.met1_mcon_encl))
    band_right = r3(band_left + t.li_width)
    a_cut = r3(band_right + t.li_space)

    # columns: n | A | S | g | X | g | S
    left = r3(t.diff_edge + t.diff_licon_encl)
    gate_a = r3(left + c + gap)
    source = r3(gate_a + length + gap)
    step = r3(gate_a + length + t.poly_diff_space)
    a_pad_left = r3(min(gate_a, a_cut - t.poly_licon_encl))
    a_pad_right = r3(max(gate_a + length, a_cut + c + t.poly_licon_encl))
    gate_1 = r3(max(source + c + gap, step + t.diff_overhang, a_pad_right + t.poly_space))
    output = r3(gate_1 + length + gap)
    gate_2 = r3(output + c + gap)
    right = r3(gate_2 + length + gap)
    diff_end = r3(right + c + t.diff_licon_encl)
    if diff_end > cell.w - t.diff_edge + 1e-9:
        raise TemplateError(f"{NAME}: the diffusion rows end at {diff_end}, past {SITES} sites")

    # contact heights of the narrowed columns
    ground_cut = r3(in_nbottom + t.diff_licon_encl)
    if ground_cut + c + li_end > pin_bottom - t.li_space + 1e-9:
        raise TemplateError(f"{NAME}: the input nMOS is too narrow for a VGND contact below the A pin")
    n_cut = r3(in_nbottom + corner)
    supply_low = r3(pin_top + t.li_space + li_end)
    if in_ptop - corner - supply_low < c - 1e-9:
        raise TemplateError(f"{NAME}: the input pMOS is too narrow for contacts above the A pin")

    # diffusion and gates
    cell.rect("ndiff", t.diff_edge, in_nbottom, step, ntop)
    cell.rect("ndiff", step, nbottom, diff_end, ntop)
    cell.rect("pdiff", t.diff_edge, pbottom, step, in_ptop)
    cell.rect("pdiff", step, pbottom, diff_end, ptop)
    cell.gate("scnmos", gate_a, length, in_nbottom, ntop)
    cell.gate("scpmoshvt", gate_a, length, pbottom, in_ptop)
    cell.rect("poly", gate_a, in_nbottom - t.poly_endcap, gate_a + length, in_ptop + t.poly_endcap)
    for x in (gate_1, gate_2):
        cell.gate("scnmos", x, length, nbottom, ntop)
        cell.gate("scpmoshvt", x, length, pbottom, ptop)
        cell.rect("poly", x, nbottom - t.poly_endcap, x + length, ptop + t.poly_endcap)

    # gate contacts: A beside its gate, the output gates on one pad that
    # runs under the X column to a contact over the right supply column
    cell.rect("poly", a_pad_left, pad_bottom, a_pad_right, pad_top)
    cell.rect("poly", gate_1, pad_bottom, right + c + t.poly_licon_encl, pad_top)
    cell.cut("polycont", a_cut, cb)
    cell.cut("polycont", right, cb)

    # source and drain contacts
    low_cut = cell.low_cut
    cell.cut("ndiffc", left, n_cut)
    cell.cut("ndiffc", source, ground_cut)
    cell.cut("ndiffc", output, low_cut)
    cell.cut("ndiffc", right, r3(nbottom + corner))
    n_low, n_high = cell.cut_column("pdiffc", left, supply_low, r3(in_ptop - corner))
    cell.cut_column("pdiffc", source, supply_low, r3(in_ptop - corner))
    signal_top = r3(t.height - t.li_rail_width / 2 - t.li_space)
    _, x_high = cell.cut_column("pdiffc", output, r3(pbottom + t.diff_licon_encl), r3(signal_top - li_end))
    cell.cut_column("pdiffc", right, supply_low, r3(ptop - corner))

    # supplies
    rail_top = t.li_rail_width / 2
    cell.rect("locali", source, -rail_top, source + c, ground_cut + c + li_end)
    cell.rect("locali", right, -rail_top, right + c, nbottom + corner + c + li_end)
    for x in (source, right):
        cell.rect("locali", x, supply_low - li_end, x + c, t.height + rail_top)

    # node n: both drains joined on li1 that narrows toward the left side
    # past the A contact, then on met1 along track 3 over the A pin and the
    # X column to the output gate contact
    cell.rect("locali", left, n_cut - li_end, left + c, n_cut + c + li_end)
    cell.rect("locali", band_left, n_cut - li_end, band_right, n_high + li_end)
    cell.rect("locali", left, n_low - li_end, left + c, n_high + li_end)
    cell.rect("locali", right, pad_bottom, right + c, max(pad_top, strap_y + t.mcon / 2))
    n_via, g_via = r3((band_left + band_right) / 2), r3(right + c / 2)
    narrow, wide = r3(t.mcon / 2 + t.met1_mcon_encl), r3(t.mcon / 2 + t.met1_mcon_encl_end)
    cell.mcon(n_via, strap_y)
    cell.mcon(g_via, strap_y)
    cell.rect("metal1", n_via - narrow, strap_y - wide, n_via + narrow, strap_y + wide)
    cell.rect("metal1", g_via - wide, strap_y - narrow, g_via + wide, strap_y + narrow)
    cell.rect("metal1", n_via, strap_y - t.met1_width / 2, g_via, strap_y + t.met1_width / 2)

    # output: both drains on the X column, widened over vertical track 2
    track_left, track_right = r3(t.vtrack(2) - t.mcon / 2), r3(t.vtrack(2) + t.mcon / 2)
    cell.pin("X", min(output, track_left), low_cut - li_end, max(output + c, track_right),
             x_high + li_end, "output")

    # input: the pad li1 reaches the crossings of vertical track 1
    a_left, a_right = r3(t.vtrack(1) - t.mcon / 2), r3(t.vtrack(1) + t.mcon / 2)
    cell.rect("locali", a_cut, pad_bottom, max(a_cut + c, a_right), pad_top)
    cell.pin("A", a_left, pin_bottom, a_right, pin_top, "input")
    return cell.layout

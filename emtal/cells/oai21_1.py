# ==============================================================================
# oai21_1.py : OR-AND-invert, Y = !((A1 | A2) & B1), 4 sites
# ==============================================================================

from ..draw import RowCell, r3
from ..template import TEMPLATE, TemplateError

NAME = "emtal_oai21_1"
PORTS = ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
SITES = 4


def build(t=TEMPLATE):
    cell = RowCell(NAME, SITES, PORTS, t)
    cell.frame()
    # Contacts keep licon.11a from the gates, which holds because Magic writes
    # areaid.sc over the cell; licon.11 leaves no room for the longer A1 and A2 nMOS.
    c, gap = t.licon, t.licon_gate_space_sc
    # A1 and A2 pull Y down through B1 faster than the two pMOS in series pull
    # it up, so their nMOS are drawn longer to balance rise and fall.
    length, long = t.length, t.oai21_a_length
    li_end = t.li_licon_encl_end
    nbottom, ntop = t.gate_ndiff_bottom, t.ndiff_top
    pbottom, ptop = t.pdiff_bottom, t.gate_pdiff_top
    cb = t.gate_contact_bottom
    pad_bottom, pad_top = cell.pad_band

    # pins and the output column, left to right at li.1 and li.3
    left = r3(t.diff_edge + t.diff_licon_encl)
    pin_bottom, pin_top = cell.pin_band
    a1_cut = r3(t.poly_space / 2 + t.poly_licon_encl)
    y_column = r3(max(a1_cut, left) + c + t.li_space)
    a2_cut = r3(y_column + t.li_width + t.li_space)
    a2_pin_end = r3(t.vtrack(2) + t.mcon / 2)
    b1_cut = r3(a2_pin_end + t.li_space)
    b1_pin_end = r3(t.vtrack(3) + t.mcon / 2)
    a2_pad_left, a2_pad_right = r3(a2_cut - t.poly_licon_encl), r3(a2_cut + c + t.poly_licon_encl)

    # columns: m/VPWR | A1 | Y/x | A2 | m/Y | B1 | VGND/VPWR
    gate_a1 = r3(left + c + gap)
    inner = r3(gate_a1 + long + gap)
    gate_a2 = r3(inner + c + gap)
    middle = r3(gate_a2 + long + gap)
    gate_b1 = r3(max(middle + c + gap, a2_pad_right + t.poly_space))
    right = r3(gate_b1 + length + gap)
    diff_end = r3(right + c + t.diff_licon_encl)
    if diff_end > cell.w - t.diff_edge + 1e-9:
        raise TemplateError(f"{NAME}: A1 and A2 nMOS length {long} does not fit in {SITES} sites")
    if gate_a2 < a2_pad_left - 1e-9 or gate_a2 + long > a2_pad_right + 1e-9 \
            or a2_pad_left - gate_a1 - long < t.poly_space - 1e-9:
        raise TemplateError(f"{NAME}: the A2 gate pad has no room between A1 and B1")

    # diffusion and gates, the x node between A1 and A2 left without contact
    cell.rect("ndiff", t.diff_edge, nbottom, diff_end, ntop)
    cell.rect("pdiff", t.diff_edge, pbottom, diff_end, ptop)
    for x, nlength in ((gate_a1, long), (gate_a2, long), (gate_b1, length)):
        cell.gate("scnmos", x, nlength, nbottom, ntop)
        cell.gate("scpmoshvt", x, length, pbottom, ptop)
        cell.rect("poly", x, nbottom - t.poly_endcap, x + nlength, pad_top)
        cell.rect("poly", x, pad_top, x + length, ptop + t.poly_endcap)

    # gate contacts: A1 reaches out to the left side, A2 sits between
    # the output column and B1, B1 reaches right
    b1_pad_right = r3(max(b1_cut + c + t.poly_licon_encl, gate_b1 + length))
    if b1_pad_right > cell.w - t.poly_space / 2 + 1e-9:
        raise TemplateError(f"{NAME}: the B1 gate pad runs past the cell side")
    cell.rect("poly", t.poly_space / 2, pad_bottom, gate_a1 + long, pad_top)
    cell.rect("poly", a2_pad_left, pad_bottom, a2_pad_right, pad_top)
    cell.rect("poly", gate_b1, pad_bottom, b1_pad_right, pad_top)
    for x in (a1_cut, a2_cut, b1_cut):
        cell.cut("polycont", x, cb)

    # source and drain contacts
    low_cut = cell.low_cut
    corner = t.diff_licon_encl_corner
    for x in (left, inner, middle):
        cell.cut("ndiffc", x, low_cut)
    cell.cut("ndiffc", right, r3(nbottom + corner))
    supply_low = r3(pin_top + t.li_space + li_end)
    cell.cut_column("pdiffc", left, supply_low, r3(ptop - t.diff_licon_encl))
    cell.cut_column("pdiffc", right, supply_low, r3(ptop - t.diff_licon_encl))
    out_low = r3(t.htrack(4) - t.mcon / 2)
    if out_low < pin_top + t.li_space - 1e-9:
        raise TemplateError(f"{NAME}: track 4 is too close to the input pins for the output")
    signal_top = r3(t.height - t.li_rail_width / 2 - t.li_space)
    _, out_high = cell.cut_column("pdiffc", middle, r3(out_low + li_end), r3(signal_top - li_end))

    # supplies
    rail_top = t.li_rail_width / 2
    cell.rect("locali", right, -rail_top, right + c, nbottom + corner + c + li_end)
    for x in (left, right):
        cell.rect("locali", x, supply_low - li_end, x + c, t.height + rail_top)

    # node m: nMOS sources of A1 and A2 joined on met1 along track 1, since
    # li1 cannot pass the output column and the gate contacts in this row
    strap_low = r3(t.htrack(1) - t.mcon / 2)
    strap_high = r3(strap_low + t.mcon)
    if strap_low - t.met1_mcon_encl - t.rail_width / 2 < t.met1_space - 1e-9:
        raise TemplateError(f"{NAME}: the met1 strap on track 1 is too close to the VGND rail")
    for x in (left, middle):
        cell.rect("locali", x, low_cut - li_end, x + c, max(low_cut + c + li_end, strap_high))
        cell.rect("viali", x, strap_low, x + c, strap_high)
    cell.rect("metal1", left - t.met1_mcon_encl_end, strap_low - t.met1_mcon_encl,
              middle + c + t.met1_mcon_encl_end, strap_high + t.met1_mcon_encl)

    # output: nMOS drain up the output column and across track 4 to the
    # pMOS drain, which also covers the crossings of track 2
    track_left, track_right = r3(t.vtrack(2) - t.mcon / 2), r3(t.vtrack(2) + t.mcon / 2)
    y_left, y_right = min(middle, track_left), max(middle + c, track_right)
    cell.rect("locali", y_column, low_cut - li_end, inner + c, low_cut + c + li_end)
    cell.rect("locali", y_column, low_cut - li_end, y_column + t.li_width, out_low + t.mcon)
    cell.rect("locali", y_column, out_low, y_right, out_low + t.mcon)
    cell.pin("Y", y_left, out_low, y_right, out_high + li_end, "output")

    # inputs
    cell.pin("A1", r3(t.vtrack(0) - t.mcon / 2), pin_bottom, a1_cut + c, pin_top, "input")
    cell.pin("A2", a2_cut, pin_bottom, a2_pin_end, pin_top, "input")
    cell.pin("B1", b1_cut, pin_bottom, b1_pin_end, pin_top, "input")
    return cell.layout

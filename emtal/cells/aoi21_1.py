# ==============================================================================
# aoi21_1.py : AND-OR-invert with a long B1 nMOS, 5 sites
# ==============================================================================

from ..draw import RowCell, r3
from ..template import TEMPLATE, TemplateError

NAME = "emtal_aoi21_1"
PORTS = ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"]
SITES = 5


def build(t=TEMPLATE):
    cell = RowCell(NAME, SITES, PORTS, t)
    cell.frame()
    # Contacts keep licon.11a, which holds inside areaid.sc, as in oai21_1.
    c, gap, encl = t.licon, t.licon_gate_space_sc, t.diff_licon_encl
    # The A1 and A2 nMOS in series pull Y down faster than the two pMOS in
    # series pull it up, so they too are drawn longer than the default.
    length, long_length, a_length = t.length, t.aoi21_b1_length, t.aoi21_a_length
    li_end = t.li_licon_encl_end

    # Columns are placed from the output on track 3 leftwards, so that the
    # B1 pin on track 4 and the right VGND contact clear the output strap.
    #   nMOS: VGND | A1 | series | A2 | Y      | B1 (long) | VGND
    #   pMOS: pull | A1 | VPWR   | A2 | pull   | B1 | Y
    y_left, _, y_right, _ = cell.track_box(3, 1)
    ground_right = r3(y_right + t.li_space)
    gate_b1 = r3(ground_right - gap - long_length)
    middle = r3(gate_b1 - gap - c)
    gate_a2 = r3(middle - gap - a_length)
    supply = r3(gate_a2 - gap - c)
    gate_a1 = r3(supply - gap - a_length)
    left = r3(gate_a1 - gap - c)
    ndiff_left = r3(left - encl)
    ndiff_right = r3(ground_right + c + encl)
    pdiff_right = r3(y_left + c + encl)
    if ndiff_left < t.diff_edge or ndiff_right > cell.w - t.diff_edge:
        raise TemplateError(f"{NAME}: nMOS row {ndiff_left} .. {ndiff_right} does not fit {SITES} sites")
    if y_left < gate_b1 + length + gap:
        raise TemplateError(f"{NAME}: output contact at {y_left} is too close to the B1 pMOS gate")

    nbottom, ntop = t.gate_ndiff_bottom, t.ndiff_top
    pbottom, ptop = t.pdiff_bottom, t.gate_pdiff_top
    cb = t.gate_contact_bottom
    pad_bottom, pad_top = cell.pad_band

    # diffusion and gates
    cell.rect("ndiff", ndiff_left, nbottom, ndiff_right, ntop)
    cell.rect("pdiff", ndiff_left, pbottom, pdiff_right, ptop)
    for x in (gate_a1, gate_a2):
        cell.gate("scnmos", x, a_length, nbottom, ntop)
        cell.gate("scpmoshvt", x, length, pbottom, ptop)
        cell.rect("poly", x, nbottom - t.poly_endcap, x + a_length, pad_top)
        cell.rect("poly", x, pad_top, x + length, ptop + t.poly_endcap)
    cell.gate("scnmos", gate_b1, long_length, nbottom, ntop)
    cell.gate("scpmoshvt", gate_b1, length, pbottom, ptop)

    # B1 poly: full length up to the pad, then narrow through the pMOS
    cell.rect("poly", gate_b1, nbottom - t.poly_endcap, gate_b1 + long_length, pad_top)
    cell.rect("poly", gate_b1, pad_top, gate_b1 + length, ptop + t.poly_endcap)

    # gate contacts
    edge_pad = r3(t.poly_space / 2)
    a1_cut = r3(edge_pad + t.poly_licon_encl)
    a2_cut = r3(gate_a1 + a_length + t.poly_space + t.poly_licon_encl)
    b1_cut = r3(cell.w - edge_pad - t.poly_licon_encl - c)
    cell.rect("poly", edge_pad, pad_bottom, gate_a1 + a_length, pad_top)
    cell.rect("poly", a2_cut - t.poly_licon_encl, pad_bottom, a2_cut + c + t.poly_licon_encl, pad_top)
    cell.rect("poly", gate_b1 + long_length, pad_bottom, cell.w - edge_pad, pad_top)
    for x in (a1_cut, a2_cut, b1_cut):
        cell.cut("polycont", x, cb)

    # source and drain contacts
    corner = t.diff_licon_encl_corner
    low_cut = cell.low_cut
    pin_bottom, pin_top = cell.pin_band
    ground_cut = r3(nbottom + corner)
    cell.cut("ndiffc", left, ground_cut)
    cell.cut("ndiffc", ground_right, ground_cut)
    cell.cut("ndiffc", middle, low_cut)

    pull_bottom = r3(pin_top + t.li_space)
    pull_top = r3(pull_bottom + t.li_width)
    li_ceiling = r3(t.height - t.li_rail_width / 2 - t.li_space - li_end)
    pull_cuts = [cell.cut_column("pdiffc", x, pull_bottom + li_end, min(ptop - encl, li_ceiling))
                 for x in (left, middle)]
    supply_low, _ = cell.cut_column("pdiffc", supply, pull_top + t.li_space + li_end, ptop - encl)
    y_low, y_high = cell.cut_column("pdiffc", y_left, pbottom + encl, ptop - encl)

    # supplies
    rail_top = t.li_rail_width / 2
    ground_li_top = r3(ground_cut + c + li_end)
    for x in (left, ground_right):
        cell.rect("locali", x, -rail_top, x + c, ground_li_top)
    cell.rect("locali", supply, supply_low - li_end, supply + c, t.height + rail_top)

    # pMOS pull-up node, strapped under the VPWR contact
    cell.rect("locali", left, pull_bottom, middle + c, pull_top)
    for (_, high), x in zip(pull_cuts, (left, middle)):
        cell.rect("locali", x, pull_bottom, x + c, high + li_end)

    # output: nMOS drain along the bottom to the pMOS drain on track 3
    strap_bottom = r3(low_cut - li_end)
    cell.rect("locali", middle, strap_bottom, y_right, low_cut + c + li_end)
    cell.pin("Y", y_left, strap_bottom, y_right, y_high + li_end, "output")

    # inputs
    cell.pin("A1", r3(t.vtrack(0) - t.mcon / 2), pin_bottom, a1_cut + c, pin_top, "input")
    cell.pin("A2", r3(t.vtrack(1) - t.mcon / 2), pin_bottom, a2_cut + c, pin_top, "input")
    cell.pin("B1", b1_cut, pin_bottom, r3(t.vtrack(4) + t.mcon / 2), pin_top, "input")
    return cell.layout

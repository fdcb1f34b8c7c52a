# ==============================================================================
# tap.py : well tap, VPWR to nwell and VGND to substrate
# ==============================================================================

from ..draw import RowCell, r3
from ..template import TEMPLATE

NAME = "emtal_tap"
PORTS = ["VGND", "VPWR"]
SITES = 1


def build(t=TEMPLATE):
    cell = RowCell(NAME, SITES, PORTS, t, lef_class="CORE WELLTAP")
    cell.rails()
    cell.wells(bodies=False)
    w, c = cell.w, t.licon
    cell.layout.hint("STDCELL", 0, 0, w, t.height)

    x0, x1 = t.diff_edge, r3(w - t.diff_edge)
    end = t.tap_licon_encl_end
    cut_x = r3(t.vtrack(0) - c / 2)
    rail_li = t.li_rail_width / 2
    tall = r3(c + 2 * end)

    # Each tap keeps a strip of the row's own implant along both row edges,
    # reaching half of nsd.1/psd.1 into the next row, so that taps stacked
    # or offset by one site never meet their neighbours' implants corner to
    # corner. Inside the cell nsdm and psdm overlap away from the taps, and
    # the swapped bands stay one implant width from the neighbours' bands.
    strip = t.implant_overhang
    n_from = r3(t.implant_split - t.implant_width)
    p_to = r3(t.implant_split + t.implant_width)
    cell.layout.hint("NSDM", 0, -strip, w, strip)
    cell.layout.hint("NSDM", 0, n_from, w, r3(t.height - strip))
    cell.layout.hint("PSDM", 0, strip, w, p_to)
    cell.layout.hint("PSDM", 0, r3(t.height - strip), w, r3(t.height + strip))

    # p tap to VGND
    ptap_bottom = r3(strip + t.implant_encl)
    ptap_top = r3(ptap_bottom + tall)
    cell.rect("psubdiff", x0, ptap_bottom, x1, ptap_top)
    cell.cut("psubdiffcont", cut_x, ptap_bottom + end)
    cell.rect("locali", cut_x, -rail_li, cut_x + c, ptap_bottom + end + c + t.li_licon_encl_end)

    # n tap to VPWR
    ntap_top = r3(t.height - strip - t.implant_encl)
    ntap_bottom = r3(ntap_top - tall)
    cell.rect("nsubdiff", x0, ntap_bottom, x1, ntap_top)
    cell.cut("nsubdiffcont", cut_x, ntap_bottom + end)
    cell.rect("locali", cut_x, ntap_bottom + end - t.li_licon_encl_end, cut_x + c, t.height + rail_li)
    return cell.layout

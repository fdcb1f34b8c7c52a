# ==============================================================================
# fill_1.py : one-site filler
# ==============================================================================

from ..draw import RowCell
from ..template import TEMPLATE

NAME = "emtal_fill_1"
PORTS = ["VGND", "VNB", "VPB", "VPWR"]
SITES = 1


def build(t=TEMPLATE):
    cell = RowCell(NAME, SITES, PORTS, t, lef_class="CORE SPACER")
    cell.rails()
    cell.wells()
    cell.implants(hvtp=False, npc=False)
    cell.layout.hint("STDCELL", 0, 0, cell.w, t.height)
    return cell.layout

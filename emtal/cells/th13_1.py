# ==============================================================================
# th13_1.py : NCL TH13, a static OR, 6 sites
# ==============================================================================

from ..slots import SlotCell
from ..template import TEMPLATE

NAME = "emtal_th13_1"
PORTS = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Z"]
SITES = 6

# Y = !(A | B | C) drives Z through the output inverter at the right.
#   nMOS: Y | C | G  | B | Y  | A | G | Y | Z
#   pMOS: Y | C | p2 | B | p1 | A | V | Y | Z
# The C gate takes its pad on the row end. The two nMOS Y contacts lie either
# side of a VGND contact, so they join on met1 track 1, and Y climbs the
# middle Y column between the B and A pads. Without the strap both Y columns
# would climb between pads, and the row would not fit six sites.
COLUMNS = """
c Y  Y:l
g C  np
c G  .
g B  np   w
c Y  .    w
g A  np
c G  V    v
g Y  np   w
c Z  Z:h  w>
"""

ROUTES = """
pH  .  .  .  .  .  .  V  .  Z
pL  Y  Y  Y  Y  Y  Y  Y  Y  Z
M   C  .  .  B  Y  A  .  Y  Z
nR  Y  .  G  .  Y  .  G  .  Z
m1  Y  Y  Y  Y  Y  .  .  .  .
"""


def build(t=TEMPLATE):
    cell = SlotCell(NAME, SITES, PORTS, COLUMNS, ROUTES, t)
    cell.draw()
    for name in ("A", "B", "C"):
        cell.pin_on_track(name, "input")
    cell.pin_on_track("Z", "output")
    return cell.layout

# ==============================================================================
# th12_1.py : NCL TH12, a static OR, 5 sites
# ==============================================================================

from ..slots import SlotCell
from ..template import TEMPLATE

NAME = "emtal_th12_1"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Z"]
SITES = 5

# Y = !(A | B) drives Z through the output inverter at the right.
#   nMOS: G | B | Y  | A | G | Y | Z
#   pMOS: Y | B | p1 | A | V | Y | Z
# The B gate takes its pad on the row end. Y climbs the Y column to its run
# over the pMOS, which reaches the Y gate. Four sites leave 0.06 um beyond
# the bare rows, and the Y column beside the A pad, the A and Y pads and the
# output column beside the Y pad take at least 0.16 um of widening.
COLUMNS = """
c G  Y:l
g B  np
c Y  .    w
g A  np   v
c G  V
g Y  np   w
c Z  Z:h  >
"""

ROUTES = """
pH  .  .  .  .  V  .  Z
pL  Y  Y  Y  Y  Y  Y  Z
M   B  .  Y  A  .  Y  Z
nR  G  .  Y  .  G  .  Z
"""


def build(t=TEMPLATE):
    cell = SlotCell(NAME, SITES, PORTS, COLUMNS, ROUTES, t)
    cell.draw()
    for name in ("A", "B"):
        cell.pin_on_track(name, "input")
    cell.pin_on_track("Z", "output")
    return cell.layout

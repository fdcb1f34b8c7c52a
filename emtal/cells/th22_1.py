# ==============================================================================
# th22_1.py : NCL C-element with hysteresis, 7 sites
# ==============================================================================

from ..slots import SlotCell
from ..template import TEMPLATE

NAME = "emtal_th22_1"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Z"]
SITES = 7

# Set A B and hold1 Z (A + B) pull X low; reset !A !B and hold0 !Z (!A + !B)
# pull it high; Z is X inverted. Both rows follow one order:
#   nMOS: n2 | Z | X | B | n1 | A | G | A | n2 | B | G | X | Z
#   pMOS: p2 | Z | X | B | p1 | A | V | A | p2 | B | V | X | Z
# The Z gate takes its pad on the n2 column at the row end, and the two A
# gates share one on the supply column between them. The li1 of the X column
# sits 0.08 um to the left, clear of the B pad, and X runs on li1 over the
# pMOS to the X gate. Z joins its pad to the output on met1 track 4, where the
# output column's li1 sits 0.08 um to the right and its pad stands upright.
# n2, B and p2 join on tracks 1, 3 and 5, so track 2 stays free for the pins.
COLUMNS = """
c n2 p2:h
g Z  np
c X  X:l   w<
g B  np
c .  .
g A  np
c G  V
g A  np
c n2 p2:h
g B  np
c G  V     v
g X  np    w
c Z  Z:h   >
"""

ROUTES = """
m5  .  .  .  .  p2 p2 p2 p2 p2 .  .  .  .
m4  Z  Z  Z  Z  Z  Z  Z  Z  Z  Z  Z  Z  Z
m3  .  .  .  .  B  B  B  B  B  .  .  .  .
pH  p2 p2 p2 p2 p2 .  V  .  p2 .  V  .  Z
pL  Z  .  X  X  X  X  X  X  X  X  X  X  Z
M   Z  .  X  B  B  .  A  .  B  B  .  X  Z
nR  n2 .  X  .  .  .  G  .  n2 .  G  .  Z
m1  n2 n2 n2 n2 n2 n2 n2 n2 n2 .  .  .  .
"""


def build(t=TEMPLATE):
    cell = SlotCell(NAME, SITES, PORTS, COLUMNS, ROUTES, t)
    cell.draw()
    for name in ("A", "B"):
        cell.pin_on_track(name, "input")
    cell.pin_on_track("Z", "output")
    cell.label_on("M", 2, "X")
    return cell.layout

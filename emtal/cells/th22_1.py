# ==============================================================================
# th22_1.py : NCL C-element with hysteresis, 8 sites
# ==============================================================================

from ..slots import SlotCell
from ..template import TEMPLATE

NAME = "emtal_th22_1"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Z"]
SITES = 8

# Set A B and hold1 Z (A + B) pull X low; reset !A !B and hold0 !Z (!A + !B)
# pull it high; Z is X inverted. Both rows follow one order:
#   nMOS: n2 | A | G | A | n1 | B | X | Z | n2 | B | G | X | Z
#   pMOS: p2 | A | V | A | p1 | B | X | Z | p2 | B | V | X | Z
# The two A gates share a pad on the supply column between them. The hold
# nodes n2 and p2 meet a supply contact between their two columns, so they
# join on met1 tracks 1 and 5; B and X join on tracks 3 and 2, and Z runs
# on li1 above the pMOS.
COLUMNS = """
c n2 p2:h
g A  np
c G  V
g A  np
c .  .
g B  np    wv
c X  X:h   w
g Z  np    v
c n2 p2:h
g B  np    v
c G  V
g X  np    w
c Z  Z:h
"""

ROUTES = """
m5  p2 p2 p2 p2 p2 p2 p2 p2 p2 .  .  .  .
m3  .  .  .  .  .  B  B  B  B  B  .  .  .
m2  .  .  .  .  .  .  X  X  X  X  X  X  .
pH  p2 .  V  .  .  .  X  .  p2 .  V  .  Z
pL  .  .  .  .  .  .  X  Z  Z  Z  Z  Z  Z
M   .  .  A  .  .  B  X  Z  .  B  .  X  Z
nR  n2 .  G  .  .  .  X  .  n2 .  G  .  Z
m1  n2 n2 n2 n2 n2 n2 n2 n2 n2 .  .  .  .
"""


def build(t=TEMPLATE):
    cell = SlotCell(NAME, SITES, PORTS, COLUMNS, ROUTES, t)
    cell.draw()
    for name in ("A", "B"):
        cell.pin_on_track(name, "input")
    cell.pin_on_track("Z", "output")
    cell.label_on("M", 6, "X")
    return cell.layout

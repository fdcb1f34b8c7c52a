# ==============================================================================
# th23w2_1.py : NCL TH23w2 with hysteresis, 11 sites
# ==============================================================================

from ..slots import SlotCell
from ..template import TEMPLATE

NAME = "emtal_th23w2_1"
PORTS = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Z"]
SITES = 11

# Set A + B C and hold1 Z (B + C) pull X low; reset !A !B !C and hold0
# !Z !A (!B + !C) pull it high; Z is X inverted.
#   nMOS: n2 | C | X | B | n2 | Z | G  |   | G | A | X  | B | n1 | C | G | X | Z
#   pMOS: p3 | C | V | B | p3 | Z | p4 | A | X | A | p2 | B | p1 | C | V | X | Z
# Each input drives two gate columns that no poly can join on this row, so
# the inputs, X, Z and the internal nodes n2 and p3 also run on met1.
COLUMNS = """
c n2 p3:h
g C  np
c X  V     w
g B  np    v
c n2 p3:h  w
g Z  np    w
c G  .
g A  p
c G  X:h
g A  np
c X  .
g B  np    w
c .  .     w
g C  np    v
c G  V
g X  np    w
c Z  Z:h
"""

ROUTES = """
m5  p3 p3 p3 p3 p3 .  Z  Z  Z  Z  Z  Z  Z  Z  Z  Z  Z
m4  .  .  C  C  C  C  C  C  C  C  C  C  C  C  .  .  .
m3  .  .  .  .  B  B  B  .  .  .  .  .  .  .  .  .  .
m2  .  .  X  X  X  X  X  X  X  X  X  X  X  X  X  X  .
pH  p3 .  V  .  p3 Z  Z  .  X  X  X  X  X  .  V  .  Z
pL  C  C  C  .  .  Z  B  B  B  B  B  B  X  C  .  .  Z
M   C  .  X  B  B  Z  B  .  A  .  .  B  X  C  .  X  Z
nR  n2 .  X  .  n2 .  G  .  G  .  X  X  X  .  G  .  Z
m1  n2 n2 n2 n2 n2 .  .  .  .  .  .  .  .  .  .  .  .
"""


def build(t=TEMPLATE):
    cell = SlotCell(NAME, SITES, PORTS, COLUMNS, ROUTES, t)
    cell.draw()
    for name in ("A", "B", "C"):
        cell.pin_on_track(name, "input")
    cell.pin_on_track("Z", "output")
    cell.label_on("M", 12, "X")
    return cell.layout

# ==============================================================================
# th23w2s_1.py : MTNCL TH23w2 with sleep, 7 sites
# ==============================================================================

from ..slots import SlotCell
from ..template import TEMPLATE

NAME = "emtal_th23w2s_1"
PORTS = ["A", "B", "C", "S", "VGND", "VNB", "VPB", "VPWR", "Z"]
SITES = 7

# X = !(A | B & C) feeds a NOR with S. The sleep pMOS sits between the X pMOS
# of the NOR and Z, so a high S opens the only pull-up of Z.
#   nMOS: G  | C | n1 | B | X  | A | G | X | Z | S | G
#   pMOS: p1 | C | X  | B | p1 | A | V | X | q | S | Z
# A contact column gives its nMOS net and its pMOS net with level (l on
# track 4, h under the rail); a gate column its input, rows and widening.
COLUMNS = """
c G  p1:h
g C  np
c .  X:l
g B  np w
c X  p1:h w
g A  np v
c G  V
g X  np w
c Z  .
g S  np
c G  Z:l
"""

ROUTES = """
pH  p1 p1 p1 p1 p1 .  V  .  .  .  .
pL  .  .  X  X  X  X  X  X  Z  Z  Z
M   C  .  .  B  X  A  .  X  Z  .  S
nR  G  .  .  .  X  .  G  .  Z  .  G
"""


def build(t=TEMPLATE):
    cell = SlotCell(NAME, SITES, PORTS, COLUMNS, ROUTES, t)
    cell.draw()
    for name in ("A", "B", "C", "S"):
        cell.pin_on_track(name, "input")
    cell.layout.label("locali", *cell.track_box(5, 4), "Z", cell.ports["Z"], "signal", "output")
    cell.label_on("M", 4, "X")
    return cell.layout

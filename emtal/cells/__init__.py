# ==============================================================================
# cells : generators of the EMTAL cells
# ==============================================================================

from . import fill_1, nand2_1, tap

GENERATORS = {module.NAME: module for module in (nand2_1, tap, fill_1)}

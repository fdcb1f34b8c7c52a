# ==============================================================================
# cells : generators of the EMTAL cells
# ==============================================================================

from . import (aoi21_1, buf_2, fill_1, inv_1, nand2_1, nor2_1, oai21_1, tap, th12_1, th13_1, th22_1, th23w2_1,
               th23w2s_1, tie)

GENERATORS = {module.NAME: module for module in (inv_1, buf_2, nand2_1, nor2_1, aoi21_1, oai21_1, th12_1, th13_1,
                                                 th22_1, th23w2_1, th23w2s_1, tie, tap, fill_1)}

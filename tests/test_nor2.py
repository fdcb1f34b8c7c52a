# ==============================================================================
# test_nor2.py : fit checks of the nor2_1 generator
# ==============================================================================

import pytest

from emtal.cells import GENERATORS, nor2_1
from emtal.template import TEMPLATE, TemplateError

from test_inv import gates


def test_registered():
    assert GENERATORS[nor2_1.NAME] is nor2_1


# ------------------------------------------------------------------------------
# Drawn devices
# ------------------------------------------------------------------------------

def test_width_and_devices():
    layout = nor2_1.build()
    assert nor2_1.SITES == 3
    assert layout.width == TEMPLATE.width(3)
    assert gates(layout, "scnmos") == [(0.15, 0.42), (0.15, 0.42)]
    assert gates(layout, "scpmoshvt") == [(0.15, 0.835), (0.15, 0.835)]


def test_nmos_follow_the_least_width():
    layout = nor2_1.build(TEMPLATE.with_values(min_width=0.48))
    assert gates(layout, "scnmos") == [(0.15, 0.48), (0.15, 0.48)]


# ------------------------------------------------------------------------------
# One step past the limit: the rows fill 3 sites exactly at L = 0.15 um
# ------------------------------------------------------------------------------

def test_default_length_fits():
    nor2_1.build(TEMPLATE.with_values(length=0.15))


def test_longer_gates_are_rejected():
    with pytest.raises(TemplateError, match="do not fit in 3 sites"):
        nor2_1.build(TEMPLATE.with_values(length=0.155))

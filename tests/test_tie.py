# ==============================================================================
# test_tie.py : gate spacing checks of the tie generator
# ==============================================================================

import pytest

from emtal.cells import GENERATORS, tie
from emtal.template import TEMPLATE, TemplateError

from test_inv import gates


def test_registered():
    assert GENERATORS[tie.NAME] is tie


# ------------------------------------------------------------------------------
# Drawn devices
# ------------------------------------------------------------------------------

def test_width_and_devices():
    layout = tie.build()
    assert tie.SITES == 3
    assert layout.width == TEMPLATE.width(3)
    assert gates(layout, "scnmos") == [(0.15, 0.42)]
    assert gates(layout, "scpmoshvt") == [(0.15, 0.42)]


def test_two_gate_contacts():
    # one poly shape for each gate, HI on the nMOS and LO on the pMOS
    layout = tie.build()
    assert len(layout.rects["polycont"]) == 2


# ------------------------------------------------------------------------------
# One step past the limit: the two gates keep poly.2
# ------------------------------------------------------------------------------

def test_gates_at_poly_spacing():
    layout = tie.build(TEMPLATE.with_values(length=0.185))
    assert gates(layout, "scnmos") == [(0.185, 0.42)]


def test_gates_past_poly_spacing():
    with pytest.raises(TemplateError, match="closer than poly.2"):
        tie.build(TEMPLATE.with_values(length=0.19))

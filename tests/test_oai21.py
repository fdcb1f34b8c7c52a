# ==============================================================================
# test_oai21.py : fit checks of the oai21_1 generator
# ==============================================================================

import re

import pytest

from emtal.cells import GENERATORS, oai21_1
from emtal.mag import mag_text
from emtal.template import TEMPLATE, TemplateError


def gate_lengths(layout, layer):
    section = mag_text(layout).split(f"<< {layer} >>\n")[1].split("<<")[0]
    boxes = re.findall(r"rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)", section)
    return sorted(round((int(x1) - int(x0)) * 0.005, 3) for x0, _, x1, _ in boxes)


def test_registered():
    assert GENERATORS[oai21_1.NAME] is oai21_1


# ------------------------------------------------------------------------------
# Drawn lengths
# ------------------------------------------------------------------------------

def test_default_lengths():
    layout = oai21_1.build()
    assert layout.width == TEMPLATE.width(oai21_1.SITES)
    assert gate_lengths(layout, "scnmos") == [0.15, 0.18, 0.18]
    assert gate_lengths(layout, "scpmoshvt") == [0.15, 0.15, 0.15]


@pytest.mark.parametrize("length", [0.15, 0.165, 0.18])
def test_lengths_that_fit(length):
    layout = oai21_1.build(TEMPLATE.with_values(oai21_a_length=length))
    assert gate_lengths(layout, "scnmos") == sorted([0.15, length, length])


# ------------------------------------------------------------------------------
# One step past each limit
# ------------------------------------------------------------------------------

def test_longer_length_is_rejected():
    with pytest.raises(TemplateError, match="does not fit in 4 sites"):
        oai21_1.build(TEMPLATE.with_values(oai21_a_length=0.185))


def test_length_under_poly_width():
    with pytest.raises(TemplateError, match="poly.1a"):
        TEMPLATE.with_values(oai21_a_length=0.145)


def test_strap_at_rail_spacing_is_accepted():
    oai21_1.build(TEMPLATE.with_values(rail_width=0.51))


def test_strap_past_rail_spacing_is_rejected():
    with pytest.raises(TemplateError, match="too close to the VGND rail"):
        oai21_1.build(TEMPLATE.with_values(rail_width=0.52))


# ------------------------------------------------------------------------------
# Garbled values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value", ["0.18", None, float("nan"), True, 0.1823])
def test_length_garbled(value):
    with pytest.raises(TemplateError, match="oai21_a_length"):
        TEMPLATE.with_values(oai21_a_length=value)

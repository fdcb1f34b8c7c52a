# ==============================================================================
# test_aoi21.py : B1 length limits of the aoi21_1 generator
# ==============================================================================

import pytest

from emtal.cells import GENERATORS, aoi21_1
from emtal.mag import mag_text
from emtal.template import TEMPLATE, TemplateError


def test_registered():
    assert GENERATORS[aoi21_1.NAME] is aoi21_1


@pytest.mark.parametrize("length", [0.49, 0.50, 0.52])
def test_lengths_that_fit(length):
    layout = aoi21_1.build(TEMPLATE.with_values(aoi21_b1_length=length))
    assert layout.width == TEMPLATE.width(aoi21_1.SITES)
    assert "flabel locali" in mag_text(layout)


# Longer, the nMOS row passes the left diffusion edge; shorter, the B1 pMOS
# gate, drawn at the left of the long column, crowds the output contact.
@pytest.mark.parametrize("length, words", [(0.525, "does not fit"), (0.485, "too close")])
def test_lengths_past_the_limits(length, words):
    with pytest.raises(TemplateError, match=words):
        aoi21_1.build(TEMPLATE.with_values(aoi21_b1_length=length))


def test_length_under_poly_width():
    with pytest.raises(TemplateError, match="poly.1a"):
        TEMPLATE.with_values(aoi21_b1_length=0.145)


@pytest.mark.parametrize("value", ["0.5", None, float("nan")])
def test_length_garbled(value):
    with pytest.raises((ValueError, TypeError)):
        aoi21_1.build(TEMPLATE.with_values(aoi21_b1_length=value))


# ------------------------------------------------------------------------------
# A1 and A2 nMOS length
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("length", [0.15, 0.18, 0.19])
def test_a_lengths_that_fit(length):
    layout = aoi21_1.build(TEMPLATE.with_values(aoi21_a_length=length))
    assert layout.width == TEMPLATE.width(aoi21_1.SITES)


def test_longer_a_length_is_rejected():
    with pytest.raises(TemplateError, match="does not fit 5 sites"):
        aoi21_1.build(TEMPLATE.with_values(aoi21_a_length=0.195))


def test_a_length_under_poly_width():
    with pytest.raises(TemplateError, match="aoi21 A1 and A2 nMOS length is under poly.1a"):
        TEMPLATE.with_values(aoi21_a_length=0.145)

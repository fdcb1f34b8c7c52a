# ==============================================================================
# test_template.py : rule table limits and derived extents
# ==============================================================================

import dataclasses

import pytest

from emtal.template import TEMPLATE, Template, TemplateError

STEP = 0.005


def shifted(name, by):
    return round(getattr(TEMPLATE, name) + by, 3)


# ------------------------------------------------------------------------------
# Default table
# ------------------------------------------------------------------------------

def test_default_table_is_accepted():
    assert Template() == TEMPLATE
    TEMPLATE.check()


def test_unchanged_copy_is_accepted():
    assert TEMPLATE.with_values(diff_edge=TEMPLATE.diff_edge) == TEMPLATE
    assert dataclasses.replace(TEMPLATE) == TEMPLATE


# ------------------------------------------------------------------------------
# One step past each limit
# ------------------------------------------------------------------------------

PAST_LIMIT = {
    "licon nearer n diffusion": (
        {"gate_contact_bottom": shifted("gate_contact_bottom", -STEP),
         "gate_contact_top":    shifted("gate_contact_top", -STEP)}, "licon.14"),
    "licon nearer p diffusion": (
        {"gate_contact_bottom": shifted("gate_contact_bottom", STEP),
         "gate_contact_top":    shifted("gate_contact_top", STEP)}, "licon.9"),
    "n diffusion top higher": (
        {"ndiff_top":           shifted("ndiff_top", STEP)}, "licon.14"),
    "p diffusion bottom lower": (
        {"pdiff_bottom":        shifted("pdiff_bottom", -STEP)}, "psd.5a"),
    "diffusion nearer cell side": (
        {"diff_edge":           0.130}, "difftap.3"),
    "implant boundary lower": (
        {"implant_split":       shifted("implant_split", -STEP)}, "licon.9"),
    "implant boundary higher": (
        {"implant_split":       shifted("implant_split", STEP)}, "psd.5a"),
    "width below model": (
        {"min_width":           0.415}, "least modelled width"),
    "off grid": (
        {"diff_edge":           0.1234}, "grid"),
}


@pytest.mark.parametrize("case", sorted(PAST_LIMIT))
def test_value_past_limit_is_rejected(case):
    changes, rule = PAST_LIMIT[case]
    with pytest.raises(TemplateError) as raised:
        TEMPLATE.with_values(**changes)
    assert rule in str(raised.value)


@pytest.mark.parametrize("case", sorted(PAST_LIMIT))
def test_value_past_limit_is_rejected_by_replace(case):
    changes, rule = PAST_LIMIT[case]
    with pytest.raises(TemplateError, match=rule.replace(".", r"\.")):
        dataclasses.replace(TEMPLATE, **changes)


def test_licon_band_at_its_limits_is_accepted():
    # the default band sits on licon.14 below and on licon.9 plus psd.5a above
    assert round(TEMPLATE.gate_contact_bottom - TEMPLATE.ndiff_top, 3) == TEMPLATE.poly_licon_ndiff
    assert round(TEMPLATE.implant_split - TEMPLATE.gate_contact_top, 3) == TEMPLATE.poly_licon_psdm
    assert round(TEMPLATE.pdiff_bottom - TEMPLATE.implant_split, 3) == TEMPLATE.implant_encl


# ------------------------------------------------------------------------------
# Garbled values
# ------------------------------------------------------------------------------

def test_off_grid_value_names_its_field():
    with pytest.raises(TemplateError, match="diff_edge: 0.1234 um is off the 0.005 um grid"):
        TEMPLATE.with_values(diff_edge=0.1234)


@pytest.mark.parametrize("value", ["0.135", None, float("nan"), float("inf"), True])
def test_garbled_value_is_rejected(value):
    with pytest.raises(TemplateError, match="diff_edge"):
        TEMPLATE.with_values(diff_edge=value)


# ------------------------------------------------------------------------------
# Derived extents
# ------------------------------------------------------------------------------

def test_derived_extents_follow_poly_rules():
    # half of poly.2 to the flipped row's poly, then the poly.8 end cap
    edge = 0.21 / 2 + 0.13
    assert TEMPLATE.poly_space == 0.21
    assert TEMPLATE.poly_endcap == 0.13

    # extents
    assert TEMPLATE.gate_ndiff_bottom == pytest.approx(edge, abs=1e-9)
    assert TEMPLATE.gate_pdiff_top == pytest.approx(2.38 - edge, abs=1e-9)
    assert TEMPLATE.gate_ndiff_bottom == 0.235
    assert TEMPLATE.gate_pdiff_top == 2.145

    # widths
    assert TEMPLATE.max_nwidth == pytest.approx(0.715 - edge, abs=1e-9)
    assert TEMPLATE.max_pwidth == pytest.approx(2.38 - edge - 1.31, abs=1e-9)
    assert TEMPLATE.max_nwidth == 0.48
    assert TEMPLATE.max_pwidth == 0.835


def test_derived_extents_keep_the_drawn_band_when_it_is_narrower():
    table = TEMPLATE.with_values(ndiff_bottom=0.3, ndiff_top=0.72, gate_contact_bottom=0.91,
                                 gate_contact_top=1.08, implant_split=1.19, pdiff_bottom=1.315,
                                 pdiff_top=2.1)
    assert table.gate_ndiff_bottom == 0.3
    assert table.gate_pdiff_top == 2.1
    assert table.max_nwidth == 0.42
    assert table.max_pwidth == 0.785

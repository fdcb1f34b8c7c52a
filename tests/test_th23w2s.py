# ==============================================================================
# test_th23w2s.py : fit of the th23w2s_1 generator
# ==============================================================================

import re

import pytest

from emtal.cells import GENERATORS, th23w2s_1
from emtal.mag import mag_text
from emtal.template import TEMPLATE, TemplateError


def ports(layout):
    return sorted(label.text for label in layout.labels if label.port)


def test_registered():
    assert GENERATORS[th23w2s_1.NAME] is th23w2s_1


def test_default_build():
    layout = th23w2s_1.build()
    assert layout.width == TEMPLATE.width(th23w2s_1.SITES)
    assert ports(layout) == sorted(th23w2s_1.PORTS)
    text = mag_text(layout)
    assert len(re.findall(r"^rect ", text.split("<< scnmos >>")[1].split("<<")[0], re.M)) == 5
    assert len(re.findall(r"^rect ", text.split("<< scpmoshvt >>")[1].split("<<")[0], re.M)) == 5


# ------------------------------------------------------------------------------
# One step past the first limit: pin A loses its track crossing
# ------------------------------------------------------------------------------

def test_widest_contact_gap_builds():
    layout = th23w2s_1.build(TEMPLATE.with_values(licon_gate_space_sc=0.06))
    assert layout.width == TEMPLATE.width(th23w2s_1.SITES)


def test_wider_contact_gap_is_rejected():
    with pytest.raises(TemplateError, match="pin A"):
        th23w2s_1.build(TEMPLATE.with_values(licon_gate_space_sc=0.065))

# ==============================================================================
# test_inv.py : fit checks of the inv_1 generator
# ==============================================================================

import re

import pytest

from emtal.cells import GENERATORS, inv_1
from emtal.mag import mag_text
from emtal.template import TEMPLATE, TemplateError


def gates(layout, layer):
    """(length, width) of each drawn gate of one type, in um."""
    section = mag_text(layout).split(f"<< {layer} >>\n")[1].split("<<")[0]
    boxes = re.findall(r"rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)", section)
    return sorted((round((int(x1) - int(x0)) * 0.005, 3), round((int(y1) - int(y0)) * 0.005, 3))
                  for x0, y0, x1, y1 in boxes)


def test_registered():
    assert GENERATORS[inv_1.NAME] is inv_1


# ------------------------------------------------------------------------------
# Drawn devices
# ------------------------------------------------------------------------------

def test_width_and_devices():
    layout = inv_1.build()
    assert inv_1.SITES == 3
    assert layout.width == TEMPLATE.width(3)
    assert gates(layout, "scnmos") == [(0.15, 0.48)]
    assert gates(layout, "scpmoshvt") == [(0.15, 0.835)]


def test_longest_gate_that_fits():
    layout = inv_1.build(TEMPLATE.with_values(length=0.58))
    assert gates(layout, "scnmos") == [(0.58, 0.48)]


# ------------------------------------------------------------------------------
# One step past the limit
# ------------------------------------------------------------------------------

def test_longer_gate_is_rejected():
    with pytest.raises(TemplateError, match="do not fit in 3 sites"):
        inv_1.build(TEMPLATE.with_values(length=0.585))


def test_two_sites_do_not_fit(monkeypatch):
    # contact, gate and contact need 0.95 um with licon.11, against 0.92 um
    monkeypatch.setattr(inv_1, "SITES", 2)
    with pytest.raises(TemplateError, match="do not fit in 2 sites"):
        inv_1.build()

# ==============================================================================
# test_threshold_cells.py : threshold gate generators and their X labels
# ==============================================================================

import re

import pytest

from emtal.cells import GENERATORS, th22_1, th23w2_1
from emtal.mag import mag_text
from emtal.template import TEMPLATE

# generator, nMOS and pMOS gates
CELLS = [(th22_1, 6, 6), (th23w2_1, 7, 8)]


def gates(text, layer):
    section = text.split(f"<< {layer} >>\n")[1].split("<<")[0]
    return len(re.findall(r"^rect ", section, re.M))


@pytest.mark.parametrize("module, nmos, pmos", CELLS, ids=lambda value: getattr(value, "NAME", value))
def test_default_build(module, nmos, pmos):
    assert GENERATORS[module.NAME] is module
    layout = module.build()
    assert layout.width == TEMPLATE.width(module.SITES)
    assert sorted(label.text for label in layout.labels if label.port) == sorted(module.PORTS)
    text = mag_text(layout)
    assert gates(text, "scnmos") == nmos
    assert gates(text, "scpmoshvt") == pmos


@pytest.mark.parametrize("module", [cell[0] for cell in CELLS], ids=lambda module: module.NAME)
def test_x_is_labelled_but_no_port(module):
    labels = [label for label in module.build().labels if label.text == "X"]
    assert len(labels) == 1
    assert labels[0].port == 0
    assert labels[0].layer == "locali"

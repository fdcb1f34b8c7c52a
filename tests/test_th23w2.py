# ==============================================================================
# test_th23w2.py : th23w2_1 generator and its X label
# ==============================================================================

import re

from emtal.cells import GENERATORS, th23w2_1
from emtal.mag import mag_text
from emtal.template import TEMPLATE


def gates(text, layer):
    section = text.split(f"<< {layer} >>\n")[1].split("<<")[0]
    return len(re.findall(r"^rect ", section, re.M))


def test_registered():
    assert GENERATORS[th23w2_1.NAME] is th23w2_1


def test_default_build():
    layout = th23w2_1.build()
    assert layout.width == TEMPLATE.width(th23w2_1.SITES)
    assert sorted(label.text for label in layout.labels if label.port) == sorted(th23w2_1.PORTS)
    text = mag_text(layout)
    assert gates(text, "scnmos") == 7
    assert gates(text, "scpmoshvt") == 8


def test_x_is_labelled_but_no_port():
    labels = [label for label in th23w2_1.build().labels if label.text == "X"]
    assert len(labels) == 1
    assert labels[0].port == 0
    assert labels[0].layer == "locali"

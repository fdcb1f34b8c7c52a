# ==============================================================================
# test_mag.py : .mag writer errors, output and determinism
# ==============================================================================

import os
import subprocess
import sys

import pytest

from emtal.cells import GENERATORS
from emtal.mag import OWN_PLANE, Layout, MagError, mag_text, write_mag

NAN = float("nan")


def probe():
    """A one-site cell with a poly contact under a locali pin."""
    layout = Layout("probe", 0.46, 2.38)
    layout.rect("poly", 0.1, 0.8, 0.3, 1.2)
    layout.rect("polycont", 0.115, 0.905, 0.285, 1.075)
    layout.rect("locali", 0.1, 0.85, 0.36, 1.15)
    layout.label("locali", 0.1, 0.85, 0.36, 1.15, "A", 1, "signal", "input")
    return layout


def sections(text):
    """Rectangles of each paint section of a .mag text, in 5 nm units."""
    found, layer = {}, None
    for line in text.splitlines():
        if line.startswith("<< "):
            layer = line[3:-3]
        elif line.startswith("rect "):
            found.setdefault(layer, []).append(tuple(int(value) for value in line.split()[1:]))
    return found


def overlap(first, second):
    width = min(first[2], second[2]) - max(first[0], second[0])
    height = min(first[3], second[3]) - max(first[1], second[1])
    return max(0, width) * max(0, height)


def area(box):
    return (box[2] - box[0]) * (box[3] - box[1])


# ------------------------------------------------------------------------------
# Drawing errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("layer", ["met1", "nokit"])
def test_unknown_layer(layer):
    with pytest.raises(MagError, match=f"unknown layer '{layer}'"):
        probe().rect(layer, 0, 0, 0.17, 0.17)


@pytest.mark.parametrize("box", [
    (0.3, 0.0, 0.1, 0.5),
    (0.1, 0.5, 0.3, 0.0),
    (0.1, 0.0, 0.1, 0.5),
    (0.1, 0.5, 0.3, 0.5),
])
def test_inverted_or_empty_rectangle(box):
    with pytest.raises(MagError, match="empty or inverted"):
        probe().rect("poly", *box)


@pytest.mark.parametrize("value", [NAN, float("inf"), "0.1", None, True])
def test_coordinate_not_a_number(value):
    with pytest.raises(MagError, match="not a number"):
        probe().rect("poly", 0.1, value, 0.3, 0.5)


def test_off_grid_coordinate():
    with pytest.raises(MagError, match="off the 0.005 um grid"):
        probe().rect("poly", 0.1, 0.0, 0.3013, 0.5)


def test_label_on_layer_without_ports():
    with pytest.raises(MagError, match="takes no port"):
        probe().label("poly", 0.1, 0.8, 0.3, 1.2, "A", 1)


def test_unknown_mask_hint():
    with pytest.raises(MagError, match="unknown mask hint 'NOKIT'"):
        probe().hint("NOKIT", 0, 0, 0.46, 1.185)


# ------------------------------------------------------------------------------
# Writer errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("thing", ["probe", None, {"name": "probe"}])
def test_not_a_layout(thing):
    with pytest.raises(MagError, match="expected a Layout"):
        mag_text(thing)


@pytest.mark.parametrize("name", ["", None, 42, "bad-name", "two words", "2nand", "n\u00e4nd"])
def test_cell_name_missing_or_not_identifier(name):
    layout = probe()
    layout.name = name
    with pytest.raises(MagError, match="missing or not a plain identifier"):
        mag_text(layout)


@pytest.mark.parametrize("size", [(0, 2.38), (0.46, -2.38), (0.4613, 2.38), (NAN, 2.38), ("0.46", 2.38)])
def test_cell_size_not_positive_or_garbled(size):
    layout = probe()
    layout.width, layout.height = size
    with pytest.raises(MagError, match="cell size"):
        mag_text(layout)


def test_label_without_text():
    layout = probe()
    layout.label("locali", 0.1, 0.85, 0.36, 1.15, "")
    with pytest.raises(MagError, match="has no text"):
        mag_text(layout)


def test_port_numbered_twice():
    layout = probe()
    layout.label("locali", 0.1, 0.85, 0.2, 1.0, "A", 2, "signal", "input")
    with pytest.raises(MagError, match="'A' is numbered both 1 and 2"):
        mag_text(layout)


@pytest.mark.parametrize("number, numbers", [(3, r"\[1, 3\]"), (1, r"\[1, 1\]")])
def test_port_numbers_not_in_sequence(number, numbers):
    layout = probe()
    layout.rect("metal1", 0.1, 2.2, 0.36, 2.38)
    layout.label("metal1", 0.1, 2.2, 0.36, 2.38, "VPWR", number, "power", "bidirectional")
    with pytest.raises(MagError, match=rf"port numbers {numbers} are not 1 to 2"):
        mag_text(layout)


def test_port_class_or_use_unknown():
    layout = probe()
    layout.labels[0].direction = "sideways"
    with pytest.raises(MagError, match="class 'sideways'"):
        mag_text(layout)


@pytest.mark.parametrize("box", [
    (0.1, 1.5, 0.36, 1.7),
    (0.1, 0.85, 0.4, 1.15),
    (0.38, 1.0, 0.38, 1.0),
])
def test_label_off_its_layer(box):
    layout = probe()
    layout.label("locali", *box, "B", 2, "signal", "input")
    with pytest.raises(MagError, match="'B' does not lie on locali"):
        mag_text(layout)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def test_small_layout_text():
    text = mag_text(probe())
    lines = text.splitlines()

    # header and sections
    assert lines[:4] == ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for section in ("<< poly >>", "<< polycont >>", "<< locali >>", "<< labels >>", "<< properties >>"):
        assert section in lines
    assert lines[-1] == "<< end >>"

    # label, port and box
    assert "flabel locali s 20 170 72 230 0 FreeSans 200 0 0 0 A" in lines
    assert "port 1 nsew signal input" in lines
    assert "string FIXED_BBOX 0 0 92 476" in lines


def test_small_layout_write(tmp_path):
    path = write_mag(probe(), tmp_path / "mag")
    assert path == tmp_path / "mag" / "probe.mag"
    assert path.read_text() == mag_text(probe())


def test_contact_masks_both_planes():
    painted = sections(mag_text(probe()))
    contact = painted["polycont"]
    assert contact == [(23, 181, 57, 215)]

    # poly and locali keep their area around the contact, without overlap
    for layer, drawn in (("poly", (20, 160, 60, 240)), ("locali", (20, 170, 72, 230))):
        assert all(overlap(box, contact[0]) == 0 for box in painted[layer])
        assert sum(area(box) for box in painted[layer]) + area(contact[0]) == area(drawn)
        assert all(overlap(box, drawn) == area(box) for box in painted[layer])


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_cell_planes_without_overlap(name):
    painted = sections(mag_text(GENERATORS[name].build()))
    boxes = [(layer, box) for layer, found in painted.items() for box in found]
    for index, (layer, box) in enumerate(boxes):
        for other_layer, other in boxes[index + 1:]:
            if OWN_PLANE[layer] == OWN_PLANE[other_layer]:
                assert overlap(box, other) == 0, (layer, box, other_layer, other)


# ------------------------------------------------------------------------------
# Determinism
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_build_twice_same_text(name):
    module = GENERATORS[name]
    assert mag_text(module.build()) == mag_text(module.build())


@pytest.mark.parametrize("name", sorted(GENERATORS))
def test_write_twice_same_bytes(name, tmp_path):
    module = GENERATORS[name]
    first = write_mag(module.build(), tmp_path / "first")
    second = write_mag(module.build(), tmp_path / "second")
    assert first.name == second.name == f"{name}.mag"
    assert first.read_bytes() == second.read_bytes()


def test_other_process_same_text(repo_root):
    # string hashing is seeded per process, so set order could differ between runs
    script = ("from emtal.cells import GENERATORS\n"
              "from emtal.mag import mag_text\n"
              "for name in sorted(GENERATORS):\n"
              "    print(mag_text(GENERATORS[name].build()), end='')\n")
    expected = "".join(mag_text(GENERATORS[name].build()) for name in sorted(GENERATORS))
    for seed in ("1", "2"):
        result = subprocess.run([sys.executable, "-c", script], cwd=repo_root, capture_output=True,
                                text=True, timeout=120, env={**os.environ, "PYTHONHASHSEED": seed})
        assert result.returncode == 0, result.stderr
        assert result.stdout == expected

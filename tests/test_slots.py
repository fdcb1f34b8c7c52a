# ==============================================================================
# test_slots.py : column list and routing table errors of the slot drawer
# ==============================================================================

import pytest

from emtal.slots import SlotCell, parse_routes, runs
from emtal.template import TEMPLATE, TemplateError

# An inverter from A to Y on three columns.
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
COLUMNS = """
c G  V
g A  np
c Y  Y:l
"""
ROUTES = """
pL  .  .  Y
M   .  A  Y
nR  G  .  Y
"""


def inverter(sites=3, columns=COLUMNS, routes=ROUTES):
    cell = SlotCell("probe_inv", sites, PORTS, columns, routes, TEMPLATE)
    cell.draw()
    return cell


def test_inverter_draws():
    cell = inverter()
    cell.pin_on_track("A", "input")
    assert cell.layout.width == TEMPLATE.width(3)
    assert [label.text for label in cell.layout.labels if label.port == cell.ports["A"]] == ["A"]


def test_runs():
    assert runs(["a", "a", ".", "b", "a"]) == [("a", 0, 1), ("b", 3, 3), ("a", 4, 4)]
    assert runs([".", "."]) == []


# ------------------------------------------------------------------------------
# Width: the inverter row ends 0.02 um past the edge margin of 2 sites
# ------------------------------------------------------------------------------

def test_widened_inverter_fits_three_sites():
    columns = COLUMNS.replace("g A  np", "g A  np w").replace("c G  V", "c G  V  w")
    cell = inverter(3, columns)
    assert cell.diff_end == pytest.approx(0.805 + 2 * 0.13)


def test_inverter_is_past_two_sites():
    with pytest.raises(TemplateError, match="end at 0.805, past 2 sites"):
        inverter(2)


# ------------------------------------------------------------------------------
# Garbled tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("columns, words", [
    ("g A np\nc Y Y:l", "start and end"),
    ("c G V\ng A np\ng A np\nc Y Y:l", "two gate columns"),
    ("c G V\ng A np\nc Y Y", "no pMOS contact level"),
    ("c G V\nx A np\nc Y Y:l", "is not"),
])
def test_bad_columns(columns, words):
    with pytest.raises(TemplateError, match=words):
        inverter(3, columns)


def test_routes_of_the_wrong_length():
    with pytest.raises(TemplateError, match="2 cells for 3 columns"):
        parse_routes("M  A  Y", 3)


def test_unknown_level():
    with pytest.raises(TemplateError, match="unknown routing level 'm9'"):
        parse_routes("m9 .  .  .", 3)


def test_contact_off_its_route():
    with pytest.raises(TemplateError, match="not the contact's net 'Y'"):
        inverter(3, routes=ROUTES.replace("nR  G  .  Y", "nR  G  .  ."))


def test_gate_without_pad():
    with pytest.raises(TemplateError, match=r"gate column 1 \(A\) has no pad"):
        inverter(3, routes=ROUTES.replace("M   .  A  Y", "M   .  .  Y"))


def test_met1_run_off_li1():
    with pytest.raises(TemplateError, match="m1 run of A reaches no li1"):
        inverter(3, routes=ROUTES + "m1  A  A  .\n")


def test_pin_without_crossing():
    cell = inverter()
    with pytest.raises(TemplateError, match="pin Y"):
        cell.pin_on_track("Y", "output", tracks=())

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


# ------------------------------------------------------------------------------
# Shifted li1 of a contact column
# ------------------------------------------------------------------------------

def shifted(side, routes=ROUTES):
    columns = COLUMNS.replace("g A  np", "g A  np w").replace("c Y  Y:l", f"c Y  Y:l {side}")
    return inverter(3, columns, routes)


def test_shifted_column_moves_its_routing_li1():
    cell = shifted(">")
    x = cell.columns[2].x
    assert cell.span(2, "M") == (round(x + 0.08, 3), round(x + 0.25, 3))
    # li1 over the contacts widens to meet it
    assert cell.span(2, "nR") == (x, round(x + 0.25, 3))
    assert cell.centre(2, "M") == round(x + 0.165, 3)


@pytest.mark.parametrize("side, gap", [(">", 0.10), ("<", 0.26), ("", 0.18)])
def test_widening_counts_the_shift(side, gap):
    assert shifted(side).gap_after(1) == pytest.approx(gap)


def test_supply_column_does_not_shift():
    with pytest.raises(TemplateError, match="column 0 cannot shift"):
        inverter(3, COLUMNS.replace("c G  V", "c G  V  <"))


def test_pad_on_a_shifted_column():
    routes = ROUTES.replace("M   .  A  Y", "M   .  .  A")
    with pytest.raises(TemplateError, match="pad sits on the shifted column 2"):
        shifted(">", routes)


# ------------------------------------------------------------------------------
# Via pads at the cell sides
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("past, half", [(0.0, (0.145, 0.115)), (0.005, (0.115, 0.145))])
def test_via_pad_stands_upright_at_a_side(past, half):
    cell = inverter()
    assert cell.via_half(round(0.215 - past, 3)) == half
    assert cell.via_half(round(cell.w - 0.215 + past, 3)) == half


def test_upright_pad_beside_a_rail():
    # an upright track 1 pad would come 0.125 um from the VGND rail
    columns = "c .  Y:l <\ng A  np\nc G  V\ng A  np\nc Y  Y:l"
    routes = """
pL  Y  .  .  .  Y
M   .  A  .  A  .
nR  Y  .  G  .  Y
m1  Y  Y  Y  Y  Y
"""
    with pytest.raises(TemplateError, match="m1 pad of Y at .* meets a rail"):
        inverter(3, columns, routes)

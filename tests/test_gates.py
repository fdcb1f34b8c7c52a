# ==============================================================================
# test_gates.py : threshold gate descriptions and what they give
# ==============================================================================

import itertools
import re

import pytest

from emtal import gates
from emtal.gates import BY_NAME, GATES, GateError, gate, when


def threshold(name):
    """Threshold and weights of THmn or THmnwXY, or None for the three gates
    that are no threshold function."""
    found = re.fullmatch(r"th(\d)(\d)(?:w(\d+))?", name)
    if not found:
        return None
    m, n, weights = int(found[1]), int(found[2]), [int(digit) for digit in found[3] or ""]
    return m, weights + [1] * (n - len(weights))


def patterns(entry):
    return [tuple(pin for pin, level in zip(entry.inputs, levels) if level)
            for levels in itertools.product((0, 1), repeat=len(entry.inputs))]


# ------------------------------------------------------------------------------
# The table
# ------------------------------------------------------------------------------

def test_27_gates():
    assert len(GATES) == 27 == len(BY_NAME)
    assert sum(entry.hysteresis for entry in GATES) == 24


@pytest.mark.parametrize("entry", [entry for entry in GATES if threshold(entry.name)], ids=lambda entry: entry.name)
def test_set_function_is_its_threshold(entry):
    m, weights = threshold(entry.name)
    for pattern in patterns(entry):
        weight = sum(w for pin, w in zip(entry.inputs, weights) if pin in pattern)
        assert entry.sets(pattern) == (weight >= m), f"{entry.name} {pattern}"


@pytest.mark.parametrize("name, held", [("th12", False), ("th13", False), ("th14", False), ("th22", True),
                                        ("thxor0", True)])
def test_static_or_has_no_held_pattern(name, held):
    assert BY_NAME[name].hysteresis is held


def test_cell_names_and_functions():
    assert BY_NAME["th23w2"].cell == "emtal_th23w2_1" and BY_NAME["th23w2"].short == "th23w2_1"
    assert BY_NAME["th23w2"].function == "A|(B&C)"
    assert BY_NAME["th22"].function == "A&B"
    assert BY_NAME["th13"].function == "A|B|C"


# ------------------------------------------------------------------------------
# Statetable
# ------------------------------------------------------------------------------

def test_core_statetables_as_committed():
    assert BY_NAME["th22"].statetable()["rows"] == [
        ["H", "H", "-", "H"], ["L", "L", "-", "L"], ["H", "L", "-", "N"], ["L", "H", "-", "N"]]
    assert BY_NAME["th23w2"].statetable()["rows"] == [
        ["H", "-", "-", "-", "H"], ["L", "H", "H", "-", "H"], ["L", "L", "L", "-", "L"],
        ["L", "H", "L", "-", "N"], ["L", "L", "H", "-", "N"]]


@pytest.mark.parametrize("entry", GATES, ids=lambda entry: entry.name)
def test_statetable_rows_are_disjoint_and_whole(entry):
    rows = entry.statetable()["rows"]
    for pattern in patterns(entry):
        levels = ["H" if pin in pattern else "L" for pin in entry.inputs]
        matches = [row for row in rows if all(r in ("-", level) for r, level in zip(row, levels))]
        assert len(matches) == 1, f"{entry.name} {pattern}: {matches}"
        expected = "H" if entry.sets(pattern) else ("L" if not pattern else "N")
        assert matches[0][-1] == expected


# ------------------------------------------------------------------------------
# Arcs and leakage states
# ------------------------------------------------------------------------------

def test_core_arcs_as_committed():
    assert [(pin, edge, condition) for pin, edge, _, condition in BY_NAME["th23w2"].arcs()] == [
        ("A", "rise", "!B | !C"), ("A", "fall", "!B&!C"), ("B", "rise", "!A&C"), ("B", "fall", "!A&!C"),
        ("C", "rise", "!A&B"), ("C", "fall", "!A&!B")]
    assert [(pin, edge, condition) for pin, edge, _, condition in BY_NAME["th22"].arcs()] == [
        ("A", "rise", "B"), ("A", "fall", "!B"), ("B", "rise", "A"), ("B", "fall", "!A")]


@pytest.mark.parametrize("entry", [entry for entry in GATES if entry.hysteresis], ids=lambda entry: entry.name)
def test_arcs_switch_z_from_the_other_rail(entry):
    for pin, edge, sides, _ in entry.arcs():
        for side in sides:
            high = [other for other, level in side.items() if level]
            if edge == "rise":
                assert not entry.sets(high) and entry.sets(high + [pin])
            else:
                assert high == []
    # a fall moves Z only into NULL
    assert all(len(entry.sides(pin, "fall")) == 1 for pin in entry.inputs)


@pytest.mark.parametrize("entry", GATES, ids=lambda entry: entry.name)
def test_one_leakage_state_a_value_of_z(entry):
    states = entry.leakage()
    assert len(states) == 2 ** len(entry.inputs) + len(entry.held_patterns)
    assert len({condition for condition, _, _ in states}) == len(states)


@pytest.mark.parametrize("sides, expected", [
    ([{"B": 1}], "B"),
    ([{"B": 0}], "!B"),
    ([{"A": 0, "C": 1}], "!A&C"),
    ([{"B": 0, "C": 0}, {"B": 0, "C": 1}, {"B": 1, "C": 0}], "!B | !C"),
    ([{"B": 0, "C": 1}, {"B": 1, "C": 0}], "!B&C | B&!C"),
    ([{"B": 0, "C": 1}, {"B": 1, "C": 0}][::-1], "!B&C | B&!C"),
    ([{"B": 0}, {"B": 1}], None)])
def test_when_takes_the_fewest_products(sides, expected):
    assert when(sides, list(sides[0])) == expected


# ------------------------------------------------------------------------------
# Hold windows
# ------------------------------------------------------------------------------

def test_last_changes_of_th44_and_of_the_library():
    assert len(BY_NAME["th44"].last_changes()) == 56
    assert sum(len(entry.last_changes()) for entry in GATES) == 609


def test_last_changes_come_from_one_input_away():
    for entry in GATES:
        for pattern, level, pin, before in entry.last_changes():
            assert entry.held(pattern)
            assert set(before) ^ set(pattern) == {pin}
            assert (pin in pattern) == (level == 0)
            if level == 0:
                assert not entry.sets(before)


# ------------------------------------------------------------------------------
# Garbled descriptions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("inputs, function, message", [
    ("A B", "A + C", "names C, which is no input"),
    ("A B", "AAB", "repeats an input"),
    ("A B", "A & B", "is not a product"),
    ("A B", "", "is not a product"),
    ("A B C", "A + B", "input C is in no product"),
    ("A B", "A + AB", "covered by a smaller product"),
    ("A A", "A", "not distinct single capitals"),
    ("a b", "ab", "not distinct single capitals")])
def test_garbled_description(inputs, function, message):
    with pytest.raises(GateError, match=message):
        gate("garbled", inputs, function)


def test_drawn_gates_follow_the_generators(monkeypatch):
    from emtal import cells
    monkeypatch.setitem(cells.GENERATORS, "emtal_th44_1", object())
    assert BY_NAME["th44"] in gates.drawn()
    assert BY_NAME["th44"] in gates.held_gates()
    assert BY_NAME["th34"] not in gates.drawn()

# ==============================================================================
# gates.py : NCL threshold gates, each stated once
# ==============================================================================

import itertools
import re
from dataclasses import dataclass


class GateError(ValueError):
    pass


@dataclass(frozen=True)
class Gate:
    """A threshold gate from its name, inputs and set function. The set
    function is a sum of products on the inputs, as in "A + BC"."""
    name: str
    inputs: tuple
    terms: tuple

    # --------------------------------------------------------------------------
    # Names and functions
    # --------------------------------------------------------------------------

    @property
    def cell(self):
        return f"emtal_{self.name}_1"

    @property
    def short(self):
        return f"{self.name}_1"

    @property
    def function(self):
        """The set function in Liberty's & | form."""
        products = ["&".join(term) for term in self.terms]
        if len(products) == 1:
            return products[0]
        return "|".join(product if len(term) == 1 else f"({product})"
                        for product, term in zip(products, self.terms))

    def sets(self, pattern):
        """True when the high inputs of a pattern (any iterable of names) set Z."""
        high = set(pattern)
        return any(high.issuperset(term) for term in self.terms)

    def held(self, pattern):
        """Neither NULL nor a set pattern: Z keeps its value."""
        return bool(set(pattern)) and not self.sets(pattern)

    def patterns(self):
        """Every input pattern as a tuple of its high inputs, from all high
        down to NULL, as the statetable lists them."""
        for levels in itertools.product((1, 0), repeat=len(self.inputs)):
            yield tuple(pin for pin, level in zip(self.inputs, levels) if level)

    @property
    def held_patterns(self):
        return [pattern for pattern in self.patterns() if self.held(pattern)]

    @property
    def hysteresis(self):
        return bool(self.held_patterns)

    # --------------------------------------------------------------------------
    # Liberty statetable
    # --------------------------------------------------------------------------

    def statetable(self, node="IQ"):
        """Rows of the held state: each set product less the products before
        it, then NULL, then every held pattern. Each row is the input levels,
        the present state and the next state."""
        rows = []
        for index, term in enumerate(self.terms):
            product = {pin: 1 for pin in term}
            for cube in sharp([product], self.terms[:index], self.inputs):
                rows.append([level_letter(cube.get(pin)) for pin in self.inputs] + ["-", "H"])
        rows.append(["L"] * len(self.inputs) + ["-", "L"])
        for pattern in self.held_patterns:
            rows.append(["H" if pin in pattern else "L" for pin in self.inputs] + ["-", "N"])
        return {"inputs": list(self.inputs), "node": node, "rows": rows}

    # --------------------------------------------------------------------------
    # Characterisation arcs and leakage states
    # --------------------------------------------------------------------------

    def sides(self, pin, edge):
        """Side states in which an edge of the pin moves Z. A rise sets Z from
        NULL or a held pattern with Z low; a fall resets Z only into NULL."""
        others = [other for other in self.inputs if other != pin]
        found = []
        for combo in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, combo))
            before = [other for other in others if side[other]]
            if edge == "rise" and self.sets(before + [pin]) and not self.sets(before):
                found.append(side)
            if edge == "fall" and not before:
                found.append(side)
        return found

    def arcs(self):
        """(pin, edge, side states, when) of every arc; Z follows the input."""
        found = []
        for pin in self.inputs:
            for edge in ("rise", "fall"):
                sides = self.sides(pin, edge)
                if sides:
                    found.append((pin, edge, sides, when(sides, [other for other in self.inputs if other != pin])))
        return found

    def leakage(self):
        """Leakage states: a set pattern with Z high, NULL with Z low, and every
        held pattern with each value of Z, reached from NULL or from DATA.
        Each is (when, state before, state)."""
        null, data = dict.fromkeys(self.inputs, 0), dict.fromkeys(self.inputs, 1)
        states = []
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            state = dict(zip(self.inputs, levels))
            pattern = [pin for pin in self.inputs if state[pin]]
            text = "&".join(pin if state[pin] else f"!{pin}" for pin in self.inputs)
            if self.sets(pattern):
                states.append((f"{text}&Z", state, state))
            elif not pattern:
                states.append((f"{text}&!Z", state, state))
            else:
                states.append((f"{text}&!Z", null, state))
                states.append((f"{text}&Z", data, state))
        return states

    # --------------------------------------------------------------------------
    # Hold patterns
    # --------------------------------------------------------------------------

    def every_order(self):
        """Every order of monotonic changes: raising each input in turn from
        NULL, and lowering each input of every set pattern in turn. Each walk
        is (direction, start, steps), a step being the pattern after one change."""
        walks = []
        for order in itertools.permutations(self.inputs):
            steps, pattern = [], ()
            for pin in order:
                pattern = self.ordered(pattern + (pin,))
                steps.append(pattern)
            walks.append(("rise", (), steps))
        for size in range(1, len(self.inputs) + 1):
            for data in itertools.combinations(self.inputs, size):
                if not self.sets(data):
                    continue
                for order in itertools.permutations(data):
                    steps, pattern = [], data
                    for pin in order:
                        pattern = tuple(other for other in pattern if other != pin)
                        steps.append(pattern)
                    walks.append(("fall", data, steps))
        return walks

    def last_changes(self):
        """Every held pattern with each held value of Z, once for each input
        whose change can reach it: a rise from one input fewer with Z low, a
        fall from one input more with Z high. Each is (pattern, level, input,
        pattern before)."""
        found = []
        for pattern in sorted(self.held_patterns, key=lambda p: (len(p), [self.inputs.index(x) for x in p])):
            for pin in pattern:
                found.append((pattern, 0, pin, tuple(other for other in pattern if other != pin)))
            for pin in self.inputs:
                if pin not in pattern:
                    found.append((pattern, 1, pin, self.ordered(pattern + (pin,))))
        return found

    def ordered(self, pattern):
        return tuple(pin for pin in self.inputs if pin in pattern)


# ------------------------------------------------------------------------------
# Reading a gate and writing its conditions
# ------------------------------------------------------------------------------

def gate(name, inputs, function):
    """A Gate from "A B C" and "A + BC"; inputs are single capitals."""
    pins = tuple(inputs.split())
    if not pins or len(set(pins)) != len(pins) or not all(re.fullmatch(r"[A-Z]", pin) for pin in pins):
        raise GateError(f"{name}: inputs '{inputs}' are not distinct single capitals")
    terms = []
    for product in function.split("+"):
        product = product.strip()
        if not re.fullmatch(r"[A-Z]+", product):
            raise GateError(f"{name}: '{product}' in '{function}' is not a product of inputs")
        unknown = sorted(set(product) - set(pins))
        if unknown:
            raise GateError(f"{name}: '{function}' names {', '.join(unknown)}, which is no input")
        if len(set(product)) != len(product):
            raise GateError(f"{name}: '{product}' in '{function}' repeats an input")
        terms.append(tuple(pin for pin in pins if pin in product))
    unused = [pin for pin in pins if not any(pin in term for term in terms)]
    if unused:
        raise GateError(f"{name}: input {', '.join(unused)} is in no product of '{function}'")
    for term in terms:
        if any(other != term and set(other) <= set(term) for other in terms):
            raise GateError(f"{name}: '{''.join(term)}' in '{function}' is covered by a smaller product")
    return Gate(name, pins, tuple(terms))


def level_letter(level):
    return {1: "H", 0: "L", None: "-"}[level]


def sharp(cubes, terms, inputs):
    """The cubes less every product of terms, as disjoint cubes. A cube maps
    an input to 1 or 0 and leaves out the inputs it does not care about."""
    for term in terms:
        left = []
        for cube in cubes:
            if any(cube.get(pin) == 0 for pin in term):
                left.append(cube)
                continue
            free = [pin for pin in inputs if pin in term and pin not in cube]
            fixed = dict(cube)
            for pin in free:
                left.append({**fixed, pin: 0})
                fixed[pin] = 1
        cubes = left
    return cubes


def when(sides, names):
    """The fewest products of literals that cover the side states and no
    other state of the side inputs, as a Liberty condition: "B", "!A&C",
    "!B | !C". None when every side state is covered."""
    on = {tuple(side[name] for name in names) for side in sides}
    if len(on) == 2 ** len(names):
        return None
    off = set(itertools.product((0, 1), repeat=len(names))) - on
    implicants = []
    for cube in itertools.product((None, 0, 1), repeat=len(names)):
        covered = {point for point in itertools.product((0, 1), repeat=len(names))
                   if all(level is None or level == value for level, value in zip(cube, point))}
        if covered & off or not covered & on or all(level is None for level in cube):
            continue
        implicants.append((cube, covered))
    for size in range(1, len(on) + 1):
        best = None
        for chosen in itertools.combinations(implicants, size):
            if set().union(*(covered for _, covered in chosen)) != on:
                continue
            literals = sum(level is not None for cube, _ in chosen for level in cube)
            if best is None or literals < best[0]:
                best = (literals, chosen)
        if best:
            break
    products = []
    for cube, _ in sorted(best[1], key=lambda item: [(level is None, level) for level in item[0]]):
        products.append("&".join(name if level else f"!{name}"
                                 for name, level in zip(names, cube) if level is not None))
    return " | ".join(products) if len(products) > 1 else products[0]


# ------------------------------------------------------------------------------
# The 27 gates of NCL on inputs A, B, C and D
# ------------------------------------------------------------------------------

GATES = [gate(*row) for row in (
    ("th12",     "A B",     "A + B"),
    ("th13",     "A B C",   "A + B + C"),
    ("th14",     "A B C D", "A + B + C + D"),
    ("th22",     "A B",     "AB"),
    ("th23",     "A B C",   "AB + AC + BC"),
    ("th23w2",   "A B C",   "A + BC"),
    ("th33",     "A B C",   "ABC"),
    ("th33w2",   "A B C",   "AB + AC"),
    ("th24",     "A B C D", "AB + AC + AD + BC + BD + CD"),
    ("th34",     "A B C D", "ABC + ABD + ACD + BCD"),
    ("th44",     "A B C D", "ABCD"),
    ("th24w2",   "A B C D", "A + BC + BD + CD"),
    ("th34w2",   "A B C D", "AB + AC + AD + BCD"),
    ("th44w2",   "A B C D", "ABC + ABD + ACD"),
    ("th34w3",   "A B C D", "A + BCD"),
    ("th44w3",   "A B C D", "AB + AC + AD"),
    ("th24w22",  "A B C D", "A + B + CD"),
    ("th34w22",  "A B C D", "AB + AC + AD + BC + BD"),
    ("th44w22",  "A B C D", "AB + ACD + BCD"),
    ("th54w22",  "A B C D", "ABC + ABD"),
    ("th34w32",  "A B C D", "A + BC + BD"),
    ("th54w32",  "A B C D", "AB + ACD"),
    ("th44w322", "A B C D", "AB + AC + AD + BC"),
    ("th54w322", "A B C D", "AB + AC + BCD"),
    ("thxor0",   "A B C D", "AB + CD"),
    ("thand0",   "A B C D", "AB + BC + AD"),
    ("th24comp", "A B C D", "AC + BC + AD + BD"),
)]
BY_NAME = {entry.name: entry for entry in GATES}
BY_CELL = {entry.cell: entry for entry in GATES}


def drawn():
    """The gates that have a layout generator, in the order of the table."""
    from .cells import GENERATORS
    return [entry for entry in GATES if entry.cell in GENERATORS]


def held_gates():
    return [entry for entry in drawn() if entry.hysteresis]

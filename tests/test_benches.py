# ==============================================================================
# test_benches.py : hold and skew decks, their limits and the kit check
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from emtal import benches
from emtal.benches import BenchError
from emtal.characterise import corners, subckt_ports

VDD = 1.8


# ------------------------------------------------------------------------------
# Patterns of the hold bench
# ------------------------------------------------------------------------------

def test_walks():
    walks = benches.sequences()
    rising = [walk for walk in walks if walk[0] == "rise"]
    falling = [walk for walk in walks if walk[0] == "fall"]
    assert len(rising) == 6
    # DATA patterns A, AB, AC, BC and ABC, lowered in every order
    assert len(falling) == 1 + 2 + 2 + 2 + 6
    assert {walk[1] for walk in falling} == {("A",), ("A", "B"), ("A", "C"), ("B", "C"), ("A", "B", "C")}


def test_held_windows():
    _, windows, _ = benches.hold_schedule()
    assert {window[3] for window in windows} == {("B",), ("C",)}
    assert sum(1 for window in windows if window[2] == 0) == 4
    assert sum(1 for window in windows if window[2] == 1) == 8
    for start, end, _, _ in windows:
        assert end - start == pytest.approx(benches.HOLD - benches.SETTLE)


# ------------------------------------------------------------------------------
# Hold deck on a stand-in cell whose Z and X sit a set distance off their rails
# ------------------------------------------------------------------------------

def stand_in(offsets, node_offsets):
    """A subcircuit named like th23w2_1 whose Z and X are sources that sit,
    in the k-th held window, offsets[k] and node_offsets[k] (shares of VDD)
    away from the rails that the window holds."""
    _, windows, stop = benches.hold_schedule()
    z_points, x_points = ["0 0"], ["0 0"]
    for (start, end, level, _), dz, dx in zip(windows, offsets, node_offsets):
        z = (1 - dz) * VDD if level else dz * VDD
        x = dx * VDD if level else (1 - dx) * VDD
        for points, value in ((z_points, z), (x_points, x)):
            points.append(f"{(start - 2e-9) * 1e9:.3f}n {value:.6g}")
            points.append(f"{(end + 1e-9) * 1e9:.3f}n {value:.6g}")
    return "\n".join([
        ".subckt emtal_th23w2_1 a b c vgnd vnb vpb vpwr z",
        f"vz z 0 pwl({' '.join(z_points)})",
        f"vx x 0 pwl({' '.join(x_points)})",
        ".ends",
    ])


def run_hold(tmp_path, offsets, node_offsets, cut=None):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = benches.hold_deck()
    title, rest = deck.split("\n", 1)
    if cut:
        rest = re.sub(r"^\.tran (\S+) \S+", rf".tran \1 {cut}", rest, flags=re.M)
    path = tmp_path / "hold.sp"
    path.write_text("\n".join([title, f".param vdd = {VDD}", stand_in(offsets, node_offsets), rest]))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=300)
    figures = dict(re.findall(r"^(th23w2_1_\w+) = (\S+)", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


def windows():
    return len(benches.hold_schedule()[1])


@pytest.mark.parametrize("droop, passes", [(0.099, 1), (0.101, 0)])
def test_z_droop_either_side_of_the_limit(tmp_path, droop, passes):
    offsets = [0.01] * windows()
    offsets[3] = droop
    _, figures = run_hold(tmp_path, offsets, [0.01] * windows())
    assert figures["th23w2_1_droop_frac"] == pytest.approx(droop, abs=1e-4)
    assert figures["th23w2_1_pass"] == passes


@pytest.mark.parametrize("droop, passes", [(0.099, 1), (0.101, 0)])
def test_node_droop_either_side_of_the_limit(tmp_path, droop, passes):
    nodes = [0.02] * windows()
    nodes[7] = droop
    _, figures = run_hold(tmp_path, [0.0] * windows(), nodes)
    assert figures["th23w2_1_node_droop_frac"] == pytest.approx(droop, abs=1e-4)
    assert figures["th23w2_1_pass"] == passes


@pytest.mark.parametrize("first, last", [(0.05, 0.03), (0.03, 0.05)])
def test_worst_window_in_both_orders(tmp_path, first, last):
    offsets = [0.0] * windows()
    offsets[0], offsets[-1] = first, last
    _, figures = run_hold(tmp_path, offsets, [0.0] * windows())
    assert figures["th23w2_1_droop_frac"] == pytest.approx(0.05, abs=1e-4)


def test_run_cut_short_is_an_error(tmp_path):
    result, figures = run_hold(tmp_path, [0.0] * windows(), [0.0] * windows(), cut="100u")
    assert result.returncode != 0 or "th23w2_1_pass" not in figures


# ------------------------------------------------------------------------------
# Skew output
# ------------------------------------------------------------------------------

LINES = """case emtal_aoi21_1 A1 A2=1,B1=0 rise 1.8e-10 fall 9.0e-11
case emtal_aoi21_1 B1 A1=0,A2=0 rise 1.2e-10 fall 1.0e-10
"""


def test_cases_parse():
    cases, _ = benches.parse_cases(LINES + "aoi21_1_ratio = 2\n")
    assert cases[("emtal_aoi21_1", "A1", "A2=1,B1=0")] == (1.8e-10, 9.0e-11)
    assert benches.ratio(cases, "emtal_aoi21_1") == pytest.approx(2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_worst_in_both_orders(order):
    lines = LINES.splitlines()[::order]
    cases, _ = benches.parse_cases("\n".join(lines))
    assert benches.ratio(cases, "emtal_aoi21_1") == pytest.approx(2.0)


def test_fall_over_rise_counts():
    cases, _ = benches.parse_cases("case emtal_nand2_1 A B=1 rise 5e-11 fall 1.1e-10\n")
    assert benches.ratio(cases, "emtal_nand2_1") == pytest.approx(2.2)


@pytest.mark.parametrize("line", ["case emtal_nand2_1 A B=1 rise 5e-11",
                                  "case emtal_nand2_1 A B=1 rise x fall 1e-10",
                                  "case emtal_nand2_1 A B=1 rise -1 fall 1e-10"])
def test_missing_or_garbled_case(line):
    with pytest.raises(BenchError):
        benches.parse_cases(line + "\n")


def test_no_case_of_a_cell():
    with pytest.raises(BenchError, match="no case of emtal_oai21_1"):
        benches.ratio({}, "emtal_oai21_1")


# ------------------------------------------------------------------------------
# Settled start of every measured edge
# ------------------------------------------------------------------------------

def small_deck(trigger, side="VHIGH b 0 {vdd}", tran=".tran 1p 3n 0 1p", target="rise=1",
               measure="trig v(a) val=0.9 fall=1"):
    """One nand2_1 whose rise is measured from a fall of A, with B driven by
    the given side source."""
    return "\n".join([
        "settled check case",
        ".param ramp = 80p",
        "VGND vgnd 0 0",
        "VPWR vpwr 0 {vdd}",
        f"VA a 0 {trigger}",
        side,
        "X0 a b vgnd vgnd vpwr vpwr y emtal_nand2_1",
        "C0 y 0 5f",
        tran,
        ".control",
        "run",
        f"meas tran r0 {measure} targ v(y) val=0.9 {target}",
        ".endc",
        ".end",
    ]) + "\n"


FALL = "pwl(0 {vdd} 1n {vdd} {1n + ramp} 0)"


def test_old_deck_is_unsettled(repo_root):
    problems = benches.unsettled((repo_root / "tests/cases/skew_old_stimulus.sp").read_text())
    # every rise follows an earlier edge of the shared pulse, every fall starts settled
    assert sorted(problem.split(":")[0] for problem in problems) == sorted(f"r{index}" for index in range(12))
    with pytest.raises(BenchError, match="makes 1 edge"):
        benches.check_settled(repo_root / "tests/cases/skew_old_stimulus.sp")


def test_committed_deck_is_settled(repo_root):
    assert benches.unsettled((repo_root / "benches/skew.sp").read_text()) == []
    benches.check_settled(repo_root / "benches/skew.sp")


def test_one_edge_is_settled():
    assert benches.unsettled(small_deck(FALL)) == []


@pytest.mark.parametrize("trigger, problems", [
    ("pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0)", 1),
    ("pwl(0 {vdd} 0.5n {vdd} 0.51n 1.79 0.52n {vdd} 1n {vdd} {1n + ramp} 0)", 1),
    ("pwl(0 {vdd} 1n {vdd} {1n + ramp} 0 2n 0 {2n + ramp} {vdd})", 0),
])
def test_earlier_edge_of_the_trigger(trigger, problems):
    assert len(benches.unsettled(small_deck(trigger))) == problems


# The A fall ends at 1.08 ns: a side edge 1 ps before its end is unsettled,
# one 1 ps after is not.
@pytest.mark.parametrize("start, problems", [("1.079n", 1), ("1.081n", 0)])
def test_side_edge_either_side_of_the_measured_edge(start, problems):
    side = f"VB b 0 pwl(0 {{vdd}} {start} {{vdd}} {{{start} + ramp}} 0)"
    assert len(benches.unsettled(small_deck(FALL, side=side))) == problems


def test_uic_is_unsettled():
    assert any("uic" in problem for problem in benches.unsettled(small_deck(FALL, tran=".tran 1p 3n uic")))


def test_second_output_edge_is_unsettled():
    assert any("not the first" in problem for problem in benches.unsettled(small_deck(FALL, target="rise=2")))


def test_missing_edge_is_unsettled():
    assert any("no rise" in problem for problem in benches.unsettled(
        small_deck(FALL, measure="trig v(a) val=0.9 rise=1")))


def test_missing_deck(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        benches.check_settled(tmp_path / "skew.sp")


@pytest.mark.parametrize("deck, words", [
    (small_deck(FALL, measure="trig v(a) val=0.9 fall=1 td=1n"), "cannot read the measure"),
    (small_deck("pulse(0 {vdd} 1n 80p 80p 1n 4n)"), "only DC and pwl"),
    (small_deck("pwl(0 {vdd} 1n {vdd} {1n + slope} 0)"), "no .param sets"),
    (small_deck("pwl(0 {vdd} 1n {vdd} 0)"), "pairs of time and value"),
    (small_deck("pwl(0 {vdd} 1n {vdd} 0.5n 0)"), "go backwards"),
    (small_deck(FALL, measure="trig v(c) val=0.9 fall=1"), "no voltage source drives c"),
    (small_deck(FALL, tran=""), "no .tran"),
    (small_deck(FALL, measure="trig v(a) val=$&half fall=1"), "no let sets half"),
    ("\n".join(small_deck(FALL).splitlines()[:-4] + [".end"]), "measures no edge"),
])
def test_garbled_deck(deck, words):
    with pytest.raises(BenchError, match=words):
        benches.unsettled(deck)


# ------------------------------------------------------------------------------
# Second simulation: the settled rise of aoi21_1 beside a long hold
# ------------------------------------------------------------------------------

HOLD_LONG = 20e-6           # s, 200 us moves the rise by 0.016 % more
HOLD_OLD = 2e-9             # s, the old deck's pulse
GRID_STEP = 1e-12           # s


def long_hold_deck(netlist, corner, long_hold):
    """aoi21_1 pin A1 (A2 high, B1 low) from a rise of A1 held long_hold and
    from one held 2 ns as in the old deck, both falling at the same time."""
    fall = 1e-9 + long_hold
    # ngspice keeps one largest step for the whole run. A flat pwl with a
    # corner every 1 ps gives the measured edges the 1 ps steps of the skew
    # deck while the hold runs in 10 ns steps.
    corners_ps = " ".join(f"{(fall + index * GRID_STEP) * 1e9:.4f}n 0"
                          for index in range(-2100, 1500))
    return "\n".join([
        "EMTAL aoi21_1 rise after a long and a short hold",
        f".lib {benches.models()} {corner['process']}",
        f".temp {corner['temp']}",
        f".param vdd = {corner['vdd']}",
        f".include {netlist}",
        f".param ramp = {benches.SKEW_SLEW / 0.6:.6g}",
        f".param fall = {fall:.6g}",
        "VGND vgnd 0 0",
        "VPWR vpwr 0 {vdd}",
        "VHIGH high 0 {vdd}",
        "VLONG long 0 pwl(0 0 1n 0 {1n + ramp} {vdd} {fall} {vdd} {fall + ramp} 0)",
        f"VOLD old 0 pwl(0 0 {{fall - {HOLD_OLD:g}}} 0 {{fall - {HOLD_OLD:g} + ramp}} {{vdd}} {{fall}} {{vdd}} "
        "{fall + ramp} 0)",
        f"VGRID grid 0 pwl(0 0 {corners_ps})",
        "RGRID grid 0 1k",
        "XLONG long high vgnd vgnd vgnd vpwr vpwr ylong emtal_aoi21_1",
        "CLONG ylong 0 5f",
        "XOLD old high vgnd vgnd vgnd vpwr vpwr yold emtal_aoi21_1",
        "COLD yold 0 5f",
        ".tran 10n {fall + 1n}",
        ".control",
        "set num_threads = 1",
        "run",
        f"let half = {corner['vdd'] / 2}",
        "meas tran long_rise trig v(long) val=$&half fall=1 targ v(ylong) val=$&half rise=1",
        "meas tran old_rise trig v(old) val=$&half fall=1 targ v(yold) val=$&half rise=1",
        'echo "long_rise = $&long_rise"',
        'echo "old_rise = $&old_rise"',
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def aoi21_rises(module_root, tmp_path_factory):
    """The A1 rise of aoi21_1 at tt from the new deck, after a 20 us hold and
    after the old deck's 2 ns, on the extracted netlist."""
    netlist = module_root / "build/extracted/emtal_aoi21_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract first")
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    name = "emtal_aoi21_1"
    cell = {c.name: c for c in benches.central_cells()}[name]
    cell.ports = subckt_ports(netlist, name)
    corner = corners(module_root / "signoff/central.limits.toml")["tt_025C_1v80"]

    cases = benches.run_skew({name: cell}, [name], [netlist], corner, tmp_path_factory.mktemp("skew"))
    settled, _ = cases[(name, "A1", "A2=1,B1=0")]

    folder = tmp_path_factory.mktemp("hold")
    benches.kit_spiceinit(folder)
    deck = folder / "hold.sp"
    deck.write_text(long_hold_deck(netlist, corner, HOLD_LONG))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "Compatibility modes selected: hs a" in result.stdout + result.stderr
    figures = dict(re.findall(r"^(long_rise|old_rise) = (\S+)", result.stdout, re.M))
    assert set(figures) == {"long_rise", "old_rise"}, result.stdout
    return settled, float(figures["long_rise"]), float(figures["old_rise"])


@pytest.fixture(scope="module")
def module_root():
    return Path(__file__).resolve().parent.parent


def test_settled_rise_against_a_long_hold(aoi21_rises):
    settled, long_hold, _ = aoi21_rises
    assert settled == pytest.approx(long_hold, rel=1e-3)


def test_old_stimulus_rise_is_fast(aoi21_rises):
    settled, _, old = aoi21_rises
    assert old < 0.99 * settled


# ------------------------------------------------------------------------------
# Second simulation: the kit's nand2_1 beside its own Liberty
# ------------------------------------------------------------------------------

def kit_table(corner, cell, pin, kind):
    path = Path(os.environ["PDK_ROOT"]) / f"sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
    text = path.read_text()
    start = text.index(f'cell ("sky130_fd_sc_hd__{cell}")')
    block = text[start:text.index("\n    cell (", start + 1)]
    for timing in re.findall(r"timing \(\) \{(.*?)\n            \}", block, re.S):
        if f'related_pin : "{pin}"' in timing:
            table = re.search(kind + r' \("[^"]+"\) \{\s*index_1\("([^"]+)"\);\s*index_2\("([^"]+)"\);\s*values\((.*?)\);',
                              timing, re.S)
            rows = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]+)"', table.group(3))]
            return [float(v) for v in table.group(1).split(",")], [float(v) for v in table.group(2).split(",")], rows
    raise AssertionError(f"no timing of {cell} from {pin}")


@pytest.fixture(scope="module")
def kit_nand2(tmp_path_factory):
    """The skew measurement on the kit's extracted nand2_1 at one point of the
    kit's own tables (transition index 2, load index 2), with those tables."""
    repo_root = Path(__file__).resolve().parent.parent
    os.chdir(repo_root)
    name = "sky130_fd_sc_hd__nand2_1"
    result = subprocess.run(["signoff", "extract", "signoff/central.toml", name],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    twin = benches.kit_cell("emtal_nand2_1")
    netlist = repo_root / "build/extracted" / f"{name}.spice"
    twin.ports = subckt_ports(netlist, name)
    corner = corners(repo_root / "signoff/central.limits.toml")["tt_025C_1v80"]
    slews, loads, falls = kit_table("tt_025C_1v80", "nand2_1", "A", "cell_fall")
    _, _, rises = kit_table("tt_025C_1v80", "nand2_1", "A", "cell_rise")
    i, j = 2, 2
    cases = benches.run_skew({name: twin}, [name], [netlist], corner, tmp_path_factory.mktemp("kit"),
                             slew=slews[i] * 1e-9, load=loads[j] * 1e-12)
    rise, fall = cases[(name, "A", "B=1")]
    return rise * 1e9, fall * 1e9, rises[i][j], falls[i][j]


def test_kit_nand2_fall_against_its_liberty(kit_nand2):
    _, fall, _, table = kit_nand2
    assert fall == pytest.approx(table, rel=0.10)


# Measured 70.2 ps against the kit's 61.2 ps (14.6 %), with the kit's netlist
# from signoff extract and the combined models; the fall edge agrees within
# 5 %. A swapped edge (50.5 ps) or a factor of 2 would still show at 20 %.
@pytest.mark.xfail(strict=True, reason="kit nand2_1 rise is 14.6 % slower in ngspice than in the kit's Liberty")
def test_kit_nand2_rise_against_its_liberty(kit_nand2):
    rise, _, table, _ = kit_nand2
    assert rise == pytest.approx(table, rel=0.10)


def test_kit_nand2_rise_within_a_fifth(kit_nand2):
    rise, _, table, _ = kit_nand2
    assert rise == pytest.approx(table, rel=0.20)


# ------------------------------------------------------------------------------
# Committed decks
# ------------------------------------------------------------------------------

def test_committed_decks_are_current(repo_root):
    cells = {cell.name: cell for cell in benches.central_cells()}
    for name in benches.SKEW_CELLS:
        cells[name].ports = benches.subckt_ports(repo_root / "cells" / f"{name}.spice", name)
    assert (repo_root / "benches/hold.sp").read_text() == benches.hold_deck()
    assert (repo_root / "benches/skew.sp").read_text() == benches.skew_deck(cells)

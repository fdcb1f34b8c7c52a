# ==============================================================================
# test_spread.py : miss-rate bound, run records and the mismatch model check
# ==============================================================================

import json
import os
import subprocess
import sys

import pytest

from emtal import spread
from emtal.benches import HOLD_GATES
from emtal.spread import SpreadError

LIMITS = "signoff/spread.limits.toml"
COMMAND = "signoff run signoff/spread.toml --only spec"
DROOP = (1e-4, 2e-4)        # share of VDD of Z and X in a window that passes


# ------------------------------------------------------------------------------
# Bound on the miss rate
# ------------------------------------------------------------------------------

def test_no_miss_in_200_against_the_hand_calculation():
    # 1 - 0.05^(1/200) = 1 - exp(ln 0.05 / 200) = 1 - exp(-0.0149787) = 0.014867
    assert spread.miss_bound(0, 200) == pytest.approx(0.01487, abs=5e-6)
    assert spread.miss_bound(0, 200) == pytest.approx(1 - 0.05 ** (1 / 200), rel=1e-9)


def test_two_misses_in_200():
    bound = spread.miss_bound(2, 200)
    assert bound == pytest.approx(0.031, abs=5e-4)
    assert spread.binomial_tail(2, 200, bound) == pytest.approx(0.05, rel=1e-6)
    assert spread.binomial_tail(2, 200, 0.99 * bound) > 0.05


@pytest.mark.parametrize("misses, meets", [(0, True), (2, True), (3, False)])
def test_pass_fraction_at_the_limit(misses, meets):
    assert spread.meets_yield(misses, 200, 0.99) is meets
    assert spread.pass_fraction(misses, 200) == pytest.approx(1 - misses / 200)


def test_bound_grows_with_the_misses():
    assert spread.miss_bound(0, 200) < spread.miss_bound(2, 200) < spread.miss_bound(3, 200)
    assert spread.miss_bound(200, 200) == 1.0


@pytest.mark.parametrize("misses, samples", [(-1, 200), (201, 200), (0, 0), (1.0, 200), (True, 200)])
def test_counts_that_are_no_counts(misses, samples):
    with pytest.raises(SpreadError):
        spread.miss_bound(misses, samples)


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

def log_text(droops=None, vdd=1.8):
    """A run log as the hold deck prints it. droops maps (gate, window) to
    the shares of VDD of Z and X; other windows take DROOP."""
    droops = droops or {}
    lines = ["No. of Data Rows : 3954"]
    for gate in HOLD_GATES:
        zs, xs = [], []
        for index, pattern, rail, walk in spread.expected_windows(gate):
            z, x = droops.get((gate.short, index), DROOP)
            zs.append(z)
            xs.append(x)
            lines.append(f"window {gate.short} {index} {pattern} {rail} {walk} z {z * vdd:.6g} x {x * vdd:.6g}")
        passed = int(max(zs) <= 0.1 and max(xs) <= 0.1)
        lines += [f"{gate.short}_droop_frac = {max(zs):.6g}", f"{gate.short}_node_droop_frac = {max(xs):.6g}",
                  f"{gate.short}_pass = {passed}"]
    return "\n".join(lines) + "\n"


def test_real_log_reads(repo_root):
    text = (repo_root / "tests/cases/spread_tt_run_log.txt").read_text()
    runs = spread.read_log(text, 1.8, "case")
    assert runs["th22_1"].droop == pytest.approx(8e-05)
    assert runs["th22_1"].passed
    assert [(w.pattern, w.rail, w.walk) for w in runs["th22_1"].worst("z")] == [("A", "high", "fall:AB:B")]
    assert len(runs["th23w2_1"].windows) == 6


@pytest.mark.parametrize("first, last", [(0.05, 0.03), (0.03, 0.05)])
def test_worst_window_in_both_orders(first, last):
    runs = spread.read_log(log_text({("th22_1", 0): (first, 0.01), ("th22_1", 3): (last, 0.01)}), 1.8, "case")
    worst = runs["th22_1"].worst("z")
    assert [w.index for w in worst] == [0 if first > last else 3]


def test_equal_worst_windows_are_all_named():
    runs = spread.read_log(log_text({("th22_1", 1): (0.02, 0.01), ("th22_1", 2): (0.02, 0.01)}), 1.8, "case")
    assert [w.index for w in runs["th22_1"].worst("z")] == [1, 2]


def test_droop_past_the_limit_is_a_miss():
    runs = spread.read_log(log_text({("th23w2_1", 4): (0.01, 0.101)}), 1.8, "case")
    assert not runs["th23w2_1"].passed
    assert runs["th22_1"].passed


@pytest.mark.parametrize("change", [
    lambda text: text.replace("th22_1_pass = 1\n", ""),
    lambda text: text.replace("th22_1_pass = 1", "th22_1_pass = x"),
    lambda text: text.replace("th22_1_pass = 1", "th22_1_pass = 0"),
    lambda text: text.replace("th22_1_pass = 1", "th22_1_pass = 0.5"),
    lambda text: text.replace("th23w2_1_droop_frac = 0.0001", "th23w2_1_droop_frac = nan"),
    lambda text: text.replace("th23w2_1_droop_frac = 0.0001", "th23w2_1_droop_frac = 0.0002"),
    lambda text: text + "th22_1_pass = 1\n",
    lambda text: text.replace("window th22_1 2 ", "window th22_1 2 B\n"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("window th23w2_1 5 ")),
    lambda text: text.replace("rise:NULL:A", "rise:NULL:B", 1),
    lambda text: "",
], ids=["no pass", "garbled pass", "pass against droops", "pass not 0 or 1", "nan", "figure against windows",
        "printed twice", "garbled window", "missing window", "other walk", "empty"])
def test_missing_or_garbled_log(change):
    with pytest.raises(SpreadError):
        spread.read_log(change(log_text()), 1.8, "case")


# ------------------------------------------------------------------------------
# Whole run folders
# ------------------------------------------------------------------------------

def write_runs(root, misses=None, statuses=None, samples=200, fraction=None):
    """A sign-off folder of the spread configuration with every corner and
    sample; misses maps a gate to the seeds whose X droop is 0.2 of VDD in
    a window held high (3 of th22_1, 5 of th23w2_1)."""
    misses = misses or {}
    windows = {"th22_1": 3, "th23w2_1": 5}
    limits = spread.read_limits(LIMITS)
    hold = root / "runs/spec/hold"
    for corner in limits.corners:
        (hold / corner.name).mkdir(parents=True)
        (hold / corner.name / "run.log").write_text(log_text(vdd=corner.vdd))
    for seed in range(1, samples + 1):
        droops = {(gate, windows[gate]): (0.01, 0.2) for gate, seeds in misses.items() if seed in seeds}
        folder = hold / f"tt_025C_1v80_sample_{seed}"
        folder.mkdir()
        (folder / "run.log").write_text(log_text(droops))
    items, figures = [], {}
    for row in limits.yields:
        count = len(misses.get(row.gate, []))
        status = (statuses or {}).get(row.gate, "pass")
        items.append({"name": row.name, "status": status, "text": f"{1 - count / 200:g} pass fraction"})
        figures[f"spec.{row.name}"] = fraction if fraction is not None else 1 - count / 200
    report = {"verdict": "PARTIAL", "figures": figures, "checks": {"spec": {"status": "pass", "items": items}}}
    (root / "runs/report.json").write_text(json.dumps(report))
    (root / "run.txt").write_text(f"command {COMMAND}\nstarted 2026-12-21T02:06:00Z\n"
                                  "ended 2026-12-21T02:07:12Z\nstatus 0\n")
    return root / "runs", root / "run.txt"


def report(runs, stamp):
    limits = spread.read_limits(LIMITS)
    return spread.report_text(limits, spread.read_runs(runs, limits), spread.read_report(runs),
                              spread.read_stamp(stamp))


@pytest.fixture
def here(repo_root, monkeypatch):
    monkeypatch.chdir(repo_root)


def test_no_miss(here, tmp_path):
    text = report(*write_runs(tmp_path))
    assert "No sample of either cell missed." in text
    assert text.count("     - 1.49 %") == 2
    assert "generated by emtal/spread.py" in text.splitlines()[2]
    assert COMMAND in text and "2026-12-21T02:06:00Z" in text


def test_two_misses_are_listed(here, tmp_path):
    text = report(*write_runs(tmp_path, {"th23w2_1": [17, 140]}))
    misses = text[text.index("Every miss is listed"):]
    assert "   * - th23w2_1\n     - 17\n     - X\n     - 2.00e-01\n     - C (Z high)" in misses
    assert "     - 140\n" in misses
    assert "     - 3.11 %" in text


def test_three_misses_fail(here, tmp_path):
    text = report(*write_runs(tmp_path, {"th22_1": [1, 2, 3]}, {"th22_1": "fail"}))
    assert "     - 0.985\n     - at least 0.99\n     - fail\n" in text


def test_verdict_against_the_count(here, tmp_path):
    with pytest.raises(SpreadError, match="judged row th22_hold_yield pass"):
        report(*write_runs(tmp_path, {"th22_1": [1, 2, 3]}))


def test_fraction_of_another_run(here, tmp_path):
    with pytest.raises(SpreadError, match="report.json gives"):
        report(*write_runs(tmp_path, fraction=0.995))


def test_missing_sample(here, tmp_path):
    runs, stamp = write_runs(tmp_path, samples=199)
    with pytest.raises(SpreadError, match="199 sample runs"):
        report(runs, stamp)


@pytest.mark.parametrize("damage", [
    lambda runs, stamp: (runs / "spec/hold/tt_025C_1v80_sample_9/run.log").unlink(),
    lambda runs, stamp: (runs / "spec/hold/ss_100C_1v60/run.log").write_text("th22_1_pass = 1\n"),
    lambda runs, stamp: (runs / "report.json").unlink(),
    lambda runs, stamp: (runs / "report.json").write_text("{\"verdict\": "),
    lambda runs, stamp: (runs / "report.json").write_text("{\"verdict\": \"FAIL\", \"figures\": {}, \"checks\": {}}"),
    lambda runs, stamp: stamp.unlink(),
    lambda runs, stamp: stamp.write_text("command x\nstarted yesterday\nended 2026-12-21T02:07:12Z\nstatus 0\n"),
    lambda runs, stamp: stamp.write_text(f"command {COMMAND}\n"),
], ids=["sample log", "corner log", "no report", "garbled report", "no spec check", "no stamp", "garbled stamp",
        "short stamp"])
def test_missing_or_garbled_run_record(here, tmp_path, damage):
    runs, stamp = write_runs(tmp_path)
    damage(runs, stamp)
    with pytest.raises(SpreadError):
        report(runs, stamp)


def test_command_line_fails_without_runs(here, tmp_path):
    result = subprocess.run([sys.executable, "-m", "emtal.spread", "report", "--runs", str(tmp_path / "none"),
                             "--out", str(tmp_path / "out.rst")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "is missing" in result.stderr
    assert not (tmp_path / "out.rst").exists()


# ------------------------------------------------------------------------------
# Mismatch models of the kit
# ------------------------------------------------------------------------------

SECTION = """* Typical corner with mismatch (tt_mm)
.lib tt_mm
.param MC_MM_SWITCH={switch}
.param MC_PR_SWITCH=0
.include continuous/models_fet.spice
.endl tt_mm
"""
PLAIN = """.lib tt
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
.endl tt
"""


def test_library_with_mismatch(tmp_path):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(PLAIN + SECTION.format(switch=1))
    spread.check_mismatch_models(library, {"tt"})


@pytest.mark.parametrize("text", [PLAIN, PLAIN + SECTION.format(switch=0)], ids=["no section", "switched off"])
def test_library_without_mismatch(tmp_path, text):
    library = tmp_path / "sky130.lib.spice"
    library.write_text(text)
    with pytest.raises(SpreadError, match="has no mismatch models"):
        spread.check_mismatch_models(library, {"tt"})


def test_missing_library(tmp_path):
    with pytest.raises(SpreadError, match="can't be read"):
        spread.check_mismatch_models(tmp_path / "sky130.lib.spice", {"tt"})


def test_mismatch_rows_sample_at_tt(here):
    assert spread.mismatch_processes(spread.read_limits(LIMITS)) == {"tt"}


def test_installed_kit_has_mismatch_models():
    spread.check_mismatch_models(spread.models(), {"tt"})


def test_command_line_says_so(here, tmp_path):
    combined = tmp_path / "nokit/sky130A/libs.tech/combined"
    combined.mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(PLAIN)
    result = subprocess.run([sys.executable, "-m", "emtal.spread", "models"], capture_output=True, text=True,
                            env=os.environ | {"PDK_ROOT": str(tmp_path / "nokit")})
    assert result.returncode == 1
    assert "the installed sky130_fd_pr has no mismatch models" in result.stderr


# ------------------------------------------------------------------------------
# Rows of gates that the hold bench does not hold yet
# ------------------------------------------------------------------------------

def test_next_release_rows_wait(here):
    limits = spread.read_limits(LIMITS)
    assert [row.gate for row in limits.yields] == ["th22_1", "th23w2_1"]
    # the 22 gates with held patterns not drawn yet and th22n_1
    assert len(limits.waiting) == 23 and "th23_hold_yield" in limits.waiting and "th24comp_hold_yield" in limits.waiting
    assert "th22n_hold_yield" in limits.waiting


YIELD_ROW = '''
[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "{name}"
figure = "{figure}"
min = 0.99
samples = 200
'''


@pytest.mark.parametrize("figure, message", [("hold.th22_1_droop_frac", "not a pass figure"),
                                             ("hold.th33_1_pass", "no row draws mismatch samples of a gate")])
def test_rows_that_draw_nothing_held_fail(tmp_path, figure, message):
    path = tmp_path / "spread.limits.toml"
    path.write_text(YIELD_ROW.format(name="probe", figure=figure))
    with pytest.raises(SpreadError, match=message):
        spread.read_limits(path)


def test_report_names_the_waiting_rows(here, tmp_path):
    assert "The rows of the 23 gates of the next release" in report(*write_runs(tmp_path))


# ------------------------------------------------------------------------------
# Walks in words
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("walk, words", [("rise:NULL:A", "A rising from NULL"), ("rise:B:C", "C rising from B"),
                                         ("fall:AB:A", "A falling from AB"),
                                         ("rise:B,C,A", "B, C, A rising from NULL"),
                                         ("fall:ABC:A,B,C", "A, B, C falling from ABC")])
def test_walk_words(walk, words):
    assert spread.walk_words(walk) == words


@pytest.mark.parametrize("walk", ["rise", "fall:AB", "rise::A", "hold:AB:A", "fall:AB:A:B"])
def test_garbled_walk(walk):
    with pytest.raises(SpreadError, match="unknown walk"):
        spread.walk_words(walk)

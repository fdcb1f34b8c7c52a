# ==============================================================================
# test_budget.py : device-case projection of the characterisation time
# ==============================================================================

import json
import shutil
from pathlib import Path

import pytest

from emtal import budget, fingers
from emtal.budget import BudgetError, Row
from emtal.characterise import boolean_cell, library_cells
from emtal.gates import BY_NAME, Gate, drawn

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
LIBRARY = ROOT / "signoff" / "library.toml"
RECORD = CASES / "budget_record.toml"
STATISTICS = CASES / "budget_statistics"


def aoi21_row():
    cell = boolean_cell("emtal_aoi21_1", "Y", "!((A1&A2)|B1)", ["A1", "A2", "B1"])
    return Row(cell.name, "drawn", budget.arcs_of(cell), 6, 6)


def extracted(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.is_file(), f"{path} is missing (run make extract)"
    return path.read_text()


# ------------------------------------------------------------------------------
# Limits, one device-case past each
# ------------------------------------------------------------------------------

def test_ss_target_one_device_case_past():
    assert budget.corner_seconds(5.0, 0.5, 5390) == 45 * 60
    assert budget.failures(budget.corner_seconds(5.0, 0.5, 5390), 0) == []
    assert len(budget.failures(budget.corner_seconds(5.0, 0.5, 5391), 0)) == 1


def test_pinned_limit_one_device_case_past():
    ss = budget.corner_seconds(5.0, 0.5, 5870)
    assert budget.pinned_two(60, 2000, ss, 900, 3000) == 100 * 60
    assert budget.failures(2000, budget.pinned_two(60, 2000, ss, 900, 3000)) == []
    ss = budget.corner_seconds(5.0, 0.5, 5871)
    assert len(budget.failures(2000, budget.pinned_two(60, 2000, ss, 900, 3000))) == 1


def test_growth_of_the_rate_by_hand():
    # the rate doubles with four copies, so it grows as the 0.5 power and is 4 times at 16
    growth = budget.Growth(4, 0.5, 1.0, "test case")
    assert growth.exponent == pytest.approx(0.5)
    assert growth.factor(16, beyond=True) == pytest.approx(4.0) and growth.factor(0.5) == 1.0
    # held at the four copies measured unless carried on
    assert growth.factor(16) == pytest.approx(2.0) and growth.factor(2) == pytest.approx(2 ** 0.5)
    # 5 s + 0.5 s x 2 x 1600 device-cases, projected from a run of 100
    assert budget.corner_seconds(5.0, 0.5, 1600, 100, growth) == pytest.approx(1605.0)
    assert budget.corner_seconds(5.0, 0.5, 1600, 100, growth, beyond=True) == pytest.approx(3205.0)


def test_ss_target_with_growth_one_device_case_past():
    growth = budget.Growth(4, 0.5, 1.0, "test case")
    # 5 s + 0.5 s x 2 x n past four times the measured 100: 2700 s at 2695 device-cases
    assert budget.failures(budget.corner_seconds(5.0, 0.5, 2695, 100, growth), 0) == []
    assert len(budget.failures(budget.corner_seconds(5.0, 0.5, 2696, 100, growth), 0)) == 1
    # carried on, 5 s + 0.5 s x sqrt(n / 100) x n: 2697.5 s at 1426, 2700.3 s at 1427
    assert budget.failures(budget.corner_seconds(5.0, 0.5, 1426, 100, growth, beyond=True), 0) == []
    assert len(budget.failures(budget.corner_seconds(5.0, 0.5, 1427, 100, growth, beyond=True), 0)) == 1


def test_steps_beside_the_sessions_by_hand():
    steps = budget.Steps(setup=0, settling=100, interpolation=150, beside=200, after=0, run="test")
    # eight cores: the longest of 2 x 100, 2 x 150 and 200; two: their sum
    assert budget.beside_sessions("eight", steps, 2.0) == 300
    assert budget.beside_sessions("two", steps, 2.0) == 200 + 300 + 200
    longer = budget.Steps(setup=0, settling=160, interpolation=150, beside=200, after=0, run="test")
    assert budget.beside_sessions("eight", longer, 2.0) == 320


def test_ci_takes_the_longest_in_either_order():
    assert budget.eight_cores(10, 100, 200, 50, 5) == budget.eight_cores(10, 200, 100, 50, 5) == 215
    assert budget.eight_cores(10, 100, 200, 300, 5) == 315
    assert budget.pinned_two(0, 100, 300, 0, 0) == budget.pinned_two(0, 300, 100, 0, 0) == 300
    assert budget.pinned_two(0, 100, 300, 400, 0) == budget.pinned_two(0, 300, 100, 400, 0) == 400


# ------------------------------------------------------------------------------
# Counts by hand
# ------------------------------------------------------------------------------

def test_effective_cases_by_hand():
    # every side state at the ten probe points, the kept one at the other 39
    assert budget.PROBES == 10
    assert budget.effective_cases(3, 1) == pytest.approx((10 * 3 + 39 * 1) / 49)
    assert budget.effective_cases(3, 3) == pytest.approx(3)
    assert budget.effective_cases(3) == 3 and budget.effective_cases(1, 1) == 1
    assert budget.projected_kept(5, 0.25) == 2
    for kept in (0, 4):
        with pytest.raises(BudgetError):
            budget.effective_cases(3, kept)


def test_th23w2_nominal_device_cases_by_hand():
    cells = library_cells()
    names = budget.library_names(LIBRARY)
    rows = {row.name: row for row in budget.drawn_rows(names, cells, EXTRACTED)}
    assert rows["emtal_th23w2_1"].netlist == 15
    assert rows["emtal_th23w2_1"].cases == 8
    assert rows["emtal_th23w2_1"].nominal == 120
    assert rows["emtal_buf_2"].unmerged == 12 and rows["emtal_buf_2"].nominal == 8


def test_network_devices_of_the_drawn_gates():
    gates = {entry.name for entry in drawn()}
    assert {"th12", "th13", "th22", "th23w2"} <= gates
    for entry in drawn():
        assert fingers.devices(extracted(entry.cell)) == budget.network_devices(entry), entry.name


@pytest.mark.parametrize("name, devices", [("th24", 36), ("th23", 22), ("th14", 10), ("th22", 12),
                                           ("th23w2", 15), ("th12", 6), ("th13", 8)])
def test_network_devices(name, devices):
    assert budget.network_devices(BY_NAME[name]) == devices


def test_cells_of_the_next_release():
    rows = {row.name: row for row in budget.next_rows(set())}
    assert len(rows) == 27 - len(drawn()) + 6 + 1
    assert (rows["emtal_th22n_1"].cases, rows["emtal_th22n_1"].simulated, rows["emtal_th22n_1"].status) == \
        (8, 16, "estimate")
    for drive in (1, 2, 4):
        row = rows[f"emtal_oai22_{drive}"]
        assert (row.cases, row.netlist, row.simulated) == (24, 8 * drive, 8)


def test_effective_device_cases_by_hand():
    corner = budget.read_statistics(STATISTICS)["ss_100C_1v60"]
    assert corner.share == pytest.approx(0.25)
    assert corner.rate == pytest.approx(0.5)
    row = aoi21_row()
    budget.match_statistics(corner, [row])
    assert budget.effective_device_cases(row, corner) == pytest.approx((4 + 69 / 49 + 108 / 49) * 6)
    projected = Row("emtal_aoi22_1", "projected", [("A1", "rise", 3)], 8, 8)
    assert budget.effective_device_cases(projected, corner) == pytest.approx((30 + 39 * 1.5) / 49 * 8)


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path, capsys):
    assert budget.main(["--library", str(LIBRARY), "--extracted", str(tmp_path), "--record", str(RECORD)]) == 1
    assert "is missing" in capsys.readouterr().err


def test_cell_unknown_to_the_characteriser_fails():
    with pytest.raises(BudgetError, match="nokit_cell"):
        budget.drawn_rows(budget.library_names(LIBRARY) + ["nokit_cell"], library_cells(), EXTRACTED)


@pytest.mark.parametrize("entry", [Gate("thbad", ("A", "B"), (("A", "C"),)), Gate("thbad", ("A", "B"), ()),
                                   object()], ids=["unknown input", "no term", "no gate"])
def test_garbled_gate_fails(monkeypatch, entry):
    monkeypatch.setattr(budget, "GATES", list(budget.GATES) + [entry])
    with pytest.raises(BudgetError):
        budget.next_rows(set())


def garble_statistics(folder, change):
    path = folder / "ss_100C_1v60" / "statistics.json"
    data = json.loads(path.read_text())
    change(data, path)
    if path.exists() and path.read_text().startswith("{"):
        path.write_text(json.dumps(data))


STATISTICS_CHANGES = {
    "missing":           lambda data, path: path.unlink(),
    "not json":          lambda data, path: path.write_text("cases = 10\n"),
    "no device_cases":   lambda data, path: data.pop("device_cases"),
    "no load":           lambda data, path: data["seconds"].pop("load"),
    "text total":        lambda data, path: data["seconds"].update(total="35"),
    "no arcs":           lambda data, path: data.pop("arcs"),
    "kept over sides":   lambda data, path: data["arcs"][-1].update(kept=4),
    "arc twice":         lambda data, path: data["arcs"].append(dict(data["arcs"][-1])),
    "no multi-side":     lambda data, path: data.update(arcs=data["arcs"][:4]),
    "zero device-cases": lambda data, path: data.update(device_cases=0),
}


@pytest.mark.parametrize("change", STATISTICS_CHANGES.values(), ids=STATISTICS_CHANGES.keys())
def test_garbled_statistics_fail(tmp_path, change):
    folder = tmp_path / "char"
    shutil.copytree(STATISTICS, folder)
    garble_statistics(folder, change)
    with pytest.raises(BudgetError):
        budget.read_statistics(folder)


def test_statistics_of_other_cells_fail():
    corner = budget.read_statistics(STATISTICS)["tt_025C_1v80"]
    other = Row("emtal_oai21_1", "drawn", aoi21_row().arcs, 6, 6)
    with pytest.raises(BudgetError):
        budget.match_statistics(corner, [aoi21_row(), other])
    corner.cases = 11
    with pytest.raises(BudgetError):
        budget.match_statistics(corner, [aoi21_row()])


def test_statistics_of_the_last_run_cover_the_drawn_cells(capsys):
    assert budget.main(["--library", str(LIBRARY), "--extracted", str(EXTRACTED), "--record", str(RECORD),
                        "--statistics", str(STATISTICS)]) == 1
    assert "no kept side states" in capsys.readouterr().err


RECORD_CHANGES = {
    "no run":          ('run           = "test case, ss"\n', ""),
    "negative load":   ("seconds_load  = 5.0\ndevice_cases  = 600\nkept_share    = 0.25",
                        "seconds_load  = -5.0\ndevice_cases  = 600\nkept_share    = 0.25"),
    "share over 1":    ("kept_share    = 0.25", "kept_share    = 1.5"),
    "load over total": ("seconds_total = 605.0", "seconds_total = 4.0"),
    "no ci two":       ("[ci.two]", "[ci.three]"),
    "not toml":        ("[ci.eight]", "[ci.eight"),
    "text figure":     ("setup         = 60", 'setup         = "60"'),
    "no check":        ("interpolation = 20\n", ""),
    "no scale":        ("[scale]", "[nokit]"),
    "one replica":     ("replicas      = 4", "replicas      = 1"),
    "zero rate":       ("rate_single   = 0.5", "rate_single   = 0"),
}


@pytest.mark.parametrize("old, new", RECORD_CHANGES.values(), ids=RECORD_CHANGES.keys())
def test_garbled_record_fails(tmp_path, old, new):
    text = RECORD.read_text()
    assert old in text
    path = tmp_path / "record.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(BudgetError):
        budget.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(BudgetError):
        budget.read_record(tmp_path / "budget.toml")


def test_committed_record_reads():
    corners, ci, growth = budget.read_record(ROOT / "doc" / "budget.toml")
    assert set(corners) == set(budget.CORNERS) and set(ci) == {"eight", "two"} and growth.replicas > 1


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_check_fails_only_over_a_limit(tmp_path, capsys):
    common = ["--library", str(LIBRARY), "--extracted", str(EXTRACTED)]
    assert budget.main(common + ["--record", str(RECORD)]) == 0
    out = capsys.readouterr().out
    assert all(name in out for name in ("emtal_th24_1", "emtal_aoi22_4", "emtal_th22n_1", "emtal_inv_1"))
    assert budget.main(common + ["--record", str(RECORD), "--check"]) == 1
    fast = tmp_path / "record.toml"
    fast.write_text(RECORD.read_text().replace("seconds_total = 305.0", "seconds_total = 5.5")
                    .replace("seconds_total = 605.0", "seconds_total = 5.5"))
    assert budget.main(common + ["--record", str(fast), "--check"]) == 0

# ==============================================================================
# test_block.py : figures of a routed block
# ==============================================================================

from pathlib import Path

import pytest

from emtal import block
from emtal.block import BlockError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LEFS = sorted(str(p) for p in (ROOT / "lef").glob("emtal_*.lef") if p.name != "emtal_site.lef")


@pytest.fixture
def case(tmp_path):
    def make(def_edits=(), log_edits=()):
        text = (CASES / "block_small_def.txt").read_text()
        for old, new in def_edits:
            assert old in text
            text = text.replace(old, new)
        log = (CASES / "block_route_log.txt").read_text()
        for old, new in log_edits:
            assert old in log
            log = log.replace(old, new)
        (tmp_path / "small.def").write_text(text)
        (tmp_path / "route.log").write_text(log)
        return str(tmp_path / "small.def"), str(tmp_path / "route.log")
    return make


def figures(lines):
    return {line[:22].strip(): line[22:] for line in lines if not line.startswith("  ")}


# ------------------------------------------------------------------------------
# Figures against a hand calculation
# ------------------------------------------------------------------------------

def test_small_block(case):
    lines, faults = block.report(*case(), LEFS)
    found = figures(lines)

    # 2 nand2_1 of 1.38 x 2.38 um, 2 taps of 0.46 x 2.38 um, core of 100 um2
    assert found["logic area"] == "6.569 um2"
    assert found["tap area"] == "2.190 um2"
    assert found["utilisation"].startswith("8.8 %")
    assert found["wire length"] == "99 um"
    assert found["router passes"] == "3"
    assert found["violations"].startswith("5, 2, 0")

    # u1 ends at 31.74 um, the tap at 18.86 um
    assert found["tap reach"] == "12.88 um, worst at u1 (pwell)"
    assert not any("tap" in fault for fault in faults)
    assert any("emtal_aoi21_1 is used 0 times" in fault for fault in faults)


# ------------------------------------------------------------------------------
# Tap reach at the limit
# ------------------------------------------------------------------------------

def test_reach_at_limit(case):
    lines, faults = block.report(*case([("( 30360 4760 )", "( 31480 4760 )")]), LEFS)
    assert figures(lines)["tap reach"].startswith("14.00 um")
    assert not any("tap" in fault for fault in faults)


def test_reach_past_limit(case):
    lines, faults = block.report(*case([("( 30360 4760 )", "( 31490 4760 )")]), LEFS)
    assert figures(lines)["tap reach"].startswith("14.01 um")
    assert any("u1 (pwell) lies 14.01 um from a tap" in fault for fault in faults)


@pytest.mark.parametrize("u0_x, worst", [(5460, "u0"), (6500, "u1")])
@pytest.mark.parametrize("swap", [False, True])
def test_worst_reach_either_order(case, u0_x, worst, swap):
    edits = [("( 5980 2380 )", f"( {u0_x} 2380 )")]
    if swap:
        edits.append(("    - u0 emtal_nand2_1 + PLACED", "    - u9 emtal_nand2_1 + PLACED"))
    lines, _ = block.report(*case(edits), LEFS)
    reach = figures(lines)["tap reach"]
    # u0 at 5.46 um is 12.94 um from the tap, u1 12.88 um
    expected = {"u0": "12.94 um", "u1": "12.88 um"}[worst]
    assert reach.startswith(expected)
    if worst == "u0":
        assert ("u9" if swap else "u0") in reach


def test_row_without_tap(case):
    with pytest.raises(BlockError, match="no tap of its pwell"):
        block.report(*case([("    - TAP_1 emtal_tap + SOURCE DIST + FIXED ( 18400 4760 ) FS ;\n", ""),
                            ("COMPONENTS 5 ;", "COMPONENTS 4 ;")]), LEFS)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edit, message", [
    (("COMPONENTS 5 ;", "COMPONENT 5 ;"), "no COMPONENTS section"),
    (("COMPONENTS 5 ;", "COMPONENTS 6 ;"), "COMPONENTS says 6"),
    (("+ PLACED ( 5980 2380 ) N", "+ UNPLACED"), "unplaced or unread"),
    (("u1 emtal_nand2_1", "u1 emtal_nokit_1"), "which no LEF holds"),
    (("UNITS DISTANCE MICRONS 1000 ;", ""), "no UNITS"),
    (("ROW ROW_0", "WOR ROW_0"), "TAP_0 lies on no row"),
])
def test_garbled_def(case, edit, message):
    with pytest.raises(BlockError, match=message):
        block.report(*case([edit]), LEFS)


@pytest.mark.parametrize("edit, message", [
    (("[INFO DRT-0198] Complete detail routing.", ""), "did not complete"),
    (("Number of violations", "Count of violations"), "no detailed routing pass"),
    (("Start 1st", "Start 4th"), "out of order"),
    (("[INFO IFP-0102] Core area", "[INFO IFP-0102] Core"), "no core area"),
])
def test_garbled_log(case, edit, message):
    with pytest.raises(BlockError, match=message):
        block.report(*case(log_edits=[edit]), LEFS)


def test_violations_left(case):
    _, faults = block.report(*case(log_edits=[("Number of violations = 0.", "Number of violations = 3.")]), LEFS)
    assert "3 violations after the last routing pass" in faults


def test_missing_files(tmp_path):
    assert block.main([str(tmp_path / "none.def"), str(tmp_path / "none.log"), *LEFS]) == 1


@pytest.mark.parametrize("least, fails", [(2, False), (3, True)])
def test_cells_a_block_must_use(case, least, fails):
    _, faults = block.report(*case(), LEFS, used=("emtal_nand2_1",), least=least)
    assert any("emtal_nand2_1 is used 2 times, under 3" in fault for fault in faults) is fails
    assert not any("aoi21_1" in fault for fault in faults)

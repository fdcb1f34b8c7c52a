# ==============================================================================
# test_study.py : whole-block energy study of mult4 and its datasheet section
# ==============================================================================

import json
from pathlib import Path

import pytest

from emtal import registers, study
from emtal.registers import node
from emtal.study import StudyError, Timing

ROOT  = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "tests" / "cases" / "register_block.v"
VDD   = 1.8


@pytest.fixture(scope="module")
def directions():
    return registers.pin_directions(registers.lef_files(ROOT / "lef"))


# ------------------------------------------------------------------------------
# Pairs, groups and stimulus
# ------------------------------------------------------------------------------

def test_pairs_are_fixed_by_the_seed():
    pairs = study.draw_pairs()
    assert len(pairs) == study.PAIRS == len(set(pairs))
    assert pairs == study.draw_pairs()
    assert pairs != study.draw_pairs(seed=study.SEED + 1)
    assert all(0 <= a < 16 and 0 <= b < 16 for a, b in pairs)


def test_rails_of_a_pair():
    raised = study.levels((5, 10))
    assert raised == ["a_t[0]", "a_f[1]", "a_t[2]", "a_f[3]", "b_f[0]", "b_t[1]", "b_f[2]", "b_t[3]"]


def test_timing_keeps_the_handshake_order():
    timing = Timing()
    moves = timing.moves()
    assert moves["mt_sleep"][0] < moves["operands"][0] < moves["ncl_ki"][0] < timing.null_start
    assert timing.null_start == moves["mt_sleep"][1] < moves["operands"][1] < moves["ncl_ki"][1] < timing.stop


def test_groups_split_array_registers_and_monitors(directions):
    block = registers.read_routed(BLOCK)
    found = study.groups(block, directions)
    assert found["array/g0"] == found["array/g1"] == "array"
    assert {found[name] for name in ("ncl_t0", "ncl_f0", "ncl_n0", "mt_t", "mt_f", "mt_c", "mt_buf", "mt_tie")} == \
        {"registers"}
    assert found["null0"] == "monitors"
    assert "TAP_0" not in found


def test_expected_outputs_of_a_pair():
    data = study.expected((7, 3), "data")
    assert (data["p_t[0]"], data["p_t[2]"], data["p_t[4]"], data["p_f[3]"]) == (1, 1, 1, 1)
    assert (data["ncl_q_t[0]"], data["ncl_q_t[1]"], data["mt_q_t"], data["mt_q_f"]) == (1, 0, 1, 0)
    assert (data["p_done"], data["p_null"], data["ncl_ko"], data["mt_ko"]) == (1, 0, 0, 0)
    null = study.expected((7, 3), "null")
    assert null["p_null"] == 1 and null["ncl_ko"] == 1 and not any(null[f"p_t[{bit}]"] for bit in range(8))


# ------------------------------------------------------------------------------
# Measurement of a pair
# ------------------------------------------------------------------------------

def wave(path, pair, current=2e-6, done_at=None, wrong=None):
    """Constant supply currents, the outputs at their rails, and p_done and
    p_null rising 3 ns after the operands."""
    timing = Timing()
    moves = timing.moves()
    done_at = done_at or moves["operands"][0] + 3e-9
    null_at = moves["operands"][1] + 3e-9
    times = sorted({0.0, done_at - 1e-12, done_at, timing.null_start - 1e-12, timing.null_start, null_at - 1e-12,
                    null_at, timing.stop})
    data, null = study.expected(pair, "data"), study.expected(pair, "null")
    names = [f"i(vpwr_{group})" for group in study.GROUPS] + [f"v({node(port)})" for port in study.PROBES]
    rows = []
    for moment in times:
        row = [moment]
        for group in study.GROUPS:
            row.append(-current)
        for port in study.PROBES:
            if port == "p_done":
                high = done_at <= moment <= timing.null_start
            elif port == "p_null":
                high = moment < done_at or moment >= null_at
            elif moves["operands"][0] < moment <= timing.null_start:
                high = data[port]
            else:
                high = null[port]
            if port == wrong and moves["operands"][0] < moment <= timing.null_start:
                high = not high
            row.append(VDD if high else 0.0)
        rows.append(" ".join(f"{value:.6e}" for value in row))
    path.write_text(" ".join(["time"] + names) + "\n" + "\n".join(rows) + "\n")
    return path


def test_pair_energy_per_group_and_half(tmp_path):
    timing = Timing()
    found = study.measure_pair((7, 3), wave(tmp_path / "w.txt", (7, 3)), VDD, timing)
    for group in study.GROUPS:
        assert found["energy"][group]["data"] == pytest.approx(VDD * 2e-6 * timing.null_start)
        assert found["energy"][group]["null"] == pytest.approx(VDD * 2e-6 * (timing.stop - timing.null_start))
    assert found["delays"]["data"] == pytest.approx(3e-9 - study.RAMP / 2, abs=2e-12)


def test_pair_with_a_wrong_product_fails(tmp_path):
    with pytest.raises(StudyError, match=r"p_t\[4\] is at 0.000 V"):
        study.measure_pair((7, 3), wave(tmp_path / "w.txt", (7, 3), wrong="p_t[4]"), VDD, Timing())


@pytest.mark.parametrize("past, passes", [(-2e-12, True), (2e-12, False)])
def test_product_just_past_ncl_ki(tmp_path, past, passes):
    timing = Timing()
    done_at = timing.moves()["operands"][0] + study.RAMP / 2 + timing.wave + past
    path = wave(tmp_path / "w.txt", (7, 3), done_at=done_at)
    if passes:
        assert study.measure_pair((7, 3), path, VDD, timing)["delays"]["data"] < timing.wave
    else:
        with pytest.raises(StudyError, match="after ncl_ki moved"):
            study.measure_pair((7, 3), path, VDD, timing)


def test_missing_wave_fails(tmp_path):
    with pytest.raises(StudyError, match="no waveform file"):
        study.measure_pair((7, 3), tmp_path / "w.txt", VDD, Timing())


def test_means_of_no_pair_fail():
    with pytest.raises(StudyError, match="no pair"):
        study.means({"results": []})


def test_block_net_missing_from_the_extraction_fails(tmp_path, directions):
    block = registers.read_routed(BLOCK)
    group_of = study.groups(block, directions)
    caps = {net: 1e-15 for net in ["a", "ncl_ki", "mt_sleep", "p_t[0]", "p_f[0]", "ncl_q_t[0]", "ncl_q_f[0]",
                                   "ncl_ko", "mt_q_t", "mt_q_f", "mt_ko", "p_null", "low"]}
    ports = lambda master: registers.subckt_ports(ROOT / "cells" / f"{master}.spice", master)  # noqa: E731
    with pytest.raises(StudyError, match="input port a has no source"):
        study.deck(block, group_of, caps, ports, (1, 1), "h", "c", Timing(), tmp_path / "w.txt")
    block.inputs = [port for port in block.inputs if port != "a"] + ["a_t[0]"]
    block.instances["array/g0"].pins["A"] = "a_t[0]"
    caps["a_t[0]"] = 1e-15
    with pytest.raises(StudyError, match="net tree is not in the extraction"):
        study.deck(block, group_of, caps, ports, (1, 1), "h", "c", Timing(), tmp_path / "w.txt")


# ------------------------------------------------------------------------------
# Datasheet section
# ------------------------------------------------------------------------------

def test_report_without_its_records_fails(tmp_path):
    with pytest.raises(StudyError, match="register_paths.json is missing; make blocks writes it"):
        study.report(tmp_path / "out.rst", tmp_path / "register_paths.json", tmp_path, tmp_path)
    (tmp_path / "register_paths.json").write_text("{")
    with pytest.raises(StudyError, match="not JSON"):
        study.report(tmp_path / "out.rst", tmp_path / "register_paths.json", tmp_path, tmp_path)
    assert not (tmp_path / "out.rst").exists()


def test_start_stamp_must_be_a_time(tmp_path):
    (tmp_path / "started.txt").write_text("yesterday\n")
    with pytest.raises(StudyError, match="holds no time"):
        study.stamp(tmp_path / "started.txt")
    (tmp_path / "started.txt").write_text("2026-12-21T03:00:00Z\n")
    assert study.stamp(tmp_path / "started.txt") == "2026-12-21T03:00:00Z"


def test_th22_internal_energy_from_the_liberty():
    rise, fall = study.th22_energy(ROOT / "lib" / "emtal_tt_025C_1v80.lib")
    assert 0 < rise < fall

# ==============================================================================
# test_energy.py : register energy bench and the second method
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from emtal import energy
from emtal.energy import Cycle, EnergyError, Schedule

ROOT    = Path(__file__).resolve().parent.parent
PATHS   = ROOT / "build" / "mult4" / "register_paths.sp"
RECORD  = ROOT / "build" / "mult4" / "register_paths.json"
LIBERTY = ROOT / "lib" / "emtal_tt_025C_1v80.lib"
CORNER  = "tt_025C_1v80"
VDD     = 1.8


def built(*paths):
    for path in paths:
        if not Path(path).is_file():
            pytest.fail(f"{path} is missing; run `make models blocks` first")


@pytest.fixture(scope="module")
def registers():
    built(PATHS)
    return energy.read_paths(PATHS)


# ------------------------------------------------------------------------------
# Schedule and stimulus
# ------------------------------------------------------------------------------

def test_schedule_moves():
    schedule = Schedule(lead=1e-9, gap=3e-9, tail=7e-9)
    assert schedule.data == (1e-9, 4e-9)
    assert schedule.null_start == pytest.approx(11e-9)
    assert schedule.null == pytest.approx((11e-9, 14e-9))
    assert schedule.stop == pytest.approx(21e-9)
    longer = schedule.longer(2)
    assert longer.data == pytest.approx((1e-9, 7e-9))
    assert longer.stop == pytest.approx(41e-9)


def test_pwl_toggles_with_straight_ramps():
    ramp = energy.RAMP * 1e9
    assert energy.pwl((1e-9, 11e-9), 0) == (f"0 0 1.0000n 0 {1 + ramp:.4f}n {{vdd}} 11.0000n {{vdd}} "
                                             f"{11 + ramp:.4f}n 0")
    assert energy.pwl((4e-9,), 1).startswith("0 {vdd} 4.0000n {vdd}")


def test_handshake_order(registers):
    schedule = Schedule()
    ncl, mtncl = registers["ncl_register"], registers["mtncl_register"]
    assert energy.wave_moves(ncl, schedule) == (schedule.data[:1] + schedule.null[:1],
                                                 schedule.data[1:] + schedule.null[1:])
    assert energy.wave_moves(mtncl, schedule) == (schedule.data[1:] + schedule.null[1:],
                                                   schedule.data[:1] + schedule.null[:1])
    assert ncl.bits == [0, 1] and mtncl.bits == [2]
    assert ncl.rails_of(2) == ["p_f_0", "p_t_1"]
    assert mtncl.rails_of(1) == ["p_t_2"]


def test_deck_drives_every_input_and_one_supply(registers, tmp_path):
    text = energy.deck(registers["ncl_register"], 1, "ncl1", "h.spice", "c.spice", "p.sp", Schedule(),
                       tmp_path / "w.txt", "EMTAL register energy")
    assert text.startswith("EMTAL register energy\n")
    assert "Vncl1_p_t_0 ncl1_p_t_0 0 pwl(" in text
    assert "Vncl1_p_f_0 ncl1_p_f_0 0 0" in text
    assert "Vncl1_ncl_ki ncl1_ncl_ki 0 pwl(0 0 " in text
    assert text.count("VPWR_") == 1
    assert "set num_threads = 1" in text


# ------------------------------------------------------------------------------
# Paths file and cell netlist
# ------------------------------------------------------------------------------

def test_missing_paths_file_fails(tmp_path):
    with pytest.raises(EnergyError, match="no register paths file"):
        energy.read_paths(tmp_path / "register_paths.sp")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".subckt mtncl_register", ".subckt other"), "no .subckt mtncl_register"),
    (lambda text: text.replace(".ends mtncl_register", ""), "not closed"),
    (lambda text: text.replace(" mt_sleep p_f_2", " p_f_2"), "has the ports"),
    (lambda text: text.replace("* ports emtal_th22_1", "* ports emtal_th22_x"), "emtal_th22_1 with no"),
    (lambda text: "\n".join(l for l in text.splitlines() if not l.startswith("c")), "no routed net capacitance"),
    (lambda text: text[: len(text) // 2], "not closed|no .subckt"),
])
def test_garbled_paths_file_fails(tmp_path, edit, message):
    built(PATHS)
    path = tmp_path / "register_paths.sp"
    path.write_text(edit(PATHS.read_text()))
    with pytest.raises(EnergyError, match=message):
        energy.read_paths(path)


def test_cells_missing_or_reordered_fail(registers, tmp_path):
    netlist = tmp_path / "cells.spice"
    with pytest.raises(EnergyError, match="no cell netlist"):
        energy.check_cells(registers, netlist)
    lines = [f".subckt {master} {' '.join(ports)}\n.ends" for register in registers.values()
             for master, ports in register.masters.items()]
    netlist.write_text("\n".join(lines))
    energy.check_cells(registers, netlist)
    netlist.write_text("\n".join(line for line in lines if "emtal_buf_2" not in line))
    with pytest.raises(EnergyError, match="no .subckt emtal_buf_2"):
        energy.check_cells(registers, netlist)
    netlist.write_text("\n".join(lines).replace("emtal_th22_1 A B", "emtal_th22_1 B A"))
    with pytest.raises(EnergyError, match="emtal_th22_1 has the ports B A"):
        energy.check_cells(registers, netlist)


# ------------------------------------------------------------------------------
# Measurement of a cycle
# ------------------------------------------------------------------------------

def wave_file(path, register, value, copy, current=1e-6, stop=None, break_port=None, droop=0.0):
    """A waveform with a constant supply current and the outputs at their
    rails: NULL before the DATA half ends, the DATA value at its end. A
    droop moves the DATA-half ko toward the other rail by that many volts."""
    schedule = Schedule()
    stop = stop or schedule.stop
    names = energy.probes(register, copy)
    times = [0.0, schedule.null_start - 1e-12, schedule.null_start, stop]
    rows = []
    for moment in times:
        in_data = schedule.data[1] < moment <= schedule.null_start
        row = [moment]
        for name in names:
            if name.startswith("i("):
                row.append(-current)
                continue
            port = name[len(f"v({copy}_"):-1]
            high = port == register.handshake.ko
            if in_data:
                high = port in [register.output("t" if value >> i & 1 else "f", bit)
                                for i, bit in enumerate(register.bits)]
            if port == break_port and in_data:
                high = not high
            level = VDD if high else 0.0
            if in_data and port == register.handshake.ko:
                level += droop
            row.append(level)
        rows.append(" ".join(f"{x:.6e}" for x in row))
    times_row = ["time"] + names
    path.write_text(" ".join(times_row) + "\n" + "\n".join(rows) + "\n")
    return path


def test_cycle_integrates_the_supply_current(registers, tmp_path):
    schedule = Schedule()
    register = registers["ncl_register"]
    path = wave_file(tmp_path / "w.txt", register, 2, "ncl2")
    found = energy.cycle(register, 2, "ncl2", path, VDD, schedule)
    assert found.data == pytest.approx(VDD * 1e-6 * schedule.null_start)
    assert found.null == pytest.approx(VDD * 1e-6 * (schedule.stop - schedule.null_start))
    assert found.leak == pytest.approx(VDD * 1e-6)


def test_cycle_with_a_wrong_output_fails(registers, tmp_path):
    register = registers["ncl_register"]
    path = wave_file(tmp_path / "w.txt", register, 2, "ncl2", break_port="ncl_q_t_1")
    with pytest.raises(EnergyError, match="ncl_q_t_1 is at 0.000 V at the end of the DATA half, not at VDD"):
        energy.cycle(register, 2, "ncl2", path, VDD, Schedule())


@pytest.mark.parametrize("share, passes", [(0.099, True), (0.101, False)])
def test_output_level_just_past_the_limit(registers, tmp_path, share, passes):
    register = registers["ncl_register"]
    path = wave_file(tmp_path / "w.txt", register, 1, "ncl1", droop=share * VDD)
    if passes:
        energy.cycle(register, 1, "ncl1", path, VDD, Schedule())
    else:
        with pytest.raises(EnergyError, match="ncl_ko is at 0.182 V at the end of the DATA half"):
            energy.cycle(register, 1, "ncl1", path, VDD, Schedule())


def test_cycle_of_a_short_run_fails(registers, tmp_path):
    register = registers["mtncl_register"]
    path = wave_file(tmp_path / "w.txt", register, 1, "mt1", stop=Schedule().stop / 2 + 5e-9)
    with pytest.raises(EnergyError, match="before the cycle ends"):
        energy.cycle(register, 1, "mt1", path, VDD, Schedule())


@pytest.mark.parametrize("edit", [lambda text: "", lambda text: text.replace("i(vpwr_mt1)", "i(vpwr_mt0)"),
                                  lambda text: text.replace("e-", "x-", 1).replace("0.000000e+00", "zero", 1)])
def test_garbled_or_missing_wave_fails(registers, tmp_path, edit):
    register = registers["mtncl_register"]
    path = wave_file(tmp_path / "w.txt", register, 1, "mt1")
    path.write_text(edit(path.read_text()))
    with pytest.raises(EnergyError):
        energy.cycle(register, 1, "mt1", path, VDD, Schedule())
    path.unlink()
    with pytest.raises(EnergyError, match="no waveform file"):
        energy.cycle(register, 1, "mt1", path, VDD, Schedule())


# ------------------------------------------------------------------------------
# Mean and largest
# ------------------------------------------------------------------------------

def cycles_of(*totals):
    return [Cycle("ncl_register", value, total * 0.25e-15, total * 0.75e-15, 1e-10) for value, total in
            enumerate(totals)]


@pytest.mark.parametrize("totals, value", [((100, 120), 1), ((120, 100), 0), ((90, 130, 110), 1),
                                           ((100, 100), 0)])
def test_largest_in_either_order(totals, value):
    assert energy.largest(cycles_of(*totals)).value == value


def test_figures_are_the_mean_and_the_largest():
    values = energy.figures({"ncl_register": cycles_of(100, 140, 120, 80)})
    assert values["ncl_register_fj"] == pytest.approx(110)
    assert values["ncl_register_max_fj"] == pytest.approx(140)
    assert values["ncl_register_data_fj"] == pytest.approx(27.5)
    assert values["ncl_register_null_fj"] == pytest.approx(82.5)
    assert values["ncl_register_leak_pw"] == pytest.approx(100)


@pytest.mark.parametrize("found", [{"ncl_register": []}, {"ncl_register": cycles_of(100, math.nan)},
                                   {"ncl_register": cycles_of(math.nan, 100)}])
def test_figures_of_nothing_or_nan_fail(found):
    with pytest.raises(EnergyError):
        energy.figures(found)


def test_printed_cycles_read_back():
    found = {"ncl_register": cycles_of(100, 140), "mtncl_register": cycles_of(50)}
    text = "\n".join(energy.report_lines(found, energy.figures(found)))
    assert "cycle ncl_register value 1 data 35.0000 null 105.0000 total 140.0000 fJ leak 100.0000 pW largest" in text
    back = energy.parse_cycles(text)
    assert [c.total for c in back["ncl_register"]] == pytest.approx([100e-15, 140e-15])


@pytest.mark.parametrize("text, message", [
    ("", "no cycle line"),
    ("cycle ncl_register value 0 data 1.0 null 2.0 total 3.0 fJ\n", "garbled"),
    ("cycle ncl_register value 0 data 1.0 null 2.0 total 4.0 fJ leak 1.0 pW\n", "does not add up"),
    ("cycle ncl_register value 0 data nan null 2.0 total 2.0 fJ leak 1.0 pW\n", "does not add up"),
])
def test_garbled_cycle_lines_fail(text, message):
    with pytest.raises(EnergyError, match=message):
        energy.parse_cycles(text)


# ------------------------------------------------------------------------------
# Second method: tables, gates and the comparison
# ------------------------------------------------------------------------------

def test_table_is_bilinear_and_straight_past_the_ends():
    table = energy.Table(np.array([1.0, 2.0]), np.array([10.0, 20.0]), np.array([[1.0, 2.0], [3.0, 4.0]]))
    assert table.at(1.0, 10.0) == pytest.approx(1.0)
    assert table.at(1.5, 15.0) == pytest.approx(2.5)
    assert table.at(2.0, 20.0) == pytest.approx(4.0)
    assert table.at(3.0, 10.0) == pytest.approx(5.0)
    assert table.at(1.0, 0.0) == pytest.approx(0.0)


def test_threshold_gate_holds_between_set_and_reset():
    cell = energy.LibertyCell("emtal_th22_1", {"A": 0.0, "B": 0.0}, {"Z": None}, [], [], 0.0)
    assert energy.next_output(cell, "Z", {"A": 1, "B": 0}, 0) == 0
    assert energy.next_output(cell, "Z", {"A": 1, "B": 1}, 0) == 1
    assert energy.next_output(cell, "Z", {"A": 0, "B": 1}, 1) == 1
    assert energy.next_output(cell, "Z", {"A": 0, "B": 0}, 1) == 0
    unknown = energy.LibertyCell("emtal_thx_1", {"A": 0.0}, {"Z": None}, [], [], 0.0)
    with pytest.raises(EnergyError, match="no known threshold gate"):
        energy.next_output(unknown, "Z", {"A": 1}, 0)


@pytest.mark.parametrize("estimate, passes", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False),
                                              (1.0, True)])
def test_agreement_just_past_the_limit(estimate, passes):
    assert energy.agrees(estimate * 200e-15, 200e-15) is passes


@pytest.mark.parametrize("estimate, measured", [(1e-15, 0.0), (1e-15, -1e-15), (math.nan, 1e-15),
                                                (1e-15, math.nan)])
def test_agreement_of_nothing_fails(estimate, measured):
    with pytest.raises(EnergyError):
        energy.agreement(estimate, measured)


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(EnergyError, match="no Liberty file"):
        energy.read_liberty(tmp_path / "x.lib")
    (tmp_path / "x.lib").write_text(LIBERTY.read_text()[:5000])
    with pytest.raises(EnergyError, match="not read as Liberty"):
        energy.read_liberty(tmp_path / "x.lib")


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(EnergyError, match="r.json is missing; make blocks writes it"):
        energy.read_record(tmp_path / "r.json")
    (tmp_path / "r.json").write_text('{"paths": ')
    with pytest.raises(EnergyError, match="not JSON"):
        energy.read_record(tmp_path / "r.json")
    with pytest.raises(EnergyError, match="holds no ncl_register"):
        energy.record_register({"paths": {}}, "ncl_register")


def test_signoff_bench_needs_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(EnergyError, match="SIGNOFF_DIR, SIGNOFF_NETLIST, SIGNOFF_HEADER, SIGNOFF_VDD not set"):
        energy.signoff_bench(PATHS)


def test_bench_without_the_capacitance_file_fails(tmp_path, monkeypatch, capsys):
    built(PATHS)
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert energy.main(["bench", "--paths", str(tmp_path / "register_paths.sp")]) == 1
    assert "no register paths file" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# The bench at tt on the extracted cells, against the second method
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    built(PATHS, RECORD, ROOT / "build" / "extracted" / "emtal_th22_1.spice")
    return energy.run_corner(CORNER, tmp_path_factory.mktemp("energy"), PATHS, extracted=ROOT / "build" / "extracted",
                             limits=ROOT / "signoff" / "emtal.limits.toml")


@pytest.fixture(scope="module")
def second_rows(bench):
    return energy.second(energy.read_record(RECORD), energy.read_liberty(LIBERTY), VDD, bench)


def row_at_largest(rows, register):
    found = [row for row in rows if row["register"] == register and row["largest"]]
    assert len(found) == 1
    return found[0]


def test_bench_measures_every_data_value(bench):
    assert [c.value for c in bench["ncl_register"]] == [0, 1, 2, 3]
    assert [c.value for c in bench["mtncl_register"]] == [0, 1]
    for each in bench.values():
        for c in each:
            assert c.data > 0 and c.null > 0 and 0 < c.leak < 1e-9


@pytest.mark.parametrize("register", ["ncl_register", "mtncl_register"])
def test_second_method_agrees_at_the_largest_value(second_rows, register):
    row = row_at_largest(second_rows, register)
    assert abs(row["agreement"]) <= energy.AGREEMENT, row


@pytest.mark.parametrize("register", ["ncl_register", "mtncl_register"])
def test_second_method_without_routed_capacitance_fails(second_rows, register):
    row = row_at_largest(second_rows, register)
    assert abs(row["without_wire"]) > energy.AGREEMENT, row


@pytest.mark.parametrize("register", ["ncl_register", "mtncl_register"])
def test_second_method_with_vdd_doubled_fails(second_rows, register):
    row = row_at_largest(second_rows, register)
    assert abs(row["vdd_doubled"]) > energy.AGREEMENT, row


def test_second_method_agrees_at_every_value(second_rows):
    assert all(abs(row["agreement"]) <= energy.AGREEMENT for row in second_rows), second_rows


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="at NCL value 3 the routed nets carry about 23 % of the second method's energy, "
                          "so leaving them out stays within the 25 % bound")
def test_without_routed_capacitance_fails_at_every_value(second_rows):
    assert all(abs(row["without_wire"]) > energy.AGREEMENT for row in second_rows), second_rows


# ------------------------------------------------------------------------------
# Settling: a longer wait before each move and at the end of each half
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def longer(tmp_path_factory, bench):
    return energy.run_corner(CORNER, tmp_path_factory.mktemp("longer"), PATHS, Schedule().longer(2),
                             extracted=ROOT / "build" / "extracted", limits=ROOT / "signoff" / "emtal.limits.toml")


def changes(bench, longer):
    base, long_ = energy.figures(bench), energy.figures(longer)
    return {name: abs(long_[name] / base[name] - 1) for name in base if not name.endswith("_leak_pw")}


def test_longer_settle_moves_the_totals_by_under_a_quarter_percent(bench, longer):
    totals = {name: value for name, value in changes(bench, longer).items() if name.endswith(("register_fj", "max_fj"))}
    assert len(totals) == 4
    assert max(totals.values()) < 0.0025, totals


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="floating stack nodes (th23w2s_1 q, nor2_1 int) relax through subthreshold conduction "
                          "with a current that falls as 1/t, so each doubling of the settle adds about 0.1 % "
                          "(NCL) and 0.2 % (MTNCL)")
def test_longer_settle_moves_figures_by_under_a_tenth_percent(bench, longer):
    assert max(changes(bench, longer).values()) <= 0.001, changes(bench, longer)

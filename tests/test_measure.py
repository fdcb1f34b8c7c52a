# ==============================================================================
# test_measure.py : crossings, slews, integrals and waveform files
# ==============================================================================

import pytest

from emtal import measure
from emtal.measure import MeasureError

# A ramp from 0 to 1.8 V over 1 ns after 1 ns, then back down over 2 ns.
TIMES = [0.0, 1e-9, 2e-9, 3e-9, 5e-9]
VALUES = [0.0, 0.0, 1.8, 1.8, 0.0]


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_rising_crossing():
    assert measure.crossing(TIMES, VALUES, 0.9, "rise") == pytest.approx(1.5e-9)


def test_falling_crossing():
    assert measure.crossing(TIMES, VALUES, 0.9, "fall") == pytest.approx(4e-9)


def test_crossing_after_a_time():
    assert measure.crossing(TIMES, VALUES, 0.36, "fall", after=3.5e-9) == pytest.approx(4.6e-9)


def test_waveform_stops_short_of_the_level():
    short = [0.0, 0.0, 1.439, 1.439]
    with pytest.raises(MeasureError, match="no rise through 1.44"):
        measure.crossing(TIMES[:4], short, 1.44, "rise")


def test_bad_edge():
    with pytest.raises(ValueError):
        measure.crossing(TIMES, VALUES, 0.9, "up")


def test_slews_by_hand():
    # 20 to 80 % of 1.8 V on a 1 ns ramp is 0.6 ns; on the 2 ns fall it is 1.2 ns
    assert measure.slew(TIMES, VALUES, 1.8, "rise", 0.0) == pytest.approx(0.6e-9)
    assert measure.slew(TIMES, VALUES, 1.8, "fall", 0.0) == pytest.approx(1.2e-9)


def test_delay_by_hand():
    source = [0.0, 0.0, 1.8, 1.8, 1.8]
    target = [1.8, 1.8, 1.8, 0.0, 0.0]
    # source crosses 0.9 V at 1.5 ns, the target at 2.5 ns
    assert measure.delay(TIMES, source, target, 1.8, "rise", "fall", 0.0) == pytest.approx(1e-9)


def test_output_ahead_of_a_slow_input():
    # the source crosses 0.9 V at 1.5 ns, the target at 1.2 ns
    times = [0.0, 1.0e-9, 1.4e-9, 1.6e-9, 2e-9]
    source = [0.0, 0.0, 0.72, 1.08, 1.8]
    target = [1.8, 1.8, 0.0, 0.0, 0.0]
    assert measure.delay(times, source, target, 1.8, "rise", "fall", 0.0) == pytest.approx(-0.3e-9)


def test_output_that_never_switches():
    source = [0.0, 0.0, 1.8, 1.8, 1.8]
    with pytest.raises(MeasureError, match="no fall"):
        measure.delay(TIMES, source, [1.8] * 5, 1.8, "rise", "fall", 0.0)


# ------------------------------------------------------------------------------
# Integrals
# ------------------------------------------------------------------------------

def test_integral_by_hand():
    # area under the trapezoid from 1 to 5 ns: 0.9 + 1.8 + 1.8 (in V ns)
    assert measure.integral(TIMES, VALUES, 1e-9, 5e-9) == pytest.approx(4.5e-9)


def test_integral_of_part_of_a_segment():
    assert measure.integral(TIMES, VALUES, 1e-9, 1.5e-9) == pytest.approx(0.5 * 0.9 * 0.5e-9)


@pytest.mark.parametrize("start, stop", [(2e-9, 2e-9), (-1e-9, 2e-9), (1e-9, 6e-9)])
def test_integral_bad_window(start, stop):
    with pytest.raises(MeasureError):
        measure.integral(TIMES, VALUES, start, stop)


# ------------------------------------------------------------------------------
# Worst of the side states
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.12, 0.31], [0.31, 0.12]])
def test_worst_in_both_orders(values):
    assert measure.worst(values) == 0.31


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [0.1, "0.2"], [None]])
def test_worst_of_garbage(values):
    with pytest.raises(MeasureError):
        measure.worst(values)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

GOOD = """ time            v(y)            i(vpwr0)
 0.00000000e+00  1.80000000e+00 -1.0e-12
 1.00000000e-09  0.90000000e+00 -2.0e-06
"""


def test_read_wrdata(tmp_path):
    path = tmp_path / "b0.txt"
    path.write_text(GOOD)
    wave = measure.read_wrdata(path, ["v(y)", "i(vpwr0)"])
    assert wave["time"] == [0.0, 1e-9]
    assert wave["v(y)"] == [1.8, 0.9]


@pytest.mark.parametrize("text, words", [
    (None, "wrote no waveform file"),
    ("", "is empty"),
    (GOOD.replace("v(y)", "v(z)"), "no column v\\(y\\)"),
    (GOOD + " 2.0e-09  0.5\n", "2 values where the header has 3"),
    (GOOD + " 2.0e-09  x  1.0\n", "is not a row of numbers"),
    (GOOD + " 2.0e-09  nan  1.0\n", "not finite"),
    (GOOD.splitlines()[0] + "\n" + GOOD.splitlines()[1] + "\n", "fewer than two time points"),
])
def test_missing_or_garbled_wrdata(tmp_path, text, words):
    path = tmp_path / "b0.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        measure.read_wrdata(path, ["v(y)", "i(vpwr0)"])

import cmath
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from measure import signals

CASES = ROOT / "tests" / "cases"


def uneven_times(stop, count=20000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    return times * stop / times[-1]


def test_tone_finds_amplitude_and_phase_among_other_tones():
    times = uneven_times(30e-9)
    values = 0.3 + 2e-3 * np.cos(2 * math.pi * 50e6 * times + 0.4) + 0.5 * np.sin(2 * math.pi * 2.5e9 * times) \
        + 1e-3 * np.cos(2 * math.pi * 100e6 * times)
    amplitude = signals.tone(times, values, 50e6, 10e-9, 20e-9)
    assert abs(amplitude) == pytest.approx(2e-3, rel=1e-3)
    assert cmath.phase(amplitude) == pytest.approx(0.4, abs=1e-3)
    assert abs(signals.tone(times, values, 100e6, 10e-9, 20e-9)) == pytest.approx(1e-3, rel=1e-3)


def test_tone_refuses_a_window_of_broken_periods():
    times = np.linspace(0, 30e-9, 3001)
    with pytest.raises(signals.MeasureError):
        signals.tone(times, np.cos(2 * math.pi * 50e6 * times), 50e6, 0, 15e-9)


def test_tone_refuses_a_window_outside_the_run():
    times = np.linspace(0, 20e-9, 2001)
    with pytest.raises(signals.MeasureError):
        signals.tone(times, np.cos(2 * math.pi * 50e6 * times), 50e6, 10e-9, 20e-9)


def test_reflection_of_known_loads():
    assert abs(signals.reflection(1.0, 1 / 50)) < 1e-12
    assert signals.reflection(1.0, 1 / 100) == pytest.approx(1 / 3)
    assert signals.reflection(1.0, 1 / 25) == pytest.approx(-1 / 3)
    assert signals.db20(abs(signals.reflection(1.0, 1 / 100))) == pytest.approx(-9.542, abs=1e-3)


def test_mean_over_periods_ignores_the_ripple_and_keeps_the_sign():
    times = uneven_times(20e-9)
    values = -4e-3 + 30e-3 * np.sin(2 * math.pi * 2.5e9 * times + 1.0)
    assert signals.mean_over_periods(times, values, 2e-9, 20, 400e-12) == pytest.approx(-4e-3, abs=2e-5)
    assert signals.mean_over_periods(times, -values, 2e-9, 20, 400e-12) == pytest.approx(4e-3, abs=2e-5)


def test_db20_refuses_zero():
    with pytest.raises(signals.MeasureError):
        signals.db20(0.0)


def one_pole_loop(dc_gain, poles):
    frequencies = np.logspace(3, 11, 400)
    gain = np.full(len(frequencies), dc_gain, dtype=complex)
    for pole in poles:
        gain = gain / (1 + 1j * frequencies / pole)
    return frequencies, gain


def test_phase_margin_of_one_pole_is_ninety():
    frequencies, gain = one_pole_loop(1000, [1e6])
    margin, unity = signals.phase_margin(frequencies, gain)
    assert margin == pytest.approx(90.06, abs=0.1)
    assert unity == pytest.approx(1e9, rel=0.01)


def test_phase_margin_of_two_poles():
    frequencies, gain = one_pole_loop(1000, [1e6, 1e9])
    margin, unity = signals.phase_margin(frequencies, gain)
    # |T| = 1 where u (1 + u / 1e18) = 1e18 with u = f^2, well above the first pole
    expected_unity = 1e9 * math.sqrt((math.sqrt(5) - 1) / 2)
    expected_margin = 180 - math.degrees(math.atan(expected_unity / 1e6) + math.atan(expected_unity / 1e9))
    assert unity == pytest.approx(expected_unity, rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_phase_margin_refuses_the_wrong_sign():
    frequencies, gain = one_pole_loop(1000, [1e6])
    with pytest.raises(signals.MeasureError):
        signals.phase_margin(frequencies, -gain)


def test_phase_margin_refuses_a_gain_that_never_crosses():
    frequencies, gain = one_pole_loop(1e12, [1.0])
    with pytest.raises(signals.MeasureError):
        signals.phase_margin(frequencies[:50], gain[:50])


def square_after(times, delay, period, vdd):
    phase = np.mod(times, period) / period
    return np.where((times > delay) & (phase < 0.5), vdd, 0.0) + np.where(times <= delay, vdd / 2, 0.0)


def test_start_time_waits_for_the_later_phase():
    times = np.linspace(0, 100e-9, 100001)
    period = 400e-12
    first = square_after(times, 30e-9, period, 1.8)
    second = square_after(times, 45e-9, period, 1.8)
    start = signals.start_time(times, first, second, 1.8, 10e-9, period)
    assert start == pytest.approx(35e-9, abs=period)
    assert signals.start_time(times, second, first, 1.8, 10e-9, period) == pytest.approx(start)


def test_start_time_refuses_a_chain_that_never_swings():
    times = np.linspace(0, 100e-9, 100001)
    flat = np.full(len(times), 0.9)
    with pytest.raises(signals.MeasureError):
        signals.start_time(times, flat, flat, 1.8, 10e-9, 400e-12)


def test_crossing_direction():
    times = np.linspace(0, 10, 11)
    values = np.array([0, 1, 2, 3, 2, 1, 0, 1, 2, 3, 4], dtype=float)
    assert signals.crossing(times, values, 1.5, rising=True) == pytest.approx(1.5)
    assert signals.crossing(times, values, 1.5, rising=False) == pytest.approx(4.5)
    assert signals.crossing(times, values, 1.5, rising=True, after=2) == pytest.approx(7.5)


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    table = signals.read_table(path)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][2] == 6


@pytest.mark.parametrize("case", ["table_garbled.txt", "table_short_row.txt", "table_missing.txt"])
def test_read_table_refuses_bad_files(case):
    with pytest.raises(signals.MeasureError):
        signals.read_table(CASES / case)

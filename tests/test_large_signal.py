import math
import pathlib
import re

import numpy as np
import pytest

from benches.post import large_signal
from measure import signals
from model import linearity

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def mixer_output(a1, a3, level, tones, length, step=5e-12):
    """IF output of a cubic followed by an ideal downconversion: each RF tone and product lands at |f_LO - f|."""
    times = np.arange(0, large_signal.SETTLE + length, step)
    first, second = tones
    output = np.zeros_like(times)
    linear = a1 * level + 0.75 * a3 * level ** 3 + 1.5 * a3 * level ** 3
    for frequency in tones:
        output += linear * np.cos(2 * math.pi * (large_signal.F_LO - frequency) * times)
    for frequency in (2 * first - second, 2 * second - first):
        output += 0.75 * a3 * level ** 3 * np.cos(2 * math.pi * abs(large_signal.F_LO - frequency) * times + 0.4)
    return times, output


def test_intermodulation_gives_the_cubic_intercept():
    a1, a3, level = 18.0, -2500.0, 5e-3
    sides, _ = large_signal.intermodulation(*mixer_output(a1, a3, level, large_signal.TONES, 40e-9), level)
    expected = linearity.iip3_dbm(a1, a3)
    assert sides[0] == pytest.approx(expected, abs=0.05)
    assert sides[1] == pytest.approx(expected, abs=0.05)


def test_intermodulation_sees_a_stronger_cubic_as_a_lower_intercept():
    level = 2e-3
    soft, _ = large_signal.intermodulation(*mixer_output(18.0, -2500.0, level, large_signal.TONES, 40e-9), level)
    hard, _ = large_signal.intermodulation(*mixer_output(18.0, -10000.0, level, large_signal.TONES, 40e-9), level)
    assert soft[0] - hard[0] == pytest.approx(10 * math.log10(4), abs=0.05)


def test_compression_point_of_a_cubic():
    a1, a3 = 18.0, -2500.0
    levels = np.geomspace(1e-3, 40e-3, 30)
    outputs = [abs(a1 * level + 0.75 * a3 * level ** 3) for level in levels]
    point, _ = large_signal.compression_point(levels, outputs)
    assert point == pytest.approx(linearity.dbm(linearity.p1db_gm_amplitude(a1, a3)), abs=0.1)


def test_compression_point_reads_the_first_fall_in_either_order_of_losses():
    levels = [1e-3, 2e-3, 4e-3, 8e-3]
    early, _ = large_signal.compression_point(levels, [1.0, 2.0, 3.0, 4.0])
    late, _ = large_signal.compression_point(levels, [1.0, 2.0, 4.0, 6.0])
    assert early < late


def test_sweep_that_never_compresses_fails():
    with pytest.raises(signals.MeasureError, match="lost only"):
        large_signal.compression_point([1e-3, 2e-3, 4e-3], [1.0, 2.0, 4.0])


def test_missing_run_fails(tmp_path):
    with pytest.raises(signals.MeasureError):
        large_signal.two_tone(tmp_path)
    with pytest.raises(signals.MeasureError):
        large_signal.blocking(tmp_path)


def test_garbled_run_fails(tmp_path):
    for index in range(len(large_signal.COMPRESSION_LEVELS)):
        (tmp_path / f"compression_{index}.txt").write_text((CASES / "large_signal_garbled.txt").read_text())
    with pytest.raises(signals.MeasureError):
        large_signal.compression(tmp_path)


def deck_levels(name):
    text = (ROOT / "linearity" / name).read_text()
    units = {"m": 1e-3, "": 1.0}
    return [float(number) * units[unit] for number, unit in re.findall(r"^alterparam \w+=([\d.]+)(m?)$", text, re.M)]


def test_compression_deck_sweeps_the_levels_that_the_post_reads():
    assert deck_levels("compression.sp") == pytest.approx(large_signal.COMPRESSION_LEVELS, rel=1e-9)


def test_two_tone_and_blocker_decks_match_the_post():
    two_tone = (ROOT / "linearity" / "two_tone.sp").read_text()
    assert re.search(r"^\.param level=5m$", two_tone, re.M) and deck_levels("two_tone.sp") == pytest.approx([10e-3])
    blocker = (ROOT / "linearity" / "blocker.sp").read_text()
    assert re.findall(r"^alterparam blocker=([\d.]+)m$", blocker, re.M) == [f"{1e3 * large_signal.BLOCKER_LEVEL:g}"]
    assert re.findall(r"^\.?(?:alterparam|param) offset=(-?\d+)meg$", blocker, re.M) == ["-20", "20"]


def write_run(path, wanted, blocker_frequency=None, blocker=0.0, step=10e-12):
    times = np.arange(0, large_signal.SETTLE + large_signal.BLOCKER_LENGTH + step / 2, step)
    values = wanted * np.cos(2 * math.pi * (large_signal.F_LO - large_signal.WANTED) * times + 0.3)
    if blocker_frequency is not None:
        values = values + blocker * np.cos(2 * math.pi * (large_signal.F_LO - blocker_frequency) * times)
    rows = "\n".join(f"{time:.6e} {1.2 + value / 2:.9f} {1.2 - value / 2:.9f}" for time, value in zip(times, values))
    path.write_text("time v(ifp) v(ifn)\n" + rows + "\n")


@pytest.mark.parametrize("below, above", [(0.8, 0.9), (0.9, 0.8)])
def test_blocking_takes_the_larger_loss_in_either_order(tmp_path, below, above):
    write_run(tmp_path / "blocker_off.txt", 14e-3)
    write_run(tmp_path / "blocker_below.txt", 14e-3 * below, large_signal.WANTED - 20e6, 0.4)
    write_run(tmp_path / "blocker_above.txt", 14e-3 * above, large_signal.WANTED + 20e6, 0.4)
    found = large_signal.blocking(tmp_path)
    assert found["cvg_off_db"] == pytest.approx(20 * math.log10(14.0), abs=1e-3)
    assert found["blocker_loss_db"] == pytest.approx(-20 * math.log10(0.8), abs=1e-3)
    assert found["blocker_below_if_mv"] == pytest.approx(400.0, rel=1e-3)


@pytest.mark.parametrize("upper, lower", [(-2500.0, -4000.0), (-4000.0, -2500.0)])
def test_two_tone_reads_each_side_on_its_own(upper, lower):
    level = 2e-3
    times, values = mixer_output(18.0, upper, level, large_signal.TONES, 40e-9)
    first, second = large_signal.TONES
    # the lower product gets its own coefficient
    values = values + 0.75 * (lower - upper) * level ** 3 * np.cos(
        2 * math.pi * abs(large_signal.F_LO - (2 * second - first)) * times + 0.4)
    sides, _ = large_signal.intermodulation(times, values, level)
    assert sides[0] == pytest.approx(linearity.iip3_dbm(18.0, upper), abs=0.05)
    assert sides[1] == pytest.approx(linearity.iip3_dbm(18.0, lower), abs=0.05)

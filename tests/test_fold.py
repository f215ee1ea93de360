import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from model import fold

CASES = ROOT / "tests" / "cases"
PERIOD = fold.LO_PERIOD


def samples(function, periods=3, per_period=2000):
    times = np.arange(periods * per_period) * PERIOD / per_period
    return times, function(2 * math.pi * times / PERIOD)


def square(phase):
    return np.where(np.mod(phase, 2 * math.pi) < math.pi, 1.0, -1.0)


def test_square_wave_gives_pi_squared_over_eight():
    factor, c1 = fold.fold_factor(*samples(square), PERIOD)
    assert factor == pytest.approx(math.pi ** 2 / 8, rel=1e-3)
    assert c1 == pytest.approx(2 / math.pi, rel=1e-3)


def test_sinusoid_gives_one_term():
    times, values = samples(lambda phase: 0.7 * np.sin(phase + 0.3))
    factor, c1 = fold.fold_factor(times, values, PERIOD)
    assert factor == pytest.approx(1.0, rel=1e-6)
    assert c1 == pytest.approx(0.35, rel=1e-6)
    c = fold.coefficients(times, values, PERIOD)
    assert np.all(np.abs(c[2:]) < 1e-9)


def test_swapped_lo_phases_change_nothing():
    def shape(phase):
        return np.tanh(3 * np.sin(phase)) + 0.2 * np.sin(3 * phase + 0.4)

    times, values = samples(shape)
    reference = fold.fold_factor(times, values, PERIOD)
    inverted = fold.fold_factor(times, -values, PERIOD)
    shifted = fold.fold_factor(*samples(lambda phase: shape(phase + math.pi)), PERIOD)
    assert inverted == pytest.approx(reference, rel=1e-9)
    assert shifted == pytest.approx(reference, rel=1e-9)


def test_duty_cycle_offset_raises_the_factor_and_keeps_c0():
    times, values = samples(lambda phase: np.where(np.mod(phase, 2 * math.pi) < 1.2 * math.pi, 1.0, -1.0))
    c = fold.coefficients(times, values, PERIOD, 3)
    assert abs(c[0]) == pytest.approx(0.2, abs=1e-3)
    assert abs(c[2]) > 0.05


def test_folded_noise_of_a_sinusoid_is_its_one_term():
    c = np.array([0, 0.5, 0, 0])
    s_gm = [1e-22, (4e-22, 4e-22), (2e-22, 2e-22), (2e-22, 2e-22)]
    assert fold.output_noise(c, 0.0, s_gm, z_if=300.0) == pytest.approx(300.0 ** 2 * 0.25 * 8e-22, rel=1e-9, abs=0)


def test_folded_noise_counts_the_parseval_tail_at_the_last_harmonic():
    c = np.array([0, 0.5, 0, 0.1])
    s_gm = [0.0, (1.0, 1.0), (5.0, 5.0), (3.0, 1.0)]
    no_tail = fold.output_noise(c, 0.0, s_gm, 1.0)
    with_tail = fold.output_noise(c, 0.02, s_gm, 1.0)
    assert no_tail == pytest.approx(0.25 * 2 + 0.01 * 4)
    assert with_tail - no_tail == pytest.approx(0.02 * 4)


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "model.fold", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_factor_of_a_square_wave_file():
    result = run_command(CASES / "fold_square.csv")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["fold_factor"]) == pytest.approx(math.pi ** 2 / 8, rel=1e-3)
    assert float(figures["c1"]) == pytest.approx(2 / math.pi, rel=1e-3)


def test_command_reads_a_given_period():
    # over twice the LO period the file holds only even harmonics
    result = run_command(CASES / "fold_square.csv", "--period", 2 * PERIOD)
    assert result.returncode != 0
    assert "no fundamental" in result.stderr


@pytest.mark.parametrize("case, message", [
    ("fold_missing.csv", "cannot read"),
    ("fold_garbled.csv", "expected 'time,value'"),
    ("fold_uneven.csv", "not uniform"),
    ("fold_short.csv", "less than one"),
    ("fold_flat.csv", "no fundamental"),
])
def test_command_refuses_bad_input(case, message):
    result = run_command(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "fold_factor" not in result.stdout

import math

import numpy as np
import pytest

from tdnoise import bench, spectra

STEP = 2e-12


def test_white_record_comes_back_at_its_density():
    density, count = 4e-18, 2 ** 19
    values = spectra.white_samples(np.full(count, density), STEP, 3)
    found, bins = spectra.band_density(values, STEP, 20e6, 90e6)
    # neighbouring bins of a Hann window share their noise, about as if there were half as many
    expected_spread = math.sqrt(2 / bins)
    assert bins == 74
    assert found == pytest.approx(density, rel=3 * expected_spread, abs=0)


def test_white_records_of_many_seeds_average_to_their_density():
    density, count = 1e-20, 2 ** 15
    found = [spectra.band_density(spectra.white_samples(np.full(count, density), STEP, seed), STEP, 20e6, 90e6)[0]
             for seed in range(40)]
    assert np.mean(found) == pytest.approx(density, rel=0.1, abs=0)


def test_white_samples_follow_a_changing_density():
    count = 2 ** 19
    density = np.where(np.arange(count) % 200 < 50, 8e-18, 0.0)
    values = spectra.white_samples(density, STEP, 5)
    found, _ = spectra.band_density(values, STEP, 20e6, 90e6)
    assert found == pytest.approx(2e-18, rel=0.5, abs=0)
    assert np.all(values[np.arange(count) % 200 >= 50] == 0)


def test_white_samples_repeat_with_their_seed_and_scale_with_the_density():
    first = spectra.white_samples(np.full(64, 1e-18), STEP, 9)
    again = spectra.white_samples(np.full(64, 4e-18), STEP, 9)
    assert np.allclose(again, 2 * first, rtol=1e-12, atol=0)
    assert not np.allclose(first, spectra.white_samples(np.full(64, 1e-18), STEP, 10))


def test_a_tone_outside_the_band_stays_out_of_it():
    times = np.arange(2 ** 16) * STEP
    values = spectra.white_samples(np.full(len(times), 1e-18), STEP, 2) + 0.1 * np.sin(2 * math.pi * 2.5e9 * times)
    found, _ = spectra.band_density(values, STEP, 20e6, 90e6)
    assert found == pytest.approx(1e-18, rel=0.5, abs=0)


@pytest.mark.parametrize("density, step, seed", [
    (None, STEP, 1), ([1e-18], STEP, 1), ([1e-18, float("nan")], STEP, 1), ([1e-18, -1e-18], STEP, 1),
    ([1e-18, 1e-18], 0, 1), ([1e-18, 1e-18], STEP, -1), ([1e-18, 1e-18], STEP, 1.5), ("abc", STEP, 1)])
def test_white_samples_refuse_bad_input(density, step, seed):
    with pytest.raises(spectra.SpectrumError):
        spectra.white_samples(density, step, seed)


@pytest.mark.parametrize("values, low, high", [
    (None, 20e6, 90e6), (np.ones(10), 20e6, 90e6), (np.r_[np.ones(100), np.inf], 20e6, 90e6),
    (np.ones(1000), 90e6, 20e6), (np.ones(1000), 20e6, 90e6), ("garbled", 20e6, 90e6)])
def test_band_density_refuses_missing_short_or_garbled_records(values, low, high):
    with pytest.raises(spectra.SpectrumError):
        spectra.band_density(values, STEP, low, high)


def test_spread_of_repeated_figures():
    mean, deviation, error = spectra.spread([1.0, 2.0, 3.0, 6.0])
    assert mean == 3.0
    assert deviation == pytest.approx(math.sqrt(14 / 3), rel=1e-12)
    assert error == pytest.approx(math.sqrt(14 / 3) / 2, rel=1e-12)
    with pytest.raises(spectra.SpectrumError):
        spectra.spread([1.0])


def test_grid_value_is_bilinear_and_held_at_the_edges():
    axes = [np.array([0.0, 1.0, 2.0]), np.array([0.0, 10.0])]
    table = np.array([[0.0, 10.0], [1.0, 11.0], [2.0, 12.0]])
    found = spectra.grid_value(axes, table, [[0.5, 5.0], [2.0, 10.0], [-1.0, 20.0], [1.5, 0.0]])
    assert np.allclose(found, [5.5, 12.0, 10.0, 1.5], rtol=1e-12)
    assert np.allclose(spectra.grid_value([axes[0]], table[:, 0], [[0.25], [3.0]]), [0.25, 2.0])
    with pytest.raises(spectra.SpectrumError):
        spectra.grid_value([np.array([1.0, 0.0])], [1.0, 2.0], [[0.5]])
    with pytest.raises(spectra.SpectrumError):
        spectra.grid_value(axes, table, [[0.5]])


def test_the_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "run this bench through signoff" in capsys.readouterr().err

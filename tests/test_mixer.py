import math

import pytest

from model import mixer


def test_square_commutation_gives_two_over_pi_gm_rl():
    assert mixer.conversion_gain(2 / math.pi, 0.15, 300.0, 1.0) == pytest.approx(2 / math.pi * 45.0)


def test_each_factor_scales_the_gain():
    base = mixer.conversion_gain_db(0.6, 0.15, 300.0, 0.77)
    assert mixer.conversion_gain_db(0.3, 0.15, 300.0, 0.77) == pytest.approx(base - 6.0206, abs=1e-3)
    assert mixer.conversion_gain_db(0.6, 0.3, 300.0, 0.77) == pytest.approx(base + 6.0206, abs=1e-3)
    assert mixer.conversion_gain_db(0.6, 0.15, 150.0, 0.77) == pytest.approx(base - 6.0206, abs=1e-3)


def test_phase_of_a_complex_factor_does_not_matter():
    assert mixer.conversion_gain(0.6j, 0.15, -300.0, 0.77) == pytest.approx(mixer.conversion_gain(0.6, 0.15, 300.0, 0.77))


def test_zero_gain_has_no_decibels():
    with pytest.raises(ValueError):
        mixer.conversion_gain_db(0.0, 0.15, 300.0, 0.77)

import math

import numpy as np
import pytest

from model import linearity


def fundamental(a1, a3, level, points=4096):
    """The fundamental of a1 v + a3 v^3 for v = level cos(wt), from samples of one period."""
    phase = 2 * math.pi * np.arange(points) / points
    drive = level * np.cos(phase)
    output = a1 * drive + a3 * drive ** 3
    return 2 * np.mean(output * np.cos(phase))


def test_pure_cubic_intercept():
    a1, a3 = 0.15, -40.0
    assert linearity.iip3_amplitude(a1, a3) == pytest.approx(math.sqrt(4 / 3 * a1 / 40.0), rel=1e-12)
    assert linearity.iip3_amplitude(a1, -a3) == pytest.approx(linearity.iip3_amplitude(a1, a3), rel=1e-12)


def test_intercept_is_where_fundamental_and_third_order_meet():
    a1, a3 = 0.15, -40.0
    level = 1e-3
    third = 0.75 * abs(a3) * level ** 3
    extrapolated = level * (a1 * level / third) ** 0.5
    assert linearity.iip3_amplitude(a1, a3) == pytest.approx(extrapolated, rel=1e-9)


def test_compression_is_9_64_db_below_intercept():
    a1, a3 = 0.15, -40.0
    gap = linearity.iip3_dbm(a1, a3) - linearity.dbm(linearity.p1db_gm_amplitude(a1, a3))
    assert gap == pytest.approx(9.64, abs=0.01)


def test_cubic_loses_one_db_at_its_compression_point():
    a1, a3 = 0.15, -40.0
    level = linearity.p1db_gm_amplitude(a1, a3)
    assert fundamental(a1, a3, level) / (a1 * level) == pytest.approx(10 ** (-1 / 20), rel=1e-9)


def test_fit_recovers_known_terms():
    g1, g3 = 0.142, -55.0
    levels = [1e-3, 5e-3, 10e-3, 15e-3, 20e-3]
    currents = [fundamental(g1, g3, level) for level in levels]
    found = linearity.fit_transfer(levels, currents)
    assert found == pytest.approx((g1, g3), rel=1e-6)


def test_fit_reads_magnitudes_of_complex_currents():
    g1, g3 = 0.142, -55.0
    levels = [1e-3, 10e-3, 20e-3]
    currents = [fundamental(g1, g3, level) * np.exp(0.7j) for level in levels]
    assert linearity.fit_transfer(levels, currents) == pytest.approx((g1, g3), rel=1e-6)


def test_powers_and_amplitudes():
    assert linearity.dbm(math.sqrt(0.1)) == pytest.approx(0.0, abs=1e-12)
    assert linearity.dbm(1e-3) == pytest.approx(-50.0, abs=1e-9)
    assert linearity.amplitude(-20.0) == pytest.approx(0.031623, rel=1e-4)
    assert linearity.dbm(linearity.amplitude(-13.7)) == pytest.approx(-13.7, abs=1e-12)


def test_expansive_cubic_leaves_the_swing_limit_alone():
    g1, g3, limit, cvg = 0.15, 30.0, 0.8, 15.0
    assert linearity.p1db_gm_amplitude(g1, g3) is None
    assert linearity.p1db_amplitude(g1, g3, limit, cvg) == pytest.approx(linearity.p1db_if_amplitude(limit, cvg), rel=1e-9)
    assert linearity.p1db_if_amplitude(limit, cvg) == pytest.approx(limit / cvg / 10 ** (-1 / 20), rel=1e-12)


def test_swing_limit_alone_without_a_cubic_term_at_all():
    assert linearity.p1db_amplitude(0.15, 0.0, 0.8, 15.0) == pytest.approx(linearity.p1db_if_amplitude(0.8, 15.0), rel=1e-9)


def test_both_losses_compress_earlier_than_either():
    g1, g3, limit, cvg = 0.15, -40.0, 0.8, 15.0
    both = linearity.p1db_amplitude(g1, g3, limit, cvg)
    assert both < linearity.p1db_gm_amplitude(g1, g3)
    assert both < linearity.p1db_if_amplitude(limit, cvg)
    assert linearity.gain_ratio(both, g1, g3, limit, cvg) == pytest.approx(10 ** (-1 / 20), rel=1e-9)


def test_either_term_may_set_the_point():
    cvg = 15.0
    soft_core = linearity.p1db_amplitude(0.15, -400.0, 5.0, cvg)
    soft_load = linearity.p1db_amplitude(0.15, -0.4, 0.1, cvg)
    assert soft_core == pytest.approx(linearity.p1db_gm_amplitude(0.15, -400.0), rel=0.05)
    assert soft_load == pytest.approx(linearity.p1db_if_amplitude(0.1, cvg), rel=0.05)


def test_blocker_at_the_cubic_compression_point_costs_twice_its_share():
    g1, g3 = 0.15, -40.0
    blocker = linearity.p1db_gm_amplitude(g1, g3)
    share = linearity.blocked_gain(blocker, g1, g3, 1e6, 15.0)
    assert share == pytest.approx(1 - 2 * (1 - 10 ** (-1 / 20)), rel=1e-6)


def test_blocker_desensitizes_a_two_tone_cubic():
    g1, g3, wanted, blocker = 0.15, -40.0, 1e-5, 20e-3
    points = 8192
    phase = 2 * math.pi * np.arange(points) / points
    drive = wanted * np.cos(phase) + blocker * np.cos(3 * phase)
    output = g1 * drive + g3 * drive ** 3
    kept = 2 * np.mean(output * np.cos(phase)) / (g1 * wanted)
    assert linearity.blocked_gain(blocker, g1, g3, 1e6, 15.0) == pytest.approx(kept, rel=1e-4)


def test_blocker_through_the_swing_limit_alone():
    limit, cvg = 0.8, 15.0
    blocker = linearity.p1db_if_amplitude(limit, cvg)
    assert linearity.blocked_gain(blocker, 0.15, 30.0, limit, cvg) == pytest.approx(1 - 2 * (1 - 10 ** (-1 / 20)))


def test_swing_limit_from_a_sweep():
    limit = 0.9
    drives = np.linspace(1e-4, 10e-3, 41)
    outputs = [300 * drive * linearity.if_loss(300 * drive, limit) for drive in drives]
    assert linearity.swing_limit(drives, outputs) == pytest.approx(limit, rel=0.02)


def test_swing_sweep_that_never_loses_a_db_fails():
    with pytest.raises(linearity.LinearityError, match="ends too low"):
        linearity.swing_limit([1e-3, 2e-3, 3e-3], [0.3, 0.6, 0.9])


@pytest.mark.parametrize("levels, currents", [
    (None, [1.0, 2.0, 3.0]),
    ([1e-3, 2e-3], [1e-4, 2e-4]),
    ([1e-3, 2e-3, 3e-3], [1e-4, 2e-4]),
    ([1e-3, "two", 3e-3], [1e-4, 2e-4, 3e-4]),
    ([1e-3, 2e-3, 3e-3], [1e-4, float("nan"), 3e-4]),
    ([1e-3, 2e-3, float("inf")], [1e-4, 2e-4, 3e-4]),
    ([-1e-3, 2e-3, 3e-3], [1e-4, 2e-4, 3e-4]),
    ([1e-3, 1e-3, 1e-3], [1e-4, 1e-4, 1e-4]),
])
def test_garbled_fit_inputs_raise(levels, currents):
    with pytest.raises(linearity.LinearityError):
        linearity.fit_transfer(levels, currents)


@pytest.mark.parametrize("arguments", [
    (None, -40.0, 0.8, 15.0),
    (0.15, "cubic", 0.8, 15.0),
    (0.15, -40.0, float("nan"), 15.0),
    (0.15, -40.0, 0.8, 0.0),
    (-0.15, -40.0, 0.8, 15.0),
    (0.15, float("inf"), 0.8, 15.0),
])
def test_garbled_model_inputs_raise(arguments):
    with pytest.raises(linearity.LinearityError):
        linearity.p1db_amplitude(*arguments)


def test_intercept_of_a_linear_transfer_raises():
    with pytest.raises(linearity.LinearityError):
        linearity.iip3_amplitude(0.15, 0.0)


@pytest.mark.parametrize("levels, outputs", [
    ([1e-3], [0.3]),
    ([2e-3, 1e-3, 3e-3], [0.6, 0.3, 0.8]),
    ([1e-3, 2e-3, 3e-3], [0.3, float("nan"), 0.8]),
    ([1e-3, 2e-3, 3e-3], [0.3, 0.0, 0.8]),
    (None, [0.3, 0.6]),
])
def test_garbled_sweeps_raise(levels, outputs):
    with pytest.raises(linearity.LinearityError):
        linearity.swing_limit(levels, outputs)


def test_two_tone_intercept_of_a_pure_cubic():
    g1, g3, level = 0.12, -14.0, 5e-3
    sides = [(g1 * level, 0.75 * abs(g3) * level ** 3)]
    intercept = linearity.two_tone_iip3_amplitude(level, sides)
    assert intercept == pytest.approx(math.sqrt(4 / 3 * abs(g1 / g3)))
    assert linearity.im3_g3(g1, intercept) == pytest.approx(abs(g3))


def test_two_tone_intercept_takes_the_lower_side():
    level = 5e-3
    low = linearity.two_tone_iip3_amplitude(level, [(1.0, 1e-2), (1.0, 4e-2)])
    assert low == pytest.approx(level * math.sqrt(1 / 4e-2))


@pytest.mark.parametrize("sides", [[], [(1.0, 0.0)], [(float("nan"), 1.0)], [("x", 1.0)]])
def test_two_tone_intercept_refuses_bad_sides(sides):
    with pytest.raises(linearity.LinearityError):
        linearity.two_tone_iip3_amplitude(5e-3, sides)

import math

import numpy as np
import pytest

from model import noise


def stage(name="p.first", density=1e-16, rising=2e10, falling=-4e10, gate_after_rising=1e10,
          gate_after_falling=-2e10):
    return noise.Stage(name, density, rising, falling, gate_after_rising, gate_after_falling)


def small_case(**changes):
    case = dict(
        c=np.array([0.1, 0.5, 0.0, 0.1]),
        tail=0.02,
        s_gm=[1e-22, (2e-22, 2e-22), (3e-22, 3e-22), (1e-22, 3e-22)],
        s_src=1e-22,
        z_if=100.0,
        s_switch=4e-23,
        both_on=0.1,
        gm_switch=0.01,
        s_driver=5e-17,
        stages=[stage("p.first"), stage("n.first")],
        s_load=3e-19,
        signal=0.4,
    )
    case.update(changes)
    return case


def hand_sum():
    z2 = 100.0 ** 2
    transconductor = z2 * (0.01 * 1e-22 + 0.25 * 4e-22 + 0.0 * 6e-22 + 0.01 * 4e-22 + 0.02 * 4e-22)
    switch = z2 * 0.1 * 4e-23
    driver = z2 * 0.1 * 1e-4 * 5e-17
    # each stage refers a quarter of its noise: both gate edges are half as steep as the stage's
    lo_input = z2 * 0.1 * 1e-4 * 2 * 0.25e-16
    load = 3e-19
    signal = z2 * 0.16 * 1e-22
    return {"transconductor": transconductor, "switch": switch, "lo_driver": driver, "lo_input": lo_input,
            "load": load}, signal


def test_composed_factor_matches_a_hand_sum():
    parts, signal = hand_sum()
    budget = noise.noise_budget(**small_case())
    assert budget.factor == pytest.approx(sum(parts.values()) / signal, rel=1e-12)
    for block, value in parts.items():
        assert budget.noise[block] == pytest.approx(value, rel=1e-12)
    assert budget.figure_db == pytest.approx(10 * math.log10(sum(parts.values()) / signal), rel=1e-12)


def test_shares_add_to_one_and_stages_add_to_their_block():
    budget = noise.noise_budget(**small_case())
    assert sum(budget.shares.values()) == pytest.approx(1.0, rel=1e-12)
    assert set(budget.shares) == set(noise.BLOCKS)
    assert sum(budget.stage_shares.values()) == pytest.approx(budget.shares["lo_input"], rel=1e-12)
    assert budget.stage_shares["p.first"] == pytest.approx(budget.stage_shares["n.first"], rel=1e-12)


def test_a_stage_of_known_noise_and_slope_refers_to_the_gate():
    assert noise.referred_density(stage()) == pytest.approx(0.25e-16, rel=1e-12)
    same = stage(rising=3e10, falling=-3e10, gate_after_rising=3e10, gate_after_falling=-3e10)
    assert noise.referred_density(same) == pytest.approx(1e-16, rel=1e-12)
    steeper = stage(rising=1e10, falling=-1e10, gate_after_rising=2e10, gate_after_falling=-3e10)
    assert noise.referred_density(steeper) == pytest.approx(1e-16 * (4 + 9) / 2, rel=1e-12)


def test_jitter_of_a_stage_is_its_noise_over_its_slope():
    assert noise.jitter_density(stage(rising=1e10, falling=-1e10)) == pytest.approx(1e-18, rel=1e-12)
    assert noise.jitter_density(stage(rising=1e10, falling=-2e10)) == pytest.approx(
        1e-8 * math.sqrt((1 / 1e20 + 1 / 4e20) / 2), rel=1e-12)


def test_the_referred_stage_is_folded_like_the_driver():
    only_stage = noise.noise_budget(**small_case(stages=[stage("p.mid", 8e-17, 1e10, -1e10, 1e10, -1e10)]))
    driver = noise.noise_budget(**small_case(s_driver=8e-17))
    assert only_stage.noise["lo_input"] == pytest.approx(driver.noise["lo_driver"], rel=1e-12)


def test_tone_coefficient_sets_the_signal_whatever_its_phase():
    plain = noise.noise_budget(**small_case(signal=0.5)).factor
    assert noise.noise_budget(**small_case(signal=0.25)).factor == pytest.approx(4 * plain)
    assert noise.noise_budget(**small_case(signal=-0.5)).factor == pytest.approx(plain)
    assert noise.noise_budget(**small_case(signal=0.5j)).factor == pytest.approx(plain)


def test_a_rounding_error_below_zero_in_the_tail_counts_as_none():
    exact = noise.noise_budget(**small_case(tail=0.0)).factor
    assert noise.noise_budget(**small_case(tail=-1e-15)).factor == pytest.approx(exact, rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.noise_budget(**small_case(tail=-1e-3))


@pytest.mark.parametrize("name", ["s_src", "z_if", "s_switch", "both_on", "gm_switch", "s_driver", "s_load"])
@pytest.mark.parametrize("bad", [0.0, -1e-20, math.nan, math.inf, None, "garbled"])
def test_bad_block_parameters_raise(name, bad):
    with pytest.raises(noise.NoiseError):
        noise.noise_budget(**small_case(**{name: bad}))


@pytest.mark.parametrize("bad", [0.0, math.nan, None])
def test_a_bad_signal_raises(bad):
    with pytest.raises(noise.NoiseError):
        noise.noise_budget(**small_case(signal=bad))


@pytest.mark.parametrize("field", ["density", "rising", "falling", "gate_after_rising", "gate_after_falling"])
@pytest.mark.parametrize("bad", [0.0, math.nan, math.inf, None])
def test_bad_stage_parameters_raise(field, bad):
    with pytest.raises(noise.NoiseError):
        noise.noise_budget(**small_case(stages=[stage(**{field: bad})]))


def test_negative_stage_noise_raises():
    with pytest.raises(noise.NoiseError):
        noise.referred_density(stage(density=-1e-16))


@pytest.mark.parametrize("changes", [
    {"both_on": 1.5},
    {"stages": []},
    {"stages": None},
    {"stages": [stage("p.first"), stage("p.first")]},
    {"c": np.array([0.1, 0.0, 0.0, 0.1])},
    {"c": np.array([0.1, 0.5, math.nan, 0.1])},
    {"c": None},
    {"tail": math.nan},
    {"tail": None},
    {"s_gm": None},
    {"s_gm": [1e-22, (2e-22, 2e-22), (3e-22, 3e-22)]},
    {"s_gm": [1e-22, (2e-22, 2e-22), (3e-22,), (1e-22, 3e-22)]},
    {"s_gm": [0.0, (2e-22, 2e-22), (3e-22, 3e-22), (1e-22, 3e-22)]},
    {"s_gm": [1e-22, (2e-22, -2e-22), (3e-22, 3e-22), (1e-22, 3e-22)]},
    {"s_gm": [1e-22, (2e-22, 2e-22), (math.inf, 3e-22), (1e-22, 3e-22)]},
])
def test_bad_fold_or_stage_lists_raise(changes):
    with pytest.raises(noise.NoiseError):
        noise.noise_budget(**small_case(**changes))


def test_a_missing_parameter_raises():
    case = small_case()
    del case["s_driver"]
    with pytest.raises(TypeError):
        noise.noise_budget(**case)

import math

import numpy as np
import pytest

from model import noise


def close(expected, rel=1e-6):
    """approx without its absolute floor of 1e-12, which would pass any noise density."""
    return pytest.approx(expected, rel=rel, abs=0)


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


def test_white_factor_matches_a_hand_sum():
    parts, signal = hand_sum()
    budget = noise.white_budget(**small_case())
    assert budget.factor == close(sum(parts.values()) / signal, rel=1e-12)
    for block, value in parts.items():
        assert budget.noise[block] == close(value, rel=1e-12)
    assert budget.figure_db == close(10 * math.log10(sum(parts.values()) / signal), rel=1e-12)


def test_shares_add_to_one_and_stages_add_to_their_block():
    budget = noise.white_budget(**small_case())
    assert sum(budget.shares.values()) == close(1.0, rel=1e-12)
    assert set(budget.shares) == set(noise.BLOCKS)
    assert sum(budget.stage_shares.values()) == close(budget.shares["lo_input"], rel=1e-12)
    assert budget.stage_shares["p.first"] == close(budget.stage_shares["n.first"], rel=1e-12)


def test_a_stage_of_known_noise_and_slope_refers_to_the_gate():
    assert noise.referred_density(stage()) == close(0.25e-16, rel=1e-12)
    same = stage(rising=3e10, falling=-3e10, gate_after_rising=3e10, gate_after_falling=-3e10)
    assert noise.referred_density(same) == close(1e-16, rel=1e-12)
    steeper = stage(rising=1e10, falling=-1e10, gate_after_rising=2e10, gate_after_falling=-3e10)
    assert noise.referred_density(steeper) == close(1e-16 * (4 + 9) / 2, rel=1e-12)


def test_jitter_of_a_stage_is_its_noise_over_its_slope():
    assert noise.jitter_density(stage(rising=1e10, falling=-1e10)) == close(1e-18, rel=1e-12)
    assert noise.jitter_density(stage(rising=1e10, falling=-2e10)) == close(
        1e-8 * math.sqrt((1 / 1e20 + 1 / 4e20) / 2), rel=1e-12)


def test_the_referred_stage_is_folded_like_the_driver():
    only_stage = noise.white_budget(**small_case(stages=[stage("p.mid", 8e-17, 1e10, -1e10, 1e10, -1e10)]))
    driver = noise.white_budget(**small_case(s_driver=8e-17))
    assert only_stage.noise["lo_input"] == close(driver.noise["lo_driver"], rel=1e-12)


def test_tone_coefficient_sets_the_signal_whatever_its_phase():
    plain = noise.white_budget(**small_case(signal=0.5)).factor
    assert noise.white_budget(**small_case(signal=0.25)).factor == close(4 * plain)
    assert noise.white_budget(**small_case(signal=-0.5)).factor == close(plain)
    assert noise.white_budget(**small_case(signal=0.5j)).factor == close(plain)


def test_a_rounding_error_below_zero_in_the_tail_counts_as_none():
    exact = noise.white_budget(**small_case(tail=0.0)).factor
    assert noise.white_budget(**small_case(tail=-1e-15)).factor == close(exact, rel=1e-12)
    with pytest.raises(noise.NoiseError):
        noise.white_budget(**small_case(tail=-1e-3))


@pytest.mark.parametrize("name", ["s_src", "z_if", "s_switch", "both_on", "gm_switch", "s_driver", "s_load"])
@pytest.mark.parametrize("bad", [0.0, -1e-20, math.nan, math.inf, None, "garbled"])
def test_bad_block_parameters_raise(name, bad):
    with pytest.raises(noise.NoiseError):
        noise.white_budget(**small_case(**{name: bad}))


@pytest.mark.parametrize("bad", [0.0, math.nan, None])
def test_a_bad_signal_raises(bad):
    with pytest.raises(noise.NoiseError):
        noise.white_budget(**small_case(signal=bad))


@pytest.mark.parametrize("field", ["density", "rising", "falling", "gate_after_rising", "gate_after_falling"])
@pytest.mark.parametrize("bad", [0.0, math.nan, math.inf, None])
def test_bad_stage_parameters_raise(field, bad):
    with pytest.raises(noise.NoiseError):
        noise.white_budget(**small_case(stages=[stage(**{field: bad})]))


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
        noise.white_budget(**small_case(**changes))


def test_a_missing_parameter_raises():
    case = small_case()
    del case["s_driver"]
    with pytest.raises(TypeError):
        noise.white_budget(**case)


# periodic weights

PERIOD = 400e-12
PER_PERIOD = 2000
STEP = PERIOD / PER_PERIOD


def trapezoid(times, first_edge, ramp_up, ramp_down, low=0.0, high=1.8):
    """A periodic wave that rises through its middle at first_edge and falls half a period later, with linear
    ramps of the given durations."""
    phase = np.mod(times - first_edge + PERIOD / 4, PERIOD)
    rise = (high - low) / ramp_up
    fall = (high - low) / ramp_down
    middle = (low + high) / 2
    up = np.clip(middle + rise * (phase - PERIOD / 4), low, high)
    down = np.clip(middle - fall * (phase - 3 * PERIOD / 4), low, high)
    return np.where(phase < PERIOD / 2, up, down)


def window(times, edges, width, gm):
    """gm over width centred on each edge, zero elsewhere, on whole samples."""
    index = np.round(times / STEP).astype(int)
    half = int(round(width / STEP)) // 2
    inside = np.zeros(len(times), dtype=bool)
    for edge in edges:
        offset = np.mod(index - int(round(edge / STEP)) + PER_PERIOD // 2, PER_PERIOD) - PER_PERIOD // 2
        inside |= (offset >= -half) & (offset < half)
    return np.where(inside, gm, 0.0)


def synthetic(width=20e-12, shift=0.0, inverted=True, periods=2, stage_up=60e-12, stage_down=30e-12):
    """Gate edges of 100 ps up and 50 ps down at 100 and 300 ps, a stage 60 ps before each gate edge whose rising
    edge sets the falling gate edge (one inversion), and the pair's g of 10 mS within width of each gate edge."""
    times = np.arange(periods * PER_PERIOD) * STEP
    gate = trapezoid(times, 100e-12 + shift, 100e-12, 50e-12)
    if inverted:
        stage = trapezoid(times, 240e-12 + shift, stage_up, stage_down)
    else:
        stage = trapezoid(times, 40e-12 + shift, stage_up, stage_down)
    g = window(times, [100e-12 + shift, 300e-12 + shift], width, 0.01)
    return times, g, gate, stage


def white_stage_noise(width, density, stage_up=60e-12, stage_down=30e-12, gm=0.01, z_if=100.0):
    """The white form: D gm^2 (gate slope over stage slope)^2 S, with D the both-on share."""
    both_on = 2 * width / PERIOD
    gate_rise, gate_fall = 1.8 / 100e-12, 1.8 / 50e-12
    stage_rise, stage_fall = 1.8 / stage_up, 1.8 / stage_down
    referred = noise.referred_density(noise.Stage("p.mid", density, stage_rise, -stage_fall, gate_fall, gate_rise))
    return z_if ** 2 * both_on * gm ** 2 * referred


def white(density, harmonics=noise.fold.HARMONICS):
    return [density] + [(density, density)] * harmonics


def folded_stage(times, g, gate, stage, density_or_spectrum, inversions=1, z_if=100.0):
    weight = noise.stage_weight(times, g, gate, 0.9, stage, 0.9, inversions, PERIOD)
    c, tail = noise.weight_coefficients(times, weight, PERIOD)
    spectrum = density_or_spectrum
    if not isinstance(spectrum, list):
        spectrum = white(spectrum, len(c) - 1)
    return noise.input_noise(noise.Input("p.mid", c, tail, spectrum), z_if)


def test_a_white_spectrum_through_a_rectangular_window_gives_the_white_form():
    times, g, gate, stage = synthetic()
    assert folded_stage(times, g, gate, stage, 1e-16) == close(white_stage_noise(20e-12, 1e-16), rel=1e-3)


def test_the_weight_has_one_sign_and_the_gate_over_stage_slope():
    times, g, gate, stage = synthetic()
    weight = noise.stage_weight(times, g, gate, 0.9, stage, 0.9, 1, PERIOD)
    inside = g > 0
    assert np.all(weight[inside] < 0)
    rising_gate = inside & (np.mod(times, PERIOD) < 200e-12)
    # the rising gate edge (18 V/ns) is set by the stage's falling edge (60 V/ns)
    assert weight[rising_gate] == close(-0.01 * 18 / 60, rel=1e-6)
    assert weight[inside & ~rising_gate] == close(-0.01 * 36 / 30, rel=1e-6)


def test_a_wider_window_is_not_taken_for_the_old_one():
    times, g, gate, stage = synthetic(width=40e-12)
    wide = folded_stage(times, g, gate, stage, 1e-16)
    assert wide == close(2 * white_stage_noise(20e-12, 1e-16), rel=1e-3)
    assert wide != close(white_stage_noise(20e-12, 1e-16), rel=0.2)


def test_swapped_phases_and_parity_change_nothing():
    plain = folded_stage(*synthetic(), 1e-16)
    assert folded_stage(*synthetic(shift=PERIOD / 2), 1e-16) == close(plain, rel=1e-3)
    # the same stage without the inversion: the rising stage edge now sets the rising gate edge
    times, g, gate, stage = synthetic(inverted=False, stage_up=30e-12, stage_down=60e-12)
    assert folded_stage(times, g, gate, stage, 1e-16, inversions=2) == close(plain, rel=1e-3)


def test_a_stage_of_the_wrong_parity_reads_other_slopes():
    times, g, gate, stage = synthetic()
    right = folded_stage(times, g, gate, stage, 1e-16, inversions=1)
    wrong = folded_stage(times, g, gate, stage, 1e-16, inversions=2)
    assert wrong != close(right, rel=0.1)


def test_unequal_slopes_are_counted_in_both_orders():
    fast_up = folded_stage(*synthetic(stage_up=30e-12, stage_down=60e-12), 1e-16)
    fast_down = folded_stage(*synthetic(stage_up=60e-12, stage_down=30e-12), 1e-16)
    assert fast_up == close(white_stage_noise(20e-12, 1e-16, 30e-12, 60e-12), rel=1e-3)
    assert fast_down == close(white_stage_noise(20e-12, 1e-16, 60e-12, 30e-12), rel=1e-3)
    assert fast_up != close(fast_down, rel=0.1)


def test_the_weights_mean_carries_the_low_frequency_noise():
    times, g, gate, stage = synthetic()
    weight = noise.stage_weight(times, g, gate, 0.9, stage, 0.9, 1, PERIOD)
    c, tail = noise.weight_coefficients(times, weight, PERIOD)
    only_low = [1e-14] + [(1e-30, 1e-30)] * (len(c) - 1)
    expected = 100.0 ** 2 * abs(np.mean(weight)) ** 2 * 1e-14
    assert noise.input_noise(noise.Input("p.mid", c, tail, only_low), 100.0) == close(expected, rel=1e-6)


def lorentzian_sum(fc, f_lo, f_if):
    """Sum over all integers k of 1 / (1 + ((k f_LO + f_IF) / fc)^2)."""
    b, x = fc / f_lo, f_if / f_lo
    return math.pi * b * math.sinh(2 * math.pi * b) / (math.cosh(2 * math.pi * b) - math.cos(2 * math.pi * x))


@pytest.mark.parametrize("count", [1, 2])
def test_a_falling_spectrum_through_narrow_pulses_gives_its_closed_form(count):
    f_lo, f_if, fc, s0 = 1 / PERIOD, 50e6, 1e9, 1e-16
    harmonics, samples, sigma = 200, 20000, PERIOD / 5000
    times = np.arange(samples) * PERIOD / samples
    weight = np.zeros(samples)
    for centre in (np.arange(count) + 0.5) * PERIOD / count:
        offset = np.mod(times - centre + PERIOD / 2, PERIOD) - PERIOD / 2
        weight += np.exp(-offset ** 2 / (2 * sigma ** 2))
    c, tail = noise.weight_coefficients(times, weight, PERIOD, harmonics)

    def spectrum(f):
        return s0 / (1 + (f / fc) ** 2)

    spectra = [spectrum(f_if)] + [(spectrum(k * f_lo - f_if), spectrum(k * f_lo + f_if))
                                  for k in range(1, harmonics + 1)]
    area = sigma * math.sqrt(2 * math.pi)
    # pulses of one sign half a period apart keep only the even harmonics, as if the LO were twice as fast
    expected = (count * area / PERIOD) ** 2 * s0 * lorentzian_sum(fc, count * f_lo, f_if)
    result = noise.input_noise(noise.Input("p.first", c, tail, spectra), 1.0)
    assert result == close(expected, rel=5e-3)


def budget_case(**changes):
    times, g, gate, stage = synthetic()
    weight = noise.stage_weight(times, g, gate, 0.9, stage, 0.9, 1, PERIOD)
    c, tail = noise.weight_coefficients(times, weight, PERIOD)
    driver_c, driver_tail = noise.weight_coefficients(times, g, PERIOD)
    case = small_case(drivers=[noise.Input("driver", driver_c, driver_tail, white(5e-17))],
                      stages=[noise.Input("p.mid", c, tail, white(1e-16)), noise.Input("n.mid", c, tail, white(1e-16))])
    del case["gm_switch"], case["s_driver"]
    case["both_on"] = 0.1
    case.update(changes)
    return case


def test_the_budget_adds_the_folded_lo_terms():
    budget = noise.noise_budget(**budget_case())
    white_case = small_case(both_on=0.1, s_driver=5e-17, stages=[
        noise.Stage("p.mid", 1e-16, 1.8 / 60e-12, -1.8 / 30e-12, 1.8 / 50e-12, 1.8 / 100e-12),
        noise.Stage("n.mid", 1e-16, 1.8 / 60e-12, -1.8 / 30e-12, 1.8 / 50e-12, 1.8 / 100e-12)])
    reference = noise.white_budget(**white_case)
    # the window of 2 x 20 ps in 400 ps is the white form's both-on share of 0.1
    for block in noise.BLOCKS:
        assert budget.noise[block] == close(reference.noise[block], rel=1e-3)
    assert budget.factor == close(reference.factor, rel=1e-3)
    assert sum(budget.stage_shares.values()) == close(budget.shares["lo_input"], rel=1e-12)
    assert sum(budget.shares.values()) == close(1.0, rel=1e-12)


@pytest.mark.parametrize("changes", [
    {"drivers": None},
    {"drivers": []},
    {"drivers": noise.Input("driver", np.full(16, 0.01), 0.0, white(1e-16))},
    {"stages": []},
    {"stages": None},
    {"stages": "p.mid"},
    {"drivers": [noise.Input("driver", None, 0.0, white(1e-16))]},
    {"drivers": [noise.Input("driver", np.zeros(16), 0.0, white(1e-16))]},
    {"drivers": [noise.Input("driver", np.full(16, math.nan), 0.0, white(1e-16))]},
    {"drivers": [noise.Input("driver", np.full(16, 0.01), math.nan, white(1e-16))]},
    {"drivers": [noise.Input("driver", np.full(16, 0.01), -1.0, white(1e-16))]},
    {"drivers": [noise.Input("driver", np.full(16, 0.01), 0.0, white(1e-16, 14))]},
    {"drivers": [noise.Input("driver", np.full(16, 0.01), 0.0, [1e-16] + [(1e-16,)] * 15)]},
    {"drivers": [noise.Input("driver", np.full(16, 0.01), 0.0, [0.0] + [(1e-16, 1e-16)] * 15)]},
    {"drivers": [noise.Input("driver", np.full(16, 0.01), 0.0, [1e-16] + [(1e-16, "garbled")] * 15)]},
    {"drivers": [noise.Input("driver", np.full(16, 0.01), 0.0, None)]},
])
def test_bad_lo_inputs_raise(changes):
    with pytest.raises(noise.NoiseError):
        noise.noise_budget(**budget_case(**changes))


def test_two_stages_of_one_name_raise():
    case = budget_case()
    case["stages"] = [case["stages"][0], case["stages"][0]]
    with pytest.raises(noise.NoiseError):
        noise.noise_budget(**case)


@pytest.mark.parametrize("change", ["short", "nan", "negative_g", "no_edge", "ringing", "half_period", "parity"])
def test_bad_weight_traces_raise(change):
    times, g, gate, stage = synthetic()
    inversions = 1
    if change == "short":
        stage = stage[:-10]
    elif change == "nan":
        gate = gate.copy()
        gate[5] = math.nan
    elif change == "negative_g":
        g = -g
    elif change == "no_edge":
        stage = np.full(len(times), 1.8)
    elif change == "ringing":
        gate = gate + 0.2 * np.sin(2 * math.pi * 20 / PERIOD * times)
    elif change == "half_period":
        times, g, gate, stage = (values[:len(times) * 3 // 4] for values in (times, g, gate, stage))
    elif change == "parity":
        inversions = 0
    with pytest.raises(noise.NoiseError):
        noise.stage_weight(times, g, gate, 0.9, stage, 0.9, inversions, PERIOD)


@pytest.mark.parametrize("weight", [None, "garbled", [1.0, 2.0], np.full(2000, math.nan)])
def test_bad_weights_raise(weight):
    with pytest.raises(noise.NoiseError):
        noise.weight_coefficients(np.arange(2000) * STEP, weight, PERIOD)


# edge spectra

def edge(spectrum=None, current=5e-4, slope=2e10, span=40e-12, harmonics=noise.fold.HARMONICS):
    return noise.edge_spectrum(spectrum if spectrum is not None else white(1e-22, harmonics), current, slope, span,
                               1 / PERIOD, 50e6)


def test_an_edge_turns_its_current_noise_into_timing_at_low_frequency():
    # s T / I = 2e10 x 40e-12 / 5e-4 = 1600 ohm
    low = 1600.0 ** 2 * 1e-22 / (1 + (math.pi * 50e6 * 40e-12) ** 2)
    assert edge()[0] == close(low, 1e-12)
    assert edge(current=-5e-4, slope=-2e10)[0] == close(low, 1e-12)
    assert edge(span=80e-12)[0] == close(4 * low, 1e-3)
    lower, upper = edge()[3]
    assert upper == close(1600.0 ** 2 * 1e-22 / (1 + (math.pi * (3 / PERIOD + 50e6) * 40e-12) ** 2), 1e-12)
    assert lower == close(1600.0 ** 2 * 1e-22 / (1 + (math.pi * (3 / PERIOD - 50e6) * 40e-12) ** 2), 1e-12)


def test_white_current_noise_over_an_edge_aliases_to_the_closed_form():
    harmonics = 4000
    spectrum = edge(harmonics=harmonics)
    total = spectrum[0] + sum(lower + upper for lower, upper in spectrum[1:])
    expected = 1600.0 ** 2 * 1e-22 * lorentzian_sum(1 / (math.pi * 40e-12), 1 / PERIOD, 50e6)
    assert total == close(expected, 2e-3)


@pytest.mark.parametrize("change", [{"current": 0.0}, {"current": None}, {"slope": math.nan}, {"span": -1e-12},
                                    {"span": "garbled"}, {"spectrum": [1e-22]}, {"spectrum": "garbled"},
                                    {"spectrum": [1e-22, (1e-22, -1e-22)]}, {"spectrum": [1e-22, (1e-22,)]}])
def test_bad_edges_raise(change):
    with pytest.raises(noise.NoiseError):
        edge(**change)


def test_an_even_gate_slope_leaves_the_driver_weight_at_g():
    times, g, gate, _ = synthetic()
    assert noise.gate_weight(times, g, gate, 0.9, PERIOD) == close(g, 1e-9)


def test_a_sinusoidal_gate_weights_the_driver_by_its_slope_over_the_window():
    times = np.arange(2 * PER_PERIOD) * STEP
    phase = 2 * math.pi * (times - 100e-12) / PERIOD
    gate = 0.9 + 0.9 * np.sin(phase)
    g = window(times, [100e-12, 300e-12], 80e-12, 0.01)
    weight = noise.gate_weight(times, g, gate, 0.9, PERIOD)
    # the slope at the crossing is the peak, so the window's edges count cos^2 of their phase
    half = math.pi * 80e-12 / PERIOD
    expected = 0.01 ** 2 * 2 / (2 * math.pi) * (half + math.sin(2 * half) / 2)
    assert np.mean(weight ** 2) == close(expected, 1e-3)
    assert np.all(weight[g > 0] > 0)


@pytest.mark.parametrize("change", ["negative_g", "no_edge", "short"])
def test_bad_driver_weights_raise(change):
    times, g, gate, _ = synthetic()
    if change == "negative_g":
        g = -g
    elif change == "no_edge":
        gate = np.full(len(times), 1.8)
    else:
        g = g[:-1]
    with pytest.raises(noise.NoiseError):
        noise.gate_weight(times, g, gate, 0.9, PERIOD)

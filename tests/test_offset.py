import copy
import json
import math
import pathlib

import numpy as np
import pytest

from model import offset

CASES = pathlib.Path(__file__).parent / "cases"


def parameters():
    return json.loads((CASES / "offset_params.json").read_text())


def test_contributions_add_as_root_sum_square():
    sigmas = offset.contribution_sigmas({"load": (300.0, 0.004), "pair": (-0.4, 4.0)})
    assert sigmas == pytest.approx({"load": 1.2, "pair": 1.6})
    assert offset.raw_sigma({"load": (300.0, 0.004), "pair": (-0.4, 4.0)}) == pytest.approx(2.0)


def test_sampled_raw_sigma_matches_the_sum():
    figures = offset.summary(offset.sample(parameters(), 20000, seed=3))
    assert figures["offset_raw_sigma_mv"] == pytest.approx(2.0, rel=0.03)


@pytest.mark.parametrize("raw, code", [(13.1, 6), (-13.1, -6), (1.9, 0), (-1.9, 0), (2.1, 1), (61.9, 30),
                                       (62.1, 31), (-62.1, -31), (0.3, 0)])
def test_known_offset_ends_at_its_code(raw, code):
    weights = [2.0, 4.0, 8.0, 16.0, 32.0]
    polarity, magnitude, residual = offset.search([raw], weights, weights)
    assert int(np.where(polarity, magnitude, -magnitude)[0]) == code
    assert residual[0] == pytest.approx(raw - 2.0 * code)
    assert 0 <= abs(residual[0]) < 2.0


@pytest.mark.parametrize("raw", [63.0, 90.0, -63.0, -90.0])
def test_offset_beyond_range_saturates(raw):
    weights = [2.0, 4.0, 8.0, 16.0, 32.0]
    polarity, magnitude, residual = offset.search([raw], weights, weights)
    assert magnitude[0] == offset.FULL_SCALE
    assert bool(polarity[0]) == (raw > 0)
    assert residual[0] == pytest.approx(raw - math.copysign(62.0, raw))


def test_unequal_halves_take_their_own_weights():
    polarity, magnitude, residual = offset.search([10.5, -10.5], [1.0, 2.0, 4.0, 8.0, 16.0], [2.0, 4.0, 8.0, 16.0, 32.0])
    assert list(np.where(polarity, magnitude, -magnitude)) == [10, -5]
    assert residual == pytest.approx([0.5, -0.5])


def test_unsettled_step_changes_a_decision():
    weights = [2.0, 4.0, 8.0, 16.0, 32.0]
    _, settled, _ = offset.search([20.5], weights, weights, tau_ns=3.0, wait_ns=30.0)
    _, slow, _ = offset.search([20.5], weights, weights, tau_ns=30.0, wait_ns=30.0)
    assert settled[0] == 10
    assert slow[0] != 10


def test_comparator_offset_moves_the_code():
    weights = [2.0, 4.0, 8.0, 16.0, 32.0]
    _, magnitude, _ = offset.search([13.1], weights, weights, comparator_mv=-1.5)
    assert magnitude[0] == 5


def test_bit_errors_average_their_units():
    units = np.zeros(31)
    units[15:31] = 0.01
    units[0] = -0.02
    assert offset.bit_errors(units) == pytest.approx([-0.02, 0, 0, 0, 0.01])


def test_fixed_seed_repeats():
    first = offset.sample(parameters(), 500, seed=7)
    again = offset.sample(parameters(), 500, seed=7)
    other = offset.sample(parameters(), 500, seed=8)
    assert np.array_equal(first["calibrated_mv"], again["calibrated_mv"])
    assert not np.array_equal(first["raw_mv"], other["raw_mv"])


def test_wrong_dac_sign_is_refused():
    swapped = parameters()
    swapped["dac"]["weights_pos_mv"] = [-value for value in swapped["dac"]["weights_pos_mv"]]
    with pytest.raises(offset.OffsetError, match="wrong way"):
        offset.sample(swapped, 10)
    swapped = parameters()
    swapped["dac"]["weights_neg_mv"][4] = -32.0
    with pytest.raises(offset.OffsetError, match="wrong way"):
        offset.sample(swapped, 10)


@pytest.mark.parametrize("change", [
    lambda table: table.pop("comparator_sigma_mv"),
    lambda table: table["contributions"]["load"].pop("spread"),
    lambda table: table["contributions"]["pair"].update(spread=-1.0),
    lambda table: table.update(comparator_noise_mv=float("nan")),
    lambda table: table.update(settle_tau_ns="fast"),
    lambda table: table.update(settle_tau_ns=0),
    lambda table: table["dac"].update(weights_pos_mv=[2.0, 4.0]),
    lambda table: table["dac"].update(unit_spread=-0.01),
    lambda table: table.update(contributions={}),
    lambda table: table.pop("dac"),
])
def test_missing_or_garbled_inputs_are_refused(change):
    broken = copy.deepcopy(parameters())
    change(broken)
    with pytest.raises(offset.OffsetError):
        offset.sample(broken, 10)


def test_garbled_file_is_refused():
    with pytest.raises(ValueError):
        offset.load(CASES / "offset_params_garbled.json")


def test_duty_of_a_sinusoid_against_a_level():
    from benches.offset_runs import duty
    time = np.linspace(0, 4e-9, 4001)
    wave = np.sin(2 * math.pi * time / 400e-12)
    assert duty(time, wave, np.full_like(time, 0.3)) == pytest.approx((math.pi - 2 * math.asin(0.3)) / (2 * math.pi),
                                                                      abs=1e-4)
    assert duty(time, np.full_like(time, 0.3), wave) == pytest.approx((math.pi + 2 * math.asin(0.3)) / (2 * math.pi),
                                                                      abs=1e-4)


def test_duty_refuses_garbled_waveforms():
    from benches.blockruns import BenchError
    from benches.offset_runs import duty
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(BenchError):
        duty(time, np.zeros(99), np.zeros(100))
    with pytest.raises(BenchError):
        duty(time[::-1], np.zeros(100), np.zeros(100))
    with pytest.raises(BenchError):
        duty(time, np.full(100, np.nan), np.zeros(100))


def test_rtl_include_carries_the_corner_values():
    from model import rtl_include
    text = rtl_include.include(parameters(), "the offset_model run at test")
    lines = text.splitlines()
    assert lines[0].startswith("// Generated by python3 -m model.rtl_include")
    assert "localparam real LSB_POS_MV = 2.000000;" in lines
    assert "localparam real RANGE_NEG_MV = 62.000000;" in lines
    assert "localparam real COMPARATOR_SIGMA_MV = 0.000000;" in lines


@pytest.mark.parametrize("change", [
    lambda table: table["dac"].update(full_pos_mv=31.0),
    lambda table: table["dac"].update(full_neg_mv=124.0),
    lambda table: table["dac"].update(weights_pos_mv=["2.0", 4.0, 8.0, 16.0, 32.0]),
    lambda table: table["dac"].update(full_pos_mv="62"),
    lambda table: table.update(comparator_sigma_mv="0.5"),
    lambda table: table["dac"].pop("full_neg_mv"),
])
def test_rtl_include_refuses_strings_and_a_contradicting_full_scale(change):
    from model import rtl_include
    broken = copy.deepcopy(parameters())
    change(broken)
    with pytest.raises(offset.OffsetError):
        rtl_include.include(broken, "a broken run")


def test_rtl_include_main_fails_in_one_line(tmp_path, capsys):
    from model import rtl_include
    broken = copy.deepcopy(parameters())
    broken["dac"]["full_pos_mv"] = 10.0
    path = tmp_path / "offset_params.json"
    path.write_text(json.dumps(broken))
    assert rtl_include.main([str(path)]) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("rtl_include: dac: full_pos_mv") and "\n" not in error

import math
import pathlib
import re

import numpy as np
import pytest

from benches import blockruns

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_passes_give_a_sinusoid_its_slopes_and_signs():
    times = np.arange(4000) * 1.6e-9 / 4000
    values = 0.4 * np.sin(2 * math.pi * 2.5e9 * times + 0.1) + 0.9
    rising, falling = blockruns.passes(values, 0.9, 4)
    peak = 0.4 * 2 * math.pi * 2.5e9
    assert blockruns.mean_slope(times, values, rising) == pytest.approx(peak, rel=1e-4)
    assert blockruns.mean_slope(times, values, falling) == pytest.approx(-peak, rel=1e-4)


def test_passes_tell_a_skewed_edge_from_the_other():
    times = np.arange(4000) * 1.6e-9 / 4000
    phase = np.mod(times * 2.5e9, 1.0)
    # a sawtooth: slow rise over 0.9 of the period, fast fall over 0.1
    values = np.where(phase < 0.9, phase / 0.9, (1.0 - phase) / 0.1)
    rising, falling = blockruns.passes(values, 0.5, 4)
    assert blockruns.mean_slope(times, values, rising) == pytest.approx(2.5e9 / 0.9, rel=1e-3)
    assert blockruns.mean_slope(times, values, falling) == pytest.approx(-2.5e9 / 0.1, rel=1e-3)


def test_passes_take_a_pass_lost_at_the_window_end():
    times = np.arange(4000) * 1.6e-9 / 4000
    # the first rising pass lies before the first sample
    values = 0.4 * np.sin(2 * math.pi * 2.5e9 * times + 1e-4) + 0.9
    rising, falling = blockruns.passes(values, 0.9, 4)
    assert (len(rising), len(falling)) == (3, 4)


@pytest.mark.parametrize("level", [0.99, 2.0])
def test_passes_refuse_ringing_or_no_edge(level):
    times = np.arange(4000) * 1.6e-9 / 4000
    values = np.sin(2 * math.pi * 2.5e9 * times) + 0.05 * np.sin(2 * math.pi * 40e9 * times)
    with pytest.raises(blockruns.BenchError):
        blockruns.passes(values, level, 4)


def test_own_noise_sums_each_device_once():
    log = (CASES / "noise_parts.log").read_text()
    own = blockruns.own_noise(log, "xlip.mid", ["xlip.xm3", "xlip.xm4"])
    assert own == pytest.approx(9e-18 + 16e-18, rel=1e-5, abs=0)
    assert blockruns.own_noise(log, "xlip.first", ["xlip.xr1"]) == pytest.approx(4e-18, rel=1e-5, abs=0)


def test_own_noise_refuses_parts_that_miss_the_total():
    log = (CASES / "noise_parts.log").read_text().replace("onoise_spectrum = 1.315295e-08",
                                                          "onoise_spectrum = 2.630590e-08")
    with pytest.raises(blockruns.BenchError, match="add to"):
        blockruns.own_noise(log, "xlip.mid", ["xlip.xm3", "xlip.xm4"])


@pytest.mark.parametrize("log", ["", "onoise_spectrum = 1e-8\n", "No. of Data Rows : 1\n"])
def test_own_noise_refuses_a_log_without_parts(log):
    with pytest.raises(blockruns.BenchError):
        blockruns.own_noise(log, "xlip.mid", ["xlip.xm3"])


def test_own_noise_refuses_devices_that_are_not_there():
    log = (CASES / "noise_parts.log").read_text()
    with pytest.raises(blockruns.BenchError, match="no noise"):
        blockruns.own_noise(log, "xlip.out", ["xlip.xm5", "xlip.xm6"])


def test_stages_follow_the_chain_from_gate_to_output(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "lo_input_chain.spice"))
    assert blockruns.lo_input_stages() == [("first", ["xm1", "xm2", "xr1"]), ("mid", ["xm3", "xm4"]),
                                           ("out", ["xm5", "xm6"])]


@pytest.mark.parametrize("case", ["lo_input_broken.spice", "lo_input_missing.spice", "noise_parts.log"])
def test_stages_refuse_a_broken_or_missing_cell(monkeypatch, case):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / case))
    with pytest.raises((blockruns.BenchError, OSError)):
        blockruns.lo_input_stages()


def test_own_spectrum_sums_each_device_over_the_sweep():
    table = blockruns.signals.read_table(CASES / "noise_parts_sweep.txt")
    own = blockruns.own_spectrum(table, "xlip.mid", ["xlip.xm3", "xlip.xm4"], np.array([50e6, 2.55e9]))
    assert own == pytest.approx([9e-18 + 16e-18, 36e-18 + 64e-18], rel=1e-6, abs=0)
    assert blockruns.own_spectrum(table, "xlip.mid", ["xlip.xm4"], np.array([50e6, 2.55e9])) == pytest.approx(
        [16e-18, 64e-18], rel=1e-6, abs=0)


def test_own_spectrum_refuses_a_device_silent_at_one_frequency_or_other_frequencies():
    table = blockruns.signals.read_table(CASES / "noise_parts_sweep.txt")
    with pytest.raises(blockruns.BenchError, match="no noise"):
        blockruns.own_spectrum(table, "xlip.out", ["xlip.xm5"], np.array([50e6, 2.55e9]))
    with pytest.raises(blockruns.BenchError, match="sidebands"):
        blockruns.own_spectrum(table, "xlip.mid", ["xlip.xm3"], np.array([50e6, 2.45e9]))
    with pytest.raises(blockruns.BenchError, match="sidebands"):
        blockruns.own_spectrum(table, "xlip.mid", ["xlip.xm3"], np.array([50e6]))


def test_own_spectrum_refuses_parts_that_miss_the_total():
    table = blockruns.signals.read_table(CASES / "noise_parts_sweep.txt")
    table["onoise_spectrum"] = table["onoise_spectrum"] * np.array([1.0, 1.5])
    with pytest.raises(blockruns.BenchError, match="add to"):
        blockruns.own_spectrum(table, "xlip.mid", ["xlip.xm3"], np.array([50e6, 2.55e9]))


def test_sidebands_pair_the_lower_and_upper_sweeps():
    (upper_sweep, upper), (lower_sweep, lower) = blockruns.sidebands()
    assert upper[0] == blockruns.F_IF and upper[2] == 2 * blockruns.F_LO + blockruns.F_IF
    assert lower[0] == blockruns.F_LO - blockruns.F_IF and len(lower) == blockruns.HARMONICS
    spectrum = blockruns.sideband_spectrum(np.arange(len(upper)) + 100.0, np.arange(len(lower)) + 1.0)
    assert spectrum[0] == 100.0
    assert spectrum[3] == (3.0, 103.0)
    with pytest.raises(blockruns.BenchError):
        blockruns.sideband_spectrum(upper[:-1], lower)


@pytest.mark.parametrize("gm_p, gm_n, expected", [(0.01, 0.01, 0.01), (0.03, 0.01, 0.015), (0.01, 0.03, 0.015),
                                                  (0.02, 0.0, 0.0), (0.0, 0.0, 0.0)])
def test_differential_gm_of_the_pair(gm_p, gm_n, expected):
    assert blockruns.differential_gm([gm_p], [gm_n])[0] == pytest.approx(expected, rel=1e-12, abs=1e-15)


@pytest.mark.parametrize("gm_n", [-0.01, math.nan])
def test_differential_gm_refuses_bad_gm(gm_n):
    with pytest.raises(blockruns.BenchError):
        blockruns.differential_gm([0.01], [gm_n])


def ramps(times, edge, up, down, level=0.9, swing=0.9, high=200e-12):
    """A wave over 400 ps periods that rises through level at edge and falls through it high later, with slopes
    up and down."""
    period = 400e-12
    phase = np.mod(times - edge + (period - high) / 2, period)
    middle = (period - high) / 2
    rising = np.clip(level + up * (phase - middle), level - swing, level + swing)
    falling = np.clip(level - down * (phase - middle - high), level - swing, level + swing)
    return np.where(phase < middle + high / 2, rising, falling)


def test_edge_windows_span_from_the_input_pass_to_the_output_pass():
    times = np.arange(4000) * 1.6e-9 / 4000
    source = ramps(times, 100e-12, 30e9, 60e9)
    # the output rises 40 ps after the source falls, and falls 25 ps after it rises
    output = ramps(times, 340e-12, 20e9, 50e9, level=0.8, high=185e-12)
    windows = blockruns.edge_windows(times, source, 0.9, output, 0.8, 4, 4)
    span, slope, points, at_pass = windows[1]
    assert span == pytest.approx(40e-12, rel=1e-3, abs=0)
    assert slope == pytest.approx(20e9, rel=1e-3)
    assert points[-1][1] == pytest.approx(0.8, abs=2e-3)
    assert at_pass[1] == pytest.approx(0.8, abs=2e-3)
    assert points[0][0] == pytest.approx(0.9 - 60e9 * 10e-12, abs=2e-3)
    assert points[0][1] == pytest.approx(0.8 - 20e9 * 30e-12, abs=2e-3)
    span, slope, points, _ = windows[-1]
    assert span == pytest.approx(25e-12, rel=1e-3, abs=0)
    assert slope == pytest.approx(-50e9, rel=1e-3)
    assert points[-1][1] == pytest.approx(0.8, abs=2e-3)


def test_edge_windows_run_on_to_the_next_nodes_pass():
    times = np.arange(4000) * 1.6e-9 / 4000
    source = ramps(times, 100e-12, 30e9, 60e9)
    output = ramps(times, 340e-12, 20e9, 50e9, level=0.8, high=185e-12)
    # the next node falls 30 ps after the output rises, and rises 15 ps after it falls
    following = ramps(times, 540e-12, 40e9, 40e9, level=1.0, high=230e-12)
    windows = blockruns.edge_windows(times, source, 0.9, output, 0.8, 4, 4, following, 1.0)
    span, slope, points, at_pass = windows[1]
    assert span == pytest.approx(70e-12, rel=1e-3, abs=0)
    assert slope == pytest.approx(20e9, rel=1e-3)
    assert at_pass[1] == pytest.approx(0.8, abs=2e-3)
    assert points[-1][1] == pytest.approx(0.8 + 20e9 * 30e-12, abs=2e-3)
    assert points[0][1] == pytest.approx(0.8 + 20e9 * (30e-12 - 52.5e-12), abs=2e-3)
    span, slope, points, at_pass = windows[-1]
    assert span == pytest.approx(40e-12, rel=1e-3, abs=0)
    assert slope == pytest.approx(-50e9, rel=1e-3)
    assert at_pass[1] == pytest.approx(0.8, abs=2e-3)
    with pytest.raises(blockruns.BenchError, match="needs its level"):
        blockruns.edge_windows(times, source, 0.9, output, 0.8, 4, 4, following)


def test_edge_windows_refuse_an_output_that_does_not_switch():
    times = np.arange(4000) * 1.6e-9 / 4000
    source = ramps(times, 100e-12, 30e9, 60e9)
    with pytest.raises(blockruns.BenchError):
        blockruns.edge_windows(times, source, 0.9, np.full(4000, 1.8), 0.8, 4, 4)


def test_periodic_value_wraps_round_the_window():
    times = np.arange(100) * 4e-12
    values = np.sin(2 * math.pi * times / 400e-12)
    assert blockruns.periodic_value(times, values, np.array([-100e-12, 500e-12])) == pytest.approx([-1.0, 1.0],
                                                                                                  abs=2e-3)


def test_own_noise_without_flicker_takes_off_the_1_over_f_part():
    log = (CASES / "noise_parts.log").read_text()
    parts = dict(re.findall(r"^\s*(onoise\S*)\s*=\s*(\S+)", log, re.M))
    total = float(parts.pop("onoise_spectrum"))
    own = blockruns.own_parts({name: float(number) for name, number in parts.items()}, total, "xlip.mid",
                              ["xlip.xm3", "xlip.xm4"], flicker=False)
    assert float(own) == pytest.approx(9e-18 + 16e-18 - 1.077033e-09 ** 2, rel=1e-5, abs=0)
    kept = blockruns.own_parts({name: float(number) for name, number in parts.items()}, total, "xlip.mid",
                               ["xlip.xm4"], flicker=False)
    assert float(kept) == pytest.approx(16e-18, rel=1e-5, abs=0)


def test_level_passes_pick_their_direction():
    times = np.arange(1000) * 1e-12
    values = np.sin(2 * math.pi * times / 400e-12)
    assert blockruns.level_passes(times, values, 0.5, -1) == pytest.approx([166.667e-12, 566.667e-12, 966.667e-12],
                                                                          abs=0.5e-12)
    assert blockruns.level_passes(times, values, 0.5, 1) == pytest.approx([33.333e-12, 433.333e-12, 833.333e-12],
                                                                         abs=0.5e-12)
    assert len(blockruns.level_passes(times, values, 0.5)) == 6


def test_edge_windows_run_on_to_the_end_of_the_pairs_window():
    times = np.arange(4000) * 1.6e-9 / 4000
    source = ramps(times, 100e-12, 30e9, 60e9)
    output = ramps(times, 340e-12, 20e9, 50e9, level=0.8, high=185e-12)
    # g opens 10 ps before each output pass and closes 20 ps after it, two windows a period
    phase = np.mod(times, 400e-12)
    g = (((phase > 330e-12) & (phase < 360e-12)) | ((phase > 115e-12) & (phase < 145e-12))).astype(float)
    windows = blockruns.edge_windows(times, source, 0.9, output, 0.8, 4, 4, g, 0.1, -1)
    assert windows[1][0] == pytest.approx(60e-12, rel=2e-2, abs=0)
    assert windows[-1][0] == pytest.approx(45e-12, rel=2e-2, abs=0)


def test_edge_windows_start_where_the_pulling_device_turns_on():
    times = np.arange(4000) * 1.6e-9 / 4000
    source = ramps(times, 100e-12, 30e9, 60e9)
    output = ramps(times, 340e-12, 20e9, 50e9, level=0.8, high=185e-12)
    # the source falls through 1.3 V 6.7 ps before its trip pass, and rises through 0.45 V 15 ps before
    windows = blockruns.edge_windows(times, source, 0.9, output, 0.8, 4, 4, start={1: 1.3, -1: 0.45})
    assert windows[1][0] == pytest.approx(40e-12 + 0.4 / 60e9, rel=1e-3, abs=0)
    assert windows[-1][0] == pytest.approx(25e-12 + 0.45 / 30e9, rel=1e-3, abs=0)
    assert windows[1][1] == pytest.approx(20e9, rel=1e-3)


def test_start_levels_take_each_polarity_of_the_stage():
    found = {"xlip.xm3": ("n", 0.42), "xlip.xm4": ("p", 0.51), "xlin.xm3": ("n", 0.44), "xdrv.x1": ("n", 0.6),
             "xdrv.x0": ("p", 0.7)}
    assert blockruns.start_levels(found, ["xlip.xm3", "xlip.xm4"], 1.8) == pytest.approx({1: 1.29, -1: 0.42})
    assert blockruns.start_levels(found, ["xdrv"], 1.8) == pytest.approx({1: 1.1, -1: 0.6})
    with pytest.raises(blockruns.BenchError, match="lack"):
        blockruns.start_levels(found, ["xlin.xm3"], 1.8)


def test_gate_resistance_comes_from_the_top_and_holds_the_finger_geometry():
    name, value = blockruns.gate_resistance()
    assert name == "R_gate"
    typical = eval(value.strip("{}"), {"rp1": 48.2, "rcp1": 145.28})
    assert typical == pytest.approx((48.2 * 4 / 1.8 + (1.5 * 48.2 + 72.64) / 2) / 35, rel=1e-6)
    assert 5.0 < typical < 5.3
    high = eval(value.strip("{}"), {"rp1": 53.52, "rcp1": 213.88})
    assert high > typical


@pytest.mark.parametrize("case", ["top_gate_resistance_twice.sp", "top_gate_resistance_garbled.sp",
                                  "top_gate_resistance_missing.sp"])
def test_gate_resistance_refuses_a_top_without_exactly_one_readable_resistor(case):
    with pytest.raises(blockruns.BenchError, match="gate resistance"):
        blockruns.gate_resistance((CASES / case).read_text())


def tone_table(end=40e-9):
    times = np.arange(int(round(end / 1e-12)) + 1) * 1e-12
    f_if, f_rf, f_lo = blockruns.F_IF, blockruns.F_RF, blockruns.F_LO
    return {
        "time": times,
        "if_current": 3e-8 * np.cos(2 * math.pi * f_if * times + 0.3),
        # the LO's own current is orthogonal to the RF over the window
        "pair_current": 2e-3 + 6e-8 * np.cos(2 * math.pi * f_rf * times) + 1e-4 * np.cos(2 * math.pi * f_lo * times),
        "m1_current": 2e-3 + 1.2e-7 * np.sin(2 * math.pi * f_rf * times + 0.5),
        "internal": 6e-6 * np.cos(2 * math.pi * f_if * times + 0.3) + 0.02 * np.cos(2 * math.pi * f_lo * times),
        "pins": -4.8e-6 * np.sin(2 * math.pi * f_if * times),
    }


def test_tone_factors_refer_c1_to_the_pair_and_take_each_ratio():
    factors = blockruns.tone_factors(tone_table(), amplitude=1e-6)
    expected = {"c1": 0.5, "c1_m1": 0.25, "gm_pair": 0.06, "gm_m1": 0.12, "if_current": 0.03, "z_if": 200.0,
                "follower_gain": 0.8}
    for name, number in expected.items():
        assert factors[name] == pytest.approx(number, rel=2e-3), name


def test_tone_factors_tell_the_pair_from_m1():
    table = tone_table()
    table["pair_current"], table["m1_current"] = table["m1_current"], table["pair_current"]
    factors = blockruns.tone_factors(table, amplitude=1e-6)
    assert factors["c1"] == pytest.approx(0.25, rel=2e-3)
    assert factors["c1_m1"] == pytest.approx(0.5, rel=2e-3)


@pytest.mark.parametrize("column", ["pins", "pair_current", "time"])
def test_tone_factors_refuse_a_missing_column(column):
    table = tone_table()
    del table[column]
    with pytest.raises(blockruns.BenchError, match="lacks"):
        blockruns.tone_factors(table, amplitude=1e-6)


def test_tone_factors_refuse_a_silent_column_or_a_short_run():
    table = tone_table()
    table["internal"] = np.zeros_like(table["time"])
    with pytest.raises(blockruns.BenchError, match="no internal"):
        blockruns.tone_factors(table, amplitude=1e-6)
    table = tone_table()
    table["pins"][30000] = np.nan
    with pytest.raises(blockruns.BenchError, match="not finite"):
        blockruns.tone_factors(table, amplitude=1e-6)
    with pytest.raises(blockruns.signals.MeasureError, match="outside the run"):
        blockruns.tone_factors(tone_table(end=30e-9), amplitude=1e-6)
    with pytest.raises(blockruns.BenchError, match="positive"):
        blockruns.tone_factors(tone_table(), amplitude=0.0)

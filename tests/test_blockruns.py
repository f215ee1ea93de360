import math
import pathlib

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
    assert own == pytest.approx(9e-18 + 16e-18, rel=1e-5)
    assert blockruns.own_noise(log, "xlip.first", ["xlip.xr1"]) == pytest.approx(4e-18, rel=1e-5)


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

import math

import numpy as np
import pytest

from benches.post import system

VDD = 1.8
STROBE_AT, DONE_AT, TONE_AT, STOP_AT = 30e-9, 40e-9, 60e-9, 80e-9


def write_run(folder, rf_available, gain, lo_frequency=2.5e9, rf_frequency=2.45e9, raw=5e-3, trimmed=-1e-3,
              drop=None):
    time = np.arange(0, STOP_AT + 1e-15, 2e-12)
    step = lambda at: np.where(time >= at, VDD, 0.0)
    tone = time >= TONE_AT
    columns = {
        "v(rf_emf)": np.where(tone, 2 * rf_available * np.sin(2 * math.pi * rf_frequency * (time - TONE_AT)), 0.0),
        "v(lop_emf)": 0.4 * np.sin(2 * math.pi * lo_frequency * time),
        "v(strobe)": step(STROBE_AT),
        "v(done)": step(DONE_AT),
        "v(trim_sign)": step(DONE_AT),
        "v(trim4)": np.zeros_like(time), "v(trim3)": np.zeros_like(time), "v(trim2)": step(DONE_AT),
        "v(trim1)": np.zeros_like(time), "v(trim0)": step(DONE_AT),
        "v(vdd)": np.full_like(time, VDD),
    }
    difference = np.where(time < DONE_AT, raw, trimmed) + np.where(
        tone, gain * rf_available * np.cos(2 * math.pi * 50e6 * (time - TONE_AT)), 0.0)
    columns["v(ifp)"] = 0.9 + difference / 2
    columns["v(ifn)"] = 0.9 - difference / 2
    if drop:
        columns.pop(drop)
    names = ["time"] + list(columns)
    data = np.column_stack([time] + list(columns.values()))
    np.savetxt(folder / "system.txt", data, header=" ".join(names), comments="", fmt="%.9e")


def figures(output):
    return {name.strip(): float(number) for name, number in
            (line.split("=") for line in output.splitlines() if "=" in line)}


@pytest.mark.parametrize("available", [1e-3, 30e-3])
def test_gain_is_taken_from_the_run_amplitude(tmp_path, monkeypatch, capsys, available):
    write_run(tmp_path, available, gain=10.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert system.main() == 0
    found = figures(capsys.readouterr().out)
    assert found["cvg_db"] == pytest.approx(20.0, abs=0.05)
    assert found["rf_available_mv"] == pytest.approx(available * 1e3, rel=1e-3)
    assert found["offset_raw_signed_mv"] == pytest.approx(5.0, abs=0.01)
    assert found["offset_signed_mv"] == pytest.approx(-1.0, abs=0.01)
    assert found["trim_code"] == 5


@pytest.mark.parametrize("change", [dict(lo_frequency=2.4e9), dict(rf_frequency=2.5e9), dict(drop="v(lop_emf)"),
                                    dict(drop="v(done)")])
def test_a_run_off_the_assumed_frequencies_or_short_of_a_vector_fails(tmp_path, monkeypatch, capsys, change):
    write_run(tmp_path, 1e-3, gain=10.0, **change)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert system.main() == 1
    assert "cvg_db" not in capsys.readouterr().out

#!/usr/bin/env python3
"""Offsets before and after calibration and the gain of the calibrated mixer, from the system bench."""
import os
import pathlib
import sys

import numpy as np

from measure import signals

F_LO = 2.5e9
F_RF = 2.45e9
F_IF = F_LO - F_RF
LO_PERIOD = 1 / F_LO
PERIODS = 20
SETTLE_AFTER_DONE = 12e-9
TONE_WINDOW = 20e-9
PURITY = 0.01


def source_tone(time, values, frequency, name):
    """Peak amplitude of a source that must be a single tone at the frequency that the figures assume."""
    start = time[-1] - TONE_WINDOW
    amplitude = abs(signals.tone(time, values, frequency, start, TONE_WINDOW))
    _, samples = signals.window(time, values, start, TONE_WINDOW)
    rms = float(np.sqrt(np.mean(samples ** 2)))
    if amplitude == 0 or abs(amplitude / np.sqrt(2) / rms - 1) > PURITY:
        raise signals.MeasureError(f"{name} is not a tone at {frequency / 1e9:g} GHz in the last {TONE_WINDOW * 1e9:g} ns")
    return amplitude


def calibrated(table, time, difference, vdd, tone_at):
    """Offset after calibration, the code and the gain, or None when done never rose."""
    try:
        done = signals.crossing(time, table["v(done)"], vdd / 2)
    except signals.MeasureError:
        return None
    start = done + SETTLE_AFTER_DONE
    if start + PERIODS * LO_PERIOD > tone_at or time[-1] - TONE_WINDOW < tone_at:
        raise signals.MeasureError(f"done rose at {done * 1e9:.1f} ns, too late for the offset and tone windows")
    offset = signals.mean_over_periods(time, difference, start, PERIODS, LO_PERIOD)
    tone = signals.tone(time, difference, F_IF, time[-1] - TONE_WINDOW, TONE_WINDOW)
    available = source_tone(time, table["v(rf_emf)"], F_RF, "the RF source") / 2
    code = sum(int(table[f"v(trim{bit})"][-1] > vdd / 2) << bit for bit in range(5))
    sign = 1 if table["v(trim_sign)"][-1] > vdd / 2 else -1
    return done, sign * code, offset, signals.db20(abs(tone) / available), available


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = signals.read_table(folder / "system.txt")
        time = table["time"]
        vdd = float(table["v(vdd)"][-1])
        difference = table["v(ifp)"] - table["v(ifn)"]
        source_tone(time, table["v(lop_emf)"], F_LO, "the LO source")
        quiet = np.nonzero(np.abs(table["v(rf_emf)"]) > 1e-7)[0]
        tone_at = time[quiet[0] - 1] if len(quiet) else time[-1]

        first_strobe = signals.crossing(time, table["v(strobe)"], vdd / 2)
        raw = signals.mean_over_periods(time, difference, first_strobe - PERIODS * LO_PERIOD, PERIODS, LO_PERIOD)
        result = calibrated(table, time, difference, vdd, tone_at)
    except (signals.MeasureError, KeyError) as error:
        print(f"system post: {error}", file=sys.stderr)
        return 1

    print(f"offset_raw_mv = {abs(raw) * 1e3:.4f}")
    print(f"offset_raw_signed_mv = {raw * 1e3:.4f}")
    if result is None:
        print("system post: done never rose, so offset_mv and cvg_db are not given")
        return 0
    done, code, offset, gain, available = result
    print(f"done_ns = {done * 1e9:.3f}")
    print(f"trim_code = {code}")
    print(f"offset_signed_mv = {offset * 1e3:.4f}")
    print(f"offset_mv = {abs(offset) * 1e3:.4f}")
    print(f"rf_available_mv = {available * 1e3:.4f}")
    print(f"cvg_db = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

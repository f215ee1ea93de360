#!/usr/bin/env python3
"""Offsets before and after calibration and the gain of the calibrated mixer, from the system bench."""
import os
import pathlib
import sys

import numpy as np

from measure import signals

LO_PERIOD = 400e-12
PERIODS = 20
SETTLE_AFTER_DONE = 12e-9
TONE_WINDOW = 20e-9
AVAILABLE = 1e-3
F_IF = 50e6


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = signals.read_table(folder / "system.txt")
        time = table["time"]
        vdd = float(table["v(vdd)"][-1])
        difference = table["v(ifp)"] - table["v(ifn)"]
        quiet = np.nonzero(np.abs(table["v(rf_emf)"]) > 1e-7)[0]
        tone_at = time[quiet[0] - 1] if len(quiet) else time[-1]

        first_strobe = signals.crossing(time, table["v(strobe)"], vdd / 2)
        raw = signals.mean_over_periods(time, difference, first_strobe - PERIODS * LO_PERIOD, PERIODS, LO_PERIOD)
        print(f"offset_raw_mv = {abs(raw) * 1e3:.4f}")
        print(f"offset_raw_signed_mv = {raw * 1e3:.4f}")
    except (signals.MeasureError, KeyError) as error:
        print(f"system post: {error}", file=sys.stderr)
        return 1

    try:
        done = signals.crossing(time, table["v(done)"], vdd / 2)
    except signals.MeasureError:
        print("system post: done never rose, so offset_mv and cvg_db are not given")
        return 0
    start = done + SETTLE_AFTER_DONE
    if start + PERIODS * LO_PERIOD > tone_at or time[-1] - TONE_WINDOW < tone_at:
        print(f"system post: done rose at {done * 1e9:.1f} ns, too late for the offset and tone windows", file=sys.stderr)
        return 1
    try:
        offset = signals.mean_over_periods(time, difference, start, PERIODS, LO_PERIOD)
        tone = signals.tone(time, difference, F_IF, time[-1] - TONE_WINDOW, TONE_WINDOW)
        code = sum(int(table[f"v(trim{bit})"][-1] > vdd / 2) << bit for bit in range(5))
        sign = 1 if table["v(trim_sign)"][-1] > vdd / 2 else -1
    except (signals.MeasureError, KeyError) as error:
        print(f"system post: {error}", file=sys.stderr)
        return 1
    print(f"done_ns = {done * 1e9:.3f}")
    print(f"trim_code = {sign * code}")
    print(f"offset_signed_mv = {offset * 1e3:.4f}")
    print(f"offset_mv = {abs(offset) * 1e3:.4f}")
    print(f"cvg_db = {signals.db20(abs(tone) / AVAILABLE):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Conversion gain, IF roll-off and S11 from the conversion bench's two runs."""
import os
import pathlib
import sys

from measure import signals

AVAILABLE = 1e-3
START, LENGTH = 20e-9, 20e-9
F_RF, F_RF_HIGH, F_LO = 2.45e9, 2.40e9, 2.5e9


def if_gain(table, frequency, available):
    difference = table["v(ifp)"] - table["v(ifn)"]
    return abs(signals.tone(table["time"], difference, frequency, START, LENGTH)) / available


def figures(folder):
    """The bench's figures from the two runs in a folder."""
    small = signals.read_table(folder / "conversion_1mv.txt")
    large = signals.read_table(folder / "conversion_2mv.txt")
    time = small["time"]
    cvg = signals.db20(if_gain(small, F_LO - F_RF, AVAILABLE))
    cvg_100 = signals.db20(if_gain(small, F_LO - F_RF_HIGH, AVAILABLE))
    cvg_large = signals.db20(if_gain(large, F_LO - F_RF, 2 * AVAILABLE))

    port = signals.tone(time, small["v(rfin)"], F_RF, START, LENGTH)
    emf = signals.tone(time, small["v(rf_emf)"], F_RF, START, LENGTH)
    s11 = signals.db20(abs(signals.reflection(port, (emf - port) / 50.0)))

    return {
        "cvg_db": cvg,
        "cvg_emf_db": cvg - 6.0206,
        "if_rolloff_db": cvg_100 - cvg,
        "s11_db": s11,
        "small_signal_db": cvg_large - cvg,
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(folder)
    except (signals.MeasureError, KeyError) as error:
        print(f"conversion post: {error}", file=sys.stderr)
        return 1
    for name, number in found.items():
        print(f"{name} = {number:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

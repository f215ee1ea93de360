#!/usr/bin/env python3
"""Conversion gain and S11 of one operating-condition run, given its RF and LO frequencies in Hz."""
import os
import pathlib
import sys

from measure import signals

AVAILABLE = 1e-3
START, LENGTH = 20e-9, 60e-9


def figures(folder, f_rf, f_lo):
    table = signals.read_table(folder / "operating.txt")
    time = table["time"]
    difference = table["v(ifp)"] - table["v(ifn)"]
    cvg = signals.db20(abs(signals.tone(time, difference, f_lo - f_rf, START, LENGTH)) / AVAILABLE)

    # whole rf periods that come closest to 60 ns, so that the lo leaks next to nothing into the rf bin
    length = round(f_rf * LENGTH) / f_rf
    port = signals.tone(time, table["v(rfin)"], f_rf, START, length)
    emf = signals.tone(time, table["v(rf_emf)"], f_rf, START, length)
    s11 = signals.db20(abs(signals.reflection(port, (emf - port) / 50.0)))
    return {"cvg_db": cvg, "s11_db": s11}


def main(arguments):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        f_rf, f_lo = (float(text) for text in arguments)
        found = figures(folder, f_rf, f_lo)
    except ValueError:
        print("operating post: give the rf and lo frequencies in Hz", file=sys.stderr)
        return 1
    except (signals.MeasureError, KeyError) as error:
        print(f"operating post: {error}", file=sys.stderr)
        return 1
    for name, number in found.items():
        print(f"{name} = {number:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

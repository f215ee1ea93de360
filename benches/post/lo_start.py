#!/usr/bin/env python3
"""Start-up time of the LO chain: from the end of the supply ramp until both switch gates swing full rail."""
import os
import pathlib
import sys

from measure import signals

LO_PERIOD = 400e-12


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = signals.read_table(folder / "lo_start.txt")
        time, supply = table["time"], table["v(vdd)"]
        vdd = float(supply[-1])
        ramp_end = signals.crossing(time, supply, 0.999 * vdd)
        start = signals.start_time(time, table["v(lo_p)"], table["v(lo_n)"], vdd, ramp_end, LO_PERIOD)
    except (signals.MeasureError, KeyError) as error:
        print(f"lo_start post: {error}", file=sys.stderr)
        return 1
    print(f"start_ns = {start * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Phase margin of the LO input stage's self-bias loop from the loop gain that the deck writes."""
import os
import pathlib
import sys

from measure import signals


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = signals.read_table(folder / "lo_loop.txt")
        loop_gain = table["real_t"] + 1j * table["imag_t"]
        margin, unity = signals.phase_margin(table["frequency"], loop_gain)
    except (signals.MeasureError, KeyError) as error:
        print(f"lo_loop post: {error}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"unity_gain_mhz = {unity / 1e6:.3f}")
    print(f"dc_loop_gain = {abs(loop_gain[0]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Conversion gain with the lo at 0.4 V and at 0.2 V a side, and the gain lost between them."""
import os
import pathlib
import sys

from benches.post.conversion import AVAILABLE, F_LO, F_RF, if_gain, signals


def figures(folder):
    full = signals.db20(if_gain(signals.read_table(folder / "lo_level_full.txt"), F_LO - F_RF, AVAILABLE))
    half = signals.db20(if_gain(signals.read_table(folder / "lo_level_half.txt"), F_LO - F_RF, AVAILABLE))
    return {"cvg_lo_full_db": full, "cvg_lo_half_db": half, "lo_level_loss_db": full - half}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(folder)
    except (signals.MeasureError, KeyError) as error:
        print(f"lo_level post: {error}", file=sys.stderr)
        return 1
    for name, number in found.items():
        print(f"{name} = {number:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Draws the datasheet's plot of one system run: IF offset and trim code from power-up to conversion.

Generates doc/system_tt.png (the datasheet shows tt mismatch sample 4) from the system.txt that the system bench writes (wrdata, one time column), e.g.
    python3 doc/plot_system.py build/signoff/puck_fold.sim.system/spec/system/tt_sample_4/system.txt doc/system_tt.png
The trim code is left out while the supply ramps. The differential IF is shown as the mean over each LO period (400 ps), as the offset measurement takes it.
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LO_PERIOD = 400e-12


def main(source, target):
    data = np.loadtxt(source, skiprows=1)
    t, ifp, ifn, done, sign = data[:, 0], data[:, 2], data[:, 3], data[:, 5], data[:, 6]
    vdd = data[:, 12]
    bits = data[:, 7:12] > vdd[:, None] / 2
    magnitude = bits @ np.array([16, 8, 4, 2, 1])
    code = np.where(sign > vdd / 2, -magnitude, magnitude).astype(float)
    code[vdd < 0.9 * vdd[-1]] = np.nan  # the bridge thresholds mean nothing while the supply ramps

    grid = np.arange(t[0], t[-1], LO_PERIOD / 40)
    diff = np.interp(grid, t, ifp - ifn)
    width = 40
    mean = np.convolve(diff, np.ones(width) / width, mode="valid")
    centre = grid[width // 2: width // 2 + len(mean)]

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7.0, 4.2), dpi=100)
    top.plot(centre * 1e9, mean * 1e3, lw=0.8)
    top.set_ylabel("IF p - n, LO-period mean (mV)")
    top.set_ylim(-40, 40)
    top.grid(alpha=0.3)
    bottom.step(t * 1e9, code, where="post", lw=0.9, label="trim code, negative while trim_sign is high")
    bottom.plot(t * 1e9, np.where(done > vdd / 2, 31, np.nan) + 2, lw=3, label="done")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time from power-up (ns)")
    bottom.set_ylim(-34, 36)
    bottom.grid(alpha=0.3)
    bottom.legend(loc="lower right", fontsize=8)
    top.set_title("System run, tt mismatch sample 4, drawn core extracted: calibration, then 1 mV RF at 2.45 GHz", fontsize=9)
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_system.py SYSTEM.txt OUT.png")
    main(sys.argv[1], sys.argv[2])

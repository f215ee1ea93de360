#!/usr/bin/env python3
"""SSB noise figure estimate: .noise of each block at the corner, folded through the commutation function p(t).

Every figure printed here is an estimate, because ngspice has no periodic noise analysis.
"""
import math
import sys

import numpy as np

from benches.blockruns import (BenchError, F_LO, HARMONICS, check_environment, commutation, converted_current,
                               driver_noise, fold, load_noise, settings, signals, switch_noise, transconductor_noise)


def main():
    try:
        check_environment()
        lo = settings()
        current, s_gm, s_src, gm_port = transconductor_noise(lo)
        grid, p, crossing, both, monitors = commutation(lo, current)
        times, values = fold.whole_periods(grid, p, 1 / F_LO)
        c = fold.coefficients(times, values, 1 / F_LO, HARMONICS)
        factor, c1 = fold.fold_factor(times, values, 1 / F_LO)
        tail = fold.harmonic_power(values, c[0]) - float(np.sum(np.abs(c[1:]) ** 2))
        signal, _, _ = converted_current(lo)
        s_switch, gm_switch = switch_noise(lo, current, crossing)
        s_driver = driver_noise(crossing)
        z_if, s_load, _ = load_noise(current)
    except (BenchError, signals.MeasureError, fold.WaveformError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    n_switch = z_if ** 2 * s_switch * both
    n_lo = z_if ** 2 * gm_switch ** 2 * s_driver * both
    n_gm = fold.output_noise(c, tail, s_gm, z_if)
    extra = n_switch + n_lo + s_load
    factor_ssb = fold.noise_factor(c, tail, s_gm, s_src, z_if, extra, signal)
    total = n_gm + extra
    print(f"nf_ssb_db = {10 * math.log10(factor_ssb):.4f}")
    print(f"fold_factor = {factor:.5f}")
    print(f"c1 = {c1:.5f}")
    print(f"c1_tone = {signal:.5f}")
    print(f"gm_port_s = {gm_port:.5f}")
    print(f"z_if_ohm = {z_if:.3f}")
    print(f"crossing_v = {crossing:.4f}")
    print(f"both_on_share = {both:.4f}")
    print(f"share_transconductor = {n_gm / total:.4f}")
    print(f"share_switch = {n_switch / total:.4f}")
    print(f"share_lo = {n_lo / total:.4f}")
    print(f"share_load = {s_load / total:.4f}")
    for name, number in monitors.items():
        print(f"{name} = {number:.4f}")
    print("note: every figure of this bench is an estimate from .noise, folded through p(t)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

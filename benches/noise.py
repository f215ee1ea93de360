#!/usr/bin/env python3
"""SSB noise figure estimate: .noise of each block at the corner, folded through the commutation function p(t).

Every figure printed here is an estimate, because ngspice has no periodic noise analysis.
"""
import math
import sys

import numpy as np

from benches.blockruns import (LO_SIDES, BenchError, F_LO, HARMONICS, check_environment, commutation,
                               converted_current, driver_noise, fold, load_noise, lo_input_noise, lo_slopes, settings,
                               signals, switch_noise, transconductor_noise)
from model import noise


def input_stages(lo, crossing, current):
    """The LO input stages of both sides as jitter terms: own noise and held level from the held chain, slopes from
    the running one.

    pf_lo_driver is one more inversion, so a stage's rising edge sets a rising gate edge when an odd number of
    stages follow it in pf_lo_input.
    """
    names, held = lo_input_noise(crossing, current)
    slopes, gates = lo_slopes(lo, {node: level for node, _, level in held.values()})
    stages = []
    for (side, net), (node, density, _) in held.items():
        rising, falling = slopes[node]
        gate_rising, gate_falling = gates[LO_SIDES[side][2]]
        inversions = len(names) - names.index(net)
        if inversions % 2:
            gate_rising, gate_falling = gate_falling, gate_rising
        stages.append(noise.Stage(f"{side}.{net}", density, rising, falling, gate_rising, gate_falling))
    return names, stages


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
        s_driver = driver_noise(crossing, current)
        names, stages = input_stages(lo, crossing, current)
        z_if, s_load, _ = load_noise(current)
        budget = noise.noise_budget(c=c, tail=tail, s_gm=s_gm, s_src=s_src, z_if=z_if, s_switch=s_switch,
                                    both_on=both, gm_switch=gm_switch, s_driver=s_driver, stages=stages,
                                    s_load=s_load, signal=signal)
    except (BenchError, signals.MeasureError, fold.WaveformError, noise.NoiseError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    shares = budget.shares
    print(f"nf_ssb_db = {budget.figure_db:.4f}")
    print(f"fold_factor = {factor:.5f}")
    print(f"c1 = {c1:.5f}")
    print(f"c1_tone = {signal:.5f}")
    print(f"gm_port_s = {gm_port:.5f}")
    print(f"z_if_ohm = {z_if:.3f}")
    print(f"crossing_v = {crossing:.4f}")
    print(f"both_on_share = {both:.4f}")
    print(f"share_transconductor = {shares['transconductor']:.4f}")
    print(f"share_switch = {shares['switch']:.4f}")
    print(f"share_lo = {shares['lo_driver']:.4f}")
    print(f"share_load = {shares['load']:.4f}")
    print(f"share_lo_input = {shares['lo_input']:.4f}")
    for net in names:
        part = sum(budget.stage_shares[f"{side}.{net}"] for side in LO_SIDES)
        jitter = math.sqrt(sum(noise.jitter_density(stage) ** 2 for stage in stages
                               if stage.name.endswith(f".{net}")) / len(LO_SIDES))
        print(f"share_lo_input_{net} = {part:.4f}")
        print(f"jitter_{net}_as_rthz = {jitter * 1e18:.4f}")
    for name, number in monitors.items():
        print(f"{name} = {number:.4f}")
    print("note: every figure of this bench is an estimate from .noise, folded through p(t)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""SSB noise figure estimate: .noise of each block at the corner, folded through the commutation function p(t) and
through the LO chain's periodic weights.

Every figure printed here is an estimate, because ngspice has no periodic noise analysis.
"""
import math
import os
import sys

import numpy as np

from benches.blockruns import (LO_SIDES, THERMAL, BenchError, F_IF, F_LO, HARMONICS, chain_spectra, check_environment,
                               commutation, driver_noise, edge_windows, fold, lo_input_noise,
                               lo_input_stages, lo_slopes, load_noise, settings, signals, stage_node, start_levels,
                               switch_noise, thresholds, tone_run, transconductor_noise)
from model import noise

PERIOD = 1 / F_LO
INSTANTS = 4
VARIANTS = ("", THERMAL)
WINDOW_END = 0.1


def white_stages(lo, names, held):
    """The LO input stages of both sides in the white form: own noise and held level from the held chain, slopes from
    the running one.

    pf_lo_driver is one more inversion, so a stage's rising edge sets a rising gate edge when an odd number of
    stages follow it in pf_lo_input.
    """
    slopes, gates = lo_slopes(lo, {node: level for node, _, level in held.values()})
    stages = []
    for (side, net), (node, density, _) in held.items():
        rising, falling = slopes[node]
        gate_rising, gate_falling = gates[LO_SIDES[side][2]]
        if (len(names) - names.index(net)) % 2:
            gate_rising, gate_falling = gate_falling, gate_rising
        stages.append(noise.Stage(f"{side}.{net}", density, rising, falling, gate_rising, gate_falling))
    return stages


def averaged(spectra):
    count = len(spectra)
    return [sum(spectrum[0] for spectrum in spectra) / count] + [
        tuple(sum(spectrum[k][half] for spectrum in spectra) / count for half in (0, 1))
        for k in range(1, len(spectra[0]))]


def periods_of(times):
    return int(round((times[-1] - times[0]) * len(times) / (len(times) - 1) / PERIOD))


def first_stage(traces, crossing, current, stages, held):
    """The first stage of each side as a source with one spectrum.

    The first stage takes the LO sinusoid through its coupling capacitor and is self-biased at its trip point, which
    the sinusoid passes slowly, so it is taken as nearly linear there. Its spectrum comes from one .noise run with its
    own loop closed and the next stage's output held at its level, so that the next stage's static gain adds no Miller
    capacitance.
    """
    names = [net for net, _ in stages]
    net, devices = stages[0]
    last = names[-1]
    pins, point = {}, {}
    if len(names) > 1:
        pins = {side: stage_node(side, names[1], last) for side in LO_SIDES}
        point = {side: held[(side, names[1])][2] for side in LO_SIDES}
    outputs = [(side, stage_node(side, net, last), [f"{LO_SIDES[side][0]}.{device}" for device in devices])
               for side in LO_SIDES]
    spectra, _ = chain_spectra(f"lo_{net}_noise", current, pins, [point], outputs)[0]
    sources = {variant: [] for variant in VARIANTS}
    for side in LO_SIDES:
        weight = noise.stage_weight(traces["time"], traces["g"], traces[LO_SIDES[side][2]], crossing,
                                    traces[stage_node(side, net, last)], held[(side, net)][2], len(names), PERIOD)
        c, tail = noise.weight_coefficients(traces["time"], weight, PERIOD, HARMONICS)
        for variant in VARIANTS:
            sources[variant].append(noise.Input(f"{side}.{net}", c, tail, spectra[side + variant]))
    return sources


def switching_stage(key, traces, crossing, current, sides, inversions, levels):
    """A switching stage of both sides as sources, one for each side and edge direction.

    sides: by side, the stage's input node and its trip level, its output node and its level there, its own
    devices, and the trace that ends the edge's span, as its name, level and direction of pass. inversions: the
    inverting stages after it, or None for the driver, whose output is the switch gate. levels: the devices'
    thresholds from thresholds(), which set where each edge's span starts.
    The own devices' noise current into the output is taken at instants over each edge's span, with the input and
    the output held at the values that they take there in the running chain, and model.noise.edge_spectrum turns it
    into the voltage that moves the edge. A rising and a falling edge are set by different devices, so each is a
    source of its own with its own part of the weight.
    """
    times, g = traces["time"], traces["g"]
    windows, pins = {}, {}
    for side, (source, source_level, output, output_level, devices, following) in sides.items():
        after = {} if following is None else dict(zip(("following", "following_level", "following_sense"),
                                                      (traces[following[0]],) + tuple(following[1:])))
        start = start_levels(levels, devices, float(os.environ["SIGNOFF_VDD"]))
        windows[side] = edge_windows(times, traces[source], source_level, traces[output], output_level,
                                     periods_of(times), INSTANTS, start=start, **after)
        pins[f"in_{side}"], pins[f"out_{side}"] = source, output

    # the p side's rising edges are held together with the n side's falling ones
    order = {"p": (1, -1), "n": (-1, 1)}
    points = []
    # each edge's instants over its span, then its output's pass, where its current is read
    for position in (0, 1):
        for instant in range(INSTANTS + 1):
            point = {}
            for side in sides:
                _, _, instants, at_pass = windows[side][order[side][position]]
                point[f"in_{side}"], point[f"out_{side}"] = instants[instant] if instant < INSTANTS else at_pass
            points.append(point)
    outputs = [(side, f"out_{side}", sides[side][4]) for side in sides]
    found = chain_spectra(f"lo_{key}_noise", current, pins, points, outputs)

    sources = {variant: [] for variant in VARIANTS}
    for side, (_, _, output, output_level, _, _) in sides.items():
        gate = traces[LO_SIDES[side][2]]
        _, gate_sense, nearest = noise.gate_edges(times, gate, crossing, PERIOD)
        if inversions is None:
            weight, direction = noise.gate_weight(times, g, gate, crossing, PERIOD), gate_sense[nearest]
        else:
            weight = noise.stage_weight(times, g, gate, crossing, traces[output], output_level, inversions, PERIOD)
            direction = gate_sense[nearest] * (-1) ** inversions
        for sense in (1, -1):
            span, slope, _, _ = windows[side][sense]
            start = order[side].index(sense) * (INSTANTS + 1)
            chosen, at_pass = found[start:start + INSTANTS], found[start + INSTANTS]
            c, tail = noise.weight_coefficients(times, np.where(direction == sense, weight, 0.0), PERIOD, HARMONICS)
            for variant in VARIANTS:
                spectrum = noise.edge_spectrum(averaged([spectra[side + variant] for spectra, _ in chosen]),
                                               at_pass[1][f"out_{side}"], slope, span, F_LO, F_IF)
                sources[variant].append(noise.Input(f"{side}.{key}.{'rising' if sense > 0 else 'falling'}", c, tail,
                                                    spectrum))
    return sources


def lo_sources(traces, crossing, current, stages, held):
    """The LO chain's noise sources, as the driver's and the input stages', each a weight with its spectrum, by
    variant: as .noise gives them, and without the devices' flicker noise."""
    names = [net for net, _ in stages]
    last = names[-1]
    levels = thresholds()
    inputs = first_stage(traces, crossing, current, stages, held)
    for index in range(1, len(names)):
        net, devices = stages[index]
        before = names[index - 1]
        sides = {}
        window_end = ("g", WINDOW_END * float(np.max(traces["g"])), -1)
        for side in LO_SIDES:
            following = ((stage_node(side, names[index + 1], last), held[(side, names[index + 1])][2], None)
                         if index + 1 < len(names) else window_end)
            sides[side] = (stage_node(side, before, last), held[(side, before)][2], stage_node(side, net, last),
                           held[(side, net)][2], [f"{LO_SIDES[side][0]}.{device}" for device in devices], following)
        for variant, found in switching_stage(net, traces, crossing, current, sides, len(names) - index,
                                              levels).items():
            inputs[variant] += found
    window_end = ("g", WINDOW_END * float(np.max(traces["g"])), -1)
    sides = {side: (stage_node(side, last, last), held[(side, last)][2], LO_SIDES[side][2], crossing, ["xdrv"],
                    window_end) for side in LO_SIDES}
    drivers = switching_stage("driver", traces, crossing, current, sides, None, levels)
    return {variant: (drivers[variant], inputs[variant]) for variant in VARIANTS}


def part_of(budget, net, shares=None):
    """A stage's share of both sides and both edges, or its output noise (V^2/Hz) without shares."""
    part = sum(share for name, share in budget.stage_shares.items()
               if any(name == f"{side}.{net}" or name.startswith(f"{side}.{net}.") for side in LO_SIDES))
    return part if shares is not None else part * sum(budget.noise.values())


def main():
    try:
        check_environment()
        lo = settings()
        current, s_gm, s_src, gm_port = transconductor_noise(lo)
        stages = lo_input_stages()
        names = [net for net, _ in stages]
        nodes = sorted({stage_node(side, net, names[-1]) for side in LO_SIDES for net in names})
        grid, p, crossing, both, monitors, traces = commutation(lo, current, nodes)
        times, values = fold.whole_periods(grid, p, PERIOD)
        c = fold.coefficients(times, values, PERIOD, HARMONICS)
        factor, c1 = fold.fold_factor(times, values, PERIOD)
        tail = fold.harmonic_power(values, c[0]) - float(np.sum(np.abs(c[1:]) ** 2))
        signal = tone_run(lo)["c1"]
        s_switch, gm_switch = switch_noise(lo, current, crossing)
        s_driver = driver_noise(crossing, current)
        _, held = lo_input_noise(crossing, current)
        z_if, s_load, _ = load_noise(current)
        common = dict(c=c, tail=tail, s_gm=s_gm, s_src=s_src, z_if=z_if, s_switch=s_switch, both_on=both,
                      s_load=s_load, signal=signal)
        white_list = white_stages(lo, names, held)
        white = noise.white_budget(gm_switch=gm_switch, s_driver=s_driver, stages=white_list, **common)
        sources = lo_sources(traces, crossing, current, stages, held)
        budget = noise.noise_budget(drivers=sources[""][0], stages=sources[""][1], **common)
        thermal = noise.noise_budget(drivers=sources[THERMAL][0], stages=sources[THERMAL][1], **common)
    except (BenchError, signals.MeasureError, fold.WaveformError, noise.NoiseError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    shares = budget.shares
    print(f"nf_ssb_db = {budget.figure_db:.4f}")
    print(f"nf_ssb_white_db = {white.figure_db:.4f}")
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
        print(f"share_lo_input_{net} = {part_of(budget, net, budget.stage_shares):.4f}")
    print(f"share_lo_chain = {shares['lo_input'] + shares['lo_driver']:.4f}")
    for net in names:
        print(f"ratio_lo_input_{net} = {part_of(budget, net) / part_of(white, net):.4f}")
    print(f"ratio_lo = {budget.noise['lo_driver'] / white.noise['lo_driver']:.4f}")
    for net in names:
        jitter = math.sqrt(sum(noise.jitter_density(stage) ** 2 for stage in white_list
                               if stage.name.endswith(f".{net}")) / len(LO_SIDES))
        print(f"jitter_{net}_as_rthz = {jitter * 1e18:.4f}")
    # absolute terms at the IF pins, for the time-domain run, which injects no flicker noise
    for net in names:
        print(f"term_lo_input_{net}_nv2hz = {part_of(budget, net) * 1e18:.6g}")
        print(f"term_lo_input_{net}_thermal_nv2hz = {part_of(thermal, net) * 1e18:.6g}")
    print(f"term_lo_driver_nv2hz = {budget.noise['lo_driver'] * 1e18:.6g}")
    print(f"term_lo_driver_thermal_nv2hz = {thermal.noise['lo_driver'] * 1e18:.6g}")
    print(f"term_total_nv2hz = {sum(budget.noise.values()) * 1e18:.6g}")
    for name, number in monitors.items():
        print(f"{name} = {number:.4f}")
    print("note: every figure of this bench is an estimate from .noise, folded through p(t) and the LO chain's weights")
    return 0


if __name__ == "__main__":
    sys.exit(main())

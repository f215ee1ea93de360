#!/usr/bin/env python3
"""Where over each edge a switching stage's noise reaches the IF: the noise of one group injected only inside one
window of each edge at a time, with the windows set by the passes of the stage's input, its output and the next
node through their mid-swing levels in the noiseless run.

before: 40 ps up to the input's pass. span: the input's pass to the output's pass, the span of the edge model.
after: the output's pass to the next node's pass. rest: all other times. Noise in disjoint windows is independent,
so the four densities add to the group's whole.
"""
import concurrent.futures
import sys

import numpy as np

from benches.blockruns import BenchError, check_environment
from measure import signals
from tdnoise import bench, spectra

GROUPS = ("mid", "driver")
SEEDS = (1, 2)
ADVANCE = 40e-12
WINDOWS = ("before", "span", "after", "rest")


def chains(found):
    """Each side's path from the switch gate's driver input back to the LO input stage's gate, as the nodes that
    each group's devices take as input and drive."""
    links = {}
    for group, _, _, terminals, rest, ends in found:
        if "fet" not in rest.split()[0]:
            continue
        output = ends[0] if ends[0] not in bench.RAILS else ends[1]
        links[terminals[1]] = (output, group)
    starts = set(links) - {output for output, _ in links.values()}
    paths = []
    for start in sorted(starts):
        path, node = [(start, None)], start
        while node in links:
            node, group = links[node]
            path.append((node, group))
        paths.append(path)
    return paths


def passes(times, values):
    level = (values.max() + values.min()) / 2
    above = values > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    return times[found] + (level - values[found]) / (values[found + 1] - values[found]) * (times[1] - times[0])


def masks(found, table, times, group):
    """For each side's output node of the group, the sample mask of each window."""
    result = {}
    for path in chains(found):
        nodes = [node for node, _ in path]
        index = next((k for k, (_, owner) in enumerate(path) if owner == group), None)
        if index is None:
            continue
        values = {node: np.interp(times, table["time"], table[f"v({node})"]) for node in nodes}
        inputs, outputs = passes(times, values[nodes[index - 1]]), passes(times, values[nodes[index]])
        following = passes(times, values[nodes[index + 1]]) if index + 1 < len(nodes) else None
        windows = {name: np.zeros(len(times), dtype=bool) for name in WINDOWS}
        for end in outputs:
            earlier = inputs[inputs < end]
            if not len(earlier):
                continue
            start = earlier.max()
            if following is not None:
                later = following[following > end]
                stop = later.min() if len(later) else end
            else:
                stop = end + (end - start)
            windows["before"] |= (times >= start - ADVANCE) & (times < start)
            windows["span"] |= (times >= start) & (times < end)
            windows["after"] |= (times >= end) & (times < stop)
        taken = windows["before"] | windows["span"] | windows["after"]
        windows["rest"] = ~taken
        result[nodes[index]] = windows
    if not result:
        raise BenchError(f"no chain holds group {group}")
    return result


def main(arguments):
    groups_wanted = arguments or list(GROUPS)
    try:
        check_environment()
        found = bench.devices()
        base, nets = bench.reference(found)
        axes, tables = bench.device_tables(found, base)
        times = np.arange(int(round(bench.END / bench.STEP)) + 1) * bench.STEP
        groups = bench.densities(found, base, nets, axes, tables, times)
        _, quiet = bench.difference(base)
        runs = {}
        for group in groups_wanted:
            windows = masks(found, base, times, group)
            for name in WINDOWS:
                sources = []
                for start, end, density in groups[group]:
                    node = start if start in windows else end
                    if node not in windows:
                        raise BenchError(f"a source of {group} sits on no output node of the group")
                    sources.append((start, end, np.where(windows[node][name], density, 0.0)))
                for seed in SEEDS:
                    runs[(group, name, seed)] = sources
        with concurrent.futures.ThreadPoolExecutor(bench.PARALLEL) as pool:
            futures = {key: pool.submit(bench.noisy, f"window_{key[0]}_{key[1]}_{key[2]}", sources, bench.SCALE, key[2])
                       for key, sources in runs.items()}
            measured = {key: spectra.band_density(bench.difference(future.result())[1] - quiet, bench.STEP,
                                                  *bench.BAND)[0] / bench.SCALE
                        for key, future in futures.items()}
    except (BenchError, signals.MeasureError, spectra.SpectrumError, OSError) as error:
        print(f"tdnoise windows: {error}", file=sys.stderr)
        return 1
    for group in groups_wanted:
        for name in WINDOWS:
            values = [measured[(group, name, seed)] for seed in SEEDS]
            print(f"window_{group}_{name}_nv2hz = {np.mean(values) * 1e18:.6g}")
            print(f"window_{group}_{name}_seeds = {'/'.join(f'{value * 1e18:.4g}' for value in values)}")
    print("note: every figure of this bench is from seeded transients of the netlist that signoff gives, extracted "
          "where a cell is drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Time-domain noise of the whole mixer from the LO chain's devices, one group at a time, through seeded noise
currents across each device's channel.

ngspice devices are silent in a transient, so each device's drain noise is tabled from .noise over the voltages that
its nets take in a noiseless run, read along that run and drawn as white Gaussian samples of that density. Every
figure is from a transient of the netlist that signoff gives (extracted where a cell is drawn).
"""
import concurrent.futures
import os
import pathlib
import re
import sys

import numpy as np

from benches.blockruns import ROOT, F_LO, BenchError, check_environment, lo_input_stages, run
from measure import signals
from tdnoise import spectra

STEP = 2e-12
SETTLE, RECORD = 20e-9, 200e-9
END = SETTLE + RECORD
BAND = (20e6, 90e6)
NEAR = (40e6, 60e6)
SCALE = 1e3
LINEARITY_SCALE = 1e2
LINEARITY_GROUPS = 2
SEEDS = (1, 2, 3, 4)
POINTS = 13
PARALLEL = 2
INSTANCES = {"xlip": "pf_lo_input", "xlin": "pf_lo_input", "xdrv": "pf_lo_driver"}
RAILS = ("vdd", "0")


def subcircuit(text, cell):
    found = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no {cell} in the netlist")
    ports = [word.lower() for word in found[1].split() if "=" not in word]
    return ports, found[2].splitlines()


def top_ports():
    """The top's ports and how the deck ties them, and the nets that each LO chain instance's ports reach."""
    text = re.sub(r"\n\+", " ", (ROOT / "spice" / "puck_fold.sp").read_text())
    ports, lines = subcircuit(text, "puck_fold")
    ties = {port: "0" if port == "vss" else "low" if port.startswith(("trim", "strobe")) else port for port in ports}
    connections = {}
    for line in lines:
        words = line.lower().split()
        if words and words[0] in INSTANCES:
            connections[words[0]] = words[1:-1]
    missing = set(INSTANCES) - set(connections)
    if missing:
        raise BenchError(f"the top has no {', '.join(sorted(missing))}")
    return ports, ties, connections


def devices():
    """Every device of the LO chain as (group, instance, name, terminals as deck nets, model and parameters, the
    channel's two ends). Groups are pf_lo_input's stages by output net, both sides together, and the driver."""
    text = re.sub(r"\n\+", " ", pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    _, ties, connections = top_ports()
    groups = {device: net for net, names in lo_input_stages() for device in names}
    found = []
    for instance, cell in INSTANCES.items():
        ports, lines = subcircuit(text, cell)
        outer = connections[instance]
        if len(outer) != len(ports):
            raise BenchError(f"{instance} has {len(outer)} connections for {len(ports)} ports of {cell}")

        def net(local):
            if local in ports:
                joined = outer[ports.index(local)]
                return ties.get(joined, f"xdut.{joined}")
            return f"xdut.{instance}.{local}"

        for line in lines:
            words = line.lower().split()
            if len(words) < 5 or words[0][0] != "x":
                continue
            if len(words) > 5 and "fet" in words[5]:
                terminals, rest = words[1:5], words[5:]
                ends = (net(words[1]), net(words[3]))
            elif words[4].startswith("sky130_fd_pr__res"):
                terminals, rest = words[1:4], words[4:]
                ends = (net(words[1]), net(words[2]))
            else:
                continue
            group = "driver" if cell == "pf_lo_driver" else groups.get(words[0])
            if group is None:
                raise BenchError(f"{instance}.{words[0]} belongs to no stage of pf_lo_input")
            found.append((group, instance, words[0], [net(word) for word in terminals], " ".join(rest), ends))
    return found


def deck(sources, saves, output):
    """The whole mixer at code 0 with the strobe low: bench LO behind 50 ohm, RF quiet behind 50 ohm, the IF load of
    the benches, and the given current sources."""
    ports, ties, _ = top_ports()
    return f"""
.include {ROOT}/spice/puck_fold.sp
Vdd vdd 0 {{vdd}}
Iref vdd iref 100u
Rrf rfin 0 50
Vlop lop_emf 0 sin(0 0.4 {F_LO})
Vlon lon_emf 0 sin(0 -0.4 {F_LO})
Rlop lop_emf lop 50
Rlon lon_emf lon 50
Vlow low 0 0
Xdut {' '.join(ties[port] for port in ports)} puck_fold
Cp ifp 0 1p
Cn ifn 0 1p
Rif ifp ifn 10k
.include {sources}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save {saves}
tran {STEP} {END} 0 {STEP}
wrdata {output} {saves}
.endc
"""


def write_sources(name, currents):
    """Noise currents on the grid of STEP, each as (from net, to net, samples), as an include file of filesource
    instances.

    A PWL source puts a breakpoint at every corner, after which ngspice restarts at a tenth of the step, so that the
    run takes four times as long; a filesource interpolates the same corners without breakpoints.
    """
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    times = np.arange(int(round(END / STEP)) + 1) * STEP
    lines = []
    for index, (start, end, samples) in enumerate(currents):
        path = folder / f"{name}_{index}.txt"
        np.savetxt(path, np.column_stack([times, samples]), fmt="%.6e")
        lines.append(f"anoise{index} [%id({start} {end})] noise{index}\n.model noise{index} filesource (file=\"{path}\" "
                     "amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)")
    (folder / f"{name}_sources.sp").write_text("\n".join(lines) + "\n")
    return folder / f"{name}_sources.sp"


def reference(found):
    """The noiseless run, with one silent source on the noise grid so that its time steps match the noisy runs'."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    sources = write_sources("reference", [("xdut.lo_p", "0", np.zeros(int(round(END / STEP)) + 1))])
    nets = sorted({net for *_, terminals, _, _ in found for net in terminals if net not in RAILS and net != "low"})
    saves = " ".join(["v(ifp)", "v(ifn)"] + [f"v({net})" for net in nets])
    run("reference", deck(sources, saves, "reference.txt"))
    table = signals.read_table(folder / "reference.txt")
    return table, nets


def device_tables(found, table):
    """Each device's drain noise density (A^2/Hz) at f_LO less its flicker part, over a grid of the voltages of its
    nets off the rails, each from the least to the most that the noiseless run gives them."""
    lines, axes, holds, outputs = [], [], [], []
    settled = table["time"] >= SETTLE
    for index, (_, _, _, terminals, rest, ends) in enumerate(found):
        free = list(dict.fromkeys(net for net in terminals if net not in RAILS))
        if not 1 <= len(free) <= 2:
            raise BenchError(f"device {index} has {len(free)} nets off the rails")
        nodes = [("0" if net == "0" else "vdd" if net == "vdd" else f"c{index}_{free.index(net)}") for net in terminals]
        lines.append(f"Xc{index} {' '.join(nodes)} {rest}")
        device_axes = []
        for position, net in enumerate(free):
            values = table[f"v({net})"][settled]
            low, high = float(values.min()) - 0.01, float(values.max()) + 0.01
            device_axes.append(np.linspace(low, high, POINTS))
            lines.append(f"Vc{index}_{position} c{index}_{position} 0 dc {low}")
            holds.append((index, position))
        axes.append(device_axes)
        measured = ends[0] if ends[0] not in RAILS else ends[1]
        if measured in RAILS:
            raise BenchError(f"device {index} has both channel ends on rails")
        previous = f"o{index - 1}" if index else "0"
        outputs.append(f"Hc{index} o{index} {previous} Vc{index}_{free.index(measured)} 1")
    grid = [(row, column) for row in range(POINTS) for column in range(POINTS)]
    steps = []
    for number, (row, column) in enumerate(grid):
        for index, position in holds:
            value = axes[index][position][row if position == 0 else column]
            steps.append(f"alter vc{index}_{position} dc = {value:.6g}")
        steps.append(f"noise v(o{len(found) - 1}) Vac lin 1 {F_LO} {F_LO} 1\necho point {number}\nprint all")
    newline = "\n"
    body = f"""
Vdd vdd 0 {{vdd}}
Vac ac_in 0 dc 0 ac 1
Rac ac_in 0 1k noisy=0
{newline.join(lines)}
{newline.join(outputs)}
.control
set num_threads=1
{newline.join(steps)}
.endc
"""
    log = run("device_tables", body)
    sections = re.split(r"^point (\d+)\s*$", log, flags=re.M)
    printed = {int(sections[i]): sections[i + 1] for i in range(1, len(sections) - 1, 2)}
    tables = [np.zeros((POINTS,) * len(device_axes)) for device_axes in axes]
    for number, (row, column) in enumerate(grid):
        if number not in printed:
            raise BenchError(f"no noise at table point {number}")
        parts = {name: float(text) ** 2 for name, text in
                 re.findall(r"^\s*(onoise\S*)\s*=\s*(\S+)", printed[number].split("No. of Data Rows")[0], re.M)}
        for index in range(len(found)):
            mine = {name: part for name, part in parts.items() if f".xc{index}." in name}
            whole = [part for name, part in mine.items()
                     if not any(name != other and name.startswith(other) and name[len(other)] in "._" for other in mine)]
            flicker = [part for name, part in mine.items() if name.endswith("1overf")]
            density = sum(whole) - sum(flicker)
            if not whole or density <= 0:
                raise BenchError(f"device {index} makes no thermal noise at table point {number}")
            if len(axes[index]) == 1:
                if column == 0:
                    tables[index][row] = density
            else:
                tables[index][row, column] = density
    return axes, tables


def densities(found, table, nets, axes, tables, times):
    """Each group's noise currents on the noise grid, one source for each pair of channel ends, as
    {group: [(from, to, density)]}."""
    voltages = {net: np.interp(times, table["time"], table[f"v({net})"]) for net in nets}
    groups = {}
    for index, (group, _, _, terminals, _, ends) in enumerate(found):
        free = list(dict.fromkeys(net for net in terminals if net not in RAILS))
        points = np.column_stack([voltages[net] for net in free])
        density = spectra.grid_value(axes[index], tables[index], points)
        sources = groups.setdefault(group, {})
        key = tuple(sorted(ends))
        sources[key] = sources.get(key, 0) + density
    return {group: [(start, end, density) for (start, end), density in sources.items()]
            for group, sources in groups.items()}


def noisy(name, sources, scale, seed):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    currents = [(start, end, spectra.white_samples(scale * density, STEP, 1000 * seed + index))
                for index, (start, end, density) in enumerate(sources)]
    run(name, deck(write_sources(name, currents), "v(ifp) v(ifn)", f"{name}.txt"))
    return signals.read_table(folder / f"{name}.txt")


def injection_check(density):
    """The band density across 1 kohm (with 10 fF) that one source of the given current density makes, over what
    it should make, on the same grid and time step as the mixer's runs."""
    count = int(round(END / STEP)) + 1
    sources = write_sources("check", [("probe", "0", spectra.white_samples(np.full(count, density), STEP, 7))])
    body = f"""
Rprobe probe 0 1k
Cprobe probe 0 10f
.include {sources}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(probe)
tran {STEP} {END} 0 {STEP}
wrdata check.txt v(probe)
.endc
"""
    run("check", body)
    table = signals.read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "check.txt")
    _, probe = signals.window(table["time"], table["v(probe)"], SETTLE, RECORD, 1e-9 / STEP)
    return spectra.band_density(probe, STEP, *BAND)[0] / (density * 1e6)


def difference(table):
    grid, positive = signals.window(table["time"], table["v(ifp)"], SETTLE, RECORD, 1e-9 / STEP)
    _, negative = signals.window(table["time"], table["v(ifn)"], SETTLE, RECORD, 1e-9 / STEP)
    return grid, positive - negative


def main():
    try:
        check_environment()
        found = devices()
        base, nets = reference(found)
        axes, tables = device_tables(found, base)
        times = np.arange(int(round(END / STEP)) + 1) * STEP
        groups = densities(found, base, nets, axes, tables, times)
        _, quiet = difference(base)
        floor, bins = spectra.band_density(quiet, STEP, *BAND)

        check = injection_check(1e-22)
        runs = [(group, SCALE, seed) for group in groups for seed in SEEDS]
        linear = list(groups)[:LINEARITY_GROUPS]
        runs += [(group, LINEARITY_SCALE, SEEDS[0]) for group in linear]
        with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
            futures = {key: pool.submit(noisy, f"{key[0]}_{key[1]:.0e}_{key[2]}".replace("+", ""), groups[key[0]],
                                        key[1], key[2]) for key in runs}
            outputs = {key: future.result() for key, future in futures.items()}
        measured, near = {}, {}
        for key, table in outputs.items():
            measured[key], _ = spectra.band_density(difference(table)[1] - quiet, STEP, *BAND)
            near[key], _ = spectra.band_density(difference(table)[1] - quiet, STEP, *NEAR)
    except (BenchError, signals.MeasureError, spectra.SpectrumError, OSError) as error:
        print(f"tdnoise: {error}", file=sys.stderr)
        return 1

    print(f"band_bins = {bins}")
    print(f"injection_check = {check:.4f}")
    print(f"floor_nv2hz = {floor * 1e18:.6g}")
    for group in groups:
        values = [measured[(group, SCALE, seed)] / SCALE for seed in SEEDS]
        mean, deviation, error = spectra.spread(values)
        print(f"td_{group}_nv2hz = {mean * 1e18:.6g}")
        print(f"td_{group}_spread = {deviation / mean:.4f}")
        print(f"td_{group}_error = {error / mean:.4f}")
        print(f"td_{group}_over_floor = {SCALE * mean / floor:.4g}")
        values = [near[(group, SCALE, seed)] / SCALE for seed in SEEDS]
        mean, deviation, error = spectra.spread(values)
        print(f"td_{group}_near_nv2hz = {mean * 1e18:.6g}")
        print(f"td_{group}_near_error = {error / mean:.4f}")
    for group in linear:
        low, high = measured[(group, LINEARITY_SCALE, SEEDS[0])], measured[(group, SCALE, SEEDS[0])]
        print(f"linearity_{group} = {(low / LINEARITY_SCALE) / (high / SCALE):.4f}")
    print("note: every figure of this bench is from seeded transients of the netlist that signoff gives, extracted "
          "where a cell is drawn")
    return 0


if __name__ == "__main__":
    sys.exit(main())

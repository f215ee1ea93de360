"""Block runs for the offset model at the corner: sensitivities from nominal runs, spreads from seeded mismatch runs."""
import contextlib
import math
import os
import pathlib
import re

import numpy as np

from benches.blockruns import BenchError, F_LO, front_end, lo_chain, run, value
from measure import signals

SEEDS = range(101, 125)
LO_SEEDS = range(201, 217)
DUTY_PROBE = 20e-3
LO_SETTLE = 10e-9
PAIR_SHIFT = 5e-3
LOAD_SCALE = 1.01
FOLLOWER_SHIFT = 1e-3
INPUT_STEP = 1e-3
SETTLE_START, PERIODS = 12e-9, 10
STEP_AT, STEP_LENGTH = 2e-9, 36e-9
SETTLE_CYCLES, CLOCK = 3, 10e-9
BITS = 5
UNIT_DEVICES = [f"xm{number}" for number in range(68, 99)]
NFET = "msky130_fd_pr__nfet_01v8"
PFET_LVT = "msky130_fd_pr__pfet_01v8_lvt"


def vdd():
    return float(os.environ["SIGNOFF_VDD"])


def cell_text(cell):
    """One subcircuit of signoff's netlist, as its text."""
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no {cell} in the netlist")
    return re.sub(r"\n\+", " ", found[0])


def probe_load():
    """pf_load as pf_load_probe, with its ifp_int legs scaled by the parameter rscale and a source of fshift volts in
    series with the ifp follower's gate."""
    text = cell_text("pf_load")
    text = re.sub(r"^\.subckt\s+pf_load\b", ".subckt pf_load_probe", text, flags=re.M | re.I)
    legs = 0

    def scale(found):
        nonlocal legs
        legs += 1
        return f"{found[1]}l={{{found[2]}*rscale}}"

    text = re.sub(r"^(X\w+\s+vdd\s+ifp_int\s+vss\s+sky130_fd_pr__res_high_po\S*\s+)l=(\S+)", scale, text, flags=re.M | re.I)
    follower = re.compile(r"^(X\w+\s+vdd\s+)ifp_int(\s+ifp\s+vss\s+sky130_fd_pr__nfet)", re.M | re.I)
    if not legs or not follower.search(text):
        raise BenchError("pf_load has no res_high_po legs on ifp_int or no follower from ifp_int to ifp")
    text = follower.sub(r"\1follower_gate\2", text)
    text = re.sub(r"^\.ends\b.*$", "Vprobe follower_gate ifp_int dc {fshift}\n.ends", text, flags=re.M | re.I)
    return text, legs


def code_sources(levels):
    """The DAC's code inputs behind 1 kohm, from sources named Vc_sign and Vc_4 to Vc_0."""
    lines = []
    for name, level in zip(["sign", "4", "3", "2", "1", "0"], levels):
        lines.append(f"Vc_{name} c_{name} 0 {level}\nRc_{name} c_{name} trim_{name} 1k")
    return "\n".join(lines) + "\n"


def dc_runs(lo):
    """M1's current, the IF nodes' DC voltage, the DAC's bit weights at the pins, and the load's and followers'
    sensitivities, from operating points of the front end loaded as in the top with both switches on."""
    probe, legs = probe_load()
    body = front_end(lo, loaded=True).replace("Xload ifp_int ifn_int ifp ifn vbn vdd 0 pf_load",
                                              "Xload ifp_int ifn_int ifp ifn vbn vdd 0 pf_load_probe")
    body = body.replace("Xdac ifp_int ifn_int low low low low low low vbn vdd 0 pf_trim_dac",
                        "Xdac ifp_int ifn_int trim_sign trim_4 trim_3 trim_2 trim_1 trim_0 vbn vdd 0 pf_trim_dac")
    if "pf_load_probe" not in body or "trim_sign" not in body:
        raise BenchError("the IF load of the block runs has changed")
    high = vdd()
    lines = [probe, ".param rscale=1 fshift=0", body, code_sources([0] * 6),
             "Vlo_p lo_p 0 {vdd}\nVlo_n lo_n 0 {vdd}", ".control", "set num_threads=1", "op",
             "let pins = v(ifp) - v(ifn)", "let side_p = v(vdd) - v(ifp_int)", "let side_n = v(vdd) - v(ifn_int)",
             "let current_p = abs(i(vsense_p))", "let current_n = abs(i(vsense_n))",
             "let common = (v(ifp) + v(ifn)) / 2", "let hold = (v(ifp_int) + v(ifn_int)) / 2",
             *[f"echo \"{name} = $&{name}\"" for name in
               ("pins", "side_p", "side_n", "current_p", "current_n", "common", "hold")]]
    for sign, tag in ((high, "pos"), (0, "neg")):
        lines.append(f"alter vc_sign dc={sign}")
        for bit in range(BITS):
            lines += [f"alter vc_{bit} dc={high}", "op", "let pins = v(ifp) - v(ifn)",
                      f"echo \"pins_{tag}_{bit} = $&pins\"", f"alter vc_{bit} dc=0"]
        lines += [*[f"alter vc_{bit} dc={high}" for bit in range(BITS)], "op", "let pins = v(ifp) - v(ifn)",
                  f"echo \"pins_{tag}_full = $&pins\"", *[f"alter vc_{bit} dc=0" for bit in range(BITS)]]
    lines += ["alter vc_sign dc=0", f"alterparam rscale={LOAD_SCALE}", "reset", "op",
              "let pins = v(ifp) - v(ifn)", "let side_p = v(vdd) - v(ifp_int)", "let current_p = abs(i(vsense_p))",
              "echo \"pins_load = $&pins\"", "echo \"side_p_load = $&side_p\"", "echo \"current_p_load = $&current_p\"",
              "alterparam rscale=1", f"alterparam fshift={FOLLOWER_SHIFT}", "reset", "op",
              "let pins = v(ifp) - v(ifn)", "echo \"pins_follower = $&pins\"", ".endc"]
    log = run("offset_dc", "\n".join(lines))
    figures = {name: value(log, name) for name in
               ("pins", "side_p", "side_n", "current_p", "current_n", "common", "hold", "pins_load", "side_p_load",
                "current_p_load", "pins_follower")}
    base = figures["pins"]
    weights_pos = [1e3 * (base - value(log, f"pins_pos_{bit}")) for bit in range(BITS)]
    weights_neg = [1e3 * (value(log, f"pins_neg_{bit}") - base) for bit in range(BITS)]
    resistance = figures["side_p"] / figures["current_p"]
    scaled = figures["side_p_load"] / figures["current_p_load"]
    return {
        "m1_current": figures["current_p"] + figures["current_n"],
        "hold": figures["hold"],
        "common": figures["common"],
        "pins_mv": 1e3 * base,
        "weights_pos_mv": weights_pos,
        "weights_neg_mv": weights_neg,
        "full_pos_mv": 1e3 * (base - value(log, "pins_pos_full")),
        "full_neg_mv": 1e3 * (value(log, "pins_neg_full") - base),
        "load_sensitivity_mv": 1e3 * (figures["pins_load"] - base) / (scaled / resistance - 1),
        "follower_sensitivity": (figures["pins_follower"] - base) / FOLLOWER_SHIFT,
        "load_legs": legs,
    }


def pair_runs(lo):
    """The pins' offset without mismatch, its change with a source in series with the ifp switch's gate, its change
    with the LO's duty, and the gates' crossing voltage, from three transients of the front end with the LO chain
    and the IF load.

    The duty is moved by a source at the ifp phase's driver input, which shifts that driver's trip point, so the
    switch gates see the edge timing that a trip-point mismatch in the chain gives them.
    """
    body = front_end(lo, loaded=True)
    chain = lo_chain()
    if "Xsw tail lo_p lo_n " not in body or "Xdrv buf_p buf_n " not in chain:
        raise BenchError("the front end or the LO chain of the block runs has changed")
    body = body.replace("Xsw tail lo_p lo_n ", "Xsw tail lo_gate lo_n ") + "Vshift lo_gate lo_p dc {shift}\n"
    chain = chain.replace("Xdrv buf_p buf_n ", "Xdrv driver_p buf_n ") + "Vduty driver_p buf_p dc {duty_shift}\n"
    stop = SETTLE_START + PERIODS / F_LO
    probes = "v(ifp) v(ifn) v(lo_p) v(lo_n)"
    runs = {"base": "", "shift": f"alterparam shift={PAIR_SHIFT}\nreset\n",
            "duty": f"alterparam shift=0\nalterparam duty_shift={DUTY_PROBE}\nreset\n"}
    analyses = "".join(f"{change}save {probes}\ntran 1p {stop} 0 2p\nwrdata offset_pair_{name}.txt {probes}\n"
                       for name, change in runs.items())
    body += ".param shift=0 duty_shift=0\n" + chain + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
{analyses}.endc
"""
    run("offset_pair", body)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    means, duties = {}, {}
    for name in runs:
        table = signals.read_table(folder / f"offset_pair_{name}.txt")
        means[name] = signals.mean_over_periods(table["time"], table["v(ifp)"] - table["v(ifn)"], SETTLE_START,
                                                PERIODS, 1 / F_LO)
        grid, lo_p = signals.window(table["time"], table["v(lo_p)"], SETTLE_START, PERIODS / F_LO, 2000)
        _, lo_n = signals.window(table["time"], table["v(lo_n)"], SETTLE_START, PERIODS / F_LO, 2000)
        duties[name] = duty(grid, lo_p, lo_n)
        if name == "base":
            near = np.abs(lo_p - lo_n) < 0.02 * np.max(np.abs(lo_p - lo_n))
            if not near.any():
                raise BenchError("lo_p and lo_n never cross")
            crossing = float(np.mean((lo_p + lo_n)[near] / 2))
    moved = duties["duty"] - duties["base"]
    if abs(moved) < 1e-4:
        raise BenchError(f"the driver's input shift moved the LO's duty by only {100 * moved:.4f}%")
    return {
        "systematic_mv": 1e3 * means["base"],
        "pair_sensitivity": (means["shift"] - means["base"]) / PAIR_SHIFT,
        "duty_sensitivity_mv": 1e3 * (means["duty"] - means["base"]) / (100 * moved),
        "duty_probe_pct": 100 * moved,
        "crossing": crossing,
    }


def duty(time, lo_p, lo_n):
    """The share of a whole number of periods in which lo_p is above lo_n, from interpolated crossings."""
    time, lo_p, lo_n = (np.asarray(values, dtype=float) for values in (time, lo_p, lo_n))
    if time.ndim != 1 or len(time) < 8 or lo_p.shape != time.shape or lo_n.shape != time.shape:
        raise BenchError("the duty needs two waveforms on one grid of at least 8 points")
    difference = lo_p - lo_n
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(difference)):
        raise BenchError("the duty needs rising times and finite values")
    above = 0.0
    for index in range(len(time) - 1):
        left, right = difference[index], difference[index + 1]
        step = time[index + 1] - time[index]
        if left > 0 and right > 0:
            above += step
        elif (left > 0) != (right > 0):
            share = left / (left - right)
            above += step * (share if left > 0 else 1 - share)
    return above / (time[-1] - time[0])


def lo_mismatch_runs(dc):
    """The spread of the LO's duty at the switch gates over seeded mismatch runs of the LO chain, loaded by the pair
    with M1's current."""
    body = lo_chain() + f"""
Vdd vdd 0 {{vdd}}
Itail tail 0 {dc['m1_current']}
Xsw tail lo_p lo_n drain_p drain_n 0 pf_switch_pair
Vhold drain_p 0 {dc['hold']}
Vhold_n drain_n 0 {dc['hold']}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(lo_p) v(lo_n)
tran 1p {LO_SETTLE + PERIODS / F_LO} 0 2p
wrdata offset_lo.txt v(lo_p) v(lo_n)
.endc
"""
    duties = []
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for seed in LO_SEEDS:
        with mismatch_header(seed):
            run(f"offset_lo_{seed}", body)
        table = signals.read_table(folder / "offset_lo.txt")
        grid, lo_p = signals.window(table["time"], table["v(lo_p)"], LO_SETTLE, PERIODS / F_LO, 2000)
        _, lo_n = signals.window(table["time"], table["v(lo_n)"], LO_SETTLE, PERIODS / F_LO, 2000)
        duties.append(duty(grid, lo_p, lo_n))
    spread = float(np.std(duties, ddof=1))
    if spread <= 0:
        raise BenchError("the LO's duty did not move over the seeds, so they drew no mismatch")
    return spread, len(LO_SEEDS)


def comparator_runs(lo, dc):
    """The filtered step that the latch sees after a code change, and the comparator's noise at the pins.

    The settling time constant is taken where the step's residue falls to exp(-3), which reads the two poles of the
    IF node and the comparator filter as one slower pole, so the residue after the wait is not underestimated.
    """
    high = vdd()
    body = front_end(lo, loaded=True).replace("Vemf emf 0 dc 0 ac 1", "Vemf emf 0 dc 0").replace(
        "Xdac ifp_int ifn_int low low low low low low vbn vdd 0 pf_trim_dac",
        "Xdac ifp_int ifn_int trim_sign trim_4 trim_3 trim_2 trim_1 trim_0 vbn vdd 0 pf_trim_dac")
    if "trim_sign" not in body:
        raise BenchError("the IF load of the block runs has changed")
    edge = 50e-12
    body += code_sources([0, 0, 0, 0, 0, 0]).replace(
        "Vc_4 c_4 0 0", f"Vc_4 c_4 0 pwl(0 0 {STEP_AT} 0 {STEP_AT + edge} {high})")
    body += f"""
Vlo_p lo_p 0 {{vdd}}
Vlo_n lo_n 0 {{vdd}}
Iac_p ifp 0 dc 0 ac 0.5
Iac_n ifn 0 dc 0 ac -0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 1 1e6 1e6
let preamp_gain = mag(v(xcmp.pre_p) - v(xcmp.pre_n)) / mag(v(ifp) - v(ifn))
echo "preamp_gain = $&preamp_gain"
noise v(xcmp.pre_p, xcmp.pre_n) Iac_p dec 20 1e4 2e10
setplot noise2
let total = onoise_total
echo "preamp_noise = $&total"
save v(xcmp.pre_p) v(xcmp.pre_n)
tran 5p {STEP_AT + STEP_LENGTH} 0 20p
let seen = v(xcmp.pre_p) - v(xcmp.pre_n)
wrdata offset_step.txt seen
.endc
"""
    log = run("offset_comparator", body)
    table = signals.read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "offset_step.txt")
    time, seen = table["time"], table["seen"]
    before = float(np.interp(STEP_AT, time, seen))
    after = float(seen[-1])
    if abs(after - before) < 1e-4:
        raise BenchError("the latch's input does not move with the DAC's top bit")
    residue = (seen - after) / (before - after)
    late = np.nonzero((time > STEP_AT) & (np.abs(residue) > math.exp(-3)))[0]
    if not len(late) or time[late[-1]] >= time[-1]:
        raise BenchError("the step does not settle within the run")
    tau = (float(time[late[-1]]) - STEP_AT) / 3
    gain = value(log, "preamp_gain")
    if gain <= 0:
        raise BenchError("the preamplifier has no gain")
    return {"settle_tau_ns": 1e9 * tau, "preamp_gain": gain,
            "comparator_noise_mv": 1e3 * value(log, "preamp_noise") / gain}


@contextlib.contextmanager
def mismatch_header(seed):
    """signoff's header of the corner with device mismatch on and its own seed, for the runs inside the block."""
    nominal = os.environ["SIGNOFF_HEADER"]
    text = pathlib.Path(nominal).read_text()
    text, switched = re.subn(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\b", ".param MC_MM_SWITCH=1", text, flags=re.M | re.I)
    text, seeded = re.subn(r"^\.option\s+seed\s*=\s*\d+", f".option seed={seed}", text, flags=re.M | re.I)
    if switched != 1 or seeded != 1:
        raise BenchError("the corner's header has no MC_MM_SWITCH=0 or no seed option to set")
    copy = pathlib.Path(os.environ["SIGNOFF_DIR"]) / f"header_mismatch_{seed}.spice"
    copy.write_text(text)
    os.environ["SIGNOFF_HEADER"] = str(copy)
    try:
        yield
    finally:
        os.environ["SIGNOFF_HEADER"] = nominal


def mismatch_body(dc, crossing):
    """One sample of every mismatched block, each alone and biased as in the top: the pair at its crossing with
    M1's current, the load and followers with half of it on each side, the DAC at full scale and the preamplifier
    with both inputs at the pins' common mode."""
    half = dc["m1_current"] / 2
    units = " ".join(f"@m.xdac.{device}.{NFET}[id]" for device in UNIT_DEVICES)
    return f"""
Vdd vdd 0 {{vdd}}
Iref vdd iref 100u
Xbias iref ib_gm vbn vbp vdd 0 pf_bias

Itail tail 0 {dc['m1_current']}
Vgate_p gate_p 0 {crossing}
Vgate_n lo_n 0 {crossing}
Vshift lo_p gate_p 0
Xsw tail lo_p lo_n drain_p drain_n 0 pf_switch_pair
Vsense_p drain_p hold 0
Vsense_n drain_n hold 0
Vhold hold 0 {dc['hold']}

Ip ifp_int 0 {half}
In ifn_int 0 {half}
Xload ifp_int ifn_int ifp ifn vbn vdd 0 pf_load
Vlow low 0 0
Xidle ifp_int ifn_int low low low low low low vbn vdd 0 pf_trim_dac

Vfull full 0 {{vdd}}
Xdac dac_p dac_n full full full full full full vbn vdd 0 pf_trim_dac
Vdac_p dac_p 0 {dc['hold']}
Vdac_n dac_n 0 {dc['hold']}

Vin_p in_p 0 {dc['common']}
Vin_n in_n 0 {dc['common']}
Xcmp in_p in_n low decision vbp vdd 0 pf_comparator
.control
set num_threads=1
op
let pair = i(vsense_p) - i(vsense_n)
let preamp = v(xcmp.pre_p) - v(xcmp.pre_n)
let latch = abs(@m.xcmp.xm7.{PFET_LVT}[vth]) - abs(@m.xcmp.xm8.{PFET_LVT}[vth])
let load_p = v(vdd) - v(ifp_int)
let load_n = v(vdd) - v(ifn_int)
let follower = (v(ifp_int) - v(ifp)) - (v(ifn_int) - v(ifn))
echo "pair = $&pair"
echo "preamp = $&preamp"
echo "latch = $&latch"
echo "load_p = $&load_p"
echo "load_n = $&load_n"
echo "follower = $&follower"
print {units}
alter vshift dc={INPUT_STEP}
alter vin_p dc={dc['common'] + INPUT_STEP}
op
let pair = i(vsense_p) - i(vsense_n)
let preamp = v(xcmp.pre_p) - v(xcmp.pre_n)
echo "pair_step = $&pair"
echo "preamp_step = $&preamp"
.endc
"""


def mismatch_runs(dc, crossing):
    """Spreads over the seeds: the pair's gate-referred offset, the load's relative mismatch, the followers' Vgs
    mismatch, one unit sink's relative current error and the comparator's input-referred offset."""
    draws = {"pair": [], "load": [], "follower": [], "comparator": []}
    unit_errors = []
    body = mismatch_body(dc, crossing)
    for seed in SEEDS:
        with mismatch_header(seed):
            log = run(f"offset_mismatch_{seed}", body)
        pair_slope = (value(log, "pair_step") - value(log, "pair")) / INPUT_STEP
        preamp_slope = (value(log, "preamp_step") - value(log, "preamp")) / INPUT_STEP
        if pair_slope == 0 or preamp_slope == 0:
            raise BenchError(f"seed {seed}: the pair or the preamplifier does not respond to its input")
        draws["pair"].append(value(log, "pair") / pair_slope)
        load_p, load_n = value(log, "load_p"), value(log, "load_n")
        draws["load"].append(2 * (load_p - load_n) / (load_p + load_n))
        draws["follower"].append(value(log, "follower"))
        draws["comparator"].append((value(log, "preamp") + value(log, "latch")) / preamp_slope)
        currents = np.array([value(log, f"@m.xdac.{device}.{NFET}[id]") for device in UNIT_DEVICES])
        if np.any(currents == 0):
            raise BenchError(f"seed {seed}: a unit sink carries no current")
        unit_errors.extend(currents / np.mean(currents) - 1)
    spreads = {name: float(np.std(numbers, ddof=1)) for name, numbers in draws.items()}
    if min(spreads.values()) <= 0:
        raise BenchError("a mismatch spread came out zero, so the seeds did not draw mismatch")
    spreads["unit"] = float(np.std(unit_errors, ddof=1))
    return spreads, len(SEEDS)

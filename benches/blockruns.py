#!/usr/bin/env python3
"""Block runs at the corner of a command bench, through the netlist and header that signoff gives it."""
import os
import pathlib
import re
import subprocess

import numpy as np

from measure import signals
from model import fold

ROOT = pathlib.Path(__file__).resolve().parents[1]

F_LO = 2.5e9
F_IF = 50e6
F_RF = F_LO - F_IF
HARMONICS = fold.HARMONICS
BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE = 50.0
STEP = 0.5e-12
SETTLE, PERIODS = 12e-9, 10
TONE, TONE_START, TONE_LENGTH = 1e-3, 20e-9, 20e-9
SLOPE_PERIODS = 4
THERMAL = ":thermal"
LO_SIDES = {"p": ("xlip", "buf_p", "lo_p"), "n": ("xlin", "buf_n", "lo_n")}


class BenchError(RuntimeError):
    pass


def coils():
    """The coil values that the top instantiates, so that this bench sees the same input network."""
    text = (ROOT / "spice" / "puck_fold.sp").read_text()
    values = {}
    for name in ("lg", "ls"):
        found = re.search(rf"^X{name}\s.*\bpf_coil\s+l=(\S+)", text, re.M | re.I)
        if not found:
            raise BenchError(f"no X{name} coil in the top")
        values[name] = found[1]
    return values


def run(name, body):
    """One ngspice run in the bench's folder; returns its log."""
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
                    f".include {ROOT}/spice/pf_coil.sp\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    failed = [line for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(error|fatal)\b", line, re.I) or "timestep too small" in line.lower()]
    if done.returncode != 0 or failed:
        raise BenchError(f"ngspice failed in {name}: {failed[:2] or done.returncode}")
    return done.stdout


def value(log, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
    if not found:
        raise BenchError(f"{name} is missing from the log")
    return float(found[-1])


def fingers(cell, instance, gate, drain):
    """The devices of a cell in signoff's netlist whose gate is on a net and whose channel reaches the drain net named
    here, as vector prefixes.

    Drawn cells come back from extraction as single fingers, named and oriented as Magic found them. BSIM4 reports
    [id] in the direction that the channel conducts, whichever terminal the netlist names first, so the fingers'
    currents add with one sign.
    """
    text = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"no {cell} in the netlist")
    devices = []
    for line in found[0].splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX" or len(words) < 6 or "nfet" not in words[5]:
            continue
        name, nodes, model = words[0].lower(), words[1:5], words[5]
        if nodes[1] != gate:
            continue
        if drain not in (nodes[0], nodes[2]) or nodes[0] == nodes[2]:
            raise BenchError(f"{cell}: {name} on {gate} does not reach {drain}")
        devices.append(f"@m.{instance}.{name}.m{model}")
    if not devices:
        raise BenchError(f"{cell} has no device on {gate}")
    return devices


def total(devices, quantity="id"):
    """An ngspice expression for the sum of one quantity over devices."""
    return " + ".join(f"{prefix}[{quantity}]" for prefix in devices)


def core_fingers():
    """The pair's fingers on each side and M1's, the groups whose channel currents the commutation runs read."""
    return {
        "p": fingers("pf_switch_pair", "xsw", "lo_p", "ifp_int"),
        "n": fingers("pf_switch_pair", "xsw", "lo_n", "ifn_int"),
        "m1": fingers("pf_transconductor", "xgm", "gate", "tail"),
    }


def top_wires():
    """The top's wire estimates between the drawn cells and their neighbours, as capacitors to ground."""
    text = (ROOT / "spice" / "puck_fold.sp").read_text()
    found = re.findall(r"^(C_\w+)\s+(\w+)\s+vss\s+(\S+)\s*$", text, re.M)
    if not found:
        raise BenchError("no wire estimates in the top")
    return {net: (name, value) for name, net, value in found}


def gate_resistance(text=None):
    """The top's lumped gate resistance of M1 between the gate coil and the cell's gate port, as its name and value."""
    text = (ROOT / "spice" / "puck_fold.sp").read_text() if text is None else text
    found = re.findall(r"^(R_\w+)\s+gate_coil\s+gate\s+(\{[^{}\n]*\}|\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"the top has {len(found)} gate resistances between gate_coil and gate, not one")
    name, value = found[0]
    if not re.fullmatch(r"\{[^{}]+\}|[0-9.]+(e-?[0-9]+)?[a-z]*", value, re.I):
        raise BenchError(f"the gate resistance {name} has a garbled value {value}")
    return name, value


def wires(nets):
    """Capacitor lines for the top's wire estimates, on the nets of a block run named as in the top or as given."""
    estimates = top_wires()
    lines = []
    for top_net, local in nets.items():
        if top_net not in estimates:
            raise BenchError(f"the top has no wire estimate on {top_net}")
        name, value = estimates[top_net]
        lines.append(f"{name} {local} 0 {value}")
    return "\n".join(lines) + "\n"


def front_end(lo, loaded=False):
    """Bias, 50 ohm source held at 290 K, transconductor with its coils, the top's gate resistance and the pair,
    whose drains are held at the IF nodes' DC voltage, or loaded by the IF load of the top."""
    loads = wires({"gate": "gate", "tail": "tail", "ifp_int": "drain_p", "ifn_int": "drain_n"})
    resistor, resistance = gate_resistance()
    if loaded:
        drains = "Vsense_p drain_p ifp_int 0\nVsense_n drain_n ifn_int 0\n" + if_load()
    else:
        drains = f"Vsense_p drain_p hold 0\nVsense_n drain_n hold 0\nVhold hold 0 {lo['hold']}\n"
    return f"""
Vdd vdd 0 {{vdd}}
Iref vdd iref 100u
Xbias iref ib_gm vbn vbp vdd 0 pf_bias
Vemf emf 0 dc 0 ac 1
Rs emf rfin {SOURCE} noisy=0
Xgmb rfin rf_dc gate_replica shift ib_gm vdd 0 pf_gm_bias
Xgm gate source tail gate_replica shift vdd 0 pf_transconductor
Xlg rf_dc gate_coil pf_coil l={lo['lg']}
{resistor} gate_coil gate {resistance}
Xls source 0 pf_coil l={lo['ls']}
Xsw tail lo_p lo_n drain_p drain_n 0 pf_switch_pair
{loads}{drains}"""


def if_load():
    """The IF nodes' load as in the top: loads and followers, the DAC at code 0, the comparator idle, the next stage."""
    return """
Xload ifp_int ifn_int ifp ifn vbn vdd 0 pf_load
Vlow low 0 0
Xdac ifp_int ifn_int low low low low low low vbn vdd 0 pf_trim_dac
Xcmp ifp ifn low decision vbp vdd 0 pf_comparator
Cp ifp 0 1p
Cn ifn 0 1p
Rif ifp ifn 10k
"""


def drain_voltage(lo):
    """The IF nodes' DC voltage with half of M1's current in each load, so that the pair's drains are held where
    they sit in the top. M1's current comes from the front end with its drains at vdd - 0.4 V, which it hardly
    depends on."""
    body = front_end(dict(lo, hold="{vdd - 0.4}")) + f"""
Vlo_p lo_p 0 {{vdd}}
Vlo_n lo_n 0 {{vdd}}
.param half=1m
Ip ifp_int 0 {{half}}
In ifn_int 0 {{half}}
{if_load()}
.control
op
let half_current = ({total(fingers("pf_transconductor", "xgm", "gate", "tail"))}) / 2
print half_current
alterparam half=$&half_current
reset
op
let if_node = v(ifp_int)
print if_node
.endc
"""
    return value(run("drain_voltage", body), "if_node")


def settings():
    """Coils and the drains' hold voltage for the front end."""
    lo = coils()
    lo["hold"] = drain_voltage(lo)
    return lo


def transconductor_noise(lo):
    """S_gm(f) of M1's drain current on a 50 MHz grid with the source at 290 K, the source's share at the RF, and Gm_port.

    The source resistor is noiseless in .noise, and its noise at 290 K is added from the AC gain, because the
    noise factor is defined for a source at 290 K whatever the corner's temperature.
    """
    points = int(round(HARMONICS * F_LO / F_IF)) + 1
    grid = f"lin {points} {F_IF} {HARMONICS * F_LO + F_IF}"
    body = front_end(lo) + held_gates() + f"""
Hout out 0 Vsense_p 1
.control
set wr_singlescale
set wr_vecnames
op
let m1_current = {total(fingers("pf_transconductor", "xgm", "gate", "tail"))}
print m1_current
ac {grid}
let gain_real = real(i(Vsense_p))
let gain_imag = imag(i(Vsense_p))
wrdata gm_gain.txt gain_real gain_imag
noise v(out) Vemf {grid}
setplot noise1
wrdata gm_noise.txt onoise_spectrum
.endc
"""
    log = run("gm_noise", body)
    current = value(log, "m1_current")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    gain_table = signals.read_table(folder / "gm_gain.txt")
    noise_table = signals.read_table(folder / "gm_noise.txt")
    frequencies = noise_table["frequency"]
    if len(gain_table["frequency"]) != len(frequencies) or np.max(np.abs(gain_table["frequency"] - frequencies)) > 1e3:
        raise BenchError("the AC and noise grids differ")
    gain = np.abs(gain_table["gain_real"] + 1j * gain_table["gain_imag"])
    source = 4 * BOLTZMANN * T0 * SOURCE * gain ** 2
    density = noise_table["onoise_spectrum"] ** 2 + source

    def index(frequency):
        found = int(np.argmin(np.abs(frequencies - frequency)))
        if abs(frequencies[found] - frequency) > 1e3:
            raise BenchError(f"no noise point at {frequency:g} Hz")
        return found

    def at(frequency):
        return float(density[index(frequency)])

    s_gm = [at(F_IF)] + [(at(k * F_LO - F_IF), at(k * F_LO + F_IF)) for k in range(1, HARMONICS + 1)]
    rf = index(F_RF)
    return current, s_gm, float(source[rf]), 2 * float(gain[rf])


def lo_chain():
    return f"""
Vlop lop_emf 0 sin(0 0.4 {F_LO})
Vlon lon_emf 0 sin(0 -0.4 {F_LO})
Rlop lop_emf lop 50
Rlon lon_emf lon 50
Xlip lop gate_p gate_p buf_p vdd 0 pf_lo_input
Xlin lon gate_n gate_n buf_n vdd 0 pf_lo_input
Xdrv buf_p buf_n lo_p lo_n vdd 0 pf_lo_driver
""" + wires({"lo_p": "lo_p", "lo_n": "lo_n"})


def gate_step(lo, current):
    """The DC current into rf_dc that raises M1's current by 1%, from two operating points."""
    m1 = total(fingers("pf_transconductor", "xgm", "gate", "tail"))
    body = front_end(lo) + f"""
.param extra=0
Igate 0 rf_dc {{extra}}
Vlo_p lo_p 0 {{vdd}}
Vlo_n lo_n 0 0
.control
op
let m1_base = {m1}
print m1_base
alterparam extra=1u
reset
op
let m1_step = {m1}
print m1_step
.endc
"""
    log = run("gate_step", body)
    slope = (value(log, "m1_step") - value(log, "m1_base")) / 1e-6
    if slope <= 0:
        raise BenchError("M1's current does not rise with the current into rf_dc")
    return 0.01 * current / slope


def commutation(lo, current, nodes=()):
    """p(t) over whole LO periods from two transients whose M1 currents differ by 1%, with the crossing data and
    the first transient's traces of the gates, of the pair's differential transconductance g and of the named nodes.

    M1's current is stepped through its gate bias, so that the step follows M1's own modulation by the LO, and p(t)
    is the change of the pair's differential channel current over the mean change of M1's channel current.
    g = 2 gm_p gm_n / (gm_p + gm_n) is taken from the fingers' gm, each side's summed.
    """
    step = gate_step(lo, current)
    groups = core_fingers()
    vectors = [f"{prefix}[id]" for group in groups.values() for prefix in group]
    gms = [f"{prefix}[gm]" for side in LO_SIDES for prefix in groups[side]]
    saturation = f"{groups['m1'][0]}[vdsat]"
    probes = " ".join(["v(lo_p) v(lo_n) v(tail) v(source)", saturation] + vectors)
    extra = " ".join(gms + [f"v({node})" for node in nodes])
    body = front_end(lo, loaded=True) + lo_chain() + f"""
.param extra=0
Igate 0 rf_dc {{extra}}
.option reltol=1e-6 abstol=1e-13
.control
set wr_singlescale
set wr_vecnames
save {probes} {extra}
tran {STEP} {SETTLE + PERIODS / F_LO} 0 {STEP}
wrdata pair_base.txt {probes} {extra}
alterparam extra={step}
reset
save {probes}
tran {STEP} {SETTLE + PERIODS / F_LO} 0 {STEP}
wrdata pair_step.txt {probes}
.endc
"""
    run("pair", body)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    base, stepped = signals.read_table(folder / "pair_base.txt"), signals.read_table(folder / "pair_step.txt")
    length = PERIODS / F_LO

    def trace(table, name):
        return signals.window(table["time"], table[name], SETTLE, length, 2000)

    def channel(table, group, quantity="id"):
        sums = [trace(table, f"{prefix}[{quantity}]")[1] for prefix in groups[group]]
        return trace(table, "v(lo_p)")[0], np.sum(sums, axis=0)

    grid, base_p = channel(base, "p")
    _, base_n = channel(base, "n")
    _, base_m1 = channel(base, "m1")
    _, step_p = channel(stepped, "p")
    _, step_n = channel(stepped, "n")
    _, step_m1 = channel(stepped, "m1")
    change = float(np.mean(step_m1 - base_m1))
    if not 0.005 < change / float(np.mean(base_m1)) < 0.02:
        raise BenchError(f"M1's current changed by {100 * change / float(np.mean(base_m1)):.2f}%, not near 1%")
    p = ((step_p - step_n) - (base_p - base_n)) / change
    np.savetxt(folder / "p_of_t.csv", np.column_stack([grid, p]), delimiter=",", header="time,p", comments="")

    lo_p, lo_n = trace(base, "v(lo_p)")[1], trace(base, "v(lo_n)")[1]
    near = np.abs(lo_p - lo_n) < 0.02 * np.max(np.abs(lo_p - lo_n))
    if not near.any():
        raise BenchError("lo_p and lo_n never cross")
    crossing = float(np.mean((lo_p + lo_n)[near] / 2))
    both_sum = base_p + base_n
    both = float(np.mean(np.minimum(base_p, base_n) > 0.1 * both_sum))
    margin = trace(base, "v(tail)")[1] - trace(base, "v(source)")[1] - trace(base, saturation)[1]
    monitors = {
        "tail_margin_v": float(np.min(margin)),
        "least_switch_share": float(np.min(both_sum) / np.mean(base_m1)),
        "m1_current_ma": float(np.mean(base_m1) * 1e3),
    }
    # a finger that extraction left reversed may report its gm with the other sign
    gm_p, gm_n = (np.sum([np.abs(trace(base, f"{prefix}[gm]")[1]) for prefix in groups[side]], axis=0)
                  for side in LO_SIDES)
    traces = {"time": grid, "lo_p": lo_p, "lo_n": lo_n, "g": differential_gm(gm_p, gm_n)}
    traces.update({node: trace(base, f"v({node})")[1] for node in nodes})
    return grid, p, crossing, both, monitors, traces


def differential_gm(gm_p, gm_n):
    """The pair's differential transconductance 2 gm_p gm_n / (gm_p + gm_n), zero where neither side conducts."""
    gm_p, gm_n = np.asarray(gm_p, dtype=float), np.asarray(gm_n, dtype=float)
    if np.any(gm_p < 0) or np.any(gm_n < 0) or not (np.all(np.isfinite(gm_p)) and np.all(np.isfinite(gm_n))):
        raise BenchError("the switches' gm must be finite and not negative")
    both = gm_p + gm_n
    return np.where(both > 0, 2 * gm_p * gm_n / np.where(both > 0, both, 1.0), 0.0)


TONE_COLUMNS = ("if_current", "pair_current", "m1_current", "internal", "pins")


def tone_run(lo):
    """One transient with a small RF tone through the real input network, the loaded pair and the LO chain running,
    reduced by tone_factors.

    The tail swings at twice the LO, and through M1's gate-drain capacitance and the input network it puts a current
    into M1 at 2 f_LO - f_RF, which the pair converts to the same IF. A p(t) from a DC step cannot see that term,
    so the conversion's own coefficient is taken here. The window is the 20 ns common period of RF, LO and IF.
    """
    groups = core_fingers()
    vectors = " ".join(f"{prefix}[id]" for group in groups.values() for prefix in group)
    body = front_end(lo, loaded=True).replace("Vemf emf 0 dc 0 ac 1", f"Vemf emf 0 sin(0 {2 * TONE} {F_RF})")
    body += lo_chain() + f"""
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save {vectors} v(ifp_int) v(ifn_int) v(ifp) v(ifn)
tran 1p {TONE_START + TONE_LENGTH} 0 5p
let if_current = {total(groups["p"])} - ({total(groups["n"])})
let pair_current = {total(groups["p"])} + {total(groups["n"])}
let m1_current = {total(groups["m1"])}
let internal = v(ifp_int) - v(ifn_int)
let pins = v(ifp) - v(ifn)
wrdata tone.txt {" ".join(TONE_COLUMNS)}
.endc
"""
    run("tone", body)
    return tone_factors(signals.read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "tone.txt"))


def tone_factors(table, amplitude=TONE):
    """The conversion's factors from the columns of a tone run, by name.

    c1 is the pair's differential channel current at the IF over the RF current that the pair's channels carry, the
    current that Gm_port reads at the drains, so the tail's capacitance is not counted twice. c1_m1 refers the same
    current to M1's channel instead. gm_pair and gm_m1 are those RF currents per volt of available RF (the source's
    EMF is twice the amplitude), z_if the IF nodes' differential voltage over the pair's IF current, and
    follower_gain the pins' differential voltage over the IF nodes'.
    """
    missing = [name for name in ("time",) + TONE_COLUMNS if name not in table]
    if missing:
        raise BenchError(f"the tone run lacks {', '.join(missing)}")
    if not amplitude > 0:
        raise BenchError("the RF tone needs a positive amplitude")
    at = {}
    for name in TONE_COLUMNS:
        frequency = F_RF if name in ("pair_current", "m1_current") else F_IF
        at[name] = abs(signals.tone(table["time"], table[name], frequency, TONE_START, TONE_LENGTH))
    for name in TONE_COLUMNS:
        if not at[name] > 0:
            raise BenchError(f"the tone run has no {name.replace('_', ' ')} at its frequency, or one that is not finite")
    return {
        "c1": at["if_current"] / at["pair_current"],
        "c1_m1": at["if_current"] / at["m1_current"],
        "gm_pair": at["pair_current"] / amplitude,
        "gm_m1": at["m1_current"] / amplitude,
        "if_current": at["if_current"] / amplitude,
        "z_if": at["internal"] / at["if_current"],
        "follower_gain": at["pins"] / at["internal"],
    }


def switch_noise(lo, current, crossing):
    """Differential output noise current of the pair with both gates at the crossing, and one switch's gm there."""
    gm = " + ".join(f"abs({prefix}[gm])" for prefix in fingers("pf_switch_pair", "xsw", "lo_p", "ifp_int"))
    body = f"""
Itail tail 0 {current}
Vlo_p lo_p 0 dc {crossing} ac 1
Vlo_n lo_n 0 {crossing}
Xsw tail lo_p lo_n drain_p drain_n 0 pf_switch_pair
Vsense_p drain_p hold 0
Vsense_n drain_n hold 0
Vhold hold 0 {lo['hold']}
Hp half 0 Vsense_p 1
Hn out half Vsense_n -1
.control
op
let gm_switch = {gm}
print gm_switch
noise v(out) Vlo_p lin 1 {F_IF} {F_IF}
setplot noise1
let s_switch = onoise_spectrum^2
print s_switch
.endc
"""
    log = run("switch_noise", body)
    return value(log, "s_switch"), value(log, "gm_switch")


def loaded_driver(current, inputs=("buf_p", "buf_n")):
    """pf_lo_driver on the given inputs, driving the pair that carries M1's current, with the gates' wire estimates."""
    return (f"Xdrv {inputs[0]} {inputs[1]} lo_p lo_n vdd 0 pf_lo_driver\nItail tail 0 {current}\n"
            "Xsw tail lo_p lo_n vdd vdd 0 pf_switch_pair\n" + wires({"lo_p": "lo_p", "lo_n": "lo_n"}))


def quiet_chain(gate_p, gate_n, current):
    """Both pf_lo_input cells with their gate and feedback ports on the given nets and their LO ports on noiseless
    50 ohm, driving the loaded driver."""
    return (f"Rlop lop 0 50 noisy=0\nRlon lon 0 50 noisy=0\n"
            f"Xlip lop {gate_p} {gate_p} buf_p vdd 0 pf_lo_input\nXlin lon {gate_n} {gate_n} buf_n vdd 0 pf_lo_input\n"
            + loaded_driver(current))


def driver_noise(crossing, current):
    """Differential noise voltage at the switch gates near the LO, with the driver held where its outputs cross and
    the pair carrying M1's current, so that its gates load the driver as they do at the crossing."""
    body = f"""
Vdd vdd 0 {{vdd}}
.param bias=0.9
Vin_p in_p 0 dc {{bias}} ac 1
Vin_n in_n 0 {{bias}}
{loaded_driver(current, ("in_p", "in_n"))}.control
dc Vin_p 0 {os.environ['SIGNOFF_VDD']} 1m
meas dc trip find v(in_p) when v(lo_p)={crossing}
alterparam bias=$&trip
reset
noise v(lo_p, lo_n) Vin_p lin 1 {F_LO} {F_LO}
setplot noise1
let s_driver = onoise_spectrum^2
print s_driver
.endc
"""
    log = run("driver_noise", body)
    return value(log, "s_driver")


def load_drive(current):
    """The top's IF load with its bias, carrying half of M1's current on each side and driven by a differential AC
    current of 1 A."""
    return f"""
Vdd vdd 0 {{vdd}}
Iref vdd iref 100u
Xbias iref ib_gm vbn vbp vdd 0 pf_bias
Ip ifp_int 0 dc {current / 2} ac 0.5
In ifn_int 0 dc {current / 2} ac -0.5
{if_load()}"""


def m1_current(lo):
    """M1's DC channel current in the front end, with the pair's drains held and one switch on."""
    body = front_end(lo) + f"""
Vlo_p lo_p 0 {{vdd}}
Vlo_n lo_n 0 0
.control
op
let m1_current = {total(fingers("pf_transconductor", "xgm", "gate", "tail"))}
print m1_current
.endc
"""
    return value(run("m1_current", body), "m1_current")


def held_gates():
    """The switch gates held by pf_lo_driver with its inputs at the rails, lo_p on."""
    return """
Vin_p in_p 0 0
Vin_n in_n 0 {vdd}
Xdrv in_p in_n lo_p lo_n vdd 0 pf_lo_driver
""" + wires({"lo_p": "lo_p", "lo_n": "lo_n"})


def port_transconductance(lo):
    """Gm_port at the RF: the current into the pair's drains per volt of available RF, from an AC run with one switch
    on.

    The switch gates are held by pf_lo_driver with its inputs at the rails, not by voltage sources. The driver's output
    impedance lets the on switch's gate follow the tail through its Cgs, which raises the tail's RF swing and with it
    the Miller feedback through M1's Cgd that sets the input network's loss.
    """
    body = front_end(lo) + held_gates() + f"""
.control
ac lin 1 {F_RF} {F_RF}
let gm_port = 2 * mag(i(Vsense_p))
print gm_port
.endc
"""
    return value(run("gm_port", body), "gm_port")


def load_noise(current):
    """Transimpedance from the pair's differential current to the pins, the load's own output noise at the pins,
    and the transimpedance to the IF nodes."""
    body = load_drive(current) + f"""
.control
ac lin 1 {F_IF} {F_IF}
let z_if = mag(v(ifp) - v(ifn))
let z_internal = mag(v(ifp_int) - v(ifn_int))
print z_if z_internal
noise v(ifp, ifn) Ip lin 1 {F_IF} {F_IF}
setplot noise1
let s_load = onoise_spectrum^2
print s_load
.endc
"""
    log = run("load_noise", body)
    return value(log, "z_if"), value(log, "s_load"), value(log, "z_internal")


def check_environment():
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set; run this bench through signoff")


def lo_input_stages():
    """The inverting stages of pf_lo_input in signoff's netlist, from its gate to its output, each as its output net
    and the instance paths of its noisy devices (the MOSFETs that drive that net and any resistor on it)."""
    text = re.sub(r"\n\+", " ", pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    found = re.search(r"^\.subckt\s+pf_lo_input\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+).*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError("no pf_lo_input in the netlist")
    gate, output = found[2].lower(), found[4].lower()
    transistors, resistors = [], []
    for line in found[0].splitlines()[1:]:
        words = line.lower().split()
        if len(words) < 4 or words[0][0] != "x":
            continue
        if "fet" in line.lower() and len(words) >= 6:
            transistors.append((words[0], words[1], words[2]))
        elif "res_" in line.lower():
            resistors.append((words[0], words[1], words[2]))
    stages, net = [], gate
    for _ in range(len(transistors)):
        drivers = [(name, drain) for name, drain, gate_net in transistors if gate_net == net]
        drains = {drain for _, drain in drivers}
        if len(drains) != 1:
            raise BenchError(f"pf_lo_input: the devices on {net} drive {sorted(drains) or 'nothing'}, not one net")
        net = drains.pop()
        devices = [name for name, _ in drivers] + [name for name, a, b in resistors if net in (a, b)]
        stages.append((net, devices))
        if net == output:
            return stages
    raise BenchError("pf_lo_input: the chain from the gate does not reach the output")


def own_parts(parts, total, node, devices, flicker=True):
    """The output noise density (V^2/Hz) at a node that the named devices make, from per-device parts (V/sqrt(Hz))
    by vector name and their total. A device's part is summed once, not again with its components, and the parts
    must add to the total. Without flicker, the devices' 1/f components are taken off."""
    if total is None or not parts:
        raise BenchError(f"no per-device noise at {node}")
    names = set(parts)
    whole = {name: np.asarray(number, dtype=float) for name, number in parts.items()
             if not any(name != other and name.startswith(other) and name[len(other)] in "._" for other in names)}
    paths = {name: re.sub(r"^onoise[._]?[a-z]\.", "", name) for name in whole}
    mine = [whole[name] ** 2 for name, path in paths.items() if any(path.startswith(f"{d}.") for d in devices)]
    if not mine:
        raise BenchError(f"{', '.join(devices)} make no noise at {node}")
    own = np.sum(mine, axis=0)
    if not flicker:
        own = own - sum((np.asarray(number, dtype=float) ** 2 for name, number in parts.items()
                         if name.endswith("1overf") and any(f".{device}." in name for device in devices)),
                        np.zeros_like(own))
    summed = np.sum([number ** 2 for number in whole.values()], axis=0)
    ratio = summed / np.asarray(total, dtype=float) ** 2
    if not np.all((ratio > 0.98) & (ratio < 1.02)):
        worst = float(ratio.flat[np.argmax(np.abs(ratio - 1))])
        raise BenchError(f"the device parts at {node} add to {worst:.3f} of the total")
    if np.any(own <= 0):
        raise BenchError(f"{', '.join(devices)} make no noise at {node}")
    return own


def own_noise(log, node, devices):
    """The own output noise density at a node from the per-device lines of one single-point .noise run."""
    parts = dict(re.findall(r"^\s*(onoise\S*)\s*=\s*(\S+)", log, re.M))
    total = parts.pop("onoise_spectrum", None)
    return float(own_parts({name: float(number) for name, number in parts.items()},
                           None if total is None else float(total), node, devices))


def own_spectrum(table, node, devices, frequencies, flicker=True):
    """The own output noise density over a sweep, from a wrdata table of every noise vector of the run."""
    if "frequency" not in table or len(table["frequency"]) != len(frequencies) or \
            np.max(np.abs(table["frequency"] - frequencies)) > 1e3:
        raise BenchError(f"the noise sweep at {node} is not on the sidebands")
    parts = {name: values for name, values in table.items()
             if name.startswith("onoise") and name != "onoise_spectrum"}
    return own_parts(parts, table.get("onoise_spectrum"), node, devices, flicker)


def stage_node(side, net, last):
    """A pf_lo_input stage's output node in the decks, the port for the last stage."""
    instance, out, _ = LO_SIDES[side]
    return out if net == last else f"{instance}.{net}"


def lo_input_noise(crossing, current):
    """Each pf_lo_input stage's own output noise at the LO, with the two chains held by one DC source at the gates'
    crossing, and the level of each stage's output there, by side and stage as (node, V^2/Hz, V).

    A high-gain chain held at one DC point amplifies every earlier stage's noise by the later stages' static gain,
    which the chain never has while it switches, so only each stage's own devices are counted at its own output.
    The hold is found by three DC sweeps of narrowing range, because the chain's gain leaves a 1 mV step coarse.
    The driver and the pair are loaded as in driver_noise, and the LO ports' 50 ohm is noiseless, because the
    generator's noise is not the mixer's.
    """
    stages = lo_input_stages()
    last = stages[-1][0]

    def node(side, net):
        return stage_node(side, net, last)

    runs = []
    for side in LO_SIDES:
        for net, devices in stages:
            paths = [f"{LO_SIDES[side][0]}.{device}" for device in devices]
            runs.append((side, net, paths))
    noise_lines = "\n".join(f"echo stage {side} {net}\nnoise v({node(side, net)}) Vhold lin 1 {F_LO} {F_LO} 1\n"
                            "print all" for side, net, _ in runs)
    levels = " ".join(f"v({node(side, net)})" for side in LO_SIDES for net, _ in stages)
    body = f"""
Vdd vdd 0 {{vdd}}
Vhold hold 0 dc 0.9 ac 1
{quiet_chain("hold", "hold", current)}.option reltol=1e-6
.control
set num_threads=1
dc Vhold 0 {os.environ['SIGNOFF_VDD']} 1m
meas dc coarse find v(hold) when v(lo_p)={crossing}
let start = coarse - 2m
let stop = coarse + 2m
dc Vhold $&start $&stop 1u
meas dc fine find v(hold) when v(lo_p)={crossing}
let start = fine - 2u
let stop = fine + 2u
dc Vhold $&start $&stop 1n
meas dc hold_v find v(hold) when v(lo_p)={crossing}
alter Vhold dc = $&hold_v
op
print v(lo_p) v(lo_n) {levels}
{noise_lines}
.endc
"""
    log = run("lo_input_noise", body)
    for side in LO_SIDES:
        gate = value(log, f"v({LO_SIDES[side][2]})")
        if abs(gate - crossing) > 0.02:
            raise BenchError(f"the held chain puts {LO_SIDES[side][2]} at {gate:.4f} V, "
                             f"not at the crossing {crossing:.4f} V")
    sections = re.split(r"^stage (\w) (\S+)\s*$", log, flags=re.M)
    found = {(sections[i], sections[i + 1]): sections[i + 2] for i in range(1, len(sections) - 2, 3)}
    results = {}
    for side, net, paths in runs:
        if (side, net) not in found:
            raise BenchError(f"no noise run for stage {net} of side {side}")
        results[(side, net)] = (node(side, net), own_noise(found[(side, net)], node(side, net), paths),
                                value(log, f"v({node(side, net)})"))
    return [net for net, _ in stages], results


def thresholds():
    """The threshold (V) of every MOSFET of the LO chain, from one operating point of both chains held at mid-supply,
    by instance path (xlip.xm3, xdrv.x1) as (polarity, |vth|)."""
    text = re.sub(r"\n\+", " ", pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    vectors = {}
    for instance, cell in (("xlip", "pf_lo_input"), ("xlin", "pf_lo_input"), ("xdrv", "pf_lo_driver")):
        found = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
        if not found:
            raise BenchError(f"no {cell} in the netlist")
        for line in found[0].splitlines():
            words = line.lower().split()
            if len(words) > 5 and words[0][0] == "x" and ("nfet" in words[5] or "pfet" in words[5]):
                vectors[f"{instance}.{words[0]}"] = ("n" if "nfet" in words[5] else "p",
                                                     f"@m.{instance}.{words[0]}.m{words[5]}[vth]")
    if not vectors:
        raise BenchError("the LO chain has no MOSFET")
    lines = "\n".join(f"let vth{index} = {vector}\nprint vth{index}" for index, (_, vector) in enumerate(vectors.values()))
    body = f"""
Vdd vdd 0 {{vdd}}
Vhold hold 0 {{vdd / 2}}
Rlop lop 0 50
Rlon lon 0 50
Xlip lop hold hold buf_p vdd 0 pf_lo_input
Xlin lon hold hold buf_n vdd 0 pf_lo_input
Xdrv buf_p buf_n lo_p lo_n vdd 0 pf_lo_driver
.control
set num_threads=1
op
{lines}
.endc
"""
    log = run("lo_thresholds", body)
    return {path: (polarity, abs(value(log, f"vth{index}")))
            for index, (path, (polarity, _)) in enumerate(vectors.items())}


def start_levels(found, devices, vdd):
    """The input levels at which a stage's pulling devices start to conduct, {+1: for a rising output (the input falls
    through vdd - |Vtp|), -1: for a falling output (the input rises through Vtn)}, from thresholds() for the devices
    under the given instance paths."""
    mine = [(polarity, vth) for path, (polarity, vth) in found.items()
            if any(path == device or path.startswith(f"{device}.") for device in devices)]
    by = {polarity: [vth for kind, vth in mine if kind == polarity] for polarity in "np"}
    if not by["n"] or not by["p"]:
        raise BenchError(f"{', '.join(devices)} lack an nfet or a pfet")
    return {1: vdd - float(np.mean(by["p"])), -1: float(np.mean(by["n"]))}


def passes(values, level, periods):
    """Sample indices just before a waveform's rising and falling passes through a level, over a window of whole
    periods. Passes of one direction must come one period apart, so that a ringing edge is never averaged in. A pass
    that falls on the window's end can be lost, so one fewer than the periods is taken too."""
    above = values > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    rising, falling = edges[above[edges + 1]], edges[~above[edges + 1]]
    period = len(values) / periods
    for found in (rising, falling):
        spacing = np.diff(found)
        if not periods - 1 <= len(found) <= periods or np.any(np.abs(spacing - period) > 0.1 * period):
            raise BenchError(f"{len(rising)} rising and {len(falling)} falling passes through {level:.4f} V in "
                             f"{periods} periods, not one each way a period")
    return rising, falling


def mean_slope(times, values, indices):
    return float(np.mean((values[indices + 1] - values[indices]) / (times[indices + 1] - times[indices])))


def lo_slopes(lo, levels):
    """Edge slopes (V/s, rising and falling) at each pf_lo_input stage's output where it passes its held level, and
    at each switch gate where the gates cross, from one transient of the front end and the LO chain with the bench's
    LO behind 50 ohm. A gate's slopes are taken as it rises and as it falls through the other gate."""
    nodes = sorted({name for name in levels} | {"lo_p", "lo_n"})
    probes = " ".join(f"v({name})" for name in nodes)
    body = front_end(lo) + lo_chain() + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {probes}
tran {STEP} {SETTLE + SLOPE_PERIODS / F_LO} 0 {STEP}
wrdata lo_slopes.txt {probes}
.endc
"""
    run("lo_slopes", body)
    table = signals.read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "lo_slopes.txt")

    def trace(name):
        return signals.window(table["time"], table[f"v({name})"], SETTLE, SLOPE_PERIODS / F_LO, 4000)

    slopes = {}
    for name, level in levels.items():
        grid, wave = trace(name)
        slopes[name] = tuple(mean_slope(grid, wave, found) for found in passes(wave, level, SLOPE_PERIODS))
    grid, lo_p = trace("lo_p")
    _, lo_n = trace("lo_n")
    gates = {}
    for name, wave, other in (("lo_p", lo_p, lo_n), ("lo_n", lo_n, lo_p)):
        gates[name] = tuple(mean_slope(grid, wave, found) for found in passes(wave - other, 0.0, SLOPE_PERIODS))
    return slopes, gates


def sidebands():
    """The two noise sweeps, at k f_LO + f_IF from k = 0 and at k f_LO - f_IF from k = 1, with their frequencies."""
    upper = F_IF + F_LO * np.arange(HARMONICS + 1)
    lower = F_LO * np.arange(1, HARMONICS + 1) - F_IF
    return [(f"lin {len(upper)} {upper[0]} {upper[-1]}", upper), (f"lin {len(lower)} {lower[0]} {lower[-1]}", lower)]


def sideband_spectrum(upper, lower):
    """[S(f_IF), (S(k f_LO - f_IF), S(k f_LO + f_IF)) for k = 1 ..] from the two sweeps."""
    if len(upper) != HARMONICS + 1 or len(lower) != HARMONICS:
        raise BenchError("a noise sweep misses sidebands")
    return [float(upper[0])] + [(float(lower[k - 1]), float(upper[k])) for k in range(1, HARMONICS + 1)]


def chain_spectra(name, current, pins, points, outputs):
    """Own noise spectra at the sidebands from .noise runs of both LO chains with the driver and the pair, the LO
    ports behind their noiseless 50 ohm, and the named nodes held by DC sources.

    pins: node by label. points: the held values by label, one dict for each operating point. outputs: (key, target,
    devices) for each spectrum, where the target is a node, whose noise voltage is taken, or a pin's label, whose
    noise current is taken (A^2/Hz). Returns for each point a dict of spectra by key, each also without the
    devices' flicker noise under key + THERMAL, and the DC currents (A) that the pins carry into their nodes, by label.
    """
    labels = list(pins)
    holds = [f"Vpin{index} {pins[label]} 0 dc 0.9\nHpin{index} pin{index} 0 Vpin{index} -1"
             for index, label in enumerate(labels)]
    lines, files, plot = [], [], 0
    for number, point in enumerate(points):
        for index, label in enumerate(labels):
            if label not in point:
                raise BenchError(f"no held value for {label}")
            lines.append(f"alter vpin{index} dc = {point[label]:.9g}")
        if labels:
            probes = " ".join(f"v(pin{index})" for index in range(len(labels)))
            lines.append(f"op\necho point {number}\nprint {probes}")
        for key, target, devices in outputs:
            expression = f"v(pin{labels.index(target)})" if target in labels else f"v({target})"
            for half, (sweep, frequencies) in enumerate(sidebands()):
                plot += 2
                path = f"{name}_{number}_{key.replace('.', '_')}_{half}.txt"
                lines.append(f"noise {expression} Vnoise_in {sweep} 1\nsetplot noise{plot - 1}\nwrdata {path} all")
                files.append((number, key, half, path, devices, frequencies))
    newline = "\n"
    body = f"""
Vdd vdd 0 {{vdd}}
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k noisy=0
{quiet_chain("gate_p", "gate_n", current)}{newline.join(holds)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{newline.join(lines)}
.endc
"""
    log = run(name, body)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    found = {}
    for number, key, half, path, devices, frequencies in files:
        table = signals.read_table(folder / path)
        found[(number, key, half)] = own_spectrum(table, key, devices, frequencies)
        found[(number, key + THERMAL, half)] = own_spectrum(table, key, devices, frequencies, flicker=False)
    sections = re.split(r"^point (\d+)\s*$", log, flags=re.M)
    printed = {int(sections[i]): sections[i + 1] for i in range(1, len(sections) - 1, 2)}
    results = []
    for number in range(len(points)):
        if labels and number not in printed:
            raise BenchError(f"{name}: no operating point {number}")
        currents = {label: value(printed[number], f"v(pin{index})") for index, label in enumerate(labels)}
        spectra = {name: sideband_spectrum(found[(number, name, 0)], found[(number, name, 1)])
                   for key, _, _ in outputs for name in (key, key + THERMAL)}
        results.append((spectra, currents))
    return results


def level_passes(times, values, level, sense=None):
    """Times at which a trace passes a level, rising (+1), falling (-1) or either (None), by linear interpolation."""
    values = np.asarray(values, dtype=float)
    above = values > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    if sense is not None:
        found = found[above[found + 1] == (sense > 0)]
    return times[found] + (level - values[found]) / (values[found + 1] - values[found]) * (times[found + 1] - times[found])


def edge_windows(times, source, source_level, output, output_level, periods, count, following=None,
                 following_level=None, following_sense=None, start=None):
    """The span over which an inverting stage's own devices set each of its output edges, from the source's pass
    through its level (the stage's trip point) to the output's pass through its own, with the output's slope there,
    count instants over the span, each as the source's and the output's value, and the two values at the output's
    pass.

    With a following trace the span runs on to that trace's next pass through its level (in the direction given,
    or either), because until then the next stage is still switching and takes in any charge that the stage's noise
    has put on its output. The next stage is the following stage's output, or for the last stage and the driver the
    pair itself, whose differential transconductance g(t) falls through a tenth of its peak where its both-on
    window ends.

    With start levels ({+1: level, -1: level} by the output edge's direction) the span begins where the source passes
    that level on its way to the trip point, because from there the pulling device conducts against the holding one
    and the output, still at its rail, keeps what its devices' noise adds.

    Returns {+1: (span, slope, [(source, output), ..], (source, output)), -1: ..} by the output edge's direction, each
    the mean over the window's edges, the instants taken from the edge nearest the window's middle.
    """
    step = (times[-1] - times[0]) / (len(times) - 1)

    def crossings(values, level):
        rising, falling = passes(values, level, periods)
        result = []
        for sense, found in ((1, rising), (-1, falling)):
            at = times[found] + (level - values[found]) / (values[found + 1] - values[found]) * step
            result.extend((time, sense, (values[index + 1] - values[index]) / step) for time, index in zip(at, found))
        return result

    if (following is None) != (following_level is None):
        raise BenchError("a following node needs its level, and a level its node")
    inputs = crossings(source, source_level)
    if start is not None:
        inputs = [(time, sense, 0.0) for sense in (1, -1)
                  for time in level_passes(times, source, start[-sense], sense)]
    nexts = (level_passes(times, following, following_level, following_sense) if following is not None else None)
    found = {}
    for end, sense, slope in crossings(output, output_level):
        earlier = [time for time, direction, _ in inputs if direction == -sense and time < end]
        stop = end
        if nexts is not None:
            later = [time for time in nexts if time > end]
            if not later:
                continue
            stop = min(later)
        if earlier:
            span = stop - max(earlier)
            if span > 0.5 / F_LO:
                raise BenchError(f"an edge's span runs {span * 1e12:.1f} ps from its input edge, over half a period")
            found.setdefault(sense, []).append((end, span, slope, stop - end))
    middle = (times[0] + times[-1]) / 2
    windows = {}
    for sense in (1, -1):
        if sense not in found:
            raise BenchError("no output edge follows an input edge")
        edges = found[sense]
        span = float(np.mean([edge[1] for edge in edges]))
        slope = float(np.mean([edge[2] for edge in edges]))
        late = float(np.mean([edge[3] for edge in edges]))
        end = min(edges, key=lambda edge: abs(edge[0] - middle))[0]
        instants = end + late - span + span * np.arange(1, count + 1) / count
        values = list(zip(periodic_value(times, source, instants), periodic_value(times, output, instants)))
        at_pass = (float(periodic_value(times, source, np.array([end]))[0]),
                   float(periodic_value(times, output, np.array([end]))[0]))
        windows[sense] = (span, slope, [(float(a), float(b)) for a, b in values], at_pass)
    return windows


def periodic_value(times, values, instants):
    """A trace over whole periods read at other instants, taken round the window."""
    span = (times[-1] - times[0]) * len(times) / (len(times) - 1)
    return np.interp(np.mod(instants - times[0], span), times - times[0], values, period=span)

"""Puck-Fold's SSB noise factor: every block's noise at the IF output over the part that the source makes.

F = (N_gm + N_switch + N_driver + N_input + N_load) / (Z_IF^2 c1^2 S_src)

N_gm is M1's drain noise folded through p(t) (model.fold), and the pair's own noise counts while both switches
conduct, N_switch = Z_IF^2 D S_switch. N_load is the load's own noise at the pins. One-sided densities throughout.

The LO chain's noise reaches the output through the pair's differential transconductance
g(t) = 2 gm_p gm_n / (gm_p + gm_n). A noise voltage v at the output of an LO input stage moves its edge by v / s,
where s is the edge's slope, and the switch gate's edge that it sets by the same time, which the gate's own slope
turns back into a gate voltage. Each stage therefore enters through a periodic weight

w(t) = g(t) v_gate'(t) / s(t)

and the driver, whose output is the gate itself, through the same weight with s the gate's slope where the gates
cross, which is g(t) alone where the gate's slope is even over the window. Each weight is folded through its
source's own spectrum like p(t) through M1's:

N = Z_IF^2 ( |w_0|^2 S(f_IF) + sum over k of |w_k|^2 [S(k f_LO - f_IF) + S(k f_LO + f_IF)] + tail S_last )

A stage's weight has one sign over the period, because its two edges set gate edges of the same relative direction,
so its mean and even harmonics carry the stage's low-frequency noise, which moves the duty cycle.

The white form of the same terms, kept for comparison, takes every spectrum at its f_LO density and the weight
as a rectangle of the both-on share at the pair's gm at the crossing:
N_driver = Z_IF^2 D gm_switch^2 S_driver and N_input = Z_IF^2 D gm_switch^2 sum over stages of S_ref.
"""
import math
from dataclasses import dataclass, field

import numpy as np

from model import fold

BLOCKS = ("transconductor", "switch", "lo_driver", "lo_input", "load")


class NoiseError(ValueError):
    pass


def _positive(name, number):
    if number is None:
        raise NoiseError(f"{name} is missing")
    try:
        number = float(number)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise NoiseError(f"{name} must be positive and finite, not {number}")
    return number


def _slope(name, number):
    """An edge's slope in V/s, of either sign, as its magnitude."""
    if number is None:
        raise NoiseError(f"{name} is missing")
    try:
        number = abs(float(number))
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not a number") from None
    return _positive(name, number)


def _trace(name, values, length=None):
    if values is None:
        raise NoiseError(f"{name} is missing")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is not a list of numbers") from None
    if values.ndim != 1 or len(values) < 8 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} must be a finite trace of at least 8 samples")
    if length is not None and len(values) != length:
        raise NoiseError(f"{name} has {len(values)} samples, not {length}")
    return values


# periodic weights

def _passes(values, level):
    """Fractional sample positions where a periodic trace passes a level, with the direction (+1 rising, -1 falling)
    and the step across the pass."""
    values = np.append(values, values[0])
    above = values > level
    found = np.nonzero(above[1:] != above[:-1])[0]
    step = values[found + 1] - values[found]
    return found + (level - values[found]) / step, np.where(step > 0, 1, -1), step


def _periodic(times, period, traces):
    times = _trace("the times", times)
    count = len(times)
    traces = [_trace(name, values, count) for name, values in traces]
    period = _positive("the period", period)
    step = (times[-1] - times[0]) / (count - 1)
    periods = count * step / period
    if step <= 0 or abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise NoiseError(f"the samples span {periods:.3f} periods, not a whole number")
    return times, step, int(round(periods)), traces


def _edges(name, values, level, periods):
    at, sense, step = _passes(values, level)
    if np.sum(sense > 0) != periods or np.sum(sense < 0) != periods:
        raise NoiseError(f"{name} does not pass its level once each way a period")
    return at, sense, step


def gate_edges(times, gate, level, period):
    """The gate's edges, its passes through level, as their times (s) and directions (+1 rising), and for each
    sample the index of the nearest edge, to which it belongs."""
    times, step, periods, (gate,) = _periodic(times, period, [("the gate", gate)])
    at, sense, _ = _edges("the gate", gate, level, periods)
    span = len(times) * step
    offset = ((np.arange(len(times))[:, None] - at[None, :]) * step + span / 2) % span - span / 2
    return at * step, sense, np.argmin(np.abs(offset), axis=1)


def stage_slopes(times, gate, level, stage, stage_level, inversions, period):
    """For each sample, the slope (V/s) of the stage edge that sets its gate edge.

    gate: one side's switch gate (V), whose edges are its passes through level, the gates' crossing. stage: a stage's
    output on that side (V), whose edges are its passes through stage_level. inversions: how many inverting stages
    lie between the stage and the gate, so that an odd count makes a rising stage edge set a falling gate edge. A gate
    edge is set by the latest stage edge of the matching direction before it.
    """
    if inversions is None or int(inversions) != inversions or inversions < 1:
        raise NoiseError(f"a stage is followed by at least one inversion, not {inversions}")
    gate_at, gate_sense, nearest = gate_edges(times, gate, level, period)
    times, step, periods, (stage,) = _periodic(times, period, [("the stage", stage)])
    stage_at, stage_sense, stage_step = _edges("the stage", stage, stage_level, periods)
    count = len(times)

    # stage edges taken round the window's start as well
    stage_times = np.concatenate([stage_at - count, stage_at]) * step
    stage_senses = np.concatenate([stage_sense, stage_sense])
    edge_slopes = np.concatenate([stage_step, stage_step]) / step
    slopes = []
    for at, sense in zip(gate_at, gate_sense):
        wanted = -sense if inversions % 2 else sense
        earlier = np.nonzero((stage_senses == wanted) & (stage_times < at))[0]
        latest = earlier[np.argmax(stage_times[earlier])]
        if at - stage_times[latest] > period:
            raise NoiseError("the stage edge behind a gate edge lies more than a period before it")
        slopes.append(edge_slopes[latest])
    return np.array(slopes)[nearest]


def stage_weight(times, g, gate, level, stage, stage_level, inversions, period):
    """w(t) = g(t) v_gate'(t) / s(t) of one LO input stage on one side, over the samples of a whole number of
    periods, with g the pair's differential transconductance (S). Every sample belongs to the nearest gate edge, whose
    stage edge is found as in stage_slopes."""
    slopes = stage_slopes(times, gate, level, stage, stage_level, inversions, period)
    times, step, _, (g, gate) = _periodic(times, period, [("g", g), ("the gate", gate)])
    if np.any(g < 0):
        raise NoiseError("g must not be negative")
    gate_slope = (np.roll(gate, -1) - np.roll(gate, 1)) / (2 * step)
    return g * gate_slope / slopes


def gate_weight(times, g, gate, level, period):
    """w(t) = g(t) v_gate'(t) / s of the driver on one side, with s the gate's slope where it passes level.

    The driver's noise is taken as a shift of the gate's edge, given as the voltage s times that shift, so the gate
    moves by v_gate'(t) times the shift at each instant of the window. Where the gate's slope is even over the window
    this is g(t) alone.
    """
    _, _, nearest = gate_edges(times, gate, level, period)
    times, step, _, (g, gate) = _periodic(times, period, [("g", g), ("the gate", gate)])
    if np.any(g < 0):
        raise NoiseError("g must not be negative")
    gate_slope = (np.roll(gate, -1) - np.roll(gate, 1)) / (2 * step)
    _, _, steps = _passes(gate, level)
    return g * gate_slope / (steps / step)[nearest]


def weight_coefficients(times, weight, period, harmonics=fold.HARMONICS):
    """w_0 .. w_harmonics of a weight over whole periods, and its power beyond them (Parseval)."""
    times = _trace("the times", times)
    weight = _trace("the weight", weight, len(times))
    try:
        times, weight = fold.whole_periods(times, weight, _positive("the period", period))
    except fold.WaveformError as error:
        raise NoiseError(f"the weight: {error}") from None
    c = fold.coefficients(times, weight, period, harmonics)
    return c, fold.harmonic_power(weight, c[0]) - float(np.sum(np.abs(c[1:]) ** 2))


def edge_spectrum(spectrum, current, slope, span, f_lo, f_if):
    """The noise voltage (V^2/Hz) that moves a switching stage's edge, from its own devices' noise current (A^2/Hz)
    into its output over the edge.

    Over the span T from where its input turns its pulling device on to the end of the next stage's switching, the output
    is charged by a current I that sets its slope s = I / C at its own pass, and the noise current i_n adds a charge
    that moves the pass by int i_n dt / I. The next stage takes in that charge until its own output passes (for the
    last stage and the driver, until the pair's both-on window closes), so charge added after the stage's own pass
    counts as well. Between edges the output sits at a rail, whose low impedance clears what the span added, so the
    stage's low-frequency noise counts only through the span. The moving average over T is taken as a first-order window of
    the same low-frequency gain and the same variance for white noise, so that none of its nulls falls on a sideband:

    S_v(f) = (s T / I)^2 S_i(f) / (1 + (pi f T)^2)

    spectrum: S_i at f_IF and at (k f_LO - f_IF, k f_LO + f_IF). current: I at the pass (A). slope: s (V/s). span: T.
    """
    current, slope = _slope("the edge's current", current), _slope("the edge's slope", slope)
    span, f_lo, f_if = _positive("the edge's span", span), _positive("f_LO", f_lo), _positive("f_IF", f_if)
    if spectrum is None or isinstance(spectrum, str) or len(spectrum) < 2:
        raise NoiseError("the edge's current spectrum needs f_IF and at least one harmonic")
    spectrum = _spectrum("the edge's current noise", spectrum, len(spectrum))
    scale = (slope * span / current) ** 2

    def at(density, frequency):
        return scale * density / (1 + (math.pi * frequency * span) ** 2)

    return [at(spectrum[0], f_if)] + [(at(lower, k * f_lo - f_if), at(upper, k * f_lo + f_if))
                                      for k, (lower, upper) in enumerate(spectrum[1:], 1)]


@dataclass(frozen=True)
class Input:
    """A source of LO noise with its weight's coefficients w_0 .. w_K, the weight's power beyond w_K, and its own
    one-sided spectrum (V^2/Hz), spectrum[0] at f_IF and spectrum[k] = (at k f_LO - f_IF, at k f_LO + f_IF)."""
    name: str
    c: np.ndarray
    tail: float
    spectrum: list


def _spectrum(name, spectrum, length):
    if spectrum is None or len(spectrum) != length:
        raise NoiseError(f"{name}: the spectrum needs {length} entries, from f_IF to harmonic {length - 1}")
    values = [_positive(f"{name} at f_IF", spectrum[0])]
    for k, pair in enumerate(spectrum[1:], 1):
        if pair is None or len(pair) != 2:
            raise NoiseError(f"{name} at harmonic {k} needs both sidebands")
        values.append((_positive(f"{name} at {k} f_LO - f_IF", pair[0]),
                       _positive(f"{name} at {k} f_LO + f_IF", pair[1])))
    return values


def _coefficients(name, c, tail):
    if c is None or tail is None:
        raise NoiseError(f"{name}: the weight's coefficients and tail are both needed")
    try:
        c = np.asarray(c, dtype=complex)
        tail = float(tail)
    except (TypeError, ValueError):
        raise NoiseError(f"{name}: the weight's coefficients are not numbers") from None
    if c.ndim != 1 or len(c) < 2 or not np.all(np.isfinite(c)):
        raise NoiseError(f"{name}: the weight's coefficients must be a finite list from w_0 to at least w_1")
    power = float(np.sum(np.abs(c) ** 2))
    if power == 0:
        raise NoiseError(f"{name}: the weight is zero")
    # a Parseval tail can come out a rounding error below zero
    if not math.isfinite(tail) or tail < -1e-9 * power:
        raise NoiseError(f"{name}: the weight's tail must be finite and not negative, not {tail}")
    return c, max(tail, 0.0)


def input_noise(source, z_if):
    """A source's noise at the IF output (V^2/Hz), its weight folded through its spectrum."""
    if not isinstance(source, Input):
        raise NoiseError("an LO noise source must be an Input record")
    c, tail = _coefficients(source.name, source.c, source.tail)
    spectrum = _spectrum(source.name, source.spectrum, len(c))
    return fold.output_noise(c, tail, spectrum, _positive("Z_IF", z_if))


# the white form

@dataclass(frozen=True)
class Stage:
    """One LO input stage held at its crossing, for the white form.

    density is the stage's own output noise (V^2/Hz) at f_LO. rising and falling are its output's slopes (V/s) where
    it passes its held level, and gate_after_rising and gate_after_falling the slopes of its side's switch gate at
    the crossings that those two edges set.
    """
    name: str
    density: float
    rising: float
    falling: float
    gate_after_rising: float
    gate_after_falling: float


def jitter_density(stage):
    """Timing jitter density (s/sqrt(Hz)) of a stage, rms over its two edges.

    J = sqrt( S / 2 (1 / s_rise^2 + 1 / s_fall^2) )
    """
    density = _positive(f"{stage.name} density", stage.density)
    rising, falling = _slope(f"{stage.name} rising", stage.rising), _slope(f"{stage.name} falling", stage.falling)
    return math.sqrt(density / 2 * (1 / rising ** 2 + 1 / falling ** 2))


def referred_density(stage):
    """A stage's jitter as a white noise density (V^2/Hz) at its switch gate.

    S_ref = S / 2 ( (g_rise / s_rise)^2 + (g_fall / s_fall)^2 )
    """
    density = _positive(f"{stage.name} density", stage.density)
    rising, falling = _slope(f"{stage.name} rising", stage.rising), _slope(f"{stage.name} falling", stage.falling)
    gate_rising = _slope(f"{stage.name} gate after rising", stage.gate_after_rising)
    gate_falling = _slope(f"{stage.name} gate after falling", stage.gate_after_falling)
    return density / 2 * ((gate_rising / rising) ** 2 + (gate_falling / falling) ** 2)


# the budget

@dataclass
class Budget:
    """The noise factor, each block's output noise (V^2/Hz) and share, and each input stage's share."""
    factor: float
    noise: dict
    shares: dict
    stage_shares: dict = field(default_factory=dict)

    @property
    def figure_db(self):
        return 10 * math.log10(self.factor)


def _fold_inputs(c, tail, s_gm):
    if c is None or s_gm is None or tail is None:
        raise NoiseError("the fold coefficients, their tail and S_gm are all needed")
    c = np.asarray(c, dtype=complex)
    if c.ndim != 1 or len(c) < 2 or not np.all(np.isfinite(c)):
        raise NoiseError("the fold coefficients must be a finite list from c_0 to at least c_1")
    if abs(c[1]) == 0:
        raise NoiseError("p(t) has no fundamental")
    if len(s_gm) != len(c):
        raise NoiseError(f"S_gm has {len(s_gm)} entries for {len(c)} coefficients")
    _positive("S_gm at the IF", s_gm[0])
    for k, pair in enumerate(s_gm[1:], 1):
        if pair is None or len(pair) != 2:
            raise NoiseError(f"S_gm at harmonic {k} needs both sidebands")
        _positive(f"S_gm at {k} f_LO - f_IF", pair[0])
        _positive(f"S_gm at {k} f_LO + f_IF", pair[1])
    tail = float(tail)
    if not math.isfinite(tail) or tail < -1e-9 * float(np.sum(np.abs(c[1:]) ** 2)):
        raise NoiseError(f"the fold tail must be finite and not negative, not {tail}")
    return c, max(tail, 0.0)


def _compose(noise, stage_noise, z_if, signal, s_src):
    total = sum(noise.values())
    factor = total / (z_if ** 2 * signal ** 2 * s_src)
    return Budget(factor, noise, {block: noise[block] / total for block in BLOCKS},
                  {name: part / total for name, part in stage_noise.items()})


def _common(c, tail, s_gm, s_src, z_if, s_switch, both_on, s_load, signal):
    c, tail = _fold_inputs(c, tail, s_gm)
    z_if = _positive("Z_IF", z_if)
    s_src = _positive("S_src", s_src)
    signal = _positive("c1", None if signal is None else abs(signal))
    both_on = _positive("the both-on share", both_on)
    if both_on > 1:
        raise NoiseError(f"the both-on share must be at most 1, not {both_on}")
    noise = {
        "transconductor": fold.output_noise(c, tail, s_gm, z_if),
        "switch": z_if ** 2 * both_on * _positive("S_switch", s_switch),
        "load": _positive("S_load", s_load),
    }
    return noise, z_if, s_src, signal, both_on


def noise_budget(*, c, tail, s_gm, s_src, z_if, s_switch, both_on, drivers, stages, s_load, signal):
    """SSB noise factor and shares from the block parameters at one corner.

    c, tail, s_gm: p(t)'s coefficients c_0 .. c_K, the rest of its power beyond c_K, and M1's drain noise (A^2/Hz),
    s_gm[0] at f_IF and s_gm[k] = (at k f_LO - f_IF, at k f_LO + f_IF).
    s_src: the source's part of M1's drain noise at the RF (A^2/Hz), at 290 K.
    z_if: transimpedance from the pair's differential current to the pins (ohm).
    s_switch: the pair's differential output current noise at the crossing bias (A^2/Hz).
    both_on: the share of the period in which both switches conduct.
    drivers: Inputs for pf_lo_driver's noise at the switch gates, each weighted by g(t) or a part of it.
    stages: Inputs for the LO input stages of both sides, each weighted by its w(t) or a part of it.
    s_load: the load's own output noise at the pins (V^2/Hz).
    signal: c1, the pair's IF current per unit of M1's RF current.
    """
    noise, z_if, s_src, signal, _ = _common(c, tail, s_gm, s_src, z_if, s_switch, both_on, s_load, signal)
    if not stages or isinstance(stages, str):
        raise NoiseError("no LO input stages")
    stage_noise = {source.name: input_noise(source, z_if) for source in stages}
    if len(stage_noise) != len(stages):
        raise NoiseError("two LO input stages share a name")
    if not drivers or isinstance(drivers, (str, Input)):
        raise NoiseError("the driver's sources must be a list of Inputs")
    noise["lo_driver"] = sum(input_noise(source, z_if) for source in drivers)
    noise["lo_input"] = sum(stage_noise.values())
    return _compose(noise, stage_noise, z_if, signal, s_src)


def white_budget(*, c, tail, s_gm, s_src, z_if, s_switch, both_on, gm_switch, s_driver, stages, s_load, signal):
    """The same budget with the LO terms in their white form: s_driver is the driver's differential gate noise at
    f_LO (V^2/Hz), gm_switch one switch's gm at the crossing (S), and stages are Stage records."""
    noise, z_if, s_src, signal, both_on = _common(c, tail, s_gm, s_src, z_if, s_switch, both_on, s_load, signal)
    gm_switch = _positive("gm_switch", gm_switch)
    if not stages:
        raise NoiseError("no LO input stages")
    referred = {stage.name: referred_density(stage) for stage in stages}
    if len(referred) != len(stages):
        raise NoiseError("two LO input stages share a name")
    gate = z_if ** 2 * both_on * gm_switch ** 2
    noise["lo_driver"] = gate * _positive("S_driver", s_driver)
    noise["lo_input"] = gate * sum(referred.values())
    return _compose(noise, {name: gate * density for name, density in referred.items()}, z_if, signal, s_src)

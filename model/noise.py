"""Puck-Fold's SSB noise factor: every block's noise at the IF output over the part that the source makes.

F = (N_gm + N_switch + N_driver + N_input + N_load) / (Z_IF^2 c1^2 S_src)

N_gm is M1's drain noise folded through p(t) (model.fold). The pair's own noise and the noise at its gates reach the
output only while both switches conduct, so each is weighted by the both-on share D:

N_switch = Z_IF^2 D S_switch
N_driver = Z_IF^2 D gm_switch^2 S_driver
N_input = Z_IF^2 D gm_switch^2 sum over stages of S_ref

Gate noise is taken as white over the harmonics of the both-on window, at its density at f_LO, so that every sideband
k f_LO +- f_IF that the window reaches aliases into the IF with equal weight and the weights add to D. The LO input
stages' noise enters as timing jitter at their own crossings and is referred to the switch gates with that same
assumption (see referred_density). N_load is the load's own noise at the pins. One-sided densities throughout.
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
    return _positive(name, abs(float(number)))


@dataclass(frozen=True)
class Stage:
    """One LO input stage held at its crossing.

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
    """A stage's jitter as a noise density (V^2/Hz) at its switch gate.

    S_ref = S / 2 ( (g_rise / s_rise)^2 + (g_fall / s_fall)^2 )

    A voltage v at the stage's output moves its edge by v / s, and the gate edge that it sets by the same time, which
    the gate's slope g at the crossing turns back into a voltage. The two crossings of a period are averaged, because
    each gets the same share of the both-on time.
    """
    density = _positive(f"{stage.name} density", stage.density)
    rising, falling = _slope(f"{stage.name} rising", stage.rising), _slope(f"{stage.name} falling", stage.falling)
    gate_rising = _slope(f"{stage.name} gate after rising", stage.gate_after_rising)
    gate_falling = _slope(f"{stage.name} gate after falling", stage.gate_after_falling)
    return density / 2 * ((gate_rising / rising) ** 2 + (gate_falling / falling) ** 2)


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
    # a Parseval tail can come out a rounding error below zero
    if not math.isfinite(tail) or tail < -1e-9 * float(np.sum(np.abs(c[1:]) ** 2)):
        raise NoiseError(f"the fold tail must be finite and not negative, not {tail}")
    return c, max(tail, 0.0)


def noise_budget(*, c, tail, s_gm, s_src, z_if, s_switch, both_on, gm_switch, s_driver, stages, s_load, signal):
    """SSB noise factor and shares from the block parameters at one corner.

    c, tail, s_gm: p(t)'s coefficients c_0 .. c_K, the rest of its power beyond c_K, and M1's drain noise (A^2/Hz),
    s_gm[0] at f_IF and s_gm[k] = (at k f_LO - f_IF, at k f_LO + f_IF).
    s_src: the source's part of M1's drain noise at the RF (A^2/Hz), at 290 K.
    z_if: transimpedance from the pair's differential current to the pins (ohm).
    s_switch: the pair's differential output current noise at the crossing bias (A^2/Hz).
    both_on: the share of the period in which both switches conduct.
    gm_switch: one switch's gm at the crossing (S).
    s_driver: pf_lo_driver's differential noise at the switch gates (V^2/Hz).
    stages: Stage records of the LO input chains, both sides.
    s_load: the load's own output noise at the pins (V^2/Hz).
    signal: c1, the pair's IF current per unit of M1's RF current.
    """
    c, tail = _fold_inputs(c, tail, s_gm)
    z_if = _positive("Z_IF", z_if)
    s_src = _positive("S_src", s_src)
    signal = _positive("c1", None if signal is None else abs(signal))
    both_on = _positive("the both-on share", both_on)
    if both_on > 1:
        raise NoiseError(f"the both-on share must be at most 1, not {both_on}")
    gm_switch = _positive("gm_switch", gm_switch)
    if not stages:
        raise NoiseError("no LO input stages")
    referred = {stage.name: referred_density(stage) for stage in stages}
    if len(referred) != len(stages):
        raise NoiseError("two LO input stages share a name")

    gate = z_if ** 2 * both_on * gm_switch ** 2
    noise = {
        "transconductor": fold.output_noise(c, tail, s_gm, z_if),
        "switch": z_if ** 2 * both_on * _positive("S_switch", s_switch),
        "lo_driver": gate * _positive("S_driver", s_driver),
        "lo_input": gate * sum(referred.values()),
        "load": _positive("S_load", s_load),
    }
    total = sum(noise.values())
    factor = total / (z_if ** 2 * signal ** 2 * s_src)
    return Budget(factor, noise, {block: noise[block] / total for block in BLOCKS},
                  {name: gate * density / total for name, density in referred.items()})

"""Puck-Fold's model of linearity: M1's transfer as an odd cubic and the IF swing limit, from block runs at one corner.

M1's RF current through the input network, against the available RF amplitude A, is

    I1(A) = g1 A + (3/4) g3 A^3,

the fundamental of i = g1 v + g3 v^3 for v = A cos(wt). A g3 of the opposite sign to g1 compresses. I1 is taken as
the pair converts it, I1(A) = I_IF(A) / c1 with c1 = I_IF / I_M1 at the least amplitude, because the pair's own
conversion falls with the RF current too (by 2.7% at 40 mV available at tt), which M1's current alone leaves out.
The IF load and followers lose gain with U, the differential IF amplitude that the pins would carry at their
small-signal gain, as

    L_if(U) = 1 - (1 - k) (k U / V_lim)^2,    k = 10^(-1/20),

so that they lose exactly 1 dB where the pins carry the swing limit V_lim, at U = V_lim / k. The mixer's gain at A,
over its small-signal CVG, is

    G(A) = L_gm(A) L_if(CVG A L_gm(A)),    L_gm(A) = 1 + (3/4) (g3 / g1) A^2,

and the input 1 dB compression point is the A at which G(A) = 10^(-1/20). A small wanted tone beside a blocker of
available amplitude B keeps the share

    D(B) = (1 + (3/2) (g3 / g1) B^2) (1 - 2 (1 - k) (k U_B / V_lim)^2),    U_B = CVG B L_gm(B),

of its gain, from the cross terms of both cubics. The model has no frequency in it, so the blocker's offset from
the wanted tone does not enter.

The third-order intermodulation is taken on its own. Two tones of available amplitude A each give an IM3 product of
(3/4) |g3_im| A^3 beside a fundamental of g1 A, so

    A_IIP3 = A sqrt(I_fund / I_IM3) = sqrt(4/3 |g1 / g3_im|),

with the currents from a two-tone block run, on the side whose intercept is lower. The single-tone cubic read IIP3
1.3 dB above the whole mixer's two-tone run at tt, while the two-tone block run of the same front end reads within
0.2 dB of it, so the IIP3 comes from the latter and the single-tone g3 sets only the compression and the blocker.
Available power is A^2 / (2 R_s) with R_s = 50 ohm, in dBm against 1 mW.
"""
import math

import numpy as np

SOURCE = 50.0
ONE_DB = 10 ** (-1 / 20)
BISECTIONS = 60


class LinearityError(ValueError):
    pass


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise LinearityError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise LinearityError(f"{name} is not finite: {value!r}")
    if positive and number <= 0:
        raise LinearityError(f"{name} must be positive, not {number:g}")
    return number


def dbm(amplitude):
    """10 log10(A^2 / (2 R_s) / 1 mW) for an available amplitude A in volts."""
    amplitude = _number("amplitude", amplitude, positive=True)
    return 10 * math.log10(amplitude ** 2 / (2 * SOURCE) / 1e-3)


def amplitude(power_dbm):
    """The available amplitude sqrt(2 R_s 1 mW 10^(P/10)) of a power in dBm."""
    power_dbm = _number("power", power_dbm)
    return math.sqrt(2 * SOURCE * 1e-3 * 10 ** (power_dbm / 10))


def fit_transfer(amplitudes, currents):
    """g1 and g3 from I1(A) at a few amplitudes, by least squares on I1/A = g1 + (3/4) g3 A^2.

    Magnitudes are fitted, so g1 comes out positive and g3 is the part of the cubic in phase with it.
    """
    if amplitudes is None or currents is None:
        raise LinearityError("the fit needs amplitudes and currents")
    try:
        a = np.asarray(amplitudes, dtype=float)
        i = np.abs(np.asarray(currents, dtype=complex))
    except (TypeError, ValueError):
        raise LinearityError("amplitudes and currents must be numbers") from None
    if a.ndim != 1 or a.shape != i.shape:
        raise LinearityError(f"{a.size} amplitudes against {i.size} currents")
    if a.size < 3:
        raise LinearityError(f"the fit needs at least 3 amplitudes, not {a.size}")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(i))):
        raise LinearityError("amplitudes and currents must be finite")
    if np.any(a <= 0):
        raise LinearityError("amplitudes must be positive")
    if np.unique(a).size < 2:
        raise LinearityError("the fit needs at least two distinct amplitudes")
    design = np.column_stack([np.ones_like(a), 0.75 * a ** 2])
    (g1, g3), *_ = np.linalg.lstsq(design, i / a, rcond=None)
    if g1 <= 0:
        raise LinearityError(f"the fit gives no gain (g1 = {g1:g})")
    return float(g1), float(g3)


def compressive(g1, g3):
    return _number("g3", g3) * _number("g1", g1) < 0


def iip3_amplitude(g1, g3):
    """sqrt(4/3 |g1/g3|), where the extrapolated fundamental and third-order products are equal."""
    g1, g3 = _number("g1", g1, positive=True), _number("g3", g3)
    if g3 == 0:
        raise LinearityError("a g3 of zero has no intercept")
    return math.sqrt(4 / 3 * abs(g1 / g3))


def iip3_dbm(g1, g3):
    return dbm(iip3_amplitude(g1, g3))


def two_tone_iip3_amplitude(level, sides):
    """A sqrt(I_fund / I_IM3) at a tone amplitude A, on the lower of the sides given as (I_fund, I_IM3) pairs."""
    level = _number("tone amplitude", level, positive=True)
    if not sides:
        raise LinearityError("no side of the two-tone run is given")
    intercepts = []
    for fundamental, product in sides:
        fundamental = _number("fundamental", fundamental, positive=True)
        product = _number("third-order product", product, positive=True)
        intercepts.append(level * math.sqrt(fundamental / product))
    return min(intercepts)


def im3_g3(g1, intercept):
    """|g3_im| = 4/3 g1 / A_IIP3^2, the cubic that gives the two-tone intercept."""
    g1, intercept = _number("g1", g1, positive=True), _number("intercept", intercept, positive=True)
    return 4 / 3 * g1 / intercept ** 2


def gm_loss(g1, g3, level):
    """L_gm(A) = 1 + (3/4) (g3 / g1) A^2, held at 1 for an expansive cubic, which does not compress."""
    g1, g3 = _number("g1", g1, positive=True), _number("g3", g3)
    if not compressive(g1, g3):
        return 1.0
    return 1 + 0.75 * g3 / g1 * level ** 2


def p1db_gm_amplitude(g1, g3):
    """sqrt(0.145 |g1/g3|), where L_gm(A) = 10^(-1/20); None for an expansive cubic."""
    g1, g3 = _number("g1", g1, positive=True), _number("g3", g3)
    if not compressive(g1, g3):
        return None
    return math.sqrt(4 / 3 * (1 - ONE_DB) * abs(g1 / g3))


def if_loss(swing, limit):
    """L_if(U) = 1 - (1 - k) (k U / V_lim)^2 for a small-signal swing U and a swing limit V_lim at the pins."""
    limit = _number("swing limit", limit, positive=True)
    return 1 - (1 - ONE_DB) * (ONE_DB * _number("swing", swing) / limit) ** 2


def p1db_if_amplitude(limit, cvg):
    """V_lim / (k CVG), the available amplitude at which the IF swing limit alone costs 1 dB."""
    limit, cvg = _number("swing limit", limit, positive=True), _number("CVG", cvg, positive=True)
    return limit / (ONE_DB * cvg)


def gain_ratio(level, g1, g3, if_limit, cvg):
    """G(A) = L_gm(A) L_if(CVG A L_gm(A))."""
    core = gm_loss(g1, g3, level)
    return core * if_loss(cvg * level * core, if_limit)


def p1db_amplitude(g1, g3, if_limit, cvg):
    """The A at which G(A) = 10^(-1/20), by bisection below the lesser of the two terms' own 1 dB points.

    Neither term gains with A, so G falls to 10^(-1/20) no later than either term does alone.
    """
    g1, g3 = _number("g1", g1, positive=True), _number("g3", g3)
    high = p1db_if_amplitude(if_limit, cvg)
    core = p1db_gm_amplitude(g1, g3)
    if core is not None:
        high = min(high, core)
    low = 0.0
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if gain_ratio(middle, g1, g3, if_limit, cvg) > ONE_DB:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def blocked_gain(blocker, g1, g3, if_limit, cvg):
    """D(B), with the cubic's term held at 1 when it is expansive."""
    g1, g3 = _number("g1", g1, positive=True), _number("g3", g3)
    blocker = _number("blocker", blocker, positive=True)
    if_limit, cvg = _number("swing limit", if_limit, positive=True), _number("CVG", cvg, positive=True)
    core = 1 + 1.5 * g3 / g1 * blocker ** 2 if compressive(g1, g3) else 1.0
    swing = cvg * blocker * gm_loss(g1, g3, blocker)
    return core * (1 - 2 * (1 - ONE_DB) * (ONE_DB * swing / if_limit) ** 2)


def swing_limit(levels, outputs):
    """The output amplitude V_lim at which a gain, over its value at the least level, first falls by 1 dB.

    The loss is interpolated linearly in decibels against the output amplitude between the two levels around it.
    """
    try:
        x = np.asarray(levels, dtype=float)
        y = np.abs(np.asarray(outputs, dtype=complex))
    except (TypeError, ValueError):
        raise LinearityError("levels and outputs must be numbers") from None
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise LinearityError("the swing limit needs at least two levels with one output each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(x <= 0) or np.any(y <= 0):
        raise LinearityError("levels and outputs must be finite and positive")
    if np.any(np.diff(x) <= 0):
        raise LinearityError("levels must rise")
    loss = 20 * np.log10(y / x) - 20 * math.log10(y[0] / x[0])
    below = np.nonzero(loss <= -1)[0]
    if below.size == 0:
        raise LinearityError(f"the gain lost only {-loss.min():.2f} dB up to the largest level; the sweep ends too low")
    index = below[0]
    share = (-1 - loss[index - 1]) / (loss[index] - loss[index - 1])
    return float(y[index - 1] + share * (y[index] - y[index - 1]))

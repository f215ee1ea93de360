"""Puck-Fold's model: the differential IF offset at the pins before and after the start-up calibration.

The raw offset is a sum of block contributions, each a sensitivity times a mismatch draw,

    V_os = V_sys + sum_i S_i x_i,    x_i ~ N(0, sigma_i),    so sigma_os^2 = sum_i (S_i sigma_i)^2,

where V_sys is the offset of the circuit without mismatch. The calibration is the search of pf_cal on
r(code) = V_os - D(code): a sign decision at code 0, then the five magnitude bits from the top, each kept while the
comparator still shows the first polarity. A decision sees

    v_seen = r_k + (r_{k-1} - r_k) exp(-t_wait / tau) + V_cmp + n_k,

with V_cmp ~ N(0, sigma_cmp) held for the whole search and n_k ~ N(0, sigma_noise) drawn for each decision. The sign
decision comes after the start count, so it sees r(0) settled. The calibrated offset is r at the final code.
"""
import json
import math

import numpy as np

BITS = 5
FULL_SCALE = (1 << BITS) - 1
DECISIONS = BITS + 1
UNITS = [list(range((1 << bit) - 1, (1 << (bit + 1)) - 1)) for bit in range(BITS)]
SPEC_LIMIT_MV = 10.0


class OffsetError(ValueError):
    pass


def _number(table, key, where, minimum=None, positive=False):
    if not isinstance(table, dict) or key not in table:
        raise OffsetError(f"{where}: {key} is missing")
    if isinstance(table[key], (str, bool)):
        raise OffsetError(f"{where}: {key} is not a number ({table[key]!r})")
    try:
        number = float(table[key])
    except (TypeError, ValueError):
        raise OffsetError(f"{where}: {key} is not a number ({table[key]!r})") from None
    if not math.isfinite(number):
        raise OffsetError(f"{where}: {key} is not finite")
    if positive and number <= 0:
        raise OffsetError(f"{where}: {key} must be positive, not {number:g}")
    if minimum is not None and number < minimum:
        raise OffsetError(f"{where}: {key} must not be negative, not {number:g}")
    return number


def _weights(table, key):
    values = table.get(key) if isinstance(table, dict) else None
    if not isinstance(values, (list, tuple)) or len(values) != BITS:
        raise OffsetError(f"dac: {key} must hold {BITS} bit weights")
    weights = [_number({key: value}, key, "dac") for value in values]
    for bit, weight in enumerate(weights):
        if weight <= 0:
            side = "sign 1 raises" if key == "weights_pos_mv" else "sign 0 lowers"
            raise OffsetError(f"dac: bit {bit} {side} v(ifp) - v(ifn) ({weight:+.4g} mV), so the search would push "
                              "the offset the wrong way")
    return np.array(weights)


def check(parameters):
    """The parameters as numbers, refusing missing, garbled, non-finite or negative spreads and a wrong DAC sign.

    parameters: systematic_mv, contributions {name: {sensitivity, spread}}, dac {weights_pos_mv, weights_neg_mv,
    unit_spread}, comparator_sigma_mv, comparator_noise_mv, settle_tau_ns, settle_wait_ns.
    weights_pos_mv[b] is the fall of v(ifp) - v(ifn) when bit b is set with sign 1, weights_neg_mv[b] its rise with
    sign 0, and unit_spread the relative sigma of one unit sink's current.
    """
    if not isinstance(parameters, dict):
        raise OffsetError("the parameters are not a table")
    contributions = parameters.get("contributions")
    if not isinstance(contributions, dict) or not contributions:
        raise OffsetError("contributions are missing")
    checked = {}
    for name, term in contributions.items():
        checked[name] = (_number(term, "sensitivity", name), _number(term, "spread", name, minimum=0))
    dac = parameters.get("dac")
    if not isinstance(dac, dict):
        raise OffsetError("dac is missing")
    return {
        "systematic_mv": _number(parameters, "systematic_mv", "offset"),
        "contributions": checked,
        "weights_pos": _weights(dac, "weights_pos_mv"),
        "weights_neg": _weights(dac, "weights_neg_mv"),
        "unit_spread": _number(dac, "unit_spread", "dac", minimum=0),
        "comparator_sigma_mv": _number(parameters, "comparator_sigma_mv", "comparator", minimum=0),
        "comparator_noise_mv": _number(parameters, "comparator_noise_mv", "comparator", minimum=0),
        "settle_tau_ns": _number(parameters, "settle_tau_ns", "settling", positive=True),
        "settle_wait_ns": _number(parameters, "settle_wait_ns", "settling", positive=True),
    }


def load(path):
    """The parameters of a JSON file, checked."""
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except OSError as error:
        raise OffsetError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise OffsetError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    check(parameters)
    return parameters


def contribution_sigmas(contributions):
    """|S_i| sigma_i of each contribution, in mV."""
    return {name: abs(float(sensitivity)) * float(spread) for name, (sensitivity, spread) in contributions.items()}


def raw_sigma(contributions):
    """sigma_os = sqrt(sum_i (S_i sigma_i)^2), in mV."""
    return math.sqrt(sum(value ** 2 for value in contribution_sigmas(contributions).values()))


def bit_errors(unit_errors):
    """Relative error of each bit's current, the mean of its units' errors: shape (..., 31) to (..., 5)."""
    unit_errors = np.asarray(unit_errors, dtype=float)
    return np.stack([unit_errors[..., units].mean(axis=-1) for units in UNITS], axis=-1)


def dac_shift(sign, magnitude, weights_pos, weights_neg, errors=None):
    """D(code) in mV: sum_b bit_b w_b (1 + e_b), with w from weights_pos for sign 1 and weights_neg for sign 0.

    sign 1 lowers v(ifp) - v(ifn) by D, sign 0 raises it by D, so r = V_os - D for sign 1 and V_os + D for sign 0.
    Returns the signed change of the offset.
    """
    sign = np.asarray(sign, dtype=bool)
    magnitude = np.asarray(magnitude, dtype=int)
    if errors is None:
        errors = np.zeros(magnitude.shape + (BITS,))
    bits = np.stack([(magnitude >> bit) & 1 for bit in range(BITS)], axis=-1)
    scale = 1 + np.asarray(errors, dtype=float)
    lowered = np.sum(bits * np.asarray(weights_pos) * scale, axis=-1)
    raised = np.sum(bits * np.asarray(weights_neg) * scale, axis=-1)
    return np.where(sign, -lowered, raised)


def search(raw_mv, weights_pos, weights_neg, errors=None, comparator_mv=0.0, noise_mv=None, tau_ns=1.0, wait_ns=30.0):
    """pf_cal's search on arrays of raw offsets; returns (sign, magnitude, residual in mV).

    noise_mv has one column for each of the six decisions. A decision is 1 when v_seen > 0.
    """
    raw = np.atleast_1d(np.asarray(raw_mv, dtype=float))
    count = raw.shape[0]
    if errors is None:
        errors = np.zeros((count, BITS))
    if noise_mv is None:
        noise_mv = np.zeros((count, DECISIONS))
    comparator = np.broadcast_to(np.asarray(comparator_mv, dtype=float), raw.shape)
    kept = math.exp(-wait_ns / tau_ns)

    def residual(sign, magnitude):
        return raw + dac_shift(sign, magnitude, weights_pos, weights_neg, errors)

    polarity = raw + comparator + noise_mv[:, 0] > 0
    magnitude = np.zeros(count, dtype=int)
    before = raw.copy()
    for step, bit in enumerate(range(BITS - 1, -1, -1), 1):
        trial = magnitude | (1 << bit)
        now = residual(polarity, trial)
        seen = now + (before - now) * kept + comparator + noise_mv[:, step]
        keep = (seen > 0) == polarity
        magnitude = np.where(keep, trial, magnitude)
        before = now
    return polarity, magnitude, residual(polarity, magnitude)


def sample(parameters, count=10000, seed=1):
    """Raw and calibrated offsets of count seeded samples, in mV, with the final codes."""
    if int(count) != count or count < 1:
        raise OffsetError("the sample count must be a positive whole number")
    values = check(parameters)
    generator = np.random.default_rng(seed)
    names = sorted(values["contributions"])
    raw = np.full(count, values["systematic_mv"])
    for name in names:
        sensitivity, spread = values["contributions"][name]
        raw += sensitivity * spread * generator.standard_normal(count)
    units = values["unit_spread"] * generator.standard_normal((count, FULL_SCALE))
    comparator = values["comparator_sigma_mv"] * generator.standard_normal(count)
    noise = values["comparator_noise_mv"] * generator.standard_normal((count, DECISIONS))
    polarity, magnitude, calibrated = search(raw, values["weights_pos"], values["weights_neg"], bit_errors(units),
                                             comparator, noise, values["settle_tau_ns"], values["settle_wait_ns"])
    code = np.where(polarity, magnitude, -magnitude)
    return {"raw_mv": raw, "calibrated_mv": calibrated, "code": code}


def summary(samples, limit_mv=SPEC_LIMIT_MV):
    """Figures of a set of samples: raw sigma, worst and 99.9th percentile after calibration, shares within limits."""
    raw, calibrated = np.abs(samples["raw_mv"]), np.abs(samples["calibrated_mv"])
    return {
        "offset_raw_sigma_mv": float(np.std(samples["raw_mv"])),
        "offset_raw_worst_mv": float(np.max(raw)),
        "offset_cal_worst_mv": float(np.max(calibrated)),
        "offset_cal_p999_mv": float(np.percentile(calibrated, 99.9)),
        "within_10mv_share": float(np.mean(calibrated <= limit_mv)),
        "within_5mv_share": float(np.mean(calibrated <= limit_mv / 2)),
        "full_scale_share": float(np.mean(np.abs(samples["code"]) == FULL_SCALE)),
    }

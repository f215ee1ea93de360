#!/usr/bin/env python3
"""Folded noise of the switching pair, from the Fourier coefficients of its commutation function p(t)."""
import argparse
import math
import sys

import numpy as np

LO_PERIOD = 400e-12
HARMONICS = 15


class WaveformError(ValueError):
    pass


def read_waveform(path, period=LO_PERIOD):
    """Time and value columns of a csv file that spans a whole number of periods at uniform steps."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error.strerror}") from None
    times, values = [], []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.replace(";", ",").split(",")
        try:
            if len(fields) != 2:
                raise ValueError
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            if not times and not any(character.isdigit() for character in text):
                continue
            raise WaveformError(f"{path}:{number}: expected 'time,value', got {text[:60]!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise WaveformError(f"{path}:{number}: value is not finite")
        times.append(time)
        values.append(value)
    return whole_periods(np.array(times), np.array(values), period)


def whole_periods(times, values, period=LO_PERIOD):
    """The samples of exactly a whole number of periods. Refuses uneven steps or a span under one period."""
    if period <= 0:
        raise WaveformError("the period must be positive")
    if len(times) < 8:
        raise WaveformError(f"only {len(times)} samples")
    steps = np.diff(times)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-3 * step:
        raise WaveformError("time steps are not uniform")
    for count in (len(times), len(times) - 1):
        periods = count * step / period
        if round(periods) >= 1 and abs(periods - round(periods)) < 1e-3:
            return times[:count], values[:count]
    span = len(times) * step / period
    if span < 1:
        raise WaveformError(f"the samples span {span:.3f} periods, less than one")
    raise WaveformError(f"the samples span {span:.3f} periods, not a whole number")


def coefficients(times, values, period=LO_PERIOD, harmonics=HARMONICS):
    """Complex Fourier coefficients c_0 .. c_harmonics, two-sided, of a whole number of periods."""
    phase = 2 * math.pi * (times - times[0]) / period
    return np.array([np.mean(values * np.exp(-1j * k * phase)) for k in range(harmonics + 1)])


def harmonic_power(values, c0):
    """Sum over k >= 1 of |c_k|^2, from Parseval: half the power of p(t) less its mean."""
    return (float(np.mean(values ** 2)) - abs(c0) ** 2) / 2


def fold_factor(times, values, period=LO_PERIOD):
    """Sum over k >= 1 of |c_k|^2 over |c_1|^2: pi^2/8 for a square wave, 1 for a sinusoid."""
    c = coefficients(times, values, period, 1)
    if abs(c[1]) ** 2 < 1e-12 * max(float(np.mean(values ** 2)), 1e-300):
        raise WaveformError("the waveform has no fundamental")
    return harmonic_power(values, c[0]) / abs(c[1]) ** 2, abs(c[1])


def output_noise(c, tail, s_gm, z_if):
    """IF output noise (V^2/Hz) of the transconductor folded through p(t).

    N_gm = Z_IF^2 ( |c_0|^2 S(f_IF) + sum over k of |c_k|^2 [S(k f_LO - f_IF) + S(k f_LO + f_IF)] + tail S_last )

    s_gm[k] = (S at k f_LO - f_IF, S at k f_LO + f_IF) in A^2/Hz for k >= 1, and s_gm[0] = S at f_IF.
    tail is the sum of |c_k|^2 beyond the last harmonic, taken at the last harmonic's noise.
    """
    last = len(c) - 1
    total = abs(c[0]) ** 2 * s_gm[0]
    for k in range(1, last + 1):
        total += abs(c[k]) ** 2 * (s_gm[k][0] + s_gm[k][1])
    total += max(tail, 0.0) * (s_gm[last][0] + s_gm[last][1])
    return z_if ** 2 * total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="csv: time in seconds, p(t)")
    parser.add_argument("--period", type=float, default=LO_PERIOD, help="LO period in seconds")
    arguments = parser.parse_args(argv)
    try:
        times, values = read_waveform(arguments.waveform, arguments.period)
        factor, c1 = fold_factor(times, values, arguments.period)
    except WaveformError as error:
        print(f"fold.py: {error}", file=sys.stderr)
        return 1
    print(f"fold_factor = {factor:.6g}")
    print(f"c1 = {c1:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Seeded noise records for filesource inputs and the density of a time-domain response over a band."""
import math

import numpy as np


class SpectrumError(ValueError):
    pass


def _record(name, values, least=16):
    if values is None:
        raise SpectrumError(f"{name} is missing")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError(f"{name} is not a list of numbers") from None
    if values.ndim != 1 or len(values) < least or not np.all(np.isfinite(values)):
        raise SpectrumError(f"{name} must be a finite record of at least {least} samples")
    return values


def _positive(name, number):
    try:
        number = float(number)
    except (TypeError, ValueError):
        raise SpectrumError(f"{name} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise SpectrumError(f"{name} must be positive and finite, not {number}")
    return number


def white_samples(density, step, seed):
    """Gaussian samples on a grid of the given step whose linear interpolation has the one-sided density given for
    each sample (A^2/Hz or V^2/Hz) at frequencies well below 1 / step.

    Linear interpolation of independent samples of variance v has the one-sided density 2 v step sinc^4(f step), so
    a density S(t) that changes slowly against the step takes the variance S(t) / (2 step).
    """
    density = _record("the density", density, 2)
    step = _positive("the step", step)
    if np.any(density < 0):
        raise SpectrumError("a noise density must not be negative")
    if seed is None or int(seed) != seed or seed < 0:
        raise SpectrumError(f"the seed must be a whole number, not {seed}")
    generator = np.random.default_rng(int(seed))
    return np.sqrt(density / (2 * step)) * generator.standard_normal(len(density))


def band_density(values, step, low, high):
    """The mean one-sided density (units^2/Hz) of a uniformly sampled record over the bins from low to high, with
    the number of bins taken.

    The record's mean and slope are removed and a Hann window taken, so that what is left of a settling run does
    not leak into the band.
    """
    values = _record("the record", values)
    step = _positive("the step", step)
    low, high = _positive("the band's low end", low), _positive("the band's high end", high)
    if high <= low:
        raise SpectrumError(f"the band runs from {low:g} to {high:g} Hz")
    count = len(values)
    index = np.arange(count)
    values = values - np.polyval(np.polyfit(index, values, 1), index)
    window = np.hanning(count)
    spectrum = np.fft.rfft(values * window)
    density = 2 * step * np.abs(spectrum) ** 2 / np.sum(window ** 2)
    frequencies = np.fft.rfftfreq(count, step)
    inside = (frequencies >= low) & (frequencies <= high)
    if np.sum(inside) < 3:
        raise SpectrumError(f"the record of {count * step:.3g} s holds {np.sum(inside)} bins from {low:g} to "
                            f"{high:g} Hz, fewer than 3")
    return float(np.mean(density[inside])), int(np.sum(inside))


def spread(values):
    """Mean, sample standard deviation and standard error of the mean of repeated figures."""
    values = _record("the figures", values, 2)
    deviation = float(np.std(values, ddof=1))
    return float(np.mean(values)), deviation, deviation / math.sqrt(len(values))


def grid_value(axes, table, points):
    """Bilinear interpolation of a table over one or two axes (each rising), at points (n by axes), held at the
    table's edges outside it."""
    table = np.asarray(table, dtype=float)
    points = np.atleast_2d(np.asarray(points, dtype=float))
    if len(axes) not in (1, 2) or table.ndim != len(axes) or points.shape[1] != len(axes):
        raise SpectrumError("the table, its axes and the points disagree in dimension")
    positions = []
    for axis, column in zip(axes, points.T):
        axis = np.asarray(axis, dtype=float)
        if len(axis) < 2 or np.any(np.diff(axis) <= 0):
            raise SpectrumError("a table axis must rise through at least two values")
        place = np.interp(column, axis, np.arange(len(axis)))
        lower = np.minimum(np.floor(place).astype(int), len(axis) - 2)
        positions.append((lower, place - lower))
    if len(axes) == 1:
        (lower, share), = positions
        return table[lower] * (1 - share) + table[lower + 1] * share
    (row, across), (column, down) = positions
    return (table[row, column] * (1 - across) * (1 - down) + table[row + 1, column] * across * (1 - down)
            + table[row, column + 1] * (1 - across) * down + table[row + 1, column + 1] * across * down)

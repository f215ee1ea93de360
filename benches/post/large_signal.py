#!/usr/bin/env python3
"""Two-tone IIP3, input 1 dB compression and blocking of the whole mixer, from the large-signal decks' runs."""
import math
import os
import pathlib
import sys

import numpy as np

from measure import signals
from model import linearity

F_LO = 2.5e9
SETTLE = 20e-9

TONES = (2.45e9, 2.425e9)
TWO_TONE_LENGTH = 40e-9
TWO_TONE_LEVELS = {"low": 5e-3, "high": 10e-3}

COMPRESSION_LEVELS = [3.162e-3, 10e-3, 15.85e-3, 19.95e-3, 25.12e-3, 31.62e-3, 39.81e-3, 50.12e-3, 63.1e-3]
COMPRESSION_LENGTH = 20e-9

WANTED, BLOCKER_OFFSET = 2.45e9, 20e6
WANTED_LEVEL, BLOCKER_LEVEL = 1e-3, 31.62e-3
BLOCKER_LENGTH = 100e-9


def difference(table):
    return table["time"], table["v(ifp)"] - table["v(ifn)"]


def intermodulation(times, values, level, length=TWO_TONE_LENGTH):
    """IIP3 in dBm on each side from one two-tone run at an available level a tone, and the IF amplitudes.

    Each third-order product is set against the fundamental of the tone beside it: 2 f1 - f2 against f1 and
    2 f2 - f1 against f2, so IIP3 = P_in + (P_fund - P_im3) / 2 on each side.
    """
    first, second = TONES
    bins = {
        "fundamental_1": F_LO - first,
        "fundamental_2": F_LO - second,
        "im3_1": abs(F_LO - (2 * first - second)),
        "im3_2": abs(F_LO - (2 * second - first)),
    }
    amplitudes = {name: abs(signals.tone(times, values, frequency, SETTLE, length)) for name, frequency in bins.items()}
    power = linearity.dbm(level)
    sides = []
    for side in ("1", "2"):
        fundamental, product = amplitudes[f"fundamental_{side}"], amplitudes[f"im3_{side}"]
        sides.append(power + signals.db20(fundamental / product) / 2)
    return sides, amplitudes


def two_tone(folder):
    found = {}
    products = {}
    for name, level in TWO_TONE_LEVELS.items():
        sides, amplitudes = intermodulation(*difference(signals.read_table(folder / f"two_tone_{name}.txt")), level)
        found[f"iip3_{name}_dbm"] = min(sides)
        found[f"iip3_{name}_upper_dbm"] = sides[0]
        found[f"iip3_{name}_lower_dbm"] = sides[1]
        products[name] = amplitudes
    step = signals.db20(TWO_TONE_LEVELS["high"] / TWO_TONE_LEVELS["low"])
    for side in ("1", "2"):
        rise = signals.db20(products["high"][f"im3_{side}"] / products["low"][f"im3_{side}"])
        found[f"im3_slope_{'upper' if side == '1' else 'lower'}"] = rise / step
    found["fundamental_slope"] = signals.db20(products["high"]["fundamental_1"] / products["low"]["fundamental_1"]) / step
    found["iip3_dbm"] = found["iip3_low_dbm"]
    return found


def compression_point(levels, outputs):
    """The available level in dBm at which the gain, over its value at the least level, first falls by 1 dB,
    interpolated linearly in decibels against the input power."""
    levels = np.asarray(levels, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if levels.size < 2 or levels.shape != outputs.shape or np.any(np.diff(levels) <= 0):
        raise signals.MeasureError("the sweep needs rising levels with one output each")
    if np.any(outputs <= 0) or not np.all(np.isfinite(outputs)):
        raise signals.MeasureError("the sweep holds an output that is not positive")
    powers = np.array([linearity.dbm(level) for level in levels])
    loss = 20 * np.log10(outputs / levels) - 20 * math.log10(outputs[0] / levels[0])
    below = np.nonzero(loss <= -1)[0]
    if below.size == 0:
        raise signals.MeasureError(f"the gain lost only {-loss.min():.2f} dB up to {powers[-1]:.1f} dBm")
    index = below[0]
    share = (-1 - loss[index - 1]) / (loss[index] - loss[index - 1])
    return float(powers[index - 1] + share * (powers[index] - powers[index - 1])), loss


def compression(folder):
    outputs = []
    for index in range(len(COMPRESSION_LEVELS)):
        times, values = difference(signals.read_table(folder / f"compression_{index}.txt"))
        outputs.append(abs(signals.tone(times, values, F_LO - TONES[0], SETTLE, COMPRESSION_LENGTH)))
    point, loss = compression_point(COMPRESSION_LEVELS, outputs)
    found = {"p1db_dbm": point, "cvg_small_db": signals.db20(outputs[0] / COMPRESSION_LEVELS[0])}
    for level, lost in zip(COMPRESSION_LEVELS, loss):
        found[f"loss_db_at_m{-linearity.dbm(level):.0f}dbm"] = 0.0 - lost
    return found


def blocking(folder):
    """The wanted tone's gain alone and under the blocker 20 MHz below and above it; the loss is the larger one."""
    found = {}
    for state, blocker in (("off", None), ("below", WANTED - BLOCKER_OFFSET), ("above", WANTED + BLOCKER_OFFSET)):
        times, values = difference(signals.read_table(folder / f"blocker_{state}.txt"))
        wanted = signals.tone(times, values, F_LO - WANTED, SETTLE, BLOCKER_LENGTH)
        found[f"cvg_{state}_db"] = signals.db20(abs(wanted) / WANTED_LEVEL)
        if blocker is not None:
            found[f"blocker_{state}_if_mv"] = 1e3 * abs(signals.tone(times, values, F_LO - blocker, SETTLE, BLOCKER_LENGTH))
            found[f"blocker_loss_{state}_db"] = found["cvg_off_db"] - found[f"cvg_{state}_db"]
    found["blocker_loss_db"] = max(found["blocker_loss_below_db"], found["blocker_loss_above_db"])
    return found


RUNS = {"two_tone": two_tone, "compression": compression, "blocker": blocking}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in RUNS:
        print(f"large_signal post: name one of {', '.join(RUNS)}", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = RUNS[sys.argv[1]](folder)
    except (signals.MeasureError, linearity.LinearityError, KeyError) as error:
        print(f"large_signal post: {error}", file=sys.stderr)
        return 1
    for name, number in found.items():
        print(f"{name} = {number:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

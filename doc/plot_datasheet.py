#!/usr/bin/env python3
"""Draws the datasheet's curves from the spec folder of one sign-off run, for example
    make plots RUN=build/signoff/puck_fold/spec

Writes doc/cvg_if.png and doc/s11_rf.png (the response bench's model curves with the conversion bench's transistor
points), doc/nf_shares.png (the noise bench's shares, estimates) and doc/p_of_t.png (p(t) of the noise bench at tt
with its harmonics). Every run read must be there, or nothing is drawn.
"""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import fold  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
SHARES = [("share_transconductor", "transconductor"), ("share_switch", "switch pair"), ("share_lo", "LO driver"),
          ("share_lo_input", "LO input"), ("share_load", "load")]
SIZE, DPI = (6.4, 4.0), 100


def printed(path):
    """The figures that a bench printed as 'name = number'."""
    text = path.read_text()
    return {name: float(number) for name, number in re.findall(r"^(\w+) = (-?[\d.eE+-]+)\s*$", text, re.M)}


def cvg_against_if(spec):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curve = np.loadtxt(spec / "response" / corner / "response_if.csv", delimiter=",", skiprows=1)
        points = printed(spec / "conversion" / corner / "post.log")
        line, = axes.plot(curve[:, 0] / 1e6, curve[:, 2], label=f"{corner} model")
        axes.plot([50, 100], [points["cvg_db"], points["cvg_db"] + points["if_rolloff_db"]], "o",
                  color=line.get_color(), label=f"{corner} transistors")
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("CVG (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "cvg_if.png", dpi=DPI)


def s11_against_rf(spec):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        curve = np.loadtxt(spec / "response" / corner / "response_rf.csv", delimiter=",", skiprows=1)
        points = printed(spec / "conversion" / corner / "post.log")
        line, = axes.plot(curve[:, 0] / 1e9, curve[:, 1], label=f"{corner} small signal")
        axes.plot([2.45], [points["s11_db"]], "o", color=line.get_color(), label=f"{corner} LO running")
    axes.axvspan(2.400, 2.4835, color="0.9", zorder=0)
    axes.axhline(-8, color="0.4", linestyle="--", linewidth=1)
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_ylim(top=0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper center")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "s11_rf.png", dpi=DPI)


def noise_shares(spec):
    figure, axes = plt.subplots(figsize=SIZE)
    bottom = np.zeros(len(CORNERS))
    found = [printed(spec / "noise" / corner / "command.log") for corner in CORNERS]
    for key, label in SHARES:
        heights = np.array([100 * figures[key] for figures in found])
        axes.bar(CORNERS, heights, bottom=bottom, label=label)
        bottom += heights
    for index, figures in enumerate(found):
        axes.text(index, 101, f"{figures['nf_ssb_db']:.2f} dB", ha="center", fontsize=8)
    axes.set_ylabel("share of IF output noise (%), estimate")
    axes.set_ylim(0, 110)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "nf_shares.png", dpi=DPI)


def commutation(spec):
    data = np.loadtxt(spec / "noise" / "tt" / "p_of_t.csv", delimiter=",", skiprows=1)
    period = fold.LO_PERIOD
    times, values = fold.whole_periods(data[:, 0], data[:, 1], period)
    coefficients = fold.coefficients(times, values, period, fold.HARMONICS)
    figure, (wave, spectrum) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [3, 2]})
    one = (times - times[0]) < period
    wave.plot((times[one] - times[0]) * 1e12, values[one])
    wave.set_xlabel("time in one LO period (ps)")
    wave.set_ylabel("p(t)")
    wave.grid(True, alpha=0.3)
    harmonics = np.arange(1, fold.HARMONICS + 1)
    spectrum.bar(harmonics, np.abs(coefficients[1:]))
    spectrum.set_xlabel("harmonic k")
    spectrum.set_ylabel("|c_k|")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "p_of_t.png", dpi=DPI)


def main(arguments):
    if len(arguments) != 1:
        print("plot_datasheet: give the spec folder of a sign-off run", file=sys.stderr)
        return 1
    spec = pathlib.Path(arguments[0])
    try:
        cvg_against_if(spec)
        s11_against_rf(spec)
        noise_shares(spec)
        commutation(spec)
    except (OSError, KeyError, ValueError, fold.WaveformError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    print("wrote doc/cvg_if.png, doc/s11_rf.png, doc/nf_shares.png, doc/p_of_t.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

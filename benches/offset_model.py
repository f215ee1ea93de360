#!/usr/bin/env python3
"""The offset model at the corner: raw and calibrated offsets of seeded samples, with parameters from block runs."""
import json
import os
import pathlib
import sys

from benches.blockruns import BenchError, check_environment, coils
from benches.offset_runs import (CLOCK, SETTLE_CYCLES, comparator_runs, dc_runs, lo_mismatch_runs, mismatch_runs,
                                 pair_runs)
from measure import signals
from model import offset

SAMPLES = 10000
SEED = 1


def parameters():
    lo = coils()
    dc = dc_runs(lo)
    pair = pair_runs(lo)
    comparator = comparator_runs(lo, dc)
    spreads, seeds = mismatch_runs(dc, pair["crossing"])
    duty_spread, lo_seeds = lo_mismatch_runs(dc)
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "source": "block runs on signoff's netlist of the corner, extracted core",
        "mismatch_seeds": seeds,
        "lo_mismatch_seeds": lo_seeds,
        "systematic_mv": pair["systematic_mv"],
        "contributions": {
            "load": {"sensitivity": dc["load_sensitivity_mv"], "spread": spreads["load"]},
            "pair": {"sensitivity": pair["pair_sensitivity"], "spread": 1e3 * spreads["pair"]},
            "lo_duty": {"sensitivity": pair["duty_sensitivity_mv"], "spread": 100 * duty_spread},
            "follower": {"sensitivity": dc["follower_sensitivity"], "spread": 1e3 * spreads["follower"]},
        },
        "dac": {"weights_pos_mv": dc["weights_pos_mv"], "weights_neg_mv": dc["weights_neg_mv"],
                "full_pos_mv": dc["full_pos_mv"], "full_neg_mv": dc["full_neg_mv"], "unit_spread": spreads["unit"]},
        "comparator_sigma_mv": 1e3 * spreads["comparator"],
        "comparator_noise_mv": comparator["comparator_noise_mv"],
        "settle_tau_ns": comparator["settle_tau_ns"],
        "settle_wait_ns": 1e9 * SETTLE_CYCLES * CLOCK,
        "m1_current_ma": 1e3 * dc["m1_current"],
        "crossing_v": pair["crossing"],
        "preamp_gain": comparator["preamp_gain"],
        "duty_probe_pct": pair["duty_probe_pct"],
    }


def main():
    try:
        check_environment()
        values = parameters()
        samples = offset.sample(values, SAMPLES, SEED)
    except (BenchError, signals.MeasureError, offset.OffsetError, OSError) as error:
        print(f"offset_model: {error}", file=sys.stderr)
        return 1
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    (folder / "offset_params.json").write_text(json.dumps(values, indent=2) + "\n")

    figures = offset.summary(samples)
    dac = values["dac"]
    for name in ("offset_raw_sigma_mv", "offset_raw_worst_mv", "offset_cal_worst_mv", "offset_cal_p999_mv",
                 "within_10mv_share", "within_5mv_share", "full_scale_share"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"lsb_mv = {max(dac['weights_pos_mv'][0], dac['weights_neg_mv'][0]):.4f}")
    print(f"lsb_pos_mv = {dac['weights_pos_mv'][0]:.4f}")
    print(f"lsb_neg_mv = {dac['weights_neg_mv'][0]:.4f}")
    print(f"range_mv = {min(dac['full_pos_mv'], dac['full_neg_mv']):.4f}")
    print(f"range_pos_mv = {dac['full_pos_mv']:.4f}")
    print(f"range_neg_mv = {dac['full_neg_mv']:.4f}")
    print(f"dac_unit_sigma_pct = {100 * dac['unit_spread']:.4f}")
    print(f"comparator_sigma_mv = {values['comparator_sigma_mv']:.4f}")
    print(f"comparator_noise_mv = {values['comparator_noise_mv']:.4f}")
    print(f"settle_tau_ns = {values['settle_tau_ns']:.4f}")
    print(f"systematic_mv = {values['systematic_mv']:.4f}")
    checked = offset.check(values)
    for name, sigma in offset.contribution_sigmas(checked["contributions"]).items():
        print(f"sigma_{name}_mv = {sigma:.4f}")
    print(f"sigma_dac_full_scale_mv = {offset.FULL_SCALE ** 0.5 * dac['unit_spread'] * dac['weights_pos_mv'][0]:.4f}")
    print(f"note: model figures from {SAMPLES} samples of seed {SEED}, parameters from block runs on the extracted "
          f"core at this corner with {values['mismatch_seeds']} mismatch seeds")
    return 0


if __name__ == "__main__":
    sys.exit(main())

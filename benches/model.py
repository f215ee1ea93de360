#!/usr/bin/env python3
"""The model's conversion gain from block runs at the corner, against the transistors' in the conversion deck.

Gm_port and Z_IF come from AC runs, c1 and A_f from the tone run. The tone run's own RF current and IF
transimpedance are printed beside the AC figures, and the follower's AC gain beside the one in use.
"""
import os
import pathlib
import re
import sys

from benches.blockruns import (BenchError, ROOT, check_environment, load_noise, m1_current, port_transconductance,
                               run, settings, signals, tone_run)
from benches.post import conversion
from model import mixer

HERE = pathlib.Path(__file__).resolve().parent


def transistor_deck():
    """The conversion deck as it stands, less its title and end, with its includes made absolute; the leaf cells
    that its body includes are dropped, because signoff's netlist and the block runs' coil include give them."""
    lines = (HERE / "conversion.sp").read_text().splitlines()[1:]
    kept = [line for line in lines if not re.match(r"\s*\.end\b", line, re.I)]
    body = (HERE / "conversion_body.sp").read_text().splitlines()
    body = [line for line in body if not re.match(r"\s*\.(lib|include\s+spice/pf_)", line, re.I)]
    text = "\n".join(kept).replace(".include benches/conversion_body.sp", "\n".join(body))
    return text.replace(".include spice/puck_fold.sp", f".include {ROOT}/spice/puck_fold.sp")


def main():
    try:
        check_environment()
        lo = settings()
        current = m1_current(lo)
        gm_port = port_transconductance(lo)
        tone = tone_run(lo)
        z_pins, _, z_internal = load_noise(current)
        model_db = mixer.conversion_gain_db(tone["c1"], gm_port, z_internal, tone["follower_gain"])

        run("transistors", transistor_deck())
        transistor_db = conversion.figures(pathlib.Path(os.environ["SIGNOFF_DIR"]))["cvg_db"]
    except (BenchError, signals.MeasureError, ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"c1 = {tone['c1']:.5f}")
    print(f"c1_m1 = {tone['c1_m1']:.5f}")
    print(f"gm_port_s = {gm_port:.5f}")
    print(f"gm_port_tone_s = {tone['gm_pair']:.5f}")
    print(f"gm_m1_tone_s = {tone['gm_m1']:.5f}")
    print(f"z_if_ohm = {z_internal:.3f}")
    print(f"z_if_tone_ohm = {tone['z_if']:.3f}")
    print(f"follower_gain = {tone['follower_gain']:.4f}")
    print(f"follower_gain_ac = {z_pins / z_internal:.4f}")
    print(f"cvg_model_db = {model_db:.4f}")
    print(f"cvg_transistor_db = {transistor_db:.4f}")
    print(f"cvg_error_db = {model_db - transistor_db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""IIP3 and input 1 dB compression of the model, with M1's cubic, its two-tone intermodulation and the IF swing limit
from block runs at the corner."""
import os
import pathlib
import sys

from benches.blockruns import (BenchError, F_IF, F_RF, TONE_LENGTH, TONE_START, check_environment, core_fingers,
                               front_end, if_load, lo_chain, m1_current, run, settings, signals, total)
from benches.post import large_signal
from model import linearity

# the fit ends near the compression point, because the loss grows more slowly than A^2 above it, and points at 40
# and 60 mV take a quarter off g3 and raise IIP3 by 1.3 dB at tt
LEVELS = [1e-3, 5e-3, 10e-3, 20e-3, 30e-3]
BLOCKER_DBM = -20.0
TWO_TONE_LEVEL = 5e-3
DRIVES = [0.2e-3, 2e-3, 4e-3, 5e-3, 6e-3, 7e-3, 8e-3, 10e-3, 12e-3]


def folder():
    return pathlib.Path(os.environ["SIGNOFF_DIR"])


def transfer(lo):
    """M1's channel current and the pair's differential IF current at the RF tone's frequencies, at each available
    amplitude in LEVELS, with the input network, the loaded pair and the LO chain as in tone_run."""
    groups = core_fingers()
    vectors = " ".join(f"{prefix}[id]" for group in groups.values() for prefix in group)
    difference = total(groups["p"]) + " - (" + total(groups["n"]) + ")"
    body = front_end(lo, loaded=True).replace("Vemf emf 0 dc 0 ac 1", f"Vemf emf 0 sin(0 {{2 * level}} {F_RF})")
    body += lo_chain() + f".param level={LEVELS[0]}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
    body += "option numdgt=10\n"
    for index, level in enumerate(LEVELS):
        # reset drops the saved device vectors, so the save line follows it
        body += f"""alterparam level={level}
reset
save {vectors}
tran 1p {TONE_START + TONE_LENGTH} 0 5p
let if_current = {difference}
let m1_current = {total(groups["m1"])}
wrdata transfer_{index}.txt if_current m1_current
"""
    run("transfer", body + ".endc\n")
    m1, converted = [], []
    for index in range(len(LEVELS)):
        table = signals.read_table(folder() / f"transfer_{index}.txt")
        m1.append(abs(signals.tone(table["time"], table["m1_current"], F_RF, TONE_START, TONE_LENGTH)))
        converted.append(abs(signals.tone(table["time"], table["if_current"], F_IF, TONE_START, TONE_LENGTH)))
    return m1, converted


def two_tone(lo):
    """The pair's differential IF current at each tone's fundamental and the third-order product beside it, from one
    run with two tones of TWO_TONE_LEVEL each at 2.45 and 2.425 GHz through the input network, with the loaded pair
    and the LO chain as in transfer."""
    groups = core_fingers()
    vectors = " ".join(f"{prefix}[id]" for group in groups.values() for prefix in group)
    difference = total(groups["p"]) + " - (" + total(groups["n"]) + ")"
    first, second = large_signal.TONES
    source = f"Vemf emf tone 0\nVfirst tone mid sin(0 {2 * TWO_TONE_LEVEL} {first})\n" \
             f"Vsecond mid 0 sin(0 {2 * TWO_TONE_LEVEL} {second})"
    body = front_end(lo, loaded=True).replace("Vemf emf 0 dc 0 ac 1", source) + lo_chain() + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save {vectors}
tran 1p {large_signal.SETTLE + large_signal.TWO_TONE_LENGTH} 0 5p
let if_current = {difference}
wrdata two_tone.txt if_current
.endc
"""
    run("two_tone", body)
    table = signals.read_table(folder() / "two_tone.txt")
    _, found = large_signal.intermodulation(table["time"], table["if_current"], TWO_TONE_LEVEL)
    return [(found[f"fundamental_{side}"], found[f"im3_{side}"]) for side in ("1", "2")]


def if_swing(current):
    """The differential IF amplitude at the pins for each differential current amplitude in DRIVES at the IF, into
    the IF nodes of the load with the followers, the DAC at code 0, the comparator input and the bench load.

    The current enters about M1's half current on each side, as the pair delivers it, and is driven past the pair's
    own range so that the followers' loss is reached.
    """
    body = f"""
Vdd vdd 0 {{vdd}}
Iref vdd iref 100u
Xbias iref ib_gm vbn vbp vdd 0 pf_bias
.param drive={DRIVES[0]}
Ip ifp_int 0 sin({current / 2} {{drive / 2}} {F_IF})
In ifn_int 0 sin({current / 2} {{-drive / 2}} {F_IF})
{if_load()}.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""
    for index, drive in enumerate(DRIVES):
        body += f"""alterparam drive={drive}
reset
save v(ifp) v(ifn)
tran 5p {TONE_START + TONE_LENGTH} 0 20p
let if_pins = v(ifp) - v(ifn)
wrdata swing_{index}.txt if_pins
"""
    run("if_swing", body + ".endc\n")
    pins = []
    for index in range(len(DRIVES)):
        table = signals.read_table(folder() / f"swing_{index}.txt")
        pins.append(abs(signals.tone(table["time"], table["if_pins"], F_IF, TONE_START, TONE_LENGTH)))
    return pins


def main():
    try:
        check_environment()
        lo = settings()
        current = m1_current(lo)
        m1, converted = transfer(lo)
        pins = if_swing(current)
        sides = two_tone(lo)

        c1 = converted[0] / m1[0]
        g1, g3 = linearity.fit_transfer(LEVELS, [current / c1 for current in converted])
        g1_m1, g3_m1 = linearity.fit_transfer(LEVELS, m1)
        z_pins = pins[0] / DRIVES[0]
        cvg = c1 * g1 * z_pins
        limit = linearity.swing_limit(DRIVES, pins)
        p1db = linearity.p1db_amplitude(g1, g3, limit, cvg)
        p1db_gm = linearity.p1db_gm_amplitude(g1, g3)
        intercept = linearity.two_tone_iip3_amplitude(TWO_TONE_LEVEL, sides)
        g3_im = linearity.im3_g3(g1, intercept)
        iip3 = linearity.dbm(intercept)
        iip3_cubic = linearity.iip3_dbm(g1, g3)
        iip3_m1 = linearity.iip3_dbm(g1_m1, g3_m1)
        blocked = linearity.blocked_gain(linearity.amplitude(BLOCKER_DBM), g1, g3, limit, cvg)
        blocker_loss = -signals.db20(blocked)
    except (BenchError, signals.MeasureError, linearity.LinearityError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    print(f"iip3_dbm = {iip3:.3f}")
    print(f"p1db_dbm = {linearity.dbm(p1db):.3f}")
    print(f"g1_s = {g1:.5f}")
    print(f"g3_s_per_v2 = {g3:.4f}")
    print(f"g1_m1_s = {g1_m1:.5f}")
    print(f"g3_m1_s_per_v2 = {g3_m1:.4f}")
    print(f"iip3_m1_dbm = {iip3_m1:.3f}")
    print(f"iip3_cubic_dbm = {iip3_cubic:.3f}")
    print(f"g3_im_abs_s_per_v2 = {g3_im:.4f}")
    if p1db_gm is None:
        print("note: the RF path's cubic is expansive, so the 1 dB point comes from the IF swing limit alone")
    else:
        print(f"p1db_gm_dbm = {linearity.dbm(p1db_gm):.3f}")
    print(f"if_swing_limit_mv = {1e3 * limit:.2f}")
    print(f"p1db_if_dbm = {linearity.dbm(linearity.p1db_if_amplitude(limit, cvg)):.3f}")
    print(f"blocker_loss_db = {blocker_loss:.3f}")
    print(f"cvg_model_db = {signals.db20(cvg):.4f}")
    print(f"m1_current_ma = {1e3 * current:.4f}")
    for level, current_rf, current_if in zip(LEVELS, m1, converted):
        print(f"m1_rf_ma_at_{1e3 * level:g}mv = {1e3 * current_rf:.5f}")
        print(f"c1_at_{1e3 * level:g}mv = {current_if / current_rf:.5f}")
    print("note: every figure of this bench is from the model, with parameters from block runs on the extracted core")
    return 0


if __name__ == "__main__":
    sys.exit(main())

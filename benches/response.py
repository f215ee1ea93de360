#!/usr/bin/env python3
"""The model's conversion gain against IF frequency and the front end's small-signal S11 against RF frequency.

Both come from AC runs of the extracted front end with one switch on and its gates held by pf_lo_driver, and the
conversion's c1 and the followers' gain from an RF-tone run, so the curves are the model's, with parameters from
block runs at the corner. The conversion bench's transistor
points at 50 and 100 MHz, and its S11 with the LO running, are the figures that the specification judges.
"""
import os
import pathlib
import sys

import numpy as np

from benches.blockruns import (BenchError, F_LO, check_environment, front_end, held_gates, load_drive, m1_current,
                               run, settings, tone_run)
from measure import signals
from model import mixer

RF_START, RF_STOP, RF_POINTS = 2.30e9, 2.60e9, 61
IF_START, IF_STOP, IF_POINTS = 10e6, 150e6, 15
BAND = (2.400e9, 2.4835e9)


def rf_response(lo):
    """S11 and Gm_port over the RF grid, then at the band edges and midway (ngspice drops the end of a two-point grid)."""
    body = front_end(lo) + held_gates() + f"""
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin {RF_POINTS} {RF_START} {RF_STOP}
let port_real = real(v(rfin))
let port_imag = imag(v(rfin))
let drain_real = real(i(Vsense_p))
let drain_imag = imag(i(Vsense_p))
wrdata rf_grid.txt port_real port_imag drain_real drain_imag
ac lin 3 {BAND[0]} {BAND[1]}
let port_real = real(v(rfin))
let port_imag = imag(v(rfin))
let drain_real = real(i(Vsense_p))
let drain_imag = imag(i(Vsense_p))
wrdata rf_band.txt port_real port_imag drain_real drain_imag
.endc
"""
    run("rf_response", body)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    def read(name):
        table = signals.read_table(folder / name)
        port = table["port_real"] + 1j * table["port_imag"]
        s11 = np.array([signals.db20(abs(signals.reflection(v, (1.0 - v) / 50.0))) for v in np.atleast_1d(port)])
        gm_port = 2 * np.abs(table["drain_real"] + 1j * table["drain_imag"])
        return np.atleast_1d(table["frequency"]), s11, np.atleast_1d(gm_port)

    return read("rf_grid.txt"), read("rf_band.txt")



def if_response(current):
    """The load's differential transimpedance to the IF nodes over the IF grid."""
    body = load_drive(current) + f"""
.control
set wr_singlescale
set wr_vecnames
ac lin {IF_POINTS} {IF_START} {IF_STOP}
let z_internal = mag(v(ifp_int) - v(ifn_int))
wrdata if_grid.txt z_internal
.endc
"""
    run("if_response", body)
    table = signals.read_table(pathlib.Path(os.environ["SIGNOFF_DIR"]) / "if_grid.txt")
    return table["frequency"], table["z_internal"]


def main():
    try:
        check_environment()
        lo = settings()
        tone = tone_run(lo)
        (rf, s11, gm_port), (_, s11_band, _) = rf_response(lo)
        current = m1_current(lo)
        f_if, z_internal = if_response(current)
        gm_at_if = np.interp(F_LO - f_if, rf, gm_port)
        cvg = np.array([mixer.conversion_gain_db(tone["c1"], gm, z, tone["follower_gain"])
                        for gm, z in zip(gm_at_if, z_internal)])
    except (BenchError, signals.MeasureError, ValueError, KeyError, OSError) as error:
        print(f"response: {error}", file=sys.stderr)
        return 1

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    np.savetxt(folder / "response_rf.csv", np.column_stack([rf, s11, gm_port]), delimiter=",",
               header="frequency_hz,s11_db,gm_port_s", comments="")
    np.savetxt(folder / "response_if.csv", np.column_stack([f_if, z_internal, cvg]), delimiter=",",
               header="if_hz,z_if_ohm,cvg_model_db", comments="")

    def at(frequency):
        return float(np.interp(frequency, f_if, cvg))

    print(f"cvg_model_10mhz_db = {at(10e6):.4f}")
    print(f"cvg_model_50mhz_db = {at(50e6):.4f}")
    print(f"cvg_model_100mhz_db = {at(100e6):.4f}")
    print(f"cvg_model_150mhz_db = {at(150e6):.4f}")
    print(f"s11_ac_2450_db = {float(np.interp(2.45e9, rf, s11)):.4f}")
    print(f"s11_ac_band_low_db = {float(s11_band[0]):.4f}")
    print(f"s11_ac_band_high_db = {float(s11_band[-1]):.4f}")
    print(f"s11_ac_best_mhz = {float(rf[int(np.argmin(s11))]) / 1e6:.1f}")
    print("note: model curves with parameters from AC and tone runs of the extracted front end, one switch on through "
          "pf_lo_driver")
    return 0


if __name__ == "__main__":
    sys.exit(main())

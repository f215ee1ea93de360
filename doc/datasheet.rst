Puck-Fold datasheet
===================

Puck-Fold is a 2.45 GHz single-balanced downconversion mixer on SKY130 with start-up offset calibration, for the
receiver of a short-range radio. It converts RF at 2.45 GHz with a 2.5 GHz LO to a 50 MHz differential IF. At
power-up the logic ``pf_cal`` searches the code of a sign-magnitude current DAC that cancels the IF offset, with the
LO running and the RF input quiet.

Status: every figure on this sheet comes from schematic netlists with estimated wire loads, from runs made before the
core was drawn. The core is now drawn, and the figures of the extracted core, with the coils retuned on it, are in the
README's results table. This sheet has not been redrawn from them yet. Every NF figure is an estimate from .noise folded through the commutation
function p(t); ngspice has no periodic noise analysis.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, -40 to 85 C
   * - iref
     - input
     - 100 uA reference current, drawn from vdd; it counts in the supply power
   * - rfin
     - input
     - RF, 50 ohm, 2.45 GHz, DC-blocked inside
   * - lop, lon
     - input
     - balanced 2.5 GHz LO, sinusoid of 0.4 V amplitude on each side behind 50 ohm, AC-coupled inside
   * - ifp, ifn
     - output
     - differential IF from source followers, for a load of 1 pF from each pin to ground and 10 kohm between them
   * - trim_sign, trim4 to trim0
     - input
     - DAC code from ``pf_cal``, 1.8 V CMOS
   * - strobe
     - input
     - comparator clock from ``pf_cal``; the latch resets while it is low
   * - decision
     - output
     - 1 when ifp is above ifn at the strobe

``pf_cal`` takes clk (100 MHz), rst_n, start and decision. After reset it idles at code 0. Each rising start clears
done, sets code 0, waits 12 clock cycles, decides the sign at code 0 and then the five magnitude bits from the top,
four cycles a decision, and raises done. Raise start only with the LO running and the RF input quiet.

Main figures
------------

From one ``signoff run signoff/puck_fold.toml`` of commit 6654194 (schematic, four corners: tt; ss_cold: ss, 1.62 V,
-40 C, high res and cap; ss_hot: ss, 1.62 V, 85 C, low; ff_cold: ff, 1.98 V, -40 C, high). The power figure is from
the power bench at tt of commit 1582f99, which did not change a circuit.

.. list-table::
   :header-rows: 1
   :widths: 40 16 14 14 16

   * - quantity
     - limit
     - tt
     - worst
     - worst at
   * - conversion gain to the pins, 1 mV available
     - >= 8 dB
     - 25.02 dB
     - 23.07 dB
     - ss_hot
   * - gain at 100 MHz IF less gain at 50 MHz
     - within +-3 dB
     - -0.74 dB
     - -1.00 dB
     - ss_cold
   * - S11 at 2.45 GHz, LO running
     - <= -8 dB
     - -17.1 dB
     - -12.8 dB
     - ff_cold
   * - SSB NF (estimate)
     - <= 17 dB
     - 5.77 dB
     - 6.78 dB
     - ss_hot
   * - IF offset after calibration, 8 mismatch samples a corner
     - <= 10 mV
     - 2.47 mV
     - 2.47 mV
     - tt sample 5
   * - IF offset at code 0 (reported)
     - none
     - 11.8 mV
     - 24.1 mV
     - ss_cold
   * - supply power, DAC at full scale, IREF included
     - <= 16 mW
     - 10.01 mW
     -
     -
   * - LO start-up after the supply ramp
     - <= 100 ns
     - 4.8 ns
     - 8.4 ns
     - ss_cold

The same power run printed the least IF node voltage with full-scale trim, 1.414 V, and the least IF pin voltage,
0.708 V, at tt (schematic). The runs at the crossings of the specification's ranges (hot with high res, fast and hot
at low supply, cold with low res, sf and fs) are recorded in ``crossings/results.md`` with the commit that made them.

Calibration at power-up
-----------------------

.. image:: system_tt.png
   :alt: IF offset and trim code against time in one system run

The system bench at tt, mismatch sample 4 (``make system`` at commit 1582f99, schematic): the supply ramps for 10 ns,
the LO runs from time 0, rst_n rises at 12 ns and start at 15 ns. The offset at code 0 holds until the sign decision; the
search then ends at code -6 and done rises at 365 ns; from 405 ns a 1 mV tone at 2.45 GHz shows at the IF as a
50 MHz wave. Over the 8 samples of that run, the offset after calibration was 0.29 to 2.47 mV and the conversion gain
24.7 to 25.3 dB. The plot is drawn by ``doc/plot_system.py`` from the run's waveform file, which is not committed.

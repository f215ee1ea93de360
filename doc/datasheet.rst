Puck-Fold datasheet
===================

Puck-Fold is a 2.45 GHz single-balanced downconversion mixer on SKY130 with start-up offset calibration, for the
receiver of a short-range radio. It converts RF in the 2.400 to 2.4835 GHz band with an LO 50 MHz above it to a
50 MHz differential IF. An inductively degenerated nfet_01v8 transconductor turns the RF voltage into a current, an
nfet switching pair commutates it at the LO, and res_high_po loads with source followers turn it back into the IF
voltage at the pins. At power-up the logic ``pf_cal`` searches the code of a sign-magnitude current DAC that cancels
the IF offset, through a preamplified latch comparator that watches the pins while the LO runs and the RF input is
quiet.

The transconductor (M1 and its replica), the switching pair and the final LO inverters are drawn
(``layout/core.py``). Their extracted netlists, capacitance only, are simulated in every run that this sheet quotes,
with the other cells as schematics and the top's wire estimates between cells. M1's distributed gate resistance
stands in the top as a lumped resistor from the finger geometry (5.1 ohm at typical), because the extraction is
capacitance only. Every NF figure is an estimate from .noise of the blocks, folded through the commutation function
p(t) and through the LO chain's switching windows, because ngspice has no periodic noise analysis.

Block diagram
-------------

::

                Lg        Ls                    +-------------------- vdd
     rfin --||--LLL--+   LLL--vss               |   RL        RL
            DC block |    |                  ifp_int         ifn_int --+--> followers --> ifp, ifn
                     +--| M1 (pf_transconductor)  \   pf_switch_pair  /          |
                            |                      +--- tail = M1 drain         +--> RC filter --> pf_comparator
     lop --> pf_lo_input --> pf_lo_driver --> lo_p, lo_n (switch gates)         |           --> decision
     lon --> pf_lo_input --/                                     pf_trim_dac <-- trim_sign, trim[4:0] <-- pf_cal
     iref --> pf_bias, pf_gm_bias --> gate bias, follower sinks, DAC unit, comparator tail

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - cell
     - drawn
     - function
   * - pf_transconductor
     - yes
     - M1, 35 fingers of 4 um at 0.15 um, with a 2-finger replica in the same row and its drain switch
   * - pf_gm_bias
     - no
     - DC block, gate feed, level shift and the mirrors that bias M1 from its replica
   * - pf_switch_pair
     - yes
     - two nfet switches of 8 fingers each, common centroid with a dummy at each end
   * - pf_lo_input
     - no
     - self-biased input inverter (n 13.5 um, p 27 um behind 1.08 pF) and the squaring stages of one LO phase
   * - pf_lo_driver
     - yes
     - final inverters of both phases (n 10 um, p 19 um, four fingers each), mirror images about the cell's centre
   * - pf_load
     - no
     - res_high_po loads and the source followers to the pins
   * - pf_trim_dac
     - no
     - 31 unit sinks, each bit steered to ifp_int, ifn_int or a dump
   * - pf_comparator
     - no
     - RC filter at each input, pfet_01v8_lvt preamplifier, latch with reset
   * - pf_bias
     - no
     - mirrors from IREF for the gate bias, follower sinks, DAC unit and comparator tail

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
     - 1.62 to 1.98 V
   * - iref
     - input
     - 100 uA reference current, drawn from vdd; it counts in the supply power
   * - rfin
     - input
     - RF, 50 ohm, DC-blocked inside
   * - lop, lon
     - input
     - balanced LO, sinusoid behind 50 ohm on each side, AC-coupled inside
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

The calibration logic ``pf_cal`` (``rtl/pf_cal.sv``) sits beside the analog block:

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - port
     - direction
     - function
   * - clk
     - input
     - 100 MHz
   * - rst_n
     - input
     - asynchronous reset, active low; release it after the supply ramp
   * - start
     - input
     - a rising edge starts a calibration
   * - decision
     - input
     - from the comparator
   * - trim_sign, trim[4:0]
     - output
     - DAC code, sign and magnitude; code 0 while idle
   * - strobe
     - output
     - comparator clock, one cycle a decision
   * - done
     - output
     - high from the end of a search until the next start

Operating conditions
--------------------

Each condition below was run on the whole mixer with the drawn core extracted. The runs are named beside each
figure: the clean-clone CI run of commit 693d258 (``signoff run``, four corners) and ``make crossings`` of the same
circuit (``crossings/results.md``). ``make operating`` (commit 5d73b9e, ``operating/results.md``) and ``make
linearity`` (commit 215692d, ``linearity/results.md``) were run on the design before its last revision (smaller
first LO stage and driver, no gate resistance, earlier coils) and were not repeated; their figures are marked so.

.. list-table::
   :header-rows: 1
   :widths: 24 26 50

   * - condition
     - range
     - what was run
   * - supply, temperature
     - 1.62 to 1.98 V, -40 to 85 C
     - the four corners of every row, and the crossings of the ranges (``make crossings``)
   * - IREF
     - 90 to 110 uA
     - CVG moved by -0.29 dB at 90 uA and +0.25 dB at 110 uA (tt, ``make operating``, before the revision); the rows
       are held at 100 uA only
   * - LO level
     - 0.2 to 0.8 V amplitude a side behind 50 ohm
     - CVG at 0.2 V within 0.04 dB of that at 0.4 V at every corner (bench ``lo_level``, CI run); at 0.8 V
       within 0.05 dB at every corner (``make operating``, before the revision)
   * - LO frequency
     - the RF frequency plus 50 MHz, 2.450 to 2.5335 GHz
     - the band edges below
   * - RF band
     - 2.400 to 2.4835 GHz
     - small-signal S11 at most -12.6 dB at the band edges (2.400 GHz at ss_hot, bench ``response``, CI run); with
       the LO running CVG stayed within -0.21 and +0.29 dB of its 2.45 GHz figure (``make operating``, before the
       revision)
   * - RF level
     - up to -21 dBm available
     - the model's input 1 dB compression lies between -21.3 dBm (ff_cold) and -19.6 dBm (tt) (bench
       ``linearity``, CI run); above it the pair and the IF swing limit the gain
   * - blocker
     - -20 dBm, 20 MHz from the wanted RF
     - the model's loss of a 1 mV wanted tone is 1.89 dB at tt and 2.94 dB at ff_cold (bench ``linearity``, CI run)
   * - IF load
     - 1 pF from each pin to ground, 10 kohm between the pins
     - every bench
   * - calibration
     - LO running and RF quiet from start to done
     - bench ``system`` and ``system_late_lo``

Electrical characteristics
--------------------------

Over the four corners of the specification: tt; ss_cold (ss, 1.62 V, -40 C, high res and cap); ss_hot (ss, 1.62 V,
85 C, low res and cap); ff_cold (ff, 1.98 V, -40 C, high res and cap). Unless a row says otherwise, each figure
comes from the clean-clone CI run of commit 693d258, with the RF tone at 1 mV available (-50 dBm), the LO at 0.4 V a
side, the IF at 50 MHz and the DAC at code 0. CVG is the differential IF voltage at the pins over the available RF
voltage; the figure referred to the source's EMF is 6.02 dB lower.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 10 26

   * - quantity
     - min
     - tt
     - max
     - unit
     - source (bench)
   * - conversion gain
     - 21.46
     - 23.57
     - 25.65
     - dB
     - extracted core (``conversion``)
   * - CVG at 100 MHz IF less CVG at 50 MHz
     - -1.02
     - -0.77
     - -0.71
     - dB
     - extracted core (``conversion``)
   * - CVG at 2 mV less CVG at 1 mV
     - -0.014
     - 0.005
     - 0.005
     - dB
     - extracted core (``conversion``)
   * - S11 at 2.45 GHz, LO running
     - -23.36
     - -23.36
     - -15.50
     - dB
     - extracted core (``conversion``)
   * - SSB NF, estimate
     - 6.06
     - 6.56
     - 7.53
     - dB
     - extracted core through the model (``noise``)
   * - IF offset at code 0, 8 mismatch samples a corner
     -
     - 7.52
     - 12.25
     - mV
     - extracted core (``system``), magnitude, worst sample
   * - IF offset after calibration, 8 samples a corner
     - 0.06
     - 1.44
     - 2.06
     - mV
     - extracted core (``system``), magnitude; tt is its worst sample
   * - supply power, DAC at full scale, IREF included
     - 9.06
     - 11.88
     - 15.30
     - mW
     - extracted core (``power``); max is that of the four corners
   * - IF pin DC level at code 0
     - 0.57
     - 0.76
     - 0.85
     - V
     - extracted core (``power``, the side that the full-scale code leaves untrimmed)
   * - least IF pin level, full-scale trim
     - 0.50
     - 0.69
     - 0.78
     - V
     - extracted core (``power``)
   * - LO start-up after the supply ramp
     - 3.6
     - 4.0
     - 5.6
     - ns
     - extracted core (``lo_start``)
   * - phase margin of the LO input's self-bias loop
     - 89.3
     - 95.6
     - 98.6
     - deg
     - extracted core (``lo_loop``)
   * - M1 current, mean with the LO running
     - 2.27
     - 2.65
     - 3.00
     - mA
     - extracted core (``noise``)
   * - model CVG less transistor CVG
     - -0.06
     - +0.10
     - +0.32
     - dB
     - model and extracted core (``model``)
   * - raw offset sigma
     - 3.12
     - 3.12
     - 5.34
     - mV
     - model, 10,000 samples (``offset_model``); reads low against the transistor samples of bench ``system``
   * - offset after calibration, 99.9th percentile
     - 2.77
     - 2.87
     - 3.08
     - mV
     - model, 10,000 samples (``offset_model``)
   * - DAC LSB at the pins, both switches held on
     - 1.48
     - 1.63
     - 1.76
     - mV
     - extracted core block runs (``offset_model``)
   * - DAC range at the pins, each sign
     - 46.0
     - 50.5
     - 54.5
     - mV
     - extracted core block runs (``offset_model``)
   * - comparator offset sigma, referred to the pins
     - 0.57
     - 0.60
     - 0.63
     - mV
     - 24 mismatch seeds a corner (``offset_model``)
   * - IIP3
     - -12.72
     - -12.23
     - -11.91
     - dBm
     - model (``linearity``)
   * - input 1 dB compression
     - -21.26
     - -19.56
     - -19.56
     - dBm
     - model (``linearity``)

Of the four corners, power is highest at ff_cold. Fast devices at 85 C and 1.98 V draw more. The specification's 16 mW
holds at typical. The worst offsets of the system bench are ss_cold sample 3 before calibration and ss_cold sample 5
after it. The DAC's step at the pins depends on the pair: the block runs hold both switches on, which loads the IF
nodes differentially through the switches' output conductance, while with the LO running each drain sees one switch
for most of the period. In schematic operating points at tt one LSB moves the pins by 1.62 mV with both switches on
and by 1.93 and 1.97 mV with one switch on, and the system bench stepped about 1.8 mV a code. The model's LSB is
therefore the smaller, so its residual after calibration reads low. The model's IIP3 comes from a two-tone block run
of the front end, the pair and the LO chain at 5 mV a tone (-36 dBm), its compression from a single-tone cubic fitted
from 1 to 30 mV. The last transistor figures, from ``make linearity`` before the revision, were -10.45 dBm IIP3 and
-18.88 dBm input compression at tt.

Conversion gain against IF frequency
------------------------------------

.. image:: cvg_if.png
   :alt: conversion gain against IF frequency at the four corners

The curves are the model's CVG, |c1| |Gm_port(f_LO - f_IF)| |Z(f_IF)| A_f, with Gm_port from an AC run of the
extracted front end with the switch gates held by pf_lo_driver, the load's transimpedance from an AC run of the load
at each corner (bench ``response``), and c1 and the followers' gain A_f from the RF-tone run at 50 MHz. The points
are the transistor figures at 50 and 100 MHz (bench ``conversion``). Both come from
the same CI run. From 10 to 150 MHz the model falls by 1.5 (ss_hot) to 2.7 dB (ss_cold).

Input match against RF frequency
--------------------------------

.. image:: s11_rf.png
   :alt: S11 against RF frequency at the four corners

The curves are the small-signal S11 of the extracted front end with one switch held on through pf_lo_driver and
M1's gate resistance in (bench ``response``), and the points the S11 at 2.45 GHz with the LO running (bench
``conversion``), from the same CI run. The band is shaded and the dashed line is the specification's -8 dB. With the
LO running the match differs from the small-signal curve by up to 3.3 dB (ff_cold). The coils, Lg 18 nH and
Ls 0.15 nH, were tuned once on the extracted core at tt with the LO running and then held.

Noise figure estimate by block
------------------------------

.. image:: nf_shares.png
   :alt: share of the IF output noise by block at the four corners

Each block's share of the IF output noise in the NF estimate, from bench ``noise`` of the same CI run, with the
estimate above each bar. The transconductor's noise is folded through p(t) over 15 LO harmonics on both sidebands,
and the switch pair counts while both switches conduct. Each LO noise source, the three stages of each
``pf_lo_input`` and the driver, enters through a periodic weight g(t) v_gate'(t) / s(t), with g(t) the pair's
differential transconductance in the running transient, v_gate' the slope of its side's switch gate and s the slope
of the stage's edge that sets it. The weight is folded through the source's own spectrum at the IF and at every
sideband up to the 15th harmonic, so its low-frequency part moves the duty cycle through the weight's mean. The first
stage's spectrum comes from .noise with its own loop closed. The switching stages and the driver take their own
devices' noise current over each edge, from where the input turns the pulling device on to where the next node
passes mid-swing (for the last stage and the driver, to where g(t) falls to a tenth of its peak).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - NF estimate (dB)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - weighted LO terms (the estimate)
     - 6.56
     - 6.06
     - 7.53
     - 6.61
   * - the same runs with the earlier white LO terms
     - 7.80
     - 6.19
     - 8.89
     - 7.16
   * - the design before the revision, white LO terms (CI run of commit 1ee0dc2)
     - 8.60
     - 6.39
     - 10.10
     - 7.61
   * - share of the LO input stages and the driver together
     - 0.101
     - 0.163
     - 0.171
     - 0.132

The earlier white form took each LO stage's noise at its f_LO density from a chain held at one high-gain DC point and
weighted the pair by its peak gm squared times the both-on share. The share of the LO chain misses the 0.15 that the
design aims for at ss_cold and ss_hot, and stands in ``signoff/pending``.

The estimate's LO terms were checked against a time-domain run of the whole mixer at tt (``make tdnoise``,
``tdnoise/results.md``), which injects seeded white noise currents with each device's own drain density along the
running transient, one group of devices at a time. At tt, on the final circuit (commit 86849f8), the time-domain
densities over 20 to 90 MHz were 3.0 times the estimate's term for the first stage, 1.03 for the mid stage, 1.56 for
the out stage and 5.1 for the driver, with standard errors of 0.13 to 0.29 of each figure. With those four densities
in place of the estimate's terms the NF at tt would be 7.10 dB instead of 6.56 dB, and the LO chain's share 0.21
instead of 0.10. The estimate therefore lies 0.54 dB under the time-domain run, just outside the 0.5 dB that the
design review asks for, and the two LO terms that it reads low are listed with their causes in the design failures.

Commutation function
--------------------

.. image:: p_of_t.png
   :alt: p(t) over one LO period and the magnitude of its Fourier coefficients

p(t) is the change of the pair's differential channel current over the change of M1's current for a 1% step of M1's
gate bias, with the LO chain running and the IF load on the drains (bench ``noise`` at tt, same CI run). Its
folding factor, the sum of |c_k|^2 over |c_1|^2 for k >= 1, is 1.150 against pi^2/8 = 1.234 for a square wave, and
|c_1| is 0.628. The conversion itself uses c1 from an RF-tone run, 0.600 at tt, because the tail's swing at twice
the LO puts an image current into M1 that p(t) cannot see.

Calibration at power-up
-----------------------

.. image:: system_tt.png
   :alt: IF offset and trim code against time in one system run

``pf_cal`` holds code 0 after rst_n rises. A rising start clears done, and after a start count of 12 cycles it
decides the sign at code 0, then sets the five magnitude bits from the top, keeping each bit while the decision still
shows the first polarity. Each decision takes four cycles, three to settle after the code changes and one to strobe.
Done rises 35 cycles after start, and the code is then held. Raise start only with the LO running and the RF input
quiet, and give the LO at least the start count to reach full swing.

The plot is the system bench at tt, mismatch sample 4, of the clean-clone CI run of commit 693d258, drawn by
``doc/plot_system.py``. The supply ramps for 10 ns, rst_n rises at 12 ns and start at 15 ns. The offset at code 0 is
-2.09 mV. The trials at codes 16, 8, 4 and 2 cross zero and are dropped, and code 1 keeps the first polarity, so the
search ends at code -1 with -0.26 mV left, and done rises at 365 ns. From 405 ns a 1 mV tone at 2.45 GHz shows at
the IF as a 50 MHz wave. Over the 32 samples of that run the offset after calibration was 0.06 to 2.06 mV. With the
LO and start 100 ns late at ss_cold (bench ``system_late_lo``, 4 samples), the offset after calibration is at most
1.95 mV.

The model repeats the search over 10,000 samples at each corner (bench ``offset_model``), with the DAC's LSB and unit
mismatch, the comparator's offset and noise and the settling before each strobe from block runs at the corner. Every
sample ends within 10 mV, and the worst within 3.6 mV.

Drawn cells
-----------

.. image:: layout_pf_transconductor.png
   :alt: layout of pf_transconductor

.. image:: layout_pf_switch_pair.png
   :alt: layout of pf_switch_pair

.. image:: layout_pf_lo_driver.png
   :alt: layout of pf_lo_driver

The three cells are drawn by ``layout/core.py`` and pictured from their GDS by ``doc/plot_layout.py``. Each passes
DRC and LVS in its own configuration of kind analog, with one row on the cell alone: M1's current over its
replica's within 2% of 17.5, the pair's gate and drain capacitances balanced within 1%, and the LO edge at the switch
gates within 100 ps (150 ps at ss_cold), with the driver fed by the two ``pf_lo_input`` cells from the bench LO.
M1's gate resistance is not in the capacitance-only extraction, so the top carries it as ``R_gate``.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - cell
     - area (um^2)
     - figure of its own configuration (extracted, tt / ss_cold / ff_cold)
   * - pf_transconductor
     - 307.2
     - replica ratio error +0.05 / -0.03 / +0.17%
   * - pf_switch_pair
     - 87.0
     - gate capacitance difference 0.14%, drain difference 0.04% at tt
   * - pf_lo_driver
     - 97.6
     - worst 10-90% edge 48.1 / 65.4 / 35.1 ps

# Puck-Fold

Puck-Fold is a 2.45 GHz single-balanced downconversion mixer on SKY130 for the receiver of a short-range radio. It
converts RF at 2.45 GHz with an LO at 2.5 GHz to a 50 MHz differential IF, and trims its own IF offset at start-up
with a successive-approximation search. An inductively degenerated nfet_01v8 transconductor turns the RF voltage into
a current, an nfet switching pair commutates it at the LO, and res_high_po loads with source followers turn it back
into the IF voltage at the pins. A sign-magnitude current DAC, set by the SystemVerilog logic `pf_cal` through a
preamplified latch comparator, cancels the offset while the LO runs and the RF input is quiet.

```
            Lg        Ls                    +-------------------- vdd
 rfin --||--LLL--+   LLL--vss               |   RL        RL
        DC block |    |                  ifp_int         ifn_int --+--> followers --> ifp, ifn
                 +--| M1 (pf_transconductor)  \   pf_switch_pair  /          |
                        |                      +--- tail = M1 drain         +--> RC filter --> pf_comparator --> decision
 lop --> pf_lo_input --> pf_lo_driver --> lo_p, lo_n (switch gates)         |
 lon --> pf_lo_input --/                                      pf_trim_dac <-- trim_sign, trim[4:0] <-- pf_cal (SystemVerilog)
 iref --> pf_bias --> gate bias, follower sinks, DAC unit, comparator tail
```

## Results

The figures below come from the `signoff run signoff/puck_fold.toml` of the clean-clone CI run of commit 3b393a7
(the commit that sums the extracted fingers' currents with one sign), read from its bench logs, at the four corners of
the specification (tt; ss_cold: ss, 1.62 V, -40 C, high res and cap; ss_hot: ss, 1.62 V, 85 C, low; ff_cold: ff,
1.98 V, -40 C, high). pf_transconductor, pf_switch_pair and pf_lo_driver are simulated from their extracted layouts
(capacitance only), the other cells from their schematics with wire estimates. The verdict of that run is what CI
printed for it. Every NF figure is an estimate from .noise folded through p(t).

| row | limit | tt | worst | worst at | source |
|---|---|---|---|---|---|
| conversion gain | >= 8 dB | 22.94 dB | 20.89 dB | ss_hot | extracted core |
| IF roll-off, 100 MHz less 50 MHz | within +-3 dB | -0.81 dB | -1.06 dB | ss_cold | extracted core |
| S11 at 2.45 GHz, LO running | <= -8 dB | -33.7 dB | -18.3 dB | ff_cold | extracted core |
| SSB NF (estimate) | <= 17 dB | 6.59 dB | 7.31 dB | ss_hot | extracted core |
| IF offset after calibration, 8 mismatch samples a corner | <= 10 mV | | 3.08 mV | ss_cold sample 6 | extracted core |
| IF offset at code 0, reported | none | | 13.5 mV | ss_cold sample 7 | extracted core |
| power, DAC at full scale, IREF included | <= 16 mW | 10.56 mW | | | extracted core |
| model CVG less transistor CVG | within +-1 dB | -0.19 dB | -0.48 dB | ss_hot | model and extracted core |
| whole circuit calibrates, then converts | >= 8 dB | | 20.85 dB | ss_hot sample 7 | extracted core |
| LO start-up after the supply ramp | <= 100 ns | 3.6 ns | 5.2 ns | ss_cold | extracted core |
| phase margin of the LO input's self-bias loop | >= 60 deg | 93.9 deg | 87.0 deg | ss_cold | extracted core |
| CVG at 0.4 V of LO less CVG at 0.2 V | within +-1 dB | -0.01 dB | -0.03 dB | ff_cold | extracted core |

The model's error at the other corners is -0.35 dB (ss_cold) and +0.11 dB (ff_cold). The rows of the logic (RTL
bench, reset test, slack and routing of pf_cal) are unchanged by the drawn core and are judged in the same run.

Monitors of the same run, now printed by the noise bench from its commutation run with the IF load on the drains:
the least sum of the two switches' channel currents over an LO period is 0.76 of M1's current at tt and 0.74 at
ss_cold (budget 0.5), and the least margin of M1's drain above its saturation voltage is 0.62 V at tt and 0.45 V at
ss_cold (budget 0.1 V). The figures of earlier runs in the paragraphs below are of the schematic.

CPU time of one run at one thread, timed once at tt while the benches were built (rounded): conversion about 30 s,
power 18 s, noise 20 s, model 40 s, system 150 s, lo_start 6 s, lo_loop 2 s, cal_logic 1 s, and cal_flow 90 s on 4
cores. The whole
`signoff run` took 21 minutes on 8 cores, of which the 37 runs of the system benches are most.

The crossings of the specification's ranges outside the four corners (ss and ff hot at low supply with high res, ss
cold at low supply with low res, ff cold at high supply with low res, sf and fs) are run by `make crossings`, outside
CI, which records its results in `crossings/results.md`. Its run at commit f9adc43 (extracted core, no mismatch) met
every row in all 42 runs. Its lowest conversion gain was 22.11 dB (ss cold, low res), its worst S11 -25.2 dB (ff hot,
high res), its highest NF estimate 7.66 dB (ff hot, high res), its least IF pin with full-scale trim 0.542 V (ss hot,
high res, budget 0.35 V) and its least phase margin 85.5 deg (ss cold, low res).

A short datasheet with the pins, the main figures and a plot of calibration at power-up is in `doc/datasheet.rst`.

## Running it

The main job, the whole circuit at typical from power-up through calibration to conversion of a 1 mV tone:

    make system

What CI runs (the Python and RTL tests, then `signoff run` on each configuration in `signoff/`):

    make ci

The sign-off tool `signoff` must be installed; the project does not contain it. Only the verdict SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the list `signoff/pending`, which CI prints first.
Other tools used: ngspice 45, Icarus Verilog, Magic and Netgen (through `signoff`), Python 3 with NumPy, pytest and
gdstk (installed by `.ci/run` with pip), and the SKY130 PDK under `$PDK_ROOT`.
The datasheet's curves are drawn by `make plots RUN=FOLDER` (`doc/plot_datasheet.py`, from the spec folder of a
sign-off run) and its calibration plot by `doc/plot_system.py`, both with Matplotlib, which CI does not run or
install. The pictures of the drawn cells (`doc/layout_*.png`) are drawn from the GDS by `doc/plot_layout.py` with the
klayout module of `$PYTHON_EXE`, also outside CI.

Longer runs outside CI, each of which writes its own record:

| target | runs | record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges | `crossings/results.md` |
| `make operating` | conversion at the band edges, with the LO at 0.8 V a side, and with IREF 10% off | `operating/results.md` |
| `make linearity` | two-tone IIP3, the 1 dB compression sweep and a -20 dBm blocker at tt, beside the model | `linearity/results.md` |

## Layout

The core is drawn by one gdstk script, `layout/core.py` (`make layout`), which writes `build/gds/CELL.gds` for
pf_transconductor, pf_switch_pair and pf_lo_driver. GDS is not committed. The transconductor is one row of 4 um
fingers: a dummy, 18 fingers of M1, the two fingers of the replica between diffusion breaks, 17 fingers of M1 and a
dummy, with every gate contacted at both ends and the source and tail on met2 bands doubled on met3. The replica's
drain switch sits above it. The DC block, the gate feed, the level shift and the mirrors of the transconductor's bias
are in the undrawn cell pf_gm_bias (design review row A-1). The switch pair is one diffusion of eight finger pairs in
the order A B B A A B B A with a dummy at each end, lo_p's gate bus above and lo_n's below as mirror images, and the
drain and tail bands placed symmetrically about the diffusion's centre line. The driver's two phases are mirror
images about the cell's centre.

Each drawn cell has a configuration of kind analog with DRC, LVS, extraction and one row on the cell alone:

| configuration | row | limit | corners |
|---|---|---|---|
| `signoff/pf_transconductor.toml` | M1's current over the replica's, less 17.5, resistance extracted | within 2% | tt, ss_cold, ff_cold |
| `signoff/pf_switch_pair.toml` | lo_p against lo_n gate capacitance, ifp_int against ifn_int drain capacitance | within 1% each | tt, ss_cold, ff_cold |
| `signoff/pf_lo_driver.toml` | 10-90% edge at the drawn switch gates | 100 ps (tt, ff_cold), 150 ps (ss_cold) | tt, ss_cold, ff_cold |

Figures from the working runs of these configurations on the extracted cells: the replica ratio error is +0.35%
(tt), +0.29% (ss_cold) and +0.54% (ff_cold); the gate capacitance difference is 0.14% and the drain difference
0.04% (tt); the edge is 48.4 ps at tt, 59.9 ps at ss_cold and 36.9 ps at ff_cold. The switch pair's configuration
holds the planted layout fault, a finger pair of lo_p drawn with its gate heads on the lo_n side, which LVS catches.
M1's gate resistance is not in the capacitance-only extraction of the main configuration. Magic's resistive
extraction of the transconductor reads 9.9 ohm at the gate port, but it lumps each finger's poly, so the distributed
value is lower. It is not simulated in any row.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a cell, the coil model and the top `puck_fold.sp` |
| `layout/` | `core.py`, the gdstk script of the drawn core |
| `rtl/` | `pf_cal.sv`, the calibration search |
| `benches/` | the decks and command benches that sign-off runs, with their measurement scripts in `benches/post/` |
| `benches/blocks/` | block testbenches used while sizing |
| `model/` | the mixer's equations: conversion gain (`mixer.py`), the folding sum (`fold.py`), the NF estimate (`noise.py`), offset and calibration (`offset.py`), linearity (`linearity.py`) and the RTL bench's include (`rtl_include.py`) |
| `operating/`, `linearity/`, `crossings/` | runs outside CI and their records |
| `measure/` | Fourier, offset, phase-margin and start-up measurements shared by the benches |
| `gmid/` | gm/ID tables of the kit devices and their generator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the RTL bench, test cases and planted faults |
| `doc/` | datasheet with its plot and the plot's generator, design review, design failures |

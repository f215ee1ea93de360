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

The figures below come from the `signoff run signoff/puck_fold.toml` of the clean-clone CI run of commit 1ee0dc2,
read from its bench logs, at the four corners of the specification (tt; ss_cold: ss, 1.62 V, -40 C, high res and cap;
ss_hot: ss, 1.62 V, 85 C, low; ff_cold: ff, 1.98 V, -40 C, high). That run ended SIGNOFF PASS on every configuration
and took 24.7 minutes on 8 cores. pf_transconductor, pf_switch_pair and pf_lo_driver are simulated from their
extracted layouts (capacitance only), the other cells from their schematics, with the top's wire estimates between
cells. Every NF figure is an estimate from .noise folded through p(t).

| row | limit | tt | worst | worst at | source |
|---|---|---|---|---|---|
| conversion gain | >= 8 dB | 22.94 dB | 20.89 dB | ss_hot | extracted core |
| IF roll-off, 100 MHz less 50 MHz | within +-3 dB | -0.81 dB | -1.06 dB | ss_cold | extracted core |
| S11 at 2.45 GHz, LO running | <= -8 dB | -33.7 dB | -18.3 dB | ff_cold | extracted core |
| SSB NF (estimate) | <= 17 dB (12 dB at tt, stretch) | 8.60 dB | 10.10 dB | ss_hot | extracted core, through the model |
| IF offset after calibration, 8 mismatch samples a corner | <= 10 mV | 2.78 mV | 3.08 mV | ss_cold sample 6 | extracted core |
| IF offset at code 0, reported | none | 6.64 mV | 13.5 mV | ss_cold sample 7 | extracted core |
| power, DAC at full scale, IREF included | <= 16 mW | 10.56 mW | | | extracted core |
| model CVG less transistor CVG | within +-1 dB | -0.19 dB | -0.48 dB | ss_hot | model and extracted core |
| whole circuit calibrates, then converts | >= 8 dB | 22.91 dB | 20.85 dB | ss_hot sample 7 | extracted core |
| late LO, calibration at ss_cold, 4 samples | <= 10 mV | | 1.17 mV | ss_cold sample 4 | extracted core |
| LO start-up after the supply ramp | <= 100 ns | 3.6 ns | 5.2 ns | ss_cold | extracted core |
| phase margin of the LO input's self-bias loop | >= 60 deg | 93.9 deg | 87.0 deg | ss_cold | extracted core |
| CVG at 0.4 V of LO less CVG at 0.2 V | within +-1 dB | -0.01 dB | -0.03 dB | ff_cold | extracted core |
| model samples within 10 mV after calibration | >= 0.999 | 1.0000 | 1.0000 | every corner | model |

The rows of the logic (RTL bench, reset test, slack and routing of pf_cal) are met in the same run: no failure and no
unknown output, setup slack 4.65 ns, hold slack 0.081 ns and no routing violation.

### The model

The model in `model/` holds the mixer's equations, and its parameters come from block runs of the same netlists at
the same corner. Its conversion gain is |c1| |Gm_port| |Z_IF| A_f (error against the transistors -0.19, -0.35,
-0.48 and +0.11 dB at tt, ss_cold, ss_hot and ff_cold). The other model benches of the same run print:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| raw offset sigma, 10,000 model samples (mV) | 4.60 | 8.71 | 5.60 | 4.46 |
| raw offset spread of the 8 transistor samples, standard deviation (mV) | 3.66 | 7.45 | 4.72 | 2.77 |
| offset after calibration, worst of 10,000 model samples (mV) | 4.11 | 4.32 | 4.55 | 4.30 |
| offset after calibration, 99.9th percentile (mV) | 3.48 | 3.55 | 3.52 | 3.11 |
| share within 10 mV / within 5 mV | 1.0000 / 1.0000 | 1.0000 / 1.0000 | 1.0000 / 1.0000 | 1.0000 / 1.0000 |
| DAC LSB at the pins (mV) | 1.63 | 1.76 | 1.48 | 1.51 |
| comparator offset sigma, input-referred (mV) | 0.76 | 0.73 | 0.82 | 0.72 |
| IIP3, from the two-tone block run (dBm) | -10.28 | -11.13 | -10.81 | -11.53 |
| IIP3, from the single-tone cubic (dBm) | -9.15 | -9.70 | -9.72 | -10.63 |
| input 1 dB compression (dBm) | -19.05 | -19.75 | -19.55 | -20.52 |
| NF estimate share of the LO input stages | 0.41 | 0.30 | 0.51 | 0.29 |

The largest term of the raw offset is the duty mismatch of the LO chain at the switch gates (3.7 to 8.1 mV sigma),
then the switches' threshold mismatch (2.3 to 3.2 mV). The transistor spread is the standard deviation of 8 signed
samples, so it is known to about 25%. The RTL bench (`tests/rtl/pf_cal_tb.sv`) takes its DAC steps, range and
comparator offset from the model's parameters at ss_cold (`tests/rtl/pf_cal_model.svh`, generated by
`model/rtl_include.py`) and runs 2,000 seeded searches across the range and beyond it.

The model's linearity is checked on transistors at tt by `make linearity` (commit 215692d, recorded in
`linearity/results.md`): two-tone IIP3 -10.45 dBm against the model's -10.28 dBm, input 1 dB compression -18.88
against -19.05 dBm, and 1.53 dB of gain lost under a -20 dBm blocker 20 MHz away against the model's 1.67 dB, each
within the 1 dB the project holds the model to. The model's IIP3 comes from a two-tone block run of the front end,
the pair and the LO chain, because the single-tone cubic, which still sets the compression and the blocker, read
IIP3 1.3 dB high (commit 2faa87e of the same record, and the design failures).

Monitors of the CI run, printed by the noise bench from its commutation run with the IF load on the drains: the least
sum of the two switches' channel currents over an LO period is 0.76 of M1's current at tt and 0.74 at ss_cold (budget
0.5), and the least margin of M1's drain above its saturation voltage is 0.62 V at tt and 0.43 V at ss_hot (budget
0.1 V).

### Runs outside CI

The crossings of the specification's ranges outside the four corners (ss and ff hot at low supply with high res, ss
cold at low supply with low res, ff cold at high supply with low res, sf and fs) are run by `make crossings`, which
records its results in `crossings/results.md`. Its run at commit 1ee0dc2 (extracted core, no mismatch) met every row
in all 42 runs. Its lowest conversion gain was 22.11 dB (ss cold, low res), its worst S11 -25.2 dB (ff hot, high
res), its highest NF estimate 9.93 dB (ss hot, high res, with the LO input stages' jitter term), its least IF pin
with full-scale trim 0.542 V (ss hot, high res, budget 0.35 V) and its least phase margin 85.5 deg (ss cold, low
res).

`make operating` (commit 5d73b9e, `operating/results.md`, extracted core) converts at both band edges with the LO
50 MHz above the RF: CVG within -0.21 to +0.29 dB of the 2.45 GHz figure at every corner, and S11 at most -13.1 dB
(2.400 GHz at ss_hot). With the LO at 0.8 V a side the gain moves by at most 0.05 dB, and IREF 10% low or high moves
it by -0.29 and +0.25 dB at tt.

The datasheet, `doc/datasheet.rst`, is the IP's reference manual: pins, operating conditions, electrical
characteristics over the corners, the calibration sequence and the plots.

## Running it

The PDK must be under `$PDK_ROOT`, and the sign-off tool `signoff`, ngspice 45, Icarus Verilog, Magic and Netgen must
be on the path; the project does not contain them. Python 3 with NumPy, pytest and gdstk is installed by `.ci/run`
with pip. Two commands are needed:

    make system
    make ci

`make system` is the main job. It draws the core, builds `pf_cal`, and runs the whole circuit at typical from
power-up through calibration to the conversion of a 1 mV tone, nominal and in 8 mismatch samples. It took 9.3
minutes on 8 shared cores (30 CPU minutes). It prints each sample's offset at code 0 (`offset_raw_mv`), the final
code (`trim_code`), the offset after calibration (`offset_mv`) and the gain of the calibrated mixer (`cvg_db`), then
the rows that they meet, and last which cells were simulated from their extracted layouts (pf_transconductor,
pf_switch_pair and pf_lo_driver, capacitance only) and which from their schematics with the top's wire estimates.
signoff's own closing line says "Not a sign-off" and names the schematic cells, because `signoff sim` judges no
layout.

`make ci` is the test command that CI runs: the Python and RTL tests, then `signoff run` on each configuration in
`signoff/`. Only the verdict SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list `signoff/pending`, which CI prints first.

The datasheet's curves are drawn by `make plots RUN=FOLDER` (`doc/plot_datasheet.py`, from the spec folder of a
sign-off run) and its calibration plot by `doc/plot_system.py`, both with Matplotlib, which CI does not run or
install. The pictures of the drawn cells (`doc/layout_*.png`) are drawn from the GDS by `doc/plot_layout.py` with the
klayout module of `$PYTHON_EXE`, also outside CI. The block benches in `benches/blocks/` are plain ngspice decks
used while sizing; signoff runs ngspice with `ngbehavior=hsa`, so a plain ngspice run of them needs a `.spiceinit`
with `set ngbehavior=hsa` to bias as the benches do.

Longer runs outside CI, each of which writes its own record and leaves it unchanged when no run prints a figure:

| target | runs | record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges | `crossings/results.md` |
| `make operating` | conversion at the band edges, with the LO at 0.8 V a side, and with IREF 10% off | `operating/results.md` |
| `make linearity` | two-tone IIP3, the 1 dB compression sweep and a -20 dBm blocker at tt, beside the model | `linearity/results.md` |

## Layout

The core is drawn by one gdstk script, `layout/core.py` (`make layout`), which writes `build/gds/CELL.gds` for
pf_transconductor, pf_switch_pair and pf_lo_driver. GDS is not committed. The transconductor is one row of 4 um
fingers: a dummy, 18 fingers of M1, the two fingers of the replica between diffusion breaks, 17 fingers of M1 and a
dummy, with every gate contacted at both ends. The source and the tail run on met2 bands doubled on met3, 0.8 um
apart. The tail's met1 straps stop 0.6 um short of the gate bars, and the gate's met2 runs along the source side
only, because the gate-to-tail coupling sets most of what extraction costs in Gm_port. The replica's drain switch
sits above the row. The DC block, the gate feed, the level shift and the mirrors of the transconductor's bias are in
the undrawn cell pf_gm_bias (design review row A-1). The switch pair is one diffusion of eight finger pairs in the
order A B B A A B B A with a dummy at each end, lo_p's gate bus above and lo_n's below as mirror images, and the
drain and tail bands placed symmetrically about the diffusion's centre line. The driver has four nfet and four pfet
fingers in each phase, the nfet centred under the pfet, and its two phases are mirror images about the cell's
centre.

M1's distributed gate resistance is not in the capacitance-only extraction, and an ideal resistor inside the drawn
cell would fail LVS. It stands in the top as the lumped resistor `R_gate` between the gate coil and the cell's gate
port, beside the wire estimates: R_sheet W / (12 L) along each finger plus half of one end's access, over the 35
fingers, with the kit's poly sheet and contact resistances at the corner (5.1 ohm at typical, 6.1 ohm with high res,
4.2 ohm with low). Magic's resistive extraction reads 9.9 ohm at the gate port because it lumps each half-finger.

Each drawn cell has a configuration of kind analog with DRC, LVS, extraction and one row on the cell alone:

| configuration | row | limit | corners |
|---|---|---|---|
| `signoff/pf_transconductor.toml` | M1's current over the replica's, less 17.5, resistance extracted | within 2% | tt, ss_cold, ff_cold |
| `signoff/pf_switch_pair.toml` | lo_p against lo_n gate capacitance, ifp_int against ifn_int drain capacitance, gates where the running chain's gates cross | within 1% each | tt, ss_cold, ff_cold |
| `signoff/pf_lo_driver.toml` | 10-90% edge at the drawn switch gates, driven by the two pf_lo_input cells from the bench LO | 100 ps (tt, ff_cold), 150 ps (ss_cold) | tt, ss_cold, ff_cold |

LAYOUTFIGURES The switch pair's configuration holds the planted layout fault, a finger pair of lo_p drawn with its
gate heads on the lo_n side, which LVS catches.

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

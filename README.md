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

The figures below come from the `signoff run signoff/puck_fold.toml` of the clean-clone CI run of commit 693d258, read
from its bench logs, at the four corners of the specification (tt; ss_cold: ss, 1.62 V, -40 C, high res and cap;
ss_hot: ss, 1.62 V, 85 C, low; ff_cold: ff, 1.98 V, -40 C, high). That run ended SIGNOFF PASS on the three drawn
cells' configurations and SIGNOFF OPEN on the main one, whose only failed item is the LO chain's share in
`signoff/pending`, and took 31 minutes on 8 cores shared with the crossing and time-domain runs. pf_transconductor,
pf_switch_pair and pf_lo_driver are simulated from their extracted layouts (capacitance only), the other cells from
their schematics, with the top's wire estimates and M1's lumped gate resistance between cells. Every NF figure is an
estimate from .noise folded through p(t) and through the LO chain's switching windows.

| row | limit | tt | worst | worst at | source |
|---|---|---|---|---|---|
| conversion gain | >= 8 dB (target 23.5 dB at tt, 21 dB) | 23.57 dB | 21.46 dB | ss_hot | extracted core |
| IF roll-off, 100 MHz less 50 MHz | within +-3 dB | -0.77 dB | -1.02 dB | ss_cold | extracted core |
| S11 at 2.45 GHz, LO running | <= -8 dB (target -15 dB) | -23.4 dB | -15.5 dB | ff_cold | extracted core |
| SSB NF (estimate) | <= 17 dB (12 dB at tt, stretch; target 7.0 dB at tt, 8.5 dB) | 6.56 dB | 7.53 dB | ss_hot | extracted core, through the model |
| LO input stages and driver, share of the IF output noise (estimate) | target <= 0.15 | 0.101 | 0.171 (missed) | ss_hot | extracted core, through the model |
| IF offset after calibration, 8 mismatch samples a corner | <= 10 mV | 1.44 mV | 2.06 mV | ss_cold sample 5 | extracted core |
| IF offset at code 0, reported | none | 7.52 mV | 12.25 mV | ss_cold sample 3 | extracted core |
| power, DAC at full scale, IREF included | <= 16 mW (target 12 mW) at tt | 11.88 mW | 15.30 mW | ff_cold, reported | extracted core |
| model CVG less transistor CVG | within +-1 dB (target 0.5 dB) | +0.10 dB | +0.32 dB | ff_cold | model and extracted core |
| whole circuit calibrates, then converts | >= 8 dB | 23.52 dB | 21.43 dB | ss_hot | extracted core |
| late LO, calibration at ss_cold, 4 samples | <= 10 mV | | 1.95 mV | ss_cold sample 4 | extracted core |
| LO start-up after the supply ramp | <= 100 ns | 4.0 ns | 5.6 ns | ss_cold | extracted core |
| phase margin of the LO input's self-bias loop | >= 60 deg | 95.6 deg | 89.3 deg | ss_cold | extracted core |
| CVG at 0.4 V of LO less CVG at 0.2 V | within +-1 dB | -0.03 dB | -0.04 dB | ff_cold | extracted core |
| model samples within 10 mV after calibration | >= 0.999 | 1.0000 | 1.0000 | every corner | model |

The targets in brackets are project rows of the revision that made the LO chain quieter, added M1's gate resistance
and redrew the transconductor. Every one is met except the LO chain's share of the output noise at ss_cold (0.163)
and ss_hot (0.171), which stands in `signoff/pending` after three recorded attempts. The rows of the logic (RTL
bench, reset test, slack and routing of pf_cal) are met in the same run: no failure and no unknown output, setup
slack 4.65 ns, hold slack 0.081 ns and no routing violation.

The NF estimate is known to read the LO terms low. A time-domain noise run of the whole mixer at tt (`make tdnoise`,
`tdnoise/results.md`) found the first LO stage's and the driver's terms 3.0 and 5.1 times the estimate's, the out
stage's 1.56 times and the mid stage's equal to it. With the time-domain terms the NF at tt would be 7.10 dB instead
of 6.56 dB, over the 7.0 dB target, and the LO chain's share 0.21.

### The model

The model in `model/` holds the mixer's equations, and its parameters come from block runs of the same netlists at
the same corner. Its conversion gain is |c1| |Gm_port| |Z_IF| A_f, with Gm_port from an AC run whose switch gates
are held through pf_lo_driver, c1 referred to the RF current in the pair's own channels and the followers' gain A_f
from the same RF-tone run (error against the transistors +0.10, -0.06, -0.01 and +0.32 dB at tt, ss_cold, ss_hot and
ff_cold). The other model benches of the same run print:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| raw offset sigma, 10,000 model samples (mV) | 3.12 | 5.34 | 3.21 | 3.19 |
| offset after calibration, worst of 10,000 model samples (mV) | 3.22 | 3.60 | 3.50 | 3.14 |
| offset after calibration, 99.9th percentile (mV) | 2.87 | 3.08 | 2.96 | 2.77 |
| share within 10 mV / within 5 mV | 1.0000 / 1.0000 | 1.0000 / 1.0000 | 1.0000 / 1.0000 | 1.0000 / 1.0000 |
| DAC LSB at the pins, both switches held on (mV) | 1.63 | 1.76 | 1.48 | 1.50 |
| comparator offset sigma, input-referred (mV) | 0.60 | 0.58 | 0.63 | 0.57 |
| IIP3, from the two-tone block run (dBm) | -12.23 | -12.72 | -11.91 | -12.49 |
| input 1 dB compression (dBm) | -19.56 | -20.45 | -20.11 | -21.26 |
| blocker loss, -20 dBm 20 MHz away (dB) | 1.89 | 2.36 | 2.18 | 2.94 |

The largest terms of the raw offset are the duty mismatch of the LO chain at the switch gates (1.6 to 4.6 mV sigma)
and the switches' threshold mismatch (1.8 to 2.6 mV). The wider first LO stage halved the duty term at tt. The RTL
bench (`tests/rtl/pf_cal_tb.sv`) takes its DAC steps, range and comparator offset from the model's parameters at
ss_cold (`tests/rtl/pf_cal_model.svh`, generated by `model/rtl_include.py` from the same circuit) and runs 2,000
seeded searches across the range and beyond it.

The model's linearity was last checked on transistors at tt by `make linearity` before the revision (commit 215692d,
`linearity/results.md`): two-tone IIP3 -10.45 dBm against the model's -10.28 dBm, input 1 dB compression -18.88
against -19.05 dBm, and 1.53 dB of gain lost under a -20 dBm blocker against 1.67 dB. It was not rerun on the
revised design, whose smaller source coil (0.15 against 0.3 nH) costs about 1 dB of IIP3 in the model.

Monitors of the CI run, printed by the noise bench from its commutation run with the IF load on the drains: the least
sum of the two switches' channel currents over an LO period is 0.61 of M1's current at tt and 0.65 at ss_cold (budget
0.5), and the least margin of M1's drain above its saturation voltage is 0.58 V at tt and 0.39 V at ss_hot (budget
0.1 V).

### Runs outside CI

The crossings of the specification's ranges outside the four corners (ss and ff hot at low supply with high res, ss
cold at low supply with low res, ff cold at high supply with low res, sf and fs) are run by `make crossings`, which
records its results in `crossings/results.md`. Its run at commit 693d258 (extracted core, no mismatch) met every row
of the specification in all 42 runs. 8 runs printed a miss of a project target: the three set at typical alone
(CVG 23.5 dB, NF 7.0 dB, power 12 mW), which the crossings judge at their own corners, and the LO chain's share
(0.154 at ss cold with low res, 0.177 at ss hot with high res, 0.268 at ff hot at 1.62 V with high res). Its lowest
conversion gain was 22.63 dB and its highest NF estimate 8.50 dB (both ff hot, high res), its worst S11 -20.9 dB
(ff cold, low res), its least IF pin with full-scale trim 0.525 V (ss hot, high res, budget 0.35 V), its highest
power 15.57 mW (ff cold at 1.98 V, low res) and its least phase margin 88.6 deg (ss cold, low res).

`make operating` (commit 5d73b9e, `operating/results.md`, extracted core) was run before the revision and not
repeated. It converted at both band edges with the LO 50 MHz above the RF, with CVG within -0.21 to +0.29 dB of the
2.45 GHz figure at every corner and S11 at most -13.1 dB (2.400 GHz at ss_hot). With the LO at 0.8 V a side the gain
moved by at most 0.05 dB, and IREF 10% low or high moved it by -0.29 and +0.25 dB at tt.

`make tdnoise` injects seeded white noise currents, with each device's own drain density along the running
transient, into one group of the LO chain's devices at a time in a transient of the whole mixer at tt, and sets the
IF noise density at the pins beside the estimate's term for the same group (`tdnoise/results.md`, about 45 CPU
minutes).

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
| `make tdnoise` | seeded time-domain noise of the LO chain's device groups at tt, beside the NF estimate's terms | `tdnoise/results.md` |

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

Figures of these configurations in the clean-clone CI run of commit 693d258, on the extracted cells: the replica ratio
error is at most 0.17% (ff_cold; +0.05% at tt), the gate capacitance difference 0.14% and the drain difference 0.04%,
and the worst edge 48.1 ps at tt, 65.4 ps at ss_cold and 35.1 ps at ff_cold. The cells' areas are 307.2 um^2
(pf_transconductor), 87.0 um^2 (pf_switch_pair) and 97.6 um^2 (pf_lo_driver). The switch pair's configuration holds
the planted layout fault, a finger pair of lo_p drawn with its gate heads on the lo_n side, which LVS catches.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a cell, the coil model and the top `puck_fold.sp` |
| `layout/` | `core.py`, the gdstk script of the drawn core |
| `rtl/` | `pf_cal.sv`, the calibration search |
| `benches/` | the decks and command benches that sign-off runs, with their measurement scripts in `benches/post/` |
| `benches/blocks/` | block testbenches used while sizing |
| `model/` | the mixer's equations: conversion gain (`mixer.py`), the folding sum (`fold.py`), the NF estimate (`noise.py`), offset and calibration (`offset.py`), linearity (`linearity.py`) and the RTL bench's include (`rtl_include.py`) |
| `operating/`, `linearity/`, `crossings/`, `tdnoise/` | runs outside CI and their records |
| `measure/` | Fourier, offset, phase-margin and start-up measurements shared by the benches, and the sweeps' set-up checks |
| `gmid/` | gm/ID tables of the kit devices and their generator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the RTL bench, test cases and planted faults |
| `doc/` | datasheet with its plot and the plot's generator, design review, design failures |

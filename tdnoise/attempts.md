# Corrections of the NF estimate's LO terms against the time-domain run

Each row compares the time-domain density of one device group (band 20 to 90 MHz, four seeds, standard error about
0.15 of the figure) with the estimate's term for the same group without the LO chain's flicker noise, which the
time-domain run does not inject. All figures are at tt, on the LO chain as it stood at commit 7b47008 before its last
resizing, on the extracted core (pf_transconductor, pf_switch_pair and
pf_lo_driver extracted, the other cells from their schematics). The estimate's figures come from
`signoff sim signoff/puck_fold.toml noise --corner tt`, the time-domain figures from `make tdnoise`.

| group | time-domain (nV^2/Hz) | estimate before (nV^2/Hz) | ratio | after correction 1 | ratio | after correction 2 | ratio | after correction 3 | ratio |
|---|---|---|---|---|---|---|---|---|---|
| first | 49.75 | 15.27 | 3.26 | 15.27 | 3.26 | 15.27 | 3.26 | 15.27 | 3.26 |
| mid | 11.45 | 4.31 | 2.66 | 10.78 | 1.06 | 10.78 | 1.06 | 11.40 | 1.00 |
| out | 15.40 | 6.43 | 2.39 | 10.30 | 1.50 | 11.48 | 1.34 | 12.65 | 1.22 |
| driver | 20.36 | 5.63 | 3.62 | 5.63 | 3.62 | 7.09 | 2.87 | 7.73 | 2.63 |

| estimate | before | after correction 1 | after correction 2 | after correction 3 |
|---|---|---|---|---|
| nf_ssb_db | 6.6787 | 6.9440 | 7.0376 | 7.1046 |
| share_lo_chain | 0.1901 | 0.2381 | 0.2543 | 0.2657 |

The time-domain record in results.md was written with correction 2 in place, so its estimate columns are those of
correction 2. The time-domain figures do not depend on the estimate.

## Where the noise enters

The window runs (`signoff sim tdnoise/puck_fold_tdnoise.toml tdnoise_windows --corner tt`, two seeds) inject a
group's noise only inside one window of each edge. The windows are set by mid-swing passes in the noiseless run:
40 ps before the stage's input pass, the input pass to the output pass, the output pass to the next node's pass (the
same length again for the driver), and the rest of the period.

| group | before (nV^2/Hz) | span | after | rest | sum | whole run |
|---|---|---|---|---|---|---|
| mid | 1.47 | 5.46 | 4.61 | 0.16 | 11.7 | 11.45 |
| driver | 11.25 | 4.82 | 0.008 | 3.42 | 19.5 | 20.36 |

The span alone matches the edge model's term for the mid stage (5.46 against 4.31 nV^2/Hz), and the mid stage's
noise after its own pass makes as much again.

## Correction 1

The noise charge that a stage puts on its output keeps moving the next stage's edge until that stage's own output
passes, so the span runs on from the stage's own pass to the next stage's pass (for the last input stage, to the
gates' crossing). The output's current and slope are still read at the stage's own pass
(benches/blockruns.py edge_windows with a following trace).

## Correction 2

The pair converts gate charge until its both-on window closes, so the last input stage's span and the driver's span
run on to where g(t) falls through a tenth of its peak after the edge, rather than to the crossing.

## Correction 3

The output is held at its rail only until the input turns the pulling device on, after which the two devices fight and
the output keeps what their noise adds, so each switching stage's span starts where its input passes the pulling
device's threshold (Vtn, or vdd - |Vtp|, from an operating point of the chain) rather than the trip point.

## Open

The driver stays 2.6 times low. Its noise reaches the IF mostly in the 40 ps before the driver's input passes
mid-swing, while the output still sits at its rail, and the three corrections recover only part of it. The first
stage is 3.3 times low over the band and 3.8 times from 40 to 60 MHz (standard error 0.25). Its time-domain density rises below 40 MHz, which points at the self-bias loop: .noise
holds the stage at its trip point, where its gain and so the loop's suppression of its own noise are far higher than
the period's mean gain while the LO swings it rail to rail.

Design failures
===============

Each failure met while the blocks were sized and integrated, with its cause and its fix. Figures are from schematic
runs at the corner named.

Transconductor
--------------

Replica off by a model bin
   A single-finger replica (w = 4 um) ran M1 23% above the intended ratio. ngspice picks the BSIM bin from the total
   width, and at L = 0.15 um the bins below 7 um drift by 0.69 to 1.03 against M1's bin over the corners. A total
   width of 5 to 7 um at L = 0.15 um also stops the run at 27 C with "u0 is not positive". The replica is now two
   fingers of 4 um, and its current is multiplied inside the cell to about 150 uA.

Gm_port too low at gm/ID 15
   With W = 464 um, Gm_port was 0.064 S. The input capacitance reached 768 fF, because the gate-drain overlap sees a
   gain near 2 to the tail. M1 is now 140 um at gm/ID 11, which gives 0.151 S (tt).

Gate feed at M1's gate
   A 10 kohm feed at the gate cost about 9 ohm of series loss (Gm_port 0.149 S down to 0.141 S), and 40 kohm with a
   5 pF block took about 200 ns to settle. The feed now enters at rf_dc, where the node impedance is near 40 ohm, with
   about 4 kohm and a 2 pF block.

Bias headroom at ss_cold
   The vbp diode (pfet_01v8, W = 10 um, L = 1 um at 50 uA) needs 1.42 V of source-gate voltage at ss, 1.62 V,
   -40 C. Its nfet sink then had 0.2 V and carried 38.8 uA, and a pfet-diode level shift in the replica pushed M1 down
   to 1.3 to 1.6 mA. ib_gm now has its own low-threshold mirror, the level shift is a resistor with a clamp, and the
   vbp diode is 40 um wide, so that every mirror from vbp keeps its drain voltage at ss_cold. M1 carries 2.22 mA at
   ss_cold.

LO path
-------

Chain stalled at ss_cold
   The first cut (first stage 1/2 um, then 0.8/2.4, 2/4 and a 4/12 driver) held lo_p between 1.59 and 1.67 V at
   ss_cold. The small first stage had a fanout of 1.3 and became a slow linear amplifier at ss, -40 C, 1.62 V, and the
   n-strong third stage shrank the high pulses until they vanished. The same alternately skewed chain gave 66% duty at
   ss_hot. The first stage is now 2/4 um into a fanout of 1, the middle stages are balanced (p/n of 3), and the
   overlap comes only from the first stage's trip point and the driver's skew.

Both switches off at each crossing
   The conversion bench's monitor ``least_switch_share`` read 0.023 at tt: at each LO crossing the sum of the two
   switches' channel currents fell to 2% of M1's current. The real M1 holds the common source near 0.72 V, the
   switches' threshold with that body bias is near 0.7 V, and lo_p and lo_n crossed at 1.27 V, so both switches sat
   near threshold and the tail capacitance took M1's current. The third inverter of each input stage now has a low trip
   point (n 5 um, p 6 um), so that the gates are high about 66% of the period and cross near 1.69 V at tt. The share
   is now 0.64 at tt and 0.65 at ss_cold, at a cost of at most 0.11 dB of gain.

Input stage stalled with a low first trip point
   Lowering the first inverter's trip point (n 4 um, p 2 um) raised the crossing to 1.67 V at tt, but at ss_cold
   lo_p stayed high and the LO current fell to 0.2 mA. The first stage's output is centred on its own trip point, and
   its small swing at 1.62 V no longer reached the second inverter's higher trip point. The overlap now comes from the
   third inverter, which leaves the self-bias loop, its start-up and its phase margin as they were.

Weak driver nfet
   Weakening the driver's nfet also raised the crossing, but its falling edge reached 98 ps at tt, at the edge limit.
   It was not taken.

Chain stalled at 0.2 V of LO at ss_cold
   With the bench's LO lowered to 0.2 V a side, the chain converted nothing at ss_cold (CVG -28.8 dB against 26.4 dB
   at 0.4 V). The self-biased first inverter sat near threshold at 1.62 V and -40 C and gained about 1.15 at
   2.5 GHz, and the second inverter's higher trip point (p/n of 3) was never reached. The first two stages now use
   nfet_01v8_lvt at one p/n ratio, with the first stage three times the second. A first try with only the low
   threshold nfets squared 0.2 V but left the switches' overlap at 0.31 of M1's current. The third stage now sets the
   overlap alone (n 8 um, p 5 um).

A wider first LO stage moved the noise to the mid stage
   The first cut of the quieter first stage, three times wider with a 0.74 pF coupling capacitor and the 41 kohm
   feedback resistor, brought its share of the IF output noise (old white form) from 0.26 to 0.094 at tt, and the
   mid stage then stood out at 0.085. The first stage is now four times wider and the mid stage twice, so the mid
   stage's trip point sits on the first stage's bias again (0.788 V at tt).

A faster out stage closed the overlap
   An out stage 1.5 times wider (n 12 um, p 7.5 um) sharpened its edges and shrank the duty skew that keeps both
   switches conducting, so the gates crossed at 1.59 V and the least sum of the switches' currents fell to 0.43 of
   M1's, below the budget of 0.5. The out stage keeps n 8 um and p 5 um.

A larger feedback resistor started too slowly
   The feedback resistor's noise at 50 MHz moves the first stage's trip point. Three and six times 41 kohm with a
   1 pF coupling capacitor cut it from 14.6 to 10.5 and 7.7 nV/sqrt(Hz), but the loop's time constant took the
   start-up at ss_cold to 52 and 106 ns, the second over the 100 ns row. Inside the loop's band the resistor's noise
   reaches the output as sqrt(R), and above it as 1 / (sqrt(R) C), so a small resistor behind a large capacitor is
   quieter at the IF and starts faster. The cell now has 11 kohm and 1.9 pF (12.6 nV/sqrt(Hz) at 50 MHz, start-up
   9.2 ns at ss_cold).

Conversion gain at tt after the wider first stage
   The wider first stage cost 0.07 dB of CVG at tt (22.87 against 22.94 dB on the earlier transconductor), in three
   tries. A wider out pfet (6 um) recovered it but took the switches' least current share to 0.57 at tt and ss_cold,
   so the skew was kept. A 60 ns settle in place of 20 ns halved the loss, so part of it is still settling in the
   conversion deck's window.

A faster driver thinned the overlap
   The driver's nfet doubled to 10 um, with the out stage at n 10 um and p 6 um and a mid stage of n 3 um and
   p 6 um, narrowed the both-on window as intended, but the least sum of the switches' currents fell to 0.53 of M1's
   at ss_cold. A mid stage of n 3.75 um and p 7.5 um gave 0.59 at ss_cold and 0.53 at tt, a driver pfet of 20 um
   then restored tt and raised the LO share at ss_cold to 0.145, and the driver pfet is now 19 um.

The drawn driver over the power target
   That version, with the first stage still three times its old width, drew 12.16 mW at tt, over the 12 mW target:
   the drawn driver and the wider mid stage cost about 0.6 mW more than the schematic estimate. Putting the mid stage
   back to n 3 um and p 6 um saved only 0.26 mW and cut CVG at tt to 23.48 dB. The first stage now pays for the
   rest at 13.5 um and 27 um behind 1.08 pF (11.88 mW at tt).

IF path and trim
----------------

Comparator offset sigma of 1.46 mV
   The first preamplifier pair (W = 200 um, L = 1 um) with 10 kohm res_high_po_1p41 loads and a minimum-length latch
   gave 1.46 mV over 30 mismatch samples at tt, about 1.0 mV from the preamplifier and 1.0 mV from the latch. The
   pair is now 400 um wide, the loads are 13 kohm of res_high_po_2p85, the latch inputs are 20 um at L = 1 um and the
   cross-coupled pair is at L = 0.3 um, which gives 1.00 mV.

Decision delay of 4 ns
   The latch inputs were pfet_01v8, whose threshold near 1 V left little overdrive at the preamplifier's common mode.
   pfet_01v8_lvt inputs bring the delay to 1.4 ns (tt).

Comparator tail in triode
   With the pair at L = 2 um, the tail sat 0.175 V below vdd at a common mode of 1.0 V and carried 74 uA. The pair is
   now at L = 1 um, and the vbp diode's lower density (above) gives the tail more drain voltage at 1.62 V.

LSB and drop over budget at ff, 85 C, 1.62 V, high res
   With RL = 240 ohm the LSB reached 2.51 mV and the IF node drop at full-scale trim 0.446 V. RL is now 230 ohm, which
   gives 2.39 mV and 0.425 V there. RL sits below the plan's 300 ohm because the drop and the LSB limits both bind.

Model
-----

Quasi-static c1 low by 1.2 dB
   With p(t) taken from a 1% step of a current added at the common source, the model's CVG was 0.77 dB under the
   transistors at tt, 1.10 dB at ss_cold and 1.18 dB at ss_hot, so model_agreement missed at two corners. M1's own
   current swings with the common-source voltage at twice the LO, and its swing is lowest during the overlap, where
   p(t) is near zero. A step added beside M1 carries none of that correlation. The step is now made through M1's
   gate bias, so that M1's current differs by 1% as the plan defines it. The error is now -0.68 to +0.98 dB over the
   four corners (schematic). A small RF current added at the common source was also tried, and gave c1 above 2/pi
   at ff_cold, because the common-source node keeps charge from one half period to the next.

Conversion coefficient with the drains held
   With c1 taken from a run with an RF tone but the pair's drains held by a voltage source, the model read +1.21 dB
   over the transistors at ff_cold (schematic). M1's current at 2 f_LO - f_RF was 3.6% of its RF current there,
   against 10.7% in the whole circuit, where the drains sit on the IF load. The tone run now has the top's IF load
   on the drains, and the error at ff_cold is -0.01 dB.

LO terms from held voltage spectra
   The first weighted form of the LO input stages' term took each switching stage's .noise at quasi-static bias
   points along its edge, with its input held at its running value and mapped back by the chain's delay. At those
   inputs each stage's operating point sits at a rail, so its spectra were 10 to 20 times below the held chain's, and
   the terms came out 0.02 to 0.05 of the white form (NF estimate 6.26 dB at tt). The switching stages and the driver
   now take their own devices' noise current at four instants over each edge, and its charge over the edge's span
   moves the edge (model/noise.py, edge_spectrum).

Driver weighted by g(t) alone
   With the driver's spectrum defined against the gate's slope where the gates cross, a weight of g(t) alone left
   the driver term at 0.287 of the white form at tt, off by the gate's slope over the window against its slope at the
   crossing. The driver now has the same weight as the stages, g(t) v_gate'(t) / s, with s the gate's slope at the
   crossing, which is g(t) where the slope is even and 1.65 times it on the rising edge at ff_cold.

Density checks that could not fail
   pytest.approx keeps an absolute tolerance of 1e-12 by default, so comparisons of noise densities near 1e-17
   V^2/Hz passed whatever the value, in tests of the noise estimate and of the fold. Every density comparison now sets
   abs=0.

Gm_port with the switch gates held by ideal sources
   The model bench read 0.28 to 0.55 dB low at tt and the ss corners of the redrawn core (-0.515 dB at ss_hot). The
   AC run that gives Gm_port held the switch gates with voltage sources, so the on gate could not follow the tail,
   while in the mixer pf_lo_driver's output impedance lets it follow at 0.93 V a volt. That raises the tail's RF
   swing and the Miller feedback through M1's Cgd, which sets the input network's loss. The gates are now held
   through pf_lo_driver with its inputs at the rails.

Tail loss counted twice
   c1 was referred to M1's RF channel current while Gm_port is read at the pair's drains, after the tail's
   capacitance has taken its share, so that share counted twice (-0.06 to +0.04 dB). c1 now refers the pair's IF
   current to the RF current in the pair's own channels.

Follower gain from an AC run
   The followers' square law mixes the LO ripple at their gates with the RF there into the same IF, which lowers
   their gain by 0.6 to 1.0%. An AC run misses it, so the model read 0.06 to 0.09 dB high. The followers' gain is
   now read from the tone run. Replaying the pair's drain currents into the load alone showed it: the whole currents
   gave the tone run's gain, and with the bands at k f_LO +- f_IF taken out the AC gain came back.

Layout
------

Dummy fingers kept by LVS
   The switch pair's dummies first had their gates on vss and both sides on tail. LVS keeps a dummy unless its gate,
   source and drain share one net, so it found a third device. The dummy gates are now on tail.

Local interconnect necks
   The li that joined each dummy's gate pad to its end strip made an L with a neck under 0.17 um (li.1). The pad's
   li now covers the strip's li column.

Implant gap at the diffusion breaks
   The 0.30 um breaks between M1 and its replica left the nsdm edges 0.05 um apart (nsdm.1 asks 0.38 um). One nsdm
   now covers the whole row.

Replica drain switch too weak at ss_cold
   With the tail at 0.7 V, M3 (3 um, gate at 1.62 V) could lift the replica's drain only to about 0.58 V at ss_cold,
   and the replica bench read -18.6%. The bench now puts the tail at vdd - 1.1 V, as in the product (0.56 V at
   ss_cold, 0.95 V at ff_cold).

Replica strips reversed
   The replica's source strips first lay outside, shared with dummies, so each carried one finger's current where
   M1's carry two. The resistive extraction read the ratio 1.8 to 2.1% low. The source strip is now in the middle.

Model current depends on the finger count
   At the same 4 um a finger the kit's ss and ff models give a current that depends on nf, so the schematic's ratio
   of nf=35 to nf=2 is off by +1.97% at ss_cold and -2.03% at ff_cold. The extraction has single fingers, which
   track. M1 as 35 extracted fingers carries up to 10% less than one nf=35 device at the same bias, which the replica
   corrects.

Match lost on extraction
   With the drawn cells extracted, S11 at tt read -7.1 dB with the schematic's coils (Lg 20.3 nH, Ls 0.15 nH), and
   CVG fell from 25.1 to 22.7 dB. M1's gate capacitance rose from 173 to 198 fF and the tail's from 80 to 137 fF.
   The coils were tuned once at tt with the LO running to Lg 17.5 nH and Ls 0.3 nH (S11 -34.9 dB at tt, -17.4 dB
   at ff_cold, -19.0 dB at ss_hot and -25.9 dB at ss_cold in the tuning runs) and are held there.

Band spacing alone did not recover the extracted gain
   With the transconductor's tail and source bands moved apart, the top met2 link dropped, the met3 plates dropped or
   the substrate ties pulled back, each change alone gained 0.01 to 0.05 dB of CVG at tt at fixed coils. Taking the
   extracted capacitors out of an AC run one at a time showed that the gate-to-tail coupling alone cost 0.44 dB, most
   of it where the tail's met1 straps ran up to the gate bars and where the gate's met2 crossed the tail side. The
   tail straps now stop 0.6 um short of the gate bars and the gate's met2 runs on the source side only, which took
   the gate-to-tail capacitance from 6.74 to 4.25 fF and recovered 0.20 dB of Gm_port.

Benches
-------

Unsettled window
   The conversion bench measured the IF tones from 10 ns, while the gate feed and the DC block settle with a time
   constant near 8 ns. Windows from 10 to 30 ns read the gain 0.12 dB high against later windows. The window now
   starts at 20 ns.

Device vectors lost after reset
   In the noise bench's commutation run, the second transient after ``alterparam`` and ``reset`` wrote constant
   switch currents, and c1 read 68.7. ``reset`` drops the saved device vectors, so the ``save`` line is repeated after
   it.

Noise temperature of a resistor
   In ngspice 45 a resistor with the instance parameter temp = T made the noise of T + 300.15 K in a standalone run.
   The noise bench no longer relies on it: the source resistor is noiseless (noisy = 0), and its 290 K noise is added
   from the AC gain at each sideband.

System bench too slow
   With a 2 ps maximum step the system bench took 5.8 CPU minutes at tt, against its budget of 2.5. A 5 ps maximum
   step changed the conversion bench's gain by under 0.01 dB and brings the system bench to 2.4 minutes.

Pair's compression left out of the linearity model
   With M1's cubic fitted on its own channel current from 1 to 60 mV available, the model read IIP3 -6.0 dBm and
   input compression -16.2 dBm at tt, against -10.5 and -18.9 dBm on the whole mixer (extracted core). The pair's
   conversion falls with the RF current as well (c1 is 2.7% lower at 40 mV than at 1 mV), and above 30 mV the loss
   grows more slowly than the square of the amplitude, so the 40 and 60 mV points took two fifths off g3. The cubic
   is now fitted on M1's current as the pair converts it, from 1 to 30 mV, and the model reads -9.1 and -19.1 dBm.
   IIP3 stays 1.3 dB above the two-tone run.

Held LO chain off its crossing
   The noise bench holds both LO input chains by one DC source where the switch gates cross. Taken from a DC sweep in
   1 mV steps, the hold left the gates at the rail (1.8 V against a crossing of 1.68 V at tt, drawn core extracted),
   because the four inverters in series switch within one step, and every stage then sat away from its own crossing.
   The hold now comes from three sweeps in 1 mV, 1 uV and 1 nV steps, and the bench refuses a hold that leaves either
   gate more than 20 mV from the crossing.

Driver noise with an idle pair
   The driver's noise run held the switch pair with no tail current, so its gates loaded pf_lo_driver less than at
   the crossing, where both switches conduct M1's current. At tt this read the driver's noise at the gates 1.45 times
   high. The driver's run and the held input chain now carry M1's current in the pair's tail, and the NF estimate at
   tt fell from 8.74 to 8.60 dB (the driver's share from 0.106 to 0.075).

Noise analysis lost after a save
   The offset bench's comparator run first saved the two preamplifier outputs for its step transient, then ran AC
   and noise analyses in the same control block. ngspice applies a save line to every later analysis, so the AC run
   had no pin voltages and the noise run wrote no data. The AC and noise analyses now run before the save line.

LO duty term read high
   The offset model first turned the LO's duty spread into a gate-referred shift through the duty's slope against a
   DC shift of one switch gate, and gave a raw sigma of 22.8 mV at ss_cold. Four seeded transients of the front end,
   LO chain and IF load at ss_cold followed the duty with about 7 mV per percent, against 24.9 mV per percent from
   that equivalence, because a DC gate shift also moves the current split over the whole overlap while a timing
   error does not. The duty's sensitivity now comes from a transient in which the ifp driver's trip point is shifted
   (8.9 mV per percent at ss_cold), and those four transients agree with it within the pair's own spread.

Intermodulation from the single-tone cubic
   With the cubic fitted on one tone from 1 to 30 mV available, the model read IIP3 -9.15 dBm at tt against -10.45
   dBm from the whole mixer's two-tone run (extracted core), 1.3 dB apart, while its compression point and blocker
   loss lay within 0.2 dB of the transistors. A two-tone block run of the same front end, pair and LO chain read
   -10.28 dBm, so the gap lies between one-tone and two-tone drive of the same circuit, not in the rest of the mixer.
   Its mechanism was not isolated. The model now takes its intermodulation from that two-tone block run at each
   corner and keeps the single-tone cubic for the compression and the blocker.

Large-signal decks without the body's frequencies
   The conversion body took its RF and LO frequencies and IREF as parameters after the large-signal decks of
   ``make linearity`` were written against it, and those decks did not set them, so ngspice stopped on each of them.
   ``make linearity`` failed on it, as it must. The decks now set the same parameters as the conversion deck.

Edge lost at the window's end
   The noise bench's slope run refused the first stage at ss, -40 C, 1.62 V with low res and cap (a crossing run):
   one rising pass fell on the start of its four-period window, so it counted 3 rising and 4 falling passes. The
   check now takes one pass fewer than the periods and refuses passes of one direction that are not one period
   apart, which still refuses a ringing edge. The run then read an NF estimate of 6.56 dB there.

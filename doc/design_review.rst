Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. Each finding
below was fixed in the plan before the blocks were sized. The table gives the failing case as it was found, its
severity, the fix, and the test or run that now covers it. A run named as a row is part of ``signoff run``; a run named
as a make target is recorded outside CI.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - LO edges of 40 ps need a final stage near four inv_16 per phase, which takes the LO buffer to about 4.5 mA and
       the total to 16.7 mW, over the power row.
     - Edges budgeted at 100 ps typical and 150 ps at ss_cold. LO current from the switch gate charge, about 2.5 mA.
       M1 at 2 to 3 mA. Total 12.2 mW.
     - Row ``power`` (bench ``power``, full-scale trim). Edges are printed by ``benches/blocks/lo_chain.sp``.
   * - DR-2
     - serious
     - 36 system runs of 0.55 us each at 2.5 to 7 minutes a run need 135 to 315 CPU minutes, beyond the time of CI on
       a 2-core machine.
     - System run held to 450 ns simulated and 2.5 CPU minutes, with four-cycle decisions and a start count from the
       worst corner. Every bench timed, and the whole CI held to 180 CPU minutes.
     - The ``minutes`` of each bench in ``signoff/puck_fold.toml`` and the bench times in the README.
   * - DR-3
     - serious
     - The self-bias loop of the LO input inverter lay wholly inside ``pf_lo_input``, so no deck could break it and
       ``lo_stability`` could print no phase margin.
     - ``pf_lo_input`` brings out the far end of its feedback resistor as the port ``feedback``. The top joins it to
       ``gate``.
     - Row ``lo_stability`` (bench ``lo_loop``, probe between the two ports).
   * - DR-4
     - serious
     - With no defined wait for the LO, the sign can be decided before the LO chain toggles, every magnitude trial
       flips, and a +12 mV sample ends over 10 mV.
     - ``pf_cal`` holds code 0 for a start count of 12 cycles after start, and strobes nothing before it ends. The
       system deck releases ``rst_n`` after the supply ramp.
     - Row ``late_lo_calibrates`` (bench ``system_late_lo`` at ss_cold: LO and start 100 ns after the ramp). The RTL
       bench checks that no strobe comes before the count ends.
   * - DR-5
     - serious
     - (2/pi) gm RL with the operating-point gm gives 16.5 dB while the matched input lifts the gate voltage four to
       five times, so a model on gm would be 7 to 12 dB off. A 10 mV tone would swing most of the tail current.
     - Model CVG is |c1| |Gm_port| |Z_IF| A_f from block runs at the same corner. The RF tone is at most 1 mV
       available, repeated at 2 mV.
     - Monitor ``small_signal_db`` of bench ``conversion`` (2 mV gain less 1 mV gain). Row ``model_agreement``
       (bench ``model``: |c1| |Gm_port| |Z_IF| A_f from block runs against the conversion deck).
   * - DR-6
     - moderate
     - A 25 MHz comparator filter leaves about 1 mV of the old code after 3 settle cycles, and the residual reaches
       9.8 mV.
     - Filter near 60 MHz with the input pair's gates, comparator sigma at most 1.2 mV, LSB at most 2.5 mV, residual
       budgeted at 8 mV.
     - ``benches/blocks/comparator_mc.sp`` (offset sigma) and ``benches/blocks/comparator.sp``. Row
       ``offset_after_trim`` over mismatch.
   * - DR-7
     - moderate
     - p(t) from terminal currents carries the LO feedthrough and reads c1 0.3 dB high, and at ss_cold both switches
       can turn off for 40 to 56 ps of each period.
     - p(t) is the small-signal commutation function from two transients whose M1 currents differ by 1%, from
       channel currents. The conversion bench prints the least tail margin and the least i_p + i_n.
     - Benches ``noise`` and ``model`` (p(t) from a 1% step of M1's gate bias). Monitors ``tail_margin_v`` and
       ``least_switch_share``, first printed by bench ``conversion``, where they showed both switches off at each
       crossing (see the design failures), and since the drawn core by bench ``noise`` from its commutation run
       with the IF load on the drains.
   * - DR-8
     - moderate
     - .noise gives the source 4kTR at the corner's temperature, which reads an NF near 10 dB 0.74 dB low at -40 C
       and 0.75 dB high at 85 C. The LO driver's noise was left out.
     - The source is held at 290 K in every .noise run. N_LO added.
     - Bench ``noise``: the source resistor is noiseless in .noise and its 290 K noise is added from the AC gain at
       each sideband. It prints the LO driver's share.
   * - DR-9
     - moderate
     - The self-biased first inverter's duty cycle moves with its trip point, which shifts the final crossing by
       about 0.24 V.
     - Trip points and final skew chosen together so that the switches keep overlapping at every corner, judged on
       the waveform, with the LO path run at sf and fs outside CI.
     - Monitor ``least_switch_share`` of bench ``noise``, and the sf and fs runs of ``make crossings`` (extracted
       core, commit 693d258, read from the runs' bench logs, because the record keeps only the first figures of each
       summary line): least switch share 0.63 at sf and 0.58 at fs, every row of the specification met at both. The
       run of commit 1ee0dc2, before the LO chain's revision, had read 0.75 and 0.78.
   * - DR-10
     - moderate
     - With full-scale trim on one side, at ss_cold that IF node drops 0.60 V and its follower output falls below the
       plan's 0.45 V. RL is highest at 85 C with high res, a case outside CI.
     - Drop budgeted with the full-scale trim current at ss_cold and at ss, 85 C, high res. Follower output restated
       at 0.35 V or more.
     - ``benches/blocks/dac.sp`` (drop at full scale) and the power bench, which prints ``if_node_least_v`` and
       ``if_pin_least_v`` with full-scale trim. In the ss, 85 C, 1.62 V, high res and cap run of ``make crossings``
       (extracted core, commit 693d258, recorded in ``crossings/results.md``) the least IF pin was 0.525 V against
       the 0.35 V budget, and the least IF node 1.213 V.
   * - DR-11
     - moderate
     - 100 mV of differential LO ripple at the pins asks 0.86 mA of C_L dv/dt from a 0.5 mA follower sink, which
       would slew and rectify into offset.
     - Ripple budgeted at 40 mV differential with the IF pole at 200 MHz or less.
     - ``benches/blocks/load.sp``. Row ``offset_after_trim`` (the offset is measured with the LO running).
   * - DR-12
     - minor
     - The power sum, the replica's drain voltage, the roll-off of a 120 MHz pole and the follower gain in the LSB
       were miscounted.
     - Corrected in the plan. The replica runs at M1's current density and drain voltage.
     - ``benches/blocks/bias.sp`` (M1 and replica drain voltages).

Second review
-------------

A second reading of the plan and the specification found one more case.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R2-1
     - serious
     - The port ``start`` of ``pf_cal`` had no defined effect, so a chip that releases ``rst_n`` before the LO runs
       calibrates with the LO off. The self-biased chains then rest at mismatch-driven levels, M1's current flows in
       one load, the search ends at code 31, and about 70 mV of offset remains once the LO runs.
     - After reset ``pf_cal`` idles at code 0 until start. Each rising start, synchronised to the clock, clears
       ``done``, sets code 0 and begins the 12-cycle count. The user raises start only with the LO on and the RF
       quiet.
     - RTL bench ``tests/rtl/pf_cal_tb.sv`` (row ``logic_bench``): idle until start, late start, repeated starts,
       reset during a search. The system decks raise start after the ramp.

Review of the first build
-------------------------

The landed schematic design was driven with inputs outside the benches' nominal ones, at single corners.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1-1
     - serious
     - The model bench at ff_cold with 40 fF more on the tail and 20 fF more on each switch gate read
       cvg_error_db = +1.16 dB. p(t) from a DC step of M1's gate misses the current that M1 carries at
       2 f_LO - f_RF, which the pair converts to the same IF and which subtracts from the signal. The NF estimate's
       signal term shared the error.
     - c1 is now the pair's differential IF channel current over M1's RF channel current, from one transient with a
       1 mV available RF tone through the real input network, the LO chain running and the top's IF load on the
       drains. With the drains held at a fixed voltage the image current was 3.6% of the RF current at ff_cold, and
       with the IF load 10.7%, as in the whole circuit, so the load stays in that run. The NF estimate's signal term
       uses the same c1 (``c1_tone``). The circuit was not changed for this case.
     - Row ``model_agreement`` at every corner (bench ``model``; bench ``noise`` prints the step's c1 as ``c1``
       beside the tone's as ``c1_tone``). Schematic runs of the change read -0.31, -0.53, -0.58 and -0.01 dB at tt, ss_cold, ss_hot
       and ff_cold. The rest of the error is Gm_port from the AC run with one switch held on, which reads 0.1 to
       0.7 dB under M1's RF current with the LO running (``gm_port_tone_s``).
   * - R1-2
     - moderate
     - The NF estimate counts the LO driver's noise at the crossing but not that of ``pf_lo_input``. A static .noise
       of the whole chain reads 1900 times the driver's term, because the chain is not linear about one operating
       point, so it cannot stand in.
     - Each stage of ``pf_lo_input`` is counted as timing jitter. Both chains are held by one DC source where the
       switch gates cross, and .noise gives each stage's own devices' noise at its output at f_LO. Over the stage's
       edge slopes at its held level, from a transient of the LO chain with the 0.4 V LO behind 50 ohm, this is a
       jitter density, which the gate's slope at the crossing that the edge sets turns into a gate noise density.
       That is folded like the driver's term, gm_switch^2 times the both-on share, with gate noise taken as white at
       its f_LO density over the both-on window's harmonics. The sum is composed in ``model/noise.py``.
     - Bench ``noise`` at every corner (rows ``noise_figure`` and ``noise_figure_stretch``), which prints
       ``share_lo_input`` and each stage's share and jitter density. In the clean-clone CI run of commit 1ee0dc2
       (drawn core extracted, other cells as schematics) the NF estimates are 8.60, 6.39, 10.10 and 7.61 dB at tt,
       ss_cold, ss_hot and ff_cold, of which the input stages take 0.41, 0.30, 0.51 and 0.29, most of it the first
       stage. The same change loads the pair with M1's current in the driver's noise run, which lowered the
       driver's term (see the design failures). The CI run of commit 3b393a7, without the input stages, had read
       6.59, 4.87, 7.31 and 6.20 dB.
   * - R1-3
     - serious
     - At ss_cold the chain lost conversion below 0.35 V of LO a side (-17.9 dB at 0.3 V), and with the drawn cells
       it converted nothing at 0.2 V (-28.8 dB). The first inverter sat near threshold at 1.62 V and -40 C and gained
       about 1.15 at 2.5 GHz, and the second inverter's trip point lay above the first one's bias.
     - ``pf_lo_input``'s first two stages now use nfet_01v8_lvt at one p/n ratio, so the second trips on the first
       one's bias, and the first stage is three times the second. The overlap comes from the third stage (n 8 um,
       p 5 um).
     - Project row ``lo_level_margin`` at every corner (bench ``lo_level``: CVG at 0.4 V less CVG at 0.2 V, within
       1 dB). At ss_cold on the schematic it read -0.03 dB. Start-up (5.2 ns, ss_cold) and phase margin (88.6 deg,
       ss_hot) were rerun on the schematic.

Changes after the first build
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Case
     - Change
     - Covered by
   * - A-1
     - moderate
     - Drawing the 2 pF DC block, the gate feed and level-shift resistors and the bias mirrors beside M1 would make
       the drawn transconductor mostly passives that need no matching with M1, and res_high_po and the MIM would add
       extraction cases with no bearing on M1's tracking.
     - ``pf_transconductor`` holds M1, its replica M2 and the replica's drain switch M3, drawn in one array. The DC
       block, resistors and mirrors moved unchanged to the undrawn cell ``pf_gm_bias``, which keeps its schematic.
       The wire estimates of the drawn cells moved to the nets between cells in the top.
     - Row ``replica_tracking`` of the transconductor's analog configuration (M1 over replica within 2% of 17.5,
       resistance extracted). Every row of the main configuration simulates the split.
   * - A-2
     - minor
     - The datasheet's power maximum held over four corners only, its raw offset sigma was the model's alone, and it
       called the model's smaller LSB pessimistic for the residual.
     - Each statement narrowed or corrected.
     - Text only, no run.

Review of the LO chain's noise
------------------------------

The landed design, with the drawn core extracted, was reviewed against a time-domain noise run of the whole mixer at
tt, made outside the project, with seeded noise on one group of devices at a time. The NF estimate then read 8.60 dB
at tt, and the LO input stages took 0.41 of its IF output noise.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R3-1
     - serious
     - The time-domain run gave 0.40 of the estimate's LO input term (first stage 0.29), 0.85 of the driver's term
       and 1.00 of the source's fold, so the estimate read about 1.3 dB high. Each stage's noise was taken as white
       at its f_LO density from a chain held at one high-gain DC point, and the pair was weighted by its peak gm
       squared times the both-on share.
     - Each LO noise source now enters through a periodic weight g(t) v_gate'(t) / s(t), with g(t) the pair's
       differential transconductance in the running transient, folded through its own spectrum at the IF and at
       every sideband k f_LO +- f_IF up to the 15th harmonic, so its low-frequency part counts through the weight's
       mean. The first stage's spectrum comes from .noise with its own loop closed. The switching stages and the
       driver take their own devices' noise current over each edge, whose charge over the edge's span moves the edge.
       The circuit was changed too: the first stage is 2.25 times wider behind a 1.08 pF coupling capacitor and an
       11 kohm feedback resistor, and the mid and out stages and the driver's nfet are wider, within 12 mW at tt.
       ``make tdnoise`` at tt on the final circuit (commit 86849f8) found the first stage's and the driver's terms
       3.0 and 5.1 times low, the out stage's 1.56 times and the mid stage's right. With its densities the NF at tt
       would be 7.10 dB against the estimate's 6.56 dB, 0.54 dB apart, so the 0.5 dB agreement is not reached and
       stands in ``signoff/pending``.
     - Tests of known answers in ``tests/test_noise.py`` (a white spectrum gives the old form, a 1/f^2 spectrum its
       closed form, swapped phases change nothing, a factor of 2 in the window is caught, garbled input fails).
       Bench ``noise`` at every corner prints the estimate (rows ``noise_figure``, ``noise_target_typical``,
       ``noise_target``), the old form beside it (``nf_ssb_white_db``), each stage's share and ``share_lo_chain``
       (row ``lo_chain_share``). ``make tdnoise`` runs the time-domain check at tt and records it.
       In the clean-clone CI run of commit 693d258 the estimate reads 6.56, 6.06, 7.53 and 6.61 dB at tt, ss_cold,
       ss_hot and ff_cold (the white form 7.80, 6.19, 8.89 and 7.16 dB), and the LO chain's share 0.101, 0.163,
       0.171 and 0.132. The share misses 0.15 at ss_cold and ss_hot and stands in ``signoff/pending``.
   * - R3-2
     - moderate
     - The lo_edges row drove pf_lo_driver from an inv_8 with an ideal 50% pulse, so it read 48 ps at tt and 60 ps
       at ss_cold, where the real chain gives 58 to 68 ps and 75 to 91 ps.
     - The bench drives the drawn driver from the two ``pf_lo_input`` cells (schematics) with the bench LO, 0.4 V a
       side behind 50 ohm, and loads the gates with the pair and the top's wire estimates.
     - Rows ``lo_edge_typical`` and ``lo_edge_slow`` of the driver's analog configuration.
       With the driver's resized devices the edges read 48.1, 65.4 and 35.1 ps at tt, ss_cold and ff_cold
       (clean-clone CI run of commit 693d258). The first run of the new bench, before that resizing, read 61.5,
       74.1 and 46.6 ps.
   * - R3-3
     - moderate
     - M1's gate resistance was in no row. By the finger geometry it is near 3 ohm, and in series with the 50 ohm
       source it adds 0.25 to 0.8 dB of NF and moves S11.
     - A lumped resistor ``R_gate`` from the finger geometry, R_sheet W / (12 L) along each finger plus half of one
       end's access over the 35 fingers, with the kit's poly sheet and contact resistances at the corner: 5.1 ohm at
       typical, 6.1 ohm with high res and 4.2 ohm with low. It stands in the top between the gate coil and the
       cell's gate port, beside the wire estimates, because an ideal element inside the drawn cell fails LVS and the
       capacitance-only extraction that every row simulates would drop it. The block runs read it from the top.
       pf_transconductor was redrawn (tail straps pulled back from the gate bars, the gate's met2 on the source side
       only, tail and source bands 0.8 um apart), which recovered 0.20 dB of Gm_port, and the coils were tuned once
       more on the extracted core at tt with the LO running: Lg 17.5 to 18 nH, Ls 0.3 to 0.15 nH.
     - Rows ``input_match``, ``match_target`` (S11 at most -15 dB), ``conversion_gain``, ``gain_target_typical``
       and ``gain_target`` (bench ``conversion``) and every noise row, since the front end of the block runs reads
       the resistor. Tests of ``gate_resistance`` in ``tests/test_blockruns.py``.
       At the old coils the resistor cost 0.44 dB of CVG at tt. With the retuned coils the clean-clone CI run of
       commit 693d258 reads S11 -23.4 dB at tt and -15.5 dB at ff_cold, and CVG 23.57 dB at tt and 21.46 dB at
       ss_hot.
   * - R3-4
     - moderate
     - The calibration raises done with nothing to calibrate: with the LO at 0.1 V a side at ss_cold, done rises at
       code 0, with IREF open at code +10, and a raw offset beyond the trim range ends at code 31 with no flag.
     - Not built yet. A status output of ``pf_cal`` that tells a saturated code, and checks that the LO toggles and
       the bias is present before the search starts, come with the calibration modes. Until then the item stands in
       ``signoff/pending``.
     - None yet.
   * - R3-5
     - moderate
     - The crossing sweep with its configuration missing exited 0 and overwrote its record with 42 failed rows, the
       operating sweep overwrote its record the same way, both raised a traceback without ``signoff`` on the path,
       the system post-processor took CVG from a fixed 1 mV, and ``model/rtl_include.py`` raised a traceback on a
       number written as a string and took a full scale that contradicts the bit weights.
     - The sweeps (``make crossings``, ``make operating``, ``make linearity``) check their tools and configurations
       first and fail with one line, and write their record only when a run printed a figure. The system
       post-processor reads the RF amplitude from the run and refuses a run whose RF or LO is not a tone at the
       frequency that its figures assume. The include refuses a number written as a string and a full scale more
       than 5% from the sum of the bit weights.
     - ``tests/test_sweeps.py``, ``tests/test_system_post.py`` (30 mV of RF reads the same gain as 1 mV, a shifted
       LO or RF fails) and ``tests/test_offset.py``.
   * - R3-6
     - moderate
     - A clean-clone CI run on a loaded 8-core machine ended SIGNOFF FAIL because the system bench passed its
       10-minute limit, while it takes 144 s alone.
     - Each bench's ``minutes`` is at least six times its unloaded run time, taken as the CPU time of one run at its
       slowest corner: system 20 (174 s at ff_cold), system_late_lo 21 (189 s), noise 15, linearity 9,
       offset_model 8, model 5, response 4, conversion and lo_level 3, power, lo_start and lo_loop 2.
     - The ``minutes`` of each bench in ``signoff/puck_fold.toml``.
   * - R3-7
     - minor
     - pair_balance held both gates at vdd - 0.5 V while the gates cross at 1.68 V at tt. Two comments of
       ``pf_lo_input`` were wrong. pf_bias XM2 sat 80 mV above its saturation voltage at ss_cold, and the
       comparator's tail carried 88.6 uA.
     - pair_balance holds the gates at vdd - 0.13 V, where the running chain's gates cross (0.10 to 0.16 V below vdd
       over the corners). The comments were rewritten with the resized cell. The vbp diode XM3 is a low-threshold
       pfet at L = 2 um, which leaves XM2 0.5 V above its saturation voltage at ss_cold, and the comparator's tail
       follows it at L = 2 um: 100 uA at tt and 95 uA at ss_cold in an operating point with the IF pins near 0.58 V.
     - Rows ``lo_cap_balance`` and ``if_cap_balance`` of the pair's analog configuration (0.14% and 0.04% at tt at
       the new bias), and every row through the comparator (bench ``system``).
   * - R3-8
     - minor
     - The datasheet gave power at tt only, while ff_cold at 1.98 V drew 13.5 mW. It gave no IF pin DC level, no
       IREF range and no RF input maximum, and its DAC LSB at tt (1.63 mV) differed from the system bench's step of
       1.83 mV a code.
     - The datasheet gives power and the IF pins' DC level at every corner (reported rows ``power_corners`` and
       ``if_pin_level``), the IREF range that was run, the largest RF input, and both LSB figures with their cause:
       the model's block run holds both switches on, which loads the IF nodes differentially, while with the LO
       running each drain sees one switch most of the period (1.62 mV both on, 1.93 and 1.97 mV with one switch on,
       schematic operating points at tt).
     - The datasheet's operating conditions and electrical characteristics, from the CI run named there.

Review of the bled-pair revision
--------------------------------

A first revision of the plan put a pfet current source at the tail, so that the switches would carry a third of
M1's current and the LO chain's noise would fall with the square of that current. A reviewer with only the
specification, the plan and the landed netlists found four faults, and the revision was not built. The quieter
first LO stage above took its place.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B-1
     - serious
     - The bleeder carries no RF current, so the pair carries the switch current plus the RF current, which cannot go
       below zero. At -22 dBm the RF current peaks at 2.77 mA against 0.75 to 1.0 mA of switch current, so the pair
       clips from about -32 dBm and the input 1 dB compression falls to about -28.5 dBm.
     - No bleeder was built.
     - Not built, so no run. The landed pair carries M1's whole current.
   * - B-2
     - serious
     - With a third of the current a fully-on switch's gm falls from about 15 to 5 mS, the tail impedance triples,
       100 fF of bleeder loses 1.7 dB of RF current, and the tail gain on M1's Cgd rises from about 1.8 to 4.6, which
       costs 2.3 to 2.9 dB of Gm_port after retuning.
     - No bleeder was built.
     - Not built, so no run.
   * - B-3
     - serious
     - The smaller driver's jitter rises about three times, so its term falls only with the current. With the losses
       of B-2 the NF comes to about 7.7 dB at tt, above the 6.8 dB that the revision promised, and about 10 dB at
       ss_hot.
     - The first LO stage's timing noise is cut directly (row R3-1).
     - Not built, so no run. Bench ``noise`` covers the stage that was changed instead.
   * - B-4
     - serious
     - M1's current runs from 2.18 to 2.93 mA over the corners while IREF is fixed, so a mirrored bleed of 1.64 mA is
       56 to 75% of it, outside the 60 to 70% window, and the IF drop at ff_cold reaches 0.55 V against 0.45 V.
     - No bleeder was built.
     - Not built, so no run.

Review of the modes revision
----------------------------

A reviewer read the revision of the plan that adds calibration modes and status against the landed circuit and
logic, working each case by hand from the netlists and the logic. The plan was changed for each finding. None of the
modes is built yet, so no finding below is covered by a run; each stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M-1
     - serious
     - ``lo_ok`` and ``bias_ok`` read at ``start``'s synchronised edge, about 40 ns after power-up, are still low
       (``lo_ok`` may take 100 ns, and the late-LO case is later still), so a normal power-up would end at status 3
       with code 0 and up to 12.25 mV of raw offset; a wake-up would wipe a valid code.
     - The logic waits at the end of its start count, up to a time-out, for both synchronised flags, within the
       140 ns before the first strobe. Status 3 restores the code held before the search.
     - Not built yet (``review_M-1`` in ``signoff/pending``).
   * - M-2
     - serious
     - An LO that stops just after the sign decision may keep ``lo_ok`` high until ``done`` rises, so the magnitude
       bits decided on a stopped LO read valid.
     - ``lo_ok`` is sampled through the search and for at least its fall time (200 ns) after the last strobe before
       ``cal_valid`` rises.
     - Not built yet (``review_M-2``).
   * - M-3
     - serious
     - A held LO chain rests near vdd, mid-rail or vss depending on the corner, and a toggling gate peaks at vdd, so a
       DC-coupled rectifier reads a chain held high as an LO.
     - The detector is AC-coupled (series capacitor into a charge pump); held high, held low and mid-rail are cases
       of its bench at every corner.
     - Not built yet (``review_M-3``).
   * - M-4
     - moderate
     - The limiting chain may still square the gates at 0.05 to 0.06 V a side at tt and ff_cold, so a row asking
       ``lo_ok`` low at 0.05 V a side cannot be met.
     - The low case is set on the gates' swing (below a third of vdd) and on a stopped LO, not on the input's
       amplitude.
     - Not built yet (``review_M-4``).
   * - M-5
     - serious
     - A 3.5 us sequence (calibration, power-down, wake-up) costs about 19 minutes a run, and 8 samples at 4 corners
       about 600 CPU minutes against about 180 for the whole CI.
     - One run a corner without mismatch, power-down cut to 0.2 us; the held code's offset over mismatch follows from
       the calibrated offset.
     - Not built yet (``review_M-5``).

Fourth review: the quieter LO chain and the redrawn transconductor
------------------------------------------------------------------

Two reviewers read the revision that resized the LO chain, added M1's gate resistance, retuned the coils and redrew
pf_transconductor, the second with its own decks on the extracted core at commit 5e10009. No binding row fails at the
four corners. Each finding stands in ``signoff/pending`` until its fix is built; the figures in the failing cases are
the reviewers' runs, not the project's.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R4-1
     - serious
     - The time-domain run at tt puts the first LO stage's term at 3.0 and the driver's at 5.1 times the estimate's,
       so the tt NF is near 7.10 dB and the LO chain's share near 0.21, while the pending list called the share met
       at tt and quoted the ratios of an earlier circuit.
     - The pending text and the README's table give the built circuit's time-domain figures and mark the tt NF and
       share as missed on them; the estimate's LO terms are brought within the time-domain run's error.
     - The pending text now gives the built circuit's ratios; the README's table and the estimate are not mended
       (``review_R4-1``, with ``review_R3-1``).
   * - R4-2
     - moderate
     - The NF's denominator converts the source's RF voltage with the tone run's c1 while the numerator folds the
       same source's noise through p(t)'s c1, so a noiseless mixer would show a floor of 0.40 dB at tt and 1.13 dB at
       ff_cold.
     - The source's noise at the RF and image sidebands converts exactly as the signal does; a model test with every
       other noise set to zero gives the source's own fold.
     - Not mended yet (``review_R4-2``).
   * - R4-3
     - moderate
     - At ff_cold CVG falls 1.10 dB from 1 mV to -21 dBm, the datasheet's largest RF level; halving Ls cost 1.95 dB
       of the model's IIP3 at tt, not the 1 dB the README says, and no two-tone run on transistors followed.
     - The largest RF level from the worst corner's compression; ``make linearity`` rerun at tt and ff_cold on the
       extracted core; the Ls-for-gain trade written down.
     - Not mended yet (``review_R4-3``).
   * - R4-4
     - minor
     - At 0.2 V of LO a side the power at tt is 12.42 mW, over the 12 mW target met at 0.4 V.
     - The power row names its LO level, and the power at 0.2 V and 0.8 V a side is printed.
     - Not mended yet (``review_R4-4``).
   * - R4-5
     - minor
     - A design failure note gives the first LO stage with 1.9 pF and its noise and time constant at that value,
       while the built cell has 1.08 pF.
     - The note's figures restated for the built cell, or rerun.
     - Not mended yet (``review_R4-5``).
   * - R4-6
     - serious
     - The comparator decides every 40 ns, two IF periods, so an in-band tone during calibration is sampled at one
       phase and reads as offset: -48 dBm at tt ends at -10.88 mV, over the 10 mV row.
     - The calibration must not see the RF: an RF mute that keeps M1's bias during the search; an in-band tone at the
       RF pin during calibration is a case of the system bench.
     - Not built yet (``review_R4-6``).
   * - R4-7
     - moderate
     - The 23.5 dB target at tt is met by the nominal run only: 7 of 16 mismatch samples at tt fall below it, the
       bench's 20 to 40 ns window reads 0.036 dB high, and 4 of 8 ss_hot samples of the system bench fall below
       21 dB.
     - The datasheet gives the gain's spread over mismatch beside the nominal figure; the window moves to where the
       IF has settled.
     - Not mended yet (``review_R4-7``).
   * - R4-8
     - moderate
     - The conversion, LO level and operating post-processors still assume a 1 mV tone, so a 2 mV run prints a gain
       6 dB high with no error.
     - Every gain post-processor reads the amplitude from its run and fails on a mismatch, with a test in both
       orders.
     - Not mended yet (``review_R4-8``).
   * - R4-9
     - moderate
     - The offset model's raw sigma at tt (3.12 mV) is below the 4.0 mV RMS of 24 transistor samples, and the
       datasheet called the model's smaller LSB pessimistic for the residual.
     - Find the mismatch term that the model lacks and compare its sigma with a transistor run of at least 32
       samples; correct the datasheet's sentence.
     - The datasheet's sentence is corrected (A-2); the model's missing term is not found (``review_R4-9``).

Review of the RF mute
---------------------

A reviewer worked the RF mute that the modes revision adds for R4-6, by hand from the netlists and the kit's device
cards, with the on-resistance estimated and not run. The mute is not built yet; each finding stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - MU-1
     - serious
     - At a 100 MHz clock, decisions spaced in whole cycles sample the IF tone at plus or minus one phase, so the
       search, which has no redundancy, ends within one tone amplitude of the offset whatever the spacing, and
       five-cycle decisions would add 60 ns to every system run.
     - The spacing was struck from the plan; the mute alone keeps the tone small.
     - Not built yet (``review_MU-1``).
   * - MU-2
     - serious
     - 26 dB of mute from a shunt at the gate needs about 30 ohm on, whose off capacitance costs 0.39 dB of Gm_port
       and takes CVG at tt below its 23.5 dB target; at the pin it needs 1.3 ohm and 290 fF.
     - Depth and off-state cost are separate rows (20 dB; CVG and NF within 0.1 dB, reflection within 0.03), and the
       in-band tone is reported as the largest level that still calibrates.
     - Not built yet (``review_MU-2``).
   * - MU-3
     - serious
     - The switches' threshold mismatch puts a square wave at f_LO on the tail that reaches M1's gate through Cgd; a
       mute that pulls the gate low removes that term during the search, so it goes untrimmed (1.6 to 3.4 mV at
       3 sigma).
     - A row for the offset at a fixed code, mute on less mute off, at most 0.5 mV in every sample; the mute keeps
       the gate's impedance at f_LO.
     - Not built yet (``review_MU-3``).
   * - MU-4
     - moderate
     - A 2 mV offset row is about one code at the pins, which any tone can flip, and two phases 90 degrees apart can
       read as little as 0.71 of the worst; a 0.3 dB S11 window at -23.4 dB is a reflection change of only 0.0024.
     - The tone is reported over four phases 45 degrees apart; the off-state match is a reflection-coefficient change
       of at most 0.03.
     - Not built yet (``review_MU-4``).

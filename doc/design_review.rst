=============
Design review
=============

This table keeps every fault that the design reviews of Armodo found, each with the case that shows it. The
review of the plan gave DR1 to DR10 (Armodo design review of the plan), a second review of the plan gave
cases 1 to 4, the review of the first cut gave R1 to R11 (same document, Review of the first cut), and the
review of the drawn core R12 to R19 (same document, Review of the drawn core), the review of the later-work plan
DR11 to DR15 (same document, Review of the later-work plan) and the review of the landed design R20 to R24
(same document, Review of the landed design).
Severity is high where a binding row or the chip's function fails, medium where a figure or a check is wrong
or unproven, and low for documentation or style. The first-cut CI run is ``signoff run signoff/armodo.toml``
as ``make test`` called it on the first cut. A bench named with corners (loop, tt) is
``signoff sim signoff/armodo.toml loop --corner tt`` on the present design. The sign-off run is ``make test``
as ``.ci/run`` called it on a clean clone (8 cores), of commit af7cfab in the first three tables, of commit
cc28781 in the review of the drawn core and of commit 5c58495 in the last two tables: every whole-circuit bench simulates the redrawn core's extraction
(capacitance only) with the other blocks' schematics. Block decks are runs of the
sense amplifier alone with ideal level shifters, outside the benches.

.. list-table:: Review of the plan
   :header-rows: 1
   :widths: 14 24 7 22 16 17

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - DR1. X could not sit at an NMOS output gate
     - fast_hot (ff, 3.6 V, 105 C), OUT = REF + 1 V. X must stay above ~0.8 V for the degenerated sinks,
       cascodes and CH3, while an NMOS common source wants 0.65-0.75 V. The cascode enters triode and the
       loop gain falls to ~30 dB (gain error ~3 %).
     - high
     - PMOS common-source output stage with an NMOS sink (cells/sense.spice), so that X sits near
       AVDD - 0.9 V.
     - gain_error and function at fast_hot (system bench). X's room to its window at both output extremes
       (loop bench, x_room_min_v).
     - Fixed. X's room is at least 0.44 V (loop, sign-off run). gain_error
       0.11-0.17 % and function 0.21-0.33 % FS at every corner (first-cut CI run, schematic). After the
       rework of R4: gain_error 0.033-0.045 % and function 0.11-0.14 % FS (sign-off run).
   * - DR2. Gm2's chopped gate capacitance loads the feedback tap
     - Every corner, gain. CH2 swaps Gm2's gates between FB and REF and draws 2 f Cg (FB - REF), a
       resistance 1/(2 f Cg) across R1. At the planned gm of 1.2 mS the gates reach 2-5 pF, which costs
       0.07-0.4 % of gain error.
     - high
     - Input devices in moderate inversion with gm >= 0.8 mS and Cg <= 1.2 pF each, so that
       2 f Cg R1 <= 0.05 %. The first cut used 300u/0.5u (~0.5 pF, an estimate). Since R4 they are 400u/1u,
       and the bound has not been checked for that size.
     - gain_error at every corner (system bench). The coregain bench holds the phases static and does not
       see this load.
     - gain_error at most 0.17 % with 300u/0.5u (first-cut CI run, schematic). With 400u/1u (Cgg ~0.99 pF at the tt operating point): 0.033-0.045 % (sign-off run).
   * - DR3. The supply benches would count the bridge
     - idd_active and idd_off at every corner. The four 1 kOhm arms on AVDD draw 3.3-3.6 mA.
     - medium
     - The bridge has its own source at AVDD's voltage and the macro's AVDD pin its own 0 V source (Vidd).
       Supply figures are that pin's current only.
     - system and supply benches, through benches/fixture.inc.
     - Fixed.
   * - DR4. The clamp fought a live output stage
     - Clamp mode at +/-10 mV, or at 0 V with raw offset. The integrator winds X to a rail in ~30-40 us,
       the output stage drives mA through the clamp into REF (budget +/-110 uA), and OUT starts from a rail
       at release. In off mode X floated on Cc and ~170 uA kept flowing.
     - high
     - While run is low the cascode gates are off and the clamp ties OUT to REF. X was first held at AVDD
       with the sink off. It is now held where the output PMOS carries the sink's current (R11), and the
       clamp has 30 kOhm in series (R10). With the bias off, X goes to AVDD and the sink's gate to VSS.
     - wakeup bench (iref_clamp_peak_ua from EN to READY, t_settle_us at +10 and -10 mV). supply bench,
       after_run phase.
     - Fixed. t_settle 170-240 us at both signs and a REF peak of 64-74 uA from EN to READY (first-cut CI
       run, schematic). With the hold of R11 and the clamp of R10: t_settle 155-185 us and a REF peak (100 ns mean) of
       54.5-75.0 uA through the clamp and its release (sign-off run, rows wakeup and ref_wakeup).
   * - DR5. The output stage could not source full scale at slow_cold
     - slow_cold (ss, 3.0 V, -40 C), OUT = REF + 1 V. The rppd beta multiplier gives x0.58-0.71 of its tt
       current, so a 170 uA sink became 99-121 uA against 110 uA of load and divider.
     - high
     - Output sink of 20 vbn units, 151-165 uA at slow_cold and 190-205 uA at tt (size comment in
       cells/sense.spice). Every block is sized at its corner's bias.
     - gain_error and function at slow_cold (system bench).
     - Fixed. 0.170 % and 0.329 % FS at slow_cold (first-cut CI run, schematic). After the rework of R4:
       0.045 % and 0.139 % FS at slow_cold (sign-off run).
   * - DR6. A missing or low DVDD left the level shifters undefined
     - AVDD up, DVDD at 0 or ramping below the hv NMOS threshold (~0.85 V cold). Neither pull-down
       conducts and the cross-coupled PMOS float high or latch at random, which can switch the bias on
       (~500 uA) and release the clamp.
     - high
     - Fail-safe shifter (cells/lvlshift.spice). A pull-up on the complement node, fully on once DVDD is
       gone, and a keeper on y hold out low. The pull-up was redrawn for R1.
     - lvlshift bench (shifter_powerup_avdd, shifter_powerup_dvdd, shifter_static). supply bench,
       dvdd_off phase in idd_off at 105 C.
     - Fixed. Power-up peaks at most 17.3 mV and static current at most 0.035 uA at the three corners and
       the five crossings (lvlshift, schematic). idd_off 0.012 uA at 105 C with the old pull-up (first-cut
       CI run, schematic). With the new pull-up: 0.0036-0.0121 uA over the four off phases (sign-off run).
   * - DR7. The sequencer resets only on EN
     - AVDD ramping slower than ~50 us with EN already high releases the clamp before the reference is up.
       DVDD rising with EN high leaves the flops unknown.
     - high
     - EN is the macro's reset and power-good. The README's integration rule keeps it low until AVDD and
       DVDD are in range, and the bias starts on any supply ramp.
     - logic_bench (reset test from unknown flops with EN low, failing on any unknown output). startup
       bench, AVDD ramp case.
     - Fixed. logic_bench 0 failures, startup 12.15, 10.07 and 12.75 us at tt, slow_cold and fast_hot
       (first-cut CI run, schematic). The bias block and the sequencer have not changed since. Present
       design: logic_bench 0 failures, startup 10.1-12.8 us (sign-off run).
   * - DR8. Period means from READY on included the settling tail
     - Every corner. READY rises ~138 us before OUT is within 0.1 %, so a first-period mean is ~1 V off
       (function) and a long mean carries ~4 % (gain).
     - medium
     - Each level is measured over its last whole periods and printed only if as many periods before agree
       within a tenth of the row's limit at OUT (measure/periods.py, measure/figures.py). Since R12 the
       window is 4 periods and the runs are shorter (the attempts document, CI time, attempts 4 and 6):
       offset 60 us from the chopped mean, cmrr 160 and 120 us, system levels of 260, 160 and 160 us,
       wake-up 300 us.
     - tests/test_measure.py (a settling tail, both signs, a window outside the record, garbled and missing
       records). Every output row.
     - Fixed. The tests pass (make unit).
   * - DR9. Cc was sized from typical Gm
     - slow_cold, wake-up. Gm_d falls to ~0.35 mS and cmim rises 10 %, so 80 pF gave fc = 6.3 kHz,
       tau = 25 us and ~330 us with the wind-up of DR4.
     - high
     - Cc from the slow_cold Gm_d and wcs capacitance, with the crossover at least 8 kHz there. Cc is
       36.5 pF since the rework of R4 (55 pF in the first cut).
     - wakeup at slow_cold. Crossover printed by the loop bench (f_unity_min_hz).
     - Fixed. Crossover 10.4 kHz at slow_cold (loop, sign-off run). Wake-up 240 us at slow_cold with 55 pF
       (first-cut CI run, schematic). With 36.5 pF: 180-185 us at slow_cold, 155-185 us over every corner
       (sign-off run).
   * - DR10. The bench set did not fit 30 minutes of CI
     - 60 whole-circuit offset runs, each repeating the 90 us clamp and d_cosim, at ~2-6 min each. That is
       120-360 core-minutes of 240.
     - medium
     - offset and cmrr run the analog top with the sequencer's outputs at their run levels. gain, function
       and idd_on share one whole-circuit run per corner. A run without mismatch shows the numerical floor
       (below 2 uV). The offset bench's present settings are in R2.
     - CI time in the README. Floor run (make floor).
     - Fixed. make test took 54 and 59 min on 8 cores (first-cut CI run, schematic), 446 CPU-minutes with
       the first drawing of the core and 177.4 with the redrawn core and 120 us offset runs. With the offset
       runs started at the chopped mean and 60 us long, and 300 us wake-up runs, make test on the tree of
       commit 6a27d3b took 121.6 CPU-minutes and 16.3 minutes on 8 cores, against 150 (the attempts
       document, CI time, attempt 6). The floor without mismatch is +0.9, +3.1 and -2.0 uV (tt, slow_cold,
       fast_hot; make floor's run at every corner, commit ef9ec69).

.. list-table:: Second review of the plan
   :header-rows: 1
   :widths: 14 24 7 22 16 17

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - Case 1. Level shifters stay latched when DVDD is lost during run
     - DVDD and EN collapse together during a run with the shifters' outputs high. The cross-coupled PMOS
       hold out high, so the bias stays on and the clamp stays released.
     - high
     - The DVDD-gated pull-up on the complement node (cells/lvlshift.spice) turns fully on once DVDD is
       gone, and out falls.
     - lvlshift bench, shifter_failsafe (out_v_dvdd_lost). supply bench, dvdd_lost phase in idd_off at
       105 C.
     - Fixed. out_v_dvdd_lost at most 0.35 uV at the three corners and the five crossings (lvlshift,
       schematic). idd_off 0.012 uA over the four off phases with the old pull-up (first-cut CI run,
       schematic). With the new pull-up: 0.0036-0.0121 uA (sign-off run).
   * - Case 2. The active current budget omits the load current
     - tt, +10 mV. The output PMOS sources the 110 uA of load and divider on top of the sink's current, and
       the budget of 540 uA becomes ~650 uA, the limit.
     - medium
     - idd_on_ua is the highest period-mean AVDD pin current over the three input levels
       (measure/figures.py, tested in both orders). The output sink was cut from 24 to 20 units.
     - idd_active (system bench, tt).
     - Fixed. 598 uA at tt, at +10 mV (first-cut CI run, schematic). After the rework of R4: 608.7 uA at tt (sign-off run).
   * - Case 3. CLK duty has no tolerance
     - Every corner, offset. The phase widths follow CLK's high time, and 5 ns of error leaves
       2 x 5 ns / 5 us of the raw offset at the output (~8 uV at 4 mV raw), which no budget held.
     - medium
     - The README's pin table gives CLK's high time as 2.5 us +/- 5 ns, and the offset budget carries the
       term (Armodo architecture, Budgets).
     - offset bench, with the clock's high time at 2.505 us.
     - Fixed in the pin table and the bench. The offset row itself is open: 59 of 60 runs complete,
       worst 22.4 uV (sign-off run, attempt 4).
   * - Case 4. Model agreement can hide a sign slip
     - 99.7 and 100.3 V/V both give 0.3 % of gain error, so a model with one error term of the wrong sign
       would agree with the transistors on unsigned errors.
     - medium
     - The system bench prints the signed gain gain_vv, and model_agreement is to compare
       abs(G_model - G_transistor) in V/V.
     - tests/test_measure.py (test_system_gain_error_and_signed_gain). model_agreement row.
     - Fixed. The model bench prints gain_agree_pp as abs(G_model - G_transistor) in V/V, and the system
       bench prints gain_vv (sign-off run).

.. list-table:: Review of the first cut
   :header-rows: 1
   :widths: 14 24 7 22 16 17

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R1. The level shifters' fail-safe pull-up breaks the simulator
     - Six 0.3/100 um PMOS in series with bare inner nodes (under 1 fF beside ~0.1 pF of channel). PSP's
       quasi-static channel charge drove those nodes to -10 to -30 V at the supply ramp and at clock edges,
       and Newton failed at the next edge. 18 of 20 offset runs at slow_cold, the cmrr run and the
       shifter's bench at slow_cold stopped with 'timestep too small', and the macro's DC operating point
       did not converge.
     - high
     - One 0.3/10 um PMOS with its gate on DVDD under a diode-connected 0.3/30 um PMOS
       (cells/lvlshift.spice), with no chain of long devices and no bare inner node. The lvlshift bench has
       two power-up phases (AVDD ramp with DVDD absent, DVDD ramp with EN low).
     - lvlshift bench (shifter_powerup_avdd, shifter_powerup_dvdd, shifter_skew, shifter_static,
       shifter_failsafe) at the corners and crossings. Operating point of the loop and noise benches with
       the chopper driver in. Every offset sample completing at every corner.
     - Fixed. Power-up peaks at most 17.3 mV, skew at most 0.408 ns, static current at most 0.035 uA and
       DVDD-lost output at most 0.35 uV at the three corners and the five crossings (lvlshift, schematic).
       The macro's DC operating point with the driver in converges at tt, slow_cold and fast_hot (loop and
       noise, schematic); with nodesets from the three corners (benches/opguess.inc) it converges at
       once, also for the mismatch draws that failed it. Offset samples: 59 of 60 complete (sample 1 at
       fast_hot stops at a clock edge, failure 34), so R1's robustness part stays open.
   * - R2. Chopped transients spend 80 % of their steps at clock edges
     - 1,540 time points a chopper period, 1,250 of them within 100 ns after the two clock edges, and 297 s
       of CPU for one 250 us offset sample. CI took 54-59 min on 8 cores (~400 CPU-minutes), more than
       the 120 minutes that a CI run may take on a 2-core machine.
     - medium
     - Every chopped bench runs at chgtol 1e-13 and tmax 100 ns under gear, the offset, cmrr and gain
       benches also at trtol 3. Offset, cmrr, system, wakeup and gain start from the DC operating point at
       full supply (offset and cmrr with the choppers held, chopping from 2.5 us, and nodesets from the
       three corners); offset runs 180 us. The supply bench keeps the 5 us supply ramp at chgtol 1e-14,
       because the powered-down macro's operating point at 105 C failed. The core is redrawn with half as
       many fingers. make test has a budget of 150 CPU-minutes (Armodo architecture, Budgets).
     - make tight (chgtol 1e-16 and tmax 20 ns, floor and samples 1 and 2 at tt). CPU time of make test
       per bench in the README.
     - Open. The settings agree with the tight run within 0.03 uV: floor 8.922 against 8.912 uV, samples
       1 and 2 3.139 and 15.006 against 3.115 and 14.997 uV (extracted core, make tight). An offset sample
       takes ~114 s of CPU against 70 s, and make test 203 CPU-minutes (clean-clone CI run) against 150;
       446 before the core was redrawn.
   * - R3. The noise bench counts the back end through the loop's gain at 200 kHz
     - With the choppers held, the back end is referred to the input through the loop's gain at 200 kHz
       (4.0 to 5.5), about 20 times too much in amplitude. The bench printed 18.98, 17.24 and
       20.66 nV/rtHz against 18.56, 16.86 and 20.26 (tt, slow_cold, fast_hot).
     - medium
     - The noise bench prints the front end at 200 kHz and the back end at 1 kHz from .noise's
       per-contributor summary, and the input-referred 0.1-10 Hz noise, all labelled as estimates
       (measure/noise.py).
     - noise and noise_stretch rows (noise bench). tests/test_noise.py.
     - Fixed. At tt 18.55 nV/rtHz (front end 18.54, back end 0.65) and 63.3 nVrms in 0.1-10 Hz (noise,
       schematic, estimate from .noise). Sign-off run with the extracted core: 18.4, 16.6 and 20.2 nV/rtHz, 0.1-10 Hz 59, 53 and 66 nVrms
       at tt, slow_cold and fast_hot.
   * - R4. The NMOS cascodes after the demodulator are not chopped
     - Offset. V(na) - V(nb) drives a current through g_o at sa/sb (~3.5 uS) with the same sign in both
       phases, ~11 uV per mV. Floor -12.6 uV, and sample 12 at tt -54.9 uV. Noise. XCa and XCb give
       9.9 nV/rtHz each at 10 Hz, and 95 nVrms in 0.1-10 Hz.
     - high
     - Sense amplifier reworked (cells/sense.spice). NMOS cascodes 40u/4u, folding sinks 200u/4u with
       their own cascodes 100u/1u, 4.4 kOhm in the mirror's diode side so that dn follows X, and loads
       l = 2.5u. Core input pairs 400u/1u.
     - offset row, worst of 20 samples at every corner (offset bench). 0.1-10 Hz figure of the noise
       bench. Attempts recorded in doc/attempts.md.
     - Open. Floor at tt -8.92 uV with the redrawn core's extraction (was -12.6 uV in the first cut).
       0.1-10 Hz noise 59 nVrms at tt (sign-off run, estimate). Worst of the samples that complete: 21.0,
       22.4 and 20.2 uV at tt, slow_cold and fast_hot (sign-off run, extracted core). One run (fast_hot
       sample 1) gives no value, so the row stays open (attempt 4).
   * - R5. Ideal sources stand in for the chopper driver in the loop and noise benches
     - Vh_p1 to Vh_q2b drive the phase lines between two of the IP's blocks, which the specification
       forbids (Armodo specification, The check).
     - medium
     - loop and noise run the whole top (armodo_body, armodo) with the real chopper driver and chop_ck held
       low. An operating-point guard prints no figure unless the amplifier is running (AVDD current
       200-2000 uA, run high, OUT at its level).
     - benches/loop.sp, benches/noise.sp.
     - Fixed. Both operating points converge at tt, slow_cold and fast_hot (loop and noise, sign-off run),
       with the redrawn core only with the nodesets of benches/opguess.inc (failure 33). At the crossing
       ss, 3.6 V, -40 C they do not converge (failure 35, signoff/pending).
   * - R6. The loop gain is 15 dB short of the plan
     - slow_cold, OUT = REF - 1 V. 55.1 dB at 1 Hz, so 1/T takes 0.18 % of the 0.5 % gain budget before
       extraction and mismatch take their share.
     - medium
     - Higher impedance at X from the rework of R4 (NMOS cascodes 40u/4u, cascoded sinks), for at least
       70 dB at every corner and both output extremes.
     - loop bench (lg_1hz_min_db). Gain error over the mismatch set (make gain-mismatch, recorded).
     - Fixed. Loop gain at 1 Hz, worst of both extremes, 75.6, 73.3 and 73.8 dB at tt, slow_cold and
       fast_hot. Crossover 12.6, 10.4 and 15.2 kHz, phase margin 89.4, 89.3 and 89.4 deg (sign-off run).
       make gain-mismatch (19 of 20 samples at tt, outside CI): gain 99.59-100.40 V/V, worst 0.41 %.
       At the crossing ss, 3.0 V, 105 C the loop gain is 67.4 dB (make crossings, extracted core), listed
       in the README and not a row.
   * - R7. Headroom is printed as a drain voltage, not a margin
     - fast_hot, OUT = REF - 1 V. The PMOS cascode above X has 0.19 V over VDSAT and the diode-side
       cascode (not printed) 0.12 V. At slow_cold the output sink carries 150.6 uA and the output PMOS
       41.5 uA, where the comments said 160 and 50.
     - medium
     - The loop bench prints VDS - VDSAT of each cascode on both sides at both extremes (NMOS after CH3,
       PMOS above CH4 with the diode side, the sinks' own cascodes). The size comments in
       cells/sense.spice give these operating points.
     - loop bench (cas_margin_min_v, x_room_min_v).
     - Fixed. Smallest margin 0.33 V at tt, 0.29 V at slow_cold and 0.17 V at fast_hot (the diode-side
       PMOS cascode). X's room at least 0.44 V (sign-off run). At the crossings the smallest margin is
       0.14 V (make crossings).
   * - R8. The chopper driver's bench judges conduction at the wrong gate levels
     - An NMOS of CH1 with its source at 1.75 V has a threshold of ~1.0 V with body effect and needs
       ~2.7 V on its gate. The bench counted it on from 0.7 V, so dead time read a few ns short and CH3's
       overlap a few ns long.
     - medium
     - benches/chopdrv.sp judges dead time and overlap by replica switch currents at 10 % of their
       on-current (CH1 and CH2 transmission gates at vdd/2, CH3 NMOS at 1.3 V, CH4 PMOS at vdd - 0.35 V).
     - chop_dead_time, chop_dead_time_max, chop_overlap, chop_overlap_max and chop_width_match (chopdrv
       bench).
     - Fixed. At tt dead time 22.0 ns, overlap 18.3-21.8 ns and width mismatch 0.39 ns (chopdrv,
       schematic). Over the corners 18.7-25.7 ns of dead time, 17.9-23.8 ns of overlap and at most
       0.56 ns of width mismatch (sign-off run).
   * - R9. Every file opens with a header that summarizes it
     - core, sense and armodo open with ports and a block of size reasons. The benches open with long
       prose, loop.sp and noise.sp repeat the same paragraph, and the bench set-up is written out in each
       deck.
     - low
     - Headers removed, with the size reasons beside the devices. One bench fixture (benches/fixture.inc
       with the bridge, supplies, REF, clock and load) in place of seven copies.
     - Reading. Style is not checked in CI.
     - Fixed.
   * - R10. The clamp dumps the output's charge into REF when EN falls during a run
     - Running at +10 mV (OUT = REF + 1 V), EN falls. The clamp's ~300 Ohm transmission gate connects OUT,
       the 20 pF load and Cc to REF at once, and REF carries 2.1 mA at tt and 1.7 mA at slow_cold against
       its +/-110 uA. The wakeup bench's REF window also ends a few ns before READY's rise, where a -117 uA
       spike sits at tt.
     - high
     - 30 kOhm of rppd in series with the clamp and a slow clamp turn-on (cells/sense.spice), so at most
       1 V / 30 kOhm flows into REF. The wakeup bench's REF window now runs two periods past READY's rise.
     - Block decks. A whole-circuit run of EN falling at full scale. The supply bench has one (EN falls at
       200 us at +10 mV) but prints only window means of the REF current.
     - Fixed in the sense amplifier. REF peaks -48 to +90 uA (block decks, schematic). Whole-circuit run:
       34.9-46.8 uA (100 ns mean) when EN falls at +10 mV, and 34.7-46.7 uA when DVDD and EN collapse
       (supply bench, 105 C, sign-off run, rows ref_en_fall and ref_dvdd_fall). The wakeup bench's REF window
       now runs two periods past READY's rise (row ref_wakeup).
   * - R11. The output first swings the wrong way at the clamp's release
     - Every wake-up, at 0 mV as at +10 mV. With X held at AVDD the output PMOS is off while the sink turns
       on, and OUT - REF swings to about -0.65 V after the release. It then settles as one 17 us pole,
       which costs about three time constants of the 240 us wake-up at slow_cold.
     - medium
     - While run is low, X is held where the output PMOS carries the sink's current, by a replica of one
       output finger and an eighth of the sink (cells/sense.spice).
     - wakeup row (wakeup bench).
     - Fixed in the sense amplifier. OUT leaves the clamp within 17-40 mV of REF (block decks,
       schematic). Wake-up 155-185 us (sign-off run).
   * - REF current at bias turn-off (found while fixing R10)
     - EN falls and the bias turns off. REF carries a spike of 60-120 uA, coupled from the core and the
       bias block (block decks, schematic).
     - medium
     - None yet, because the path has not been traced. The slow clamp turn-on of R10 keeps the clamp's
       current from adding to the spike.
     - The whole-circuit run of EN falling at full scale (supply bench, row ref_en_fall).
     - Open, within budget. In the whole circuit the REF current's 100 ns mean peaks at 34.9-46.8 uA
       when EN falls (sign-off run). The raw current carries ~0.6 mA spikes of ~1 ns (~0.5 pC) at every
       chopper edge, from the CH2 switches. The block decks' spike has not been traced.

.. list-table:: Review of the drawn core
   :header-rows: 1
   :widths: 14 24 7 22 16 17

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R12. The offset row's one missing sample is a numerical stop on the bench's clock edge
     - fast_hot, mismatch sample 1: 'timestep too small' at 25.0065 us, 1.5 ns into the falling ramp of
       the bench's CLK (5 ns edges) inside the kit buffer of benches/control_run.inc.
     - high
     - One bench clock for every chopped bench (benches/clock.inc) with 4 ns edges and its high time set
       between the 50 % points. trtol 3 stays on the offset, cmrr and gain benches, because with the
       default trtol two tt samples stopped 20 ns after clock edges (failure 36).
     - offset row, all 60 runs (sign-off run). `make tight` on the floor and samples 1 and 2.
     - Fixed. All 60 runs complete in the sign-off run; worst 21.67 uV (slow_cold, sample 15), 20.74 uV
       (tt), 20.08 uV (fast_hot), sample 15 at each corner. `make tight` agrees within 0.09 uV on the floor and samples 1 and 2.
   * - R13. The offset set runs at one end of CLK's high-time tolerance only
     - tt, sample 15: -20.34 uV at a high time of 2.505 us and -15.14 uV at 2.495 us.
     - medium
     - `make offset-ends` runs the 20 samples at both ends at every corner (the sign-off's deck at 2.505
       us, a copy at 2.495 us); the README quotes the worst of both with the tolerance it holds for.
     - `make offset-ends`, recorded in the README and the datasheet.
     - Fixed. At 2.495 us all 60 runs complete, worst 24.09 uV (slow_cold, sample 18), 21.89 uV (tt),
       20.71 uV (fast_hot); the worst of both ends is 24.1 uV.
   * - R14. CMRR is shown without mismatch only
     - tt, mismatch samples 1 and 2: 112.13 and 114.73 dB against 118.0 dB without mismatch.
     - medium
     - A make target for CMRR over 20 samples at tt and its worst sample at the other corners.
     - `make cmrr-mismatch` (benches/cmrr_mismatch.toml): 20 samples at tt, then samples 1 to tt's worst at
       slow_cold and fast_hot.
     - Fixed, one run open. On the redrawn core (commit 5ac06c1) the worst of the 20 at tt is 119.70 dB
       (sample 9); samples 1 to 9 give at least 120.52 dB at slow_cold and 119.94 dB at fast_hot. slow_cold
       sample 4 stops with 'timestep too small' just after a clock edge (signoff/pending). The target first
       showed that the bench's 120 us low level was too short for a mismatch sample (failure 40).
   * - R15. A stopped clock leaves the output at 100 times the raw offset while READY stays high
     - Choppers held: OUT = REF + 100 Vos_raw, +128.5 mV at tt sample 15 and -71.4 mV at fast_hot sample
       1, with READY asserted. The README's held-clock recovery ran without mismatch only.
     - medium
     - The datasheet states what a lost clock does to OUT and READY; the recovery run is repeated with
       mismatch samples.
     - `make clock-stop` (benches/clockstop.toml): CLK held low for 52.5 us during a run at +10 mV, two
       mismatch samples at every corner.
     - Fixed. The datasheet states it. On the redrawn core (commit 5ac06c1) all six runs
       complete: OUT moves by up to 66.3 mV (tt), 56.9 mV (slow_cold) and 77.8 mV (fast_hot) and is back
       within 0.1 % at most 47.5, 52.5 and 42.5 us after the clock returns. The lost-clock flag (DR13 in
       the review of the later-work plan) now takes READY low during a loss.
   * - R16. The phase lines run beside the chopper's source nets, and CH2 sees unequal source impedances
     - FB couples 7.04, 3.78, 6.70 and 3.46 fF to p1, p1b, p2 and p2b. Moving FB's phase couplings to VSS
       moves the extracted floor from -8.92 to -6.42 uV against -3.46 uV on the schematic.
     - medium
     - Chopper exits ordered gate (outside the ring), bulk, source, drain. The phase tracks sit at the top
       of the channel behind a VSS track, so every other net's line crosses each phase track once. CH2's
       REF side goes through a 991 Ohm rppd (R1 || R2), which balances the source resistances that CH2's
       edge charge meets (failure 45). A supply-step bench.
     - `make floor` on the extracted core and the schematic, at every corner; `make supply-step`
       (benches/supplystep.toml).
     - Fixed but for the complements. FB now couples 0.74, 1.24, 0.85 and 1.34 fF to p1, p1b, p2 and p2b,
       and INP, INN and REF alike, so the four source nets take the same charge; each still couples about
       0.5 fF more to a complement than to its phase (signoff/pending). A lone PMOS and NMOS from the kit's
       generator (w 18u, two fingers and one), extracted by Magic, couple source to gate by 0.997 and
       0.499 fF inside the cells, so that 0.5 fF lies in the device cells and follows the widths, and the
       routing adds none; no balancing capacitor was drawn. Extracted floor against the schematic's:
       +0.88 against +0.11 uV (tt), +3.05 against +2.14 uV (slow_cold), -2.03 against -2.58 uV (fast_hot).
       0.1 V on AVDD alone now moves the input by -0.098, -0.171 and -0.029 uV (120.2, 115.3 and 130.8 dB),
       against -1.08, -1.63 and -1.03 uV before.
   * - R17. The core's gain spread under mismatch takes most of the gain limit
     - coregain over 20 samples: worst 0.385 % (tt), 0.409 % (slow_cold), 0.359 % (fast_hot), sigma
       0.19-0.21 %, so three sigma is about 0.6 %.
     - high
     - Degeneration as four 6 kOhm units a leg (w 2 l 46.2), sixteen in one row A B C D D C B A twice;
       R2/R1 units 2 um wide (w 2 l 69.6); tails of 50u/4u units (2000 um2 each), because with the
       resistors alone the spread stayed at 0.109 % (failure 44). Area 35,960 um2.
     - core_gain_error with 20 samples at every corner (signoff/core.toml); `make gain-mismatch` at the
       three corners.
     - Fixed. Sign-off run of commit e25cfd2: worst 0.170 % (slow_cold, sample 9), sigma 0.087 % (tt), 0.090 %
       (slow_cold) and 0.084 % (fast_hot) over the 20 samples. `make gain-mismatch` (whole circuit, 58 of 60
       runs): worst 0.127 %, standard deviation of the gain 0.061-0.063 %; two runs stop (signoff/pending).
   * - R18. The layout script holds a track allocator and a spacing checker
     - layout/core.tcl (425 lines) assigns channel tracks and checks spacing pair by pair; dead settings;
       the tails' centroid 0.5 um off the input array's axis.
     - low
     - Rewritten: a table of 21 track rows, no spacing checker, whole-word names, section labels in
       capitals, the lower row mirrored about the input array's axis.
     - The core's DRC and LVS in signoff; the planted R2 fault.
     - Fixed. DRC clean and LVS matched on the first drawing of the script; the R2 fault (one unit 63.6 um
       instead of 69.6 um) still passes LVS and fails core_gain_error (0.941 %, 60 of 60 samples). Area
       35,960 um2, about 4,500 um2 of it empty above the R2/R1 row.
   * - R19. Style
     - rtl/sequencer.sv opens with a long header; cells/bias.spice, cells/core.spice, benches/blocks.toml
       and benches/supply.sp carry header-like notes, textbook lines or strung facts.
     - low
     - The specification's Style section.
     - Reading the files.
     - Fixed in the files named. rtl/sequencer.sv begins with one sentence; bias.spice and core.spice carry
       size reasons beside the devices and no header note; blocks.toml has no opening summary; supply.sp
       lists its phases. Comments only, so no figure moved.
   * - OUT dips below REF during the clamp (found in the sign-off run)
     - Every wake-up: while the bias starts, OUT falls 0.20 V (fast_hot) to 0.27 V (slow_cold) below REF,
       more than 10 mV from about 7 to 39 us after EN, although the clamp ties it to REF through 30 kOhm.
     - low
     - None yet, because the path (the output stage's hold or the sink turning on against the clamp's
       series resistor) has not been traced. READY is low throughout, and OUT is back at REF long before
       the clamp ends.
     - wakeup bench (its record), wakeup plot in the datasheet.
     - Traced as R22 in the review of the landed design; the cause is stated in the datasheet.

.. list-table:: Review of the later-work plan
   :header-rows: 1
   :widths: 14 24 7 22 16 17

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - DR11. The ripple-reduction loop has no DC state while the choppers are held
     - The loop and noise benches at every corner once the loop is in the macro: in .op, .ac and .noise
       its integrator's offset times its DC gain puts OUT 0.15 V or more off, and a held .ac sees it as a
       flat ~2 uS path at OUT.
     - high
     - The loop's integrator is held at mid whenever the clock is absent (clkmon's hold, which reads "no
       clock" in every DC analysis); held-start transients start it at its solved level with clkmon's
       capacitor reset; a chopped step run shows the loop's own stability.
     - clkmon's block bench (hold high while tripped and while run is low); the loop and noise rows once
       the loop is built.
     - Planned. clkmon and its hold output are built and in the macro (hold goes nowhere yet); in every
       DC analysis the flag reads tripped and hold is high (the nodesets of benches/opguess.inc). The
       ripple-reduction loop is not built.
   * - DR12. A peak-to-peak ripple row has a floor of edge spikes above its limit
     - Offset bench at Vin = 0, the samples with the least raw offset: 0.773 mVpp at tt sample 20 and
       0.627 mVpp at slow_cold sample 2, against a 0.5 mVpp row, mostly a 400 kHz sawtooth of edge kicks.
     - medium
     - The loop is judged by the 200 kHz component of OUT as a triangle's peak-to-peak, with the
       peak-to-peak printed beside it; the measurement gets its tests.
     - The ripple-reduction loop's rows.
     - Planned, with the ripple-reduction loop.
   * - DR13. Dropping READY clamps OUT, and a flag on the gated clock trips again during its own recount
     - tt, +10 mV, CLK stopped for 40 us: with run taken from READY, READY low clamps OUT, which starts 17
       to 40 mV off REF + 1 V when READY returns; with the clock gate closed by the flag, ck_a gets at most
       one edge back and READY never returns.
     - high
     - The sequencer has an output run that rises at the end of the clamp and falls only with EN, shifted
       to AVDD in READY's place. READY = run and clk_ok and the recount done; clk_ok's fall clears the
       recount at once, and the clock gate stays open, so chopping resumes at the first edge back and the
       recount of 2 synchroniser and 16 clocks runs while the loop settles.
     - logic_bench: the sequencer's bench with clock losses in the clamp, in run and during a recount
       (drawn loss lengths and flag delays), and the reset test with the same three cases; the rows
       clock_loss_ready and clock_loss_return (wakeup bench at +10 mV, every corner); `make clock-loss`
       with two mismatch samples a corner; the flow rows on the new RTL.
     - Fixed. Sign-off run (clean-clone CI run of commit 5c58495): logic_bench 0 failures over 600 segments
       with 187 clock losses in run, 86 returns of READY and 73 losses during a recount, and the reset
       test's three loss cases with no unknown output; flow 0 violations, slack +0.292 and +0.123 ns;
       READY low 12.27 to 18.80 us after CLK's last edge and OUT within 0.00003 % when READY returns, at
       the three corners. `make clock-loss` (wake-up deck of commit 269f64c): 12.27 to 19.19 us and at most 0.014 %, with
       OUT moving up to 204 mV during the 40 us loss. Five mutations of the RTL (no recount, recount not
       cleared by clk_ok, gate closed by clk_ok, recount one clock short, clamp one clock short) each give
       thousands of bench failures (run by hand on copies).
   * - DR14. Gain 10 by a tenfold cut of Gm_d misses its noise row, and series degeneration has no headroom
     - Every corner at gain 10: the noise referred through Gm_d grows to ~110 nV/rtHz against a 100 nV/rtHz
       row, and Rdeg/2 can grow only to ~4 kOhm on the input stack at slow_cold.
     - high
     - Cut Gm_d about fivefold by a means with no DC drop on the input stack, hold fc with a switched
       second Cc bank, scale the ripple-reduction loop with it, and budget CH2's gate charge; the means is
       reviewed before it is built.
     - The gain-10 rows.
     - Planned. The lower-gain range is not built (signoff/pending).
   * - DR15. The later rows do not fit 150 CPU-minutes
     - make test at 121.6 CPU-minutes plus, at the landed per-run costs, a gain-10 offset set (~45),
       gain-10 levels and wake-up (20-40), six clock-loss runs (~18) and the ripple-reduction loop's
       devices (~15): 220-240 CPU-minutes.
     - high
     - Each new row carries its CPU figure, measured at one corner before it is added; whole sets go to
       recorded make targets and CI keeps one short case per row.
     - The README's CI time.
     - Open for the later parts, met for the flag: the sign-off run took 142.3 CPU-minutes (README, CI
       time), about 5 % under the budget. The flag's cost was measured
       on two offset samples at tt before the rows were added: the first form of the cell added 37 % to
       each chopped run, the slimmer cell 14 % (failure 52). The clock loss is appended to the +10 mV
       wake-up runs alone (three runs in CI, 60-90 s of CPU each), and the mismatch samples are a make
       target.

.. list-table:: Review of the landed design
   :header-rows: 1
   :widths: 14 24 7 22 16 17

   * - finding
     - failing case
     - severity
     - fix
     - covered by
     - state
   * - R20. At ss, 3.6 V, -40 C two benches lose their operating point
     - The crossing ss_3v6_m40, extracted core: the noise bench's gmin and source stepping fail and its
       transient operating point returns the macro unpowered; the offset bench stops in its operating
       point. The nodesets were picked by the supply alone.
     - medium
     - Nodesets that follow each node's supply slope and the run's temperature, with rail nodes at the rail
       (failure 35); passives at the crossings; make crossings re-run.
     - `make crossings` at the five crossings; `make opguess` regenerates the nodesets identically from runs
       that used them.
     - Fixed. Every bench converges at every crossing and every figure holds its row (README, Crossings,
       commit 1cf9138).
   * - R21. The residual offset's largest term is an edge kick that the model leaves out
     - tt sample 20 at Vin = 0: a 400 kHz sawtooth at OUT, ~7 fC an edge, ~8 uV of the sample's 12.3 uV.
     - medium
     - Trace the kick to its switches by one run each on copies, put its term in the model, compare on the
       worst sample at each corner.
     - A recorded run and the model's offset on those samples.
     - Planned, with the ripple-reduction loop.
   * - R22. OUT leaves REF while the clamp holds it
     - Every wake-up: OUT falls 0.20 V (fast_hot) to 0.27 V (slow_cold) below REF while the bias starts.
     - low
     - Traced (failure 50): while X slews from AVDD to its hold level, the hold's replica current goes into
       Cc, and the output PMOS, at eight times the replica's diode, lags the sink by up to 50 uA. A stiff
       second clamp leg kept OUT within 4.1 mV of REF on a copy, but it adds eight devices to every
       whole-circuit run for a dip that lies inside the clamp with READY low, so it was not adopted.
     - wakeup bench (its record), 60 us traces with meters on a copy of the sense amplifier at tt and
       slow_cold; the leg's trial at the three corners.
     - Cause stated in the datasheet; not mended.
   * - R23. PDK_ROOT defaults to one machine's path
     - A clone on a machine whose kit lies elsewhere, with PDK_ROOT unset, fails late and unclearly.
     - low
     - The Makefile's kit check (make layout and make flow depend on it), flow/config.mk and
       layout/png.py stop with a clear message when PDK_ROOT is unset or holds no ihp-sg13g2; .ci/run
       checks it before make test.
     - make layout and make flow with PDK_ROOT unset (run once here).
     - Fixed.
   * - R24. The model fault's effect on the model was run on the first form of the core only
     - The dead-time fault's movement of the model's figures came from a run before the redraw.
     - low
     - Run the model bench under the patch on the present core at one corner.
     - The model bench at tt with and without the patch, outside CI (commit aa0e0b3).
     - Fixed. The phase-width difference goes from -10.24 to -26.33 ns, the charge-injection offset from
       1.07 to 0.68 uV, the transistors' offset from 1.66 to 0.90 uV and model_agreement from 0.028 to
       0.019 pp; the held loop and the noise do not move (README).


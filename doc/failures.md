# Design failures met, with cause and fix

Each entry is a failure seen in a simulation of this project, its cause, and what was changed. Figures
name the run that showed them. Entries 1 to 29 come from schematic simulations (the core layout's from the coregain
bench on its extraction); entries 30 to 33 from whole-circuit runs with the extracted core.

## Amplifier (core, sense)

1. **Positive feedback on first closing the loop.** `signoff sim` of the core and sense amplifier at tt, op
   only: OUT went to the rail (OUT - REF = 1.63 V, X at 0.58 V). Cause: with X on the b branch, Gm1's
   and Gm2's drains were assigned so that a positive input and a rising FB both raised X's branch current.
   Fix: Gm1's a-device now drives sb and Gm2's a-device sa (crossed against each other as the architecture
   asks); OUT - REF = 1.0 mV at Vin = 0 afterwards.
2. **Body effect raised the degeneration's noise by ~45 %.** loop/noise benches at tt, stand-in bias: 23.1
   nV/rtHz, the four Rdeg/2 resistors contributing 7.3 nV/rtHz each where 5 was expected. Cause: the input
   pairs' n-wells sat at the common tail node, so a resistor's noise moved each device's source against its
   bulk too and entered as (gm + gmb) instead of gm. Fix: each input device's n-well at its own source
   (four wells, still placeable in common centroid); 18.8 nV/rtHz, and Gm_d rose (crossover 8 -> 10 kHz).
3. **X rode up out of its window at fast_hot.** loop bench, fast_hot: X at AVDD - 0.62 V, PMOS cascode above
   X at 0.20 V VSD, loop gain at 1 Hz down to 49.6 dB (gain error ~0.3 % at one extreme). Cause: the output
   PMOS (200u/0.5u) needed only ~0.6 V of VGS at fast_hot. Fix: 80u/1u (VGS 0.88-1.19 V over the corners),
   output sink 20 units (the bias block's corner spread is x0.8/x1.29, not the planned x0.6-0.7/x1.5-1.7).
   X's room is now >= 0.44 V at every corner and extreme.
4. **Loop gain near 55 dB.** loop bench, tt, after fix 3: 53-58 dB at 1 Hz. Cause: the NMOS cascodes
   (10u/1u) set X's impedance. Fix: 20u/2u (replica 8u/2u): 58.7-63 dB at tt.
5. **Output-stage bias noise dominated the 200 kHz noise.** noise bench, tt: 28.1 nV/rtHz, the largest
   contributors the bias block's vbn reference devices. Cause: at 200 kHz the closed loop has no gain left,
   so noise on vbn, turned into output sink current, reaches OUT unsuppressed and is referred to the input
   through a gain of ~4. Fix: vbn reaches the output sink through a 19 kHz RC (a 0.5u/100u NMOS of ~0.8 MOhm
   and 10 pF of cmim); 18.98 nV/rtHz at tt afterwards.
6. **A balancing resistor on CH2's REF input did not lower the offset.** offset bench without mismatch, tt:
   -12.5 uV without, -14.7 uV with 990 Ohm (R1 || R2) in series with CH2's REF side. Not adopted.
7. **OUT swung the wrong way at the clamp's release.** wakeup bench, tt, at 0 and +10 mV: OUT - REF went to
   about -0.65 V after the release and recovered as one 17 us pole, about three time constants of the
   240 us wake-up at slow_cold. Cause: X was held at AVDD while run was low, so the output PMOS was still
   off when the sink turned on. Fix: while run is low, a replica of one output finger and an eighth of the
   sink holds X where the output PMOS carries the sink's current. OUT then leaves the clamp within 17-40 mV
   of REF in the sense amplifier's block decks (ideal shifters). Wake-up 155-185 us over the corners and
   both signs afterwards (sign-off run, extracted core).
8. **The clamp dumped the output's charge into REF.** Whole-circuit run at tt and slow_cold, EN falling
   while running at +10 mV: REF carried 2.1 mA (tt) and 1.7 mA (slow_cold) against its +/-110 uA. Cause:
   the clamp's ~300 Ohm transmission gate connected OUT, the 20 pF load and Cc to REF at once. Fix: 30 kOhm
   of rppd in series with the clamp and a slow clamp turn-on, so at most 1 V / 30 kOhm flows into REF.
   REF peaks were -48 to +90 uA in the block decks. In the whole circuit (supply bench, EN falling at
   +10 mV, 105 C) the REF current's 100 ns mean peaks at 34.9-46.8 uA (sign-off run, row ref_en_fall).
9. **A REF current spike when the bias turns off.** Sense amplifier's block decks, while 8 was mended:
   60-120 uA at REF as the bias turns off, coupled from the core and the bias block. The path was not
   traced, and the entry is left open. The slow clamp turn-on of 8 keeps the clamp's current from adding
   to it. In the whole circuit the raw REF current carries ~0.6 mA spikes of ~1 ns (~0.5 pC, the CH2
   switches' edge charge) at every chopper edge, and its 100 ns mean stays at or below 47 uA when EN falls.

## Simulation set-up

10. **The whole macro's operating point did not converge.** loop, noise and offset benches at tt, once the
    chopper driver and level shifters were in: dynamic gmin stepping, true gmin stepping, source stepping
    and the transient operating point all failed; .nodeset on the latches, KLU, more iterations and other
    gmin values did not mend it, and it came and went with small changes elsewhere. Each block alone
    converges, and so does the macro with the chopper driver's phase lines held. Fix (benches): the
    transient benches start from a supply ramp at t = 0 (all nodes at 0 V, as on the chip), so no DC
    solution of the whole macro is needed; the small-signal benches (loop, noise), whose choppers are held
    anyway, hold the phase lines at their phase-1 levels from the bench and leave out the chopper driver and
    its clock shifter (armodo_amp). With the shifters' pull-up of 23 replaced, the operating point with the
    driver in converges at tt (by source stepping), slow_cold and fast_hot; with the old pull-up the same
    deck failed at tt. The loop and noise benches now run the whole top with chop_ck held low, and the
    offset bench starts from this operating point.
11. **A chopped transient stopped at a clock edge.** offset bench, tt: 'timestep too small' at 157.5 us
    (a clock edge), 'trouble with node bl'. Cause: the transconductors' gates float during each dead time
    (all of CH1's and CH2's switches off). Fix: rshunt = 1 TOhm on every node (1 pA a volt, ~2 nA over the
    macro) in the sign-off configuration, and a 20 ns step limit in the chopped benches; the same run then
    completed. Not mended in full: in the CI run of the first cut, 21 of the 60 offset runs, the cmrr run at
    slow_cold and the level shifter's block bench at slow_cold still stopped this way. These were traced to
    the shifters' pull-up (23). After its replacement two offset samples at tt still stopped at node clk
    (attempt 2 in doc/attempts.md).
12. **The whole-circuit run needs more than 20 minutes.** system bench, tt: stopped by its 20-minute limit.
    Cause: ~3.7 ms a time step for ~350 PSP devices, ~1,400 steps a chopper period at chgtol = 1e-16.
    Fix: the bench's limit is 50 minutes (the CI run's system runs took ~25 minutes), 75 since the core's
    extraction doubled the run (entry 32); the speed itself is open (signoff/pending, the CI-time row).
13. **CMRR not settled at 250 us.** cmrr bench, tt: the output still moved by 0.12 mV in 50 us at 250 us
    (the settling from the supply ramp), more than the row's tolerance of 0.05 mV at OUT. Fix: the first
    common-mode level lasts 400 us; 109.8 dB at tt afterwards (CI run).
14. **chgtol 1e-14 stopped every chopped transient in the supply ramp.** offset bench per seed at tt with
    chgtol 1e-14 and tmax 100 ns (attempt 2): every run stopped with 'timestep too small' at node clk
    between ~2 and 5 us, inside the 5 us supply ramp. The cause inside the ramp was not traced. Fix: offset,
    cmrr, system, wakeup and gain start from the DC operating point at full supply (choppers held, chopping
    from 2.5 us), where these settings complete. The supply bench keeps its ramp (entry 31) and completes
    there at the same settings.
15. **The loop bench printed no phase margin.** loop bench (`signoff sim`): every operating point was
    rejected as not the running amplifier's, so no figure was printed. Cause: the guard read the AVDD
    current as -i(vidd), but i(vidd) is positive for current into the macro. The noise bench's guard had
    the same slip. Fix: sign corrected in both benches; phase margin 89.3-89.4 deg at the three corners
    afterwards (fast_hot with the extracted core).

## Bias (from its block bench)

16. **Cascode bias window.** The cascode gates' offset I R follows the beta multiplier's voltage, which
    spreads x1.52 over the corners, so 0.30-0.45 V of VSD could not hold. Fix: an NMOS power-down switch at
    the bottom of the resistor leg whose on-resistance rises with temperature; spread x1.34, at the cost of
    a narrower current spread (x0.80 to x1.29) and ~8 %/V supply sensitivity.
17. **Unit current read wrong.** A unit device under a cascode whose source was in triode read 10 uA while
    the reference ran at 13 uA. Fix: read the current from unit devices with their drains at AVDD/2.
18. **Mirror ratio error amplified by the multiplier.** MP2 at ~2 V VSD carried 4 % more than MP1 at 0.9 V,
    which the multiplier turned into 9 % of current. Fix: MP2 24u instead of 25u; vbn unit 9.94 uA
    against vbp unit 9.98 uA.
19. **Start-up overshoot 6.5x.** Kick device 4 um long. Fix: 10 um long, 2.8x, settling still 5-6 us.

## Level shifter and chopper driver (from their block benches)

20. **Shifter output high during an AVDD ramp with no DVDD.** out reached 3.30 V for ~5 us (tt). Cause:
    with both cross-coupled PMOS gates at 0 V the output side won against a 0.3/10 um keeper. Fix: keeper
    0.3/2 um and a 2x2 um PMOS gate capacitor from the complement node to AVDD: 10-17 mV peak.
21. **Shifter static current at a crossing.** Five 0.3/100 um PMOS in series drew 0.098 uA at ff 3.6 V
    -40 C (limit 0.1). Fix: six in series, 0.047-0.052 uA at the locked corners, 0.082 uA at that crossing.
22. **Shifter skew doubled into the phase widths.** 0.8-0.9 ns of skew gave ~1.2 ns of phase-width
    mismatch at fast_hot. Fix: 6 um pull-down on the complement node and output inverters tilted toward a
    fast rise: skew <= 0.17 ns, width mismatch <= 0.64 ns.
23. **The shifter's fail-safe pull-up broke the simulator.** The shifter's bench stopped with 'timestep too
    small' at 5.01 us at slow_cold, 18 of 20 offset runs and the cmrr run stopped the same way at clock
    edges, and the whole macro's operating point did not converge. Cause: the pull-up on the complement
    node was six 0.3/100 um PMOS in series, whose internal nodes had well under 1 fF beside ~0.1 pF of
    channel each. PSP is quasi-static, so each channel's charge moved at once and pumped those nodes to -10
    to -30 V at the supply ramp and at clock edges, and Newton failed at the next edge. One long device in
    their place pumped the complement node to -0.5 V and powered the clock shifter up with its output high.
    Fix: a 0.3/10 um PMOS whose gate is DVDD, under a diode-connected 0.3/30 um PMOS. It is nearly off
    while DVDD is up and fully on once DVDD is gone, so it needs no long chain, and its one internal node is
    the diode's own gate. Static current 1.9-35 nA with out high, fail-safe in 1.5-2.0 us, power-up peaks
    <= 18 mV, at the three corners and the five crossings; the node between the two devices stays within
    0 V and AVDD + 0.09 V under a 200 kHz clock.

## Sequencer (from its Icarus benches)

24. **Every output counted as unknown.** `$isunknown({a,b,c})` returned true for known values in Icarus 13.
    Fix: `(^{...}) === 1'bx`.
25. **Zero drops during run counted.** The coverage counter read the model's ready on EN's falling edge,
    after the model had cleared it. Fix: a flag set by a chop_ck pulse, cleared when EN rises.
26. **A gate flop on the rising edge passed the bench.** A zero-delay simulation cannot show the runt pulse.
    Fix: the bench checks that the gate flop changes only while CLK is low.

## Core layout (coregain bench on the drawn core)

27. **A floating node in every extraction.** signoff run of the core: each coregain operating point converged
    only through ngspice's transient fallback, with a singular matrix at a net of the R2/R1 row. Cause: the
    dummy resistors had both heads joined but tied to nothing else. Fix: the row's dummies are shorted on FB
    and the degeneration's on t1; the fallback note is gone.
28. **REF's pin behind CH2's tap.** coregain on an RC extraction (parasitics "rc", a trial outside the
    sign-off), tt: -2.03 % of gain error where the C-only extraction gave 0.0007 %. Cause: REF's pin was on
    its channel track, so the divider's current left R1's bus through one single-cut Via3 pair and a Metal4
    line, which added ~20 Ohm to R1 as CH2 saw it. Fix: REF's pin sits on R1's bus (CH2 taps the bus, no
    current), R1's heads carry 14 Via2 cuts each, both buses are Metal3 and Metal4, and the nets that carry
    current leave on 0.8 um lines with four cuts a via. +0.18 % afterwards.
29. **AVDD's pin at one end of its track.** Same RC trial, tt: +0.16 % of gain error from AVDD's wiring
    alone (the other nets' wiring scaled to 1 %). Cause: the tail nearer the pin saw a higher AVDD, so Gm1
    and Gm2 got different tail currents. Fix: each tail split in halves placed T1 T2 | degeneration | T2 T1
    with mirrored exits, and AVDD's pin at the centre of its track: -0.017 % at tt, slow_cold and fast_hot.
30. **Phase lines beside gate and output nets in the core's channel.** Offset bench without mismatch at tt
    with the extracted core: -31.7 uV, where the schematic gave -2.1 uV. The extraction had 5-7 fF from one
    phase line to one net of each pair (gb1 to p2b, ga2 to p2, gb2 to p1b, sb to p1) against ~1 fF to the
    other, because the channel's tracks were packed by their left edges and these nets landed beside a
    phase line. Zeroing the phase-to-gate couplings in the extracted netlist alone gave -14.6 uV, the
    phase-to-output ones -25.4 uV. Fix: AVDD, the four phase lines and VSS each get a row of their own in
    that order, so that no signal track runs beside a phase line (layout/core.tcl). The couplings to the
    four gate nets now match within 0.1 fF, and the floor is -8.4 uV (150 us run of the offset deck).

## Whole-circuit runs with the extracted core

31. **The powered-down macro's operating point did not converge at 105 C.** supply bench at tt, 105 C,
    started from the DC operating point at full supply with EN low: gmin stepping and source stepping
    failed. Fix: the supply bench keeps the 5 us supply ramp, which completes at chgtol 1e-14 and tmax
    100 ns (289 s of CPU at tt).
32. **The extracted core doubled the CPU time of every whole-circuit run.** Offset bench without mismatch at
    tt: 92 s of CPU with the core's schematic, 180 s with its extraction. Magic extracts each finger as a
    device, so the core held 248 PMOS and 16 NMOS in place of 44 devices, and ngspice's matrix load (the
    PSP evaluations) took 155 of its 191 s. A 40 us trial of the offset deck gave 56 s of CPU with the
    extraction and 24 s with the schematic, in proportion to the 389 and 165 MOS of the whole circuit. Fix:
    the core is redrawn with fingers twice as wide and half as many (input segments w 20 nf 10, tail halves
    w 25 nf 5, choppers w 18 nf 2 and nf 1), so its extraction holds 124 PMOS and 8 NMOS.
33. **The running macro's operating point failed under two mismatch draws.** Offset bench at tt, samples 4 and
    18 of the sign-off run: dynamic and true gmin stepping, source stepping and the transient fallback failed
    ('trouble with node bl'). With the redrawn core, sample 1 at tt failed the same way. Where it converged,
    the operating point took ~4,900 Newton iterations (gmin stepping, then source stepping), ~10 s of CPU a
    run. Cause: the chopper driver's latch, the level shifters and the sense amplifier's high-gain nodes start
    from no useful guess. `.nodeset` on vbp, vbn, X and OUT alone mended sample 4 only, and guesses on the
    logic alone or on the analog nodes alone did not converge. Fix: benches that start from the running state
    include benches/opguess.inc, nodesets of every named node of the macro from the three corners' operating
    points, picked by the supply (measure/opguess.py, `make opguess`). The operating point now converges
    without gmin or source stepping at tt, slow_cold and fast_hot (16 Newton iterations at tt), and the
    samples that failed complete in the sign-off run. With the redrawn core the loop bench's operating point
    at slow_cold failed as well: source stepping failed, ngspice's transient fallback settled in a powered-
    down state, and the phase margin had no value. The loop and noise benches now include the same nodesets
    (benches/opguess_body.inc names the loop bench's instance path), and the loop at slow_cold gives 89.3
    degrees again.
34. **Runs stopped at clock edges with 'timestep too small' at node bl.** Offset deck at chgtol 1e-12: at 42.5
    us at tt and 12.5 us at slow_cold; tmax 250 ns at chgtol 1e-13 stopped at 67.5 us. At chgtol 1e-13 and
    tmax 100 ns the sign-off run lost 11 of the 60 offset samples and the cmrr run at tt. Each stop lies 2-30
    ns after a clock edge, where an inverter switches after a step of 2-3 ns: the chopper driver's dead-time
    inverter reading its RC node, or the clock buffer at the bench's CLK. Newton then fails at every smaller
    step, and ngspice names bl, the first free node of the netlist. The system and wake-up benches at chgtol
    1e-12 stopped 0.55 us after EN rose, and the supply bench at chgtol 1e-13 at 566 us (DVDD falling). Trials
    that did not mend it: 1 pF at each bridge output (the next sign-off run lost 9 offset samples and cmrr at
    slow_cold), gmin 1e-11 (the floor moved to 7.54 uV against 8.81 uV at the tight settings), itl4 of 40 to
    100, and KLU. Fix, in part: the offset, cmrr and gain benches run at trtol 3 (LTE three times tighter)
    with chgtol 1e-13 and tmax 100 ns. The nine samples that had stopped complete, the three cmrr runs
    complete, and 59 of 60 offset samples complete; sample 1 at fast_hot still stops at 25.0065 us, inside the
    bench clock buffer's falling edge. The system and wake-up benches complete at chgtol 1e-13 with the
    default trtol, and the supply bench stays at chgtol 1e-14. The offset floor at tt is -8.922 uV against
    -8.912 uV with the same deck at chgtol 1e-16 and tmax 20 ns (`make tight`).
35. **Supply-picked nodesets misled the operating point at one crossing.** `make crossings` at ss, 3.6 V, -40
    C: the operating points of the loop, noise and offset benches failed (gmin and source stepping; ngspice's
    transient fallback reached a powered-down state or failed), so stability, noise and the offset floor have
    no value there. Cause, found later on commit aa0e0b3: at 3.6 V and -40 C the macro's operating point has no
    path by gmin or source stepping at any process, even without nodesets, and Newton converges only from a
    guess within about 0.1 V of the solution; the nodesets picked their values by the supply alone and there
    took fast_hot's, from 105 C, 0.1 to 0.35 V off. The noise bench's fallback, a transient operating point
    from the supplies' ramps at 0 V, returned the macro unpowered. ngspice's .nodeset expressions cannot read
    the temperature (`temper` and `temp` are undefined there). Fix: measure/opguess.py writes each node as
    its own supply slope times vdd plus a term piecewise linear in temperature between the tables, from the
    offset bench's operating points at the three corners and at ff, 3.0 V, 105 C; nodes at a rail take the
    rail itself. The include copies the run's temperature (`$temp`) into a parameter and re-reads the deck
    (alterparam, reset). Direct Newton then converged at the three corners, the five crossings and five other
    points of the ranges (op-only copies of the noise deck), and `make crossings` has every figure.
36. **The bench clock's 5 ns edge stopped one offset sample, and the default trtol stops others.** Offset
    bench at fast_hot, mismatch sample 1: 'timestep too small' at 25.0065 us, 1.5 ns into a falling ramp of
    the bench's CLK, inside the kit buffer that drives chop_ck (benches/control_run.inc). At the default
    trtol the same sample stopped at 65.0065 us, again 1.5 ns into a fall. With 4 ns edges and the default
    trtol, tt samples 4 and 5 stopped 20-26 ns after clock edges (20.0264 and 87.5204 us), in the chopper
    driver's dead-time stage, as in failure 34. Fix: one bench clock for every chopped bench
    (benches/clock.inc), with 4 ns edges and its high time set between the 50 % points, and trtol 3 kept
    on the offset, cmrr and gain benches. All 60 offset runs then complete. The cause below the step
    control was not traced; the stop moves with the edge's timing, not with any node of the IP.
37. **The model's gain misses a term of the chopped loop.** Model bench, extracted core, every corner: the
    model gives 99.987-99.994 V/V from the chopped transconductances and the held loop's DC gain (74-77 dB),
    the transistors 99.955-99.967 V/V. The held circuit's gain agrees with the model's held figure within
    0.001 pp, so the extra 0.025 % comes from chopping. With the dead time and CH3/CH4 overlap cut to a few
    ns (the planted fault's drawing) the gap fell from 0.027 to 0.016 pp at tt. Not mended: model_agreement
    holds (at most 0.033 pp against 0.1), and the term is named in the datasheet's model section.
38. **The model's residual offset leaves out the demodulator.** Model bench without mismatch: -1.3 uV from
    CH1/CH2 injection, the phase widths and the post-demodulator term, against -7.3 to -9.3 uV from the
    transistors. The injection of CH3 and CH4 into sa, sb and the cascode sources is not modelled. Not
    mended; no row judges the model's offset, and the datasheet quotes the transistors' figures.
39. **The model's ripple misses the signal-dependent part.** Model bench, every corner, no mismatch:
    ripple_model_mvpp is about 3e-7 mVpp against 2.32-2.45 mVpp from the transistors at +/-10 mV. The model's
    only ripple term is the raw offset integrated on Cc, which is at the numerical floor without mismatch;
    the transistors' ripple at full scale is made of spikes at the chopper edges. Not mended: no row
    judges the ripple, and the datasheet names the gap.
40. **The cmrr bench's low level was too short for a mismatch sample.** `make cmrr-mismatch` with levels of
    120 us: tt samples 7 and 15 gave no figure, their last two 4-period means differing by 59.9 uV at OUT
    against the 50 uV that a tenth of the limit allows. The level lengths had been set on a run without
    mismatch, where the raw offset that the loop settles from after the held operating point is small. Fix:
    the low level lasts 160 us (the high level stays 120 us, because the step itself moves OUT by tens of
    uV only).
41. **A supply step settles slower than the common-mode step.** `make supply-step` with 120 us after the
    0.1 V step: at tt and slow_cold the last two 4-period means differed by 36 and 93 uV at OUT against 10
    uV. A step of AVDD alone kicks OUT by about 40 mV, which undershoots and settles in about 80 us. Fix: the
    run lasts 180 us after the step.
42. **The clock-stop runs at slow_cold stop at a clock edge.** `make clock-stop`, slow_cold, mismatch samples 1
    and 2: 'timestep too small' at 217.52 and 172.52 us, 24 ns after rising edges of CLK once the clock has
    returned, at node bl, as in failures 34 and 36. The runs at tt and fast_hot complete. Not mended: the
    bench is outside CI, and its slow_cold case stays listed in signoff/pending.
43. **Four CMRR mismatch runs stop at clock edges.** `make cmrr-mismatch` with the 160 us low level: slow_cold
    samples 4 and 19 and fast_hot samples 9 and 15 stop with 'timestep too small' at node bl, 0 to 24 ns
    after a clock edge (2.5012, 117.5, 172.52 and 272.50 us). The other 56 runs complete. Not mended, as in
    failures 34, 36 and 42; the target is outside CI and its four runs stay listed in signoff/pending.
44. **The core's gain spread was set by the tails as much as by the resistors.** coregain on the schematic,
    200 mismatch samples at tt: sigma of the gain 0.224 % with the first drawing, 0.195 % with R2/R1 units 2
    um wide, 0.151 % with four 6 kOhm degeneration units a leg, 0.109 % with both. With every resistor made
    huge (16 times the area) it was still 0.091 %, and 0.060 % once the tails had four times their gate area
    as well. Cause: the tail current ratio of the two transconductors enters the Gm ratio through gm (weight
    ~0.23), and each tail's 500 um2 gave ~0.08 % of gain sigma. Fix: tails of ten 50u/4u units (the bias
    unit's W/L, 2000 um2 each) besides the resistors: 0.089 % at every corner over 200 samples on the
    schematic, and 0.093, 0.096 and 0.089 % (tt, slow_cold, fast_hot) over the locked 20 on the extracted core.
45. **With the phase lines moved, the extracted floor still stood 3.7 uV from the schematic's.** `make floor`
    on the redrawn core before the balancing resistor: -5.51 uV extracted, -1.81 uV on the schematic (tt).
    Moving every phase coupling of the extraction to VSS moved it by less than 0.4 uV, and dropping every
    wiring capacitance gave -5.54 uV. The schematic with the extraction's chopper devices gave -5.75 uV, and
    the schematic with only `pre_layout=0` on its chopper devices -5.74 uV. Cause: Magic's extraction marks
    its devices `pre_layout=0`, for which the kit drops the switches' fringe capacitance and 10 nm of overlap,
    so their edge charge changes; CH2 put that charge into FB (990 Ohm) and REF (10 Ohm), and the unequal
    source resistances turned it into offset. Fix: CH2's REF side through a 991 Ohm rppd (R1 || R2). On the
    schematic the floor is then +0.11 uV, and +0.29 uV with `pre_layout=0` on the switches. The extracted
    floor is within 1 uV of the schematic's at every corner: +0.88 against +0.11 uV (tt), +3.05 against +2.14
    uV (slow_cold), -2.03 against -2.58 uV (fast_hot). Failure 6 tried the same resistor on the first cut,
    whose floor of -12.5 uV came from terms after the demodulator.
46. **Two offset runs at slow_cold were not settled at 110 us with the redrawn core.** CI run of commit 5ac06c1:
    slow_cold samples 9 and 15 gave no figure, their last two 4-period means differing by 0.59 and 0.52 mV at
    OUT against 0.5 mV. The redrawn core's extra instances change every later mismatch draw, and these two
    samples start the chopped loop 163 and 141 mV from their end value (the held raw offset), so at slow_cold's
    14 us time constant the last 20 us still moved. Fix: the offset runs last 120 us (about 6 CPU-minutes more
    in CI); the same two runs then settle (see the README's CI time).
47. **The model's phase-2 hold found the macro off at slow_cold.** CI run of commit 5ac06c1, model bench,
    slow_cold: the phase-2 operating point failed Newton, gmin and source stepping, and the transient fallback
    gave an idle macro (0.02 uA, p2 at 0.33 V), which the model rejected. A fresh operating point there starts
    from phase 1's nodesets, and the redrawn core tipped it over. Fix: the deck sweeps the clock input up from the
    phase-1 hold (`dc vck`), so every point starts from the one before.
48. **The model's chopped gain runs stopped at clock edges on the redrawn core.** Model bench, gain deck at
    +5 mV: slow_cold stopped with 'timestep too small' at bl 30 ns after the edge at 45 us (chgtol 1e-13,
    trtol 3); with chgtol 1e-14 slow_cold completed and fast_hot stopped 12 ns after the edge at 22.5 us, and
    tmax 50 ns stopped at 5 us. Not root-caused, as in failures 34, 36, 42 and 43. Fix: trtol 4 in the model's
    gain deck. All six runs (three corners, +/-5 mV) complete, and at slow_cold OUT agrees with the chgtol
    1e-14 run within 3 uV. An rshunt of 1e10 also completed but moved OUT by 0.7 mV, and was not taken.
49. **Offset runs from the chopped-mean start stopped at clock edges.** The offset bench with its start at the
    chopped mean (minus the raw offset in series with INP for the run's operating point, see the attempts
    document, CI time, attempt 6): with the source as a B source ramping to 0 in 10 ns, fast_hot sample 7
    stopped with 'timestep too small' at node bl at 1.2512 us, 1.2 ns into the first rise of CLK; with a
    pwl source in its place, slow_cold sample 4 stopped as well, at 63.7571 us, 2.1 ns into a fall. In both,
    the kit buffer that drives chop_ck (benches/control_run.inc) is switching, with its input at 0.40 and
    0.51 V. Both stops are reproduced by runs cut at 1.4 and 6 us. Both go away with a CLK ramp a little off
    4 ns (3.99 or 4.01 ns for fast_hot 7, 3.9 or 4.1 ns for slow_cold 4) and with tmax 50 ns, and both stay
    with itl4 of 4 or 6. fast_hot 7 also goes away with trtol 2, chgtol 1e-12, reltol 1e-3, trap or maxord
    1, and stays with itl4 40, bypass off, no rshunt, gmin 1e-15 and a 20 to 100 ns ramp of the start
    source. With the bench's elements moved after the macro, ngspice names the READY buffer's inner node in
    place of bl, so the node it names is only the first free node that has not converged. slow_cold sample
    4 also stopped in earlier runs of make offset-ends, cmrr-mismatch and gain-mismatch (failure 43 and the
    pending list). Not root-caused. Newton fails at every smaller step from the last accepted point; the
    OSDI code of ngspice's public source (read, not tested, and not necessarily this machine's version)
    hands the kit's devices the last iterate and state rather than a prediction, which would fit. Fix: the start source ramps to 0 in 5 ns. All 60 runs of 60 us then complete; slow_cold
    sample 4's stop lay after 60 us, and all 60 runs of make offset-ends complete too.
50. **OUT fell below REF while the clamp held it.** wakeup bench on commit aa0e0b3, every wake-up: while the
    bias started, OUT fell 252 mV (tt), 273 mV (slow_cold) and 203 mV (fast_hot) below REF, lowest 13 to 24 us
    after EN. Cause, from 0 V meters on a copy of the sense amplifier (60 us runs at tt and slow_cold): X starts
    at AVDD and slews about 1 V to its hold level, and during the slew the hold's replica sink discharges Cc
    through the hold switch while the replica diode carries almost nothing. The output PMOS copies that diode
    eight times, so at the lowest point at tt it carried 6.0 uA against the sink's 37.4 uA. The load and divider
    took 27 uA of the difference, the 30 kOhm clamp 8 uA and Cc's OUT side 4 uA. A second clamp leg was tried on
    a copy: a 60-80 Ohm transmission gate from OUT to REF whose gates ramp in about 6 us after run falls and
    drop at once at the release (eight devices). OUT then stayed within 3.3 mV (tt), 4.1 mV (slow_cold) and 2.7
    mV (fast_hot) of REF, REF carried the difference instead (100 ns mean up to 50.8 uA), and the wake-up times
    and the supply rows at fast_hot did not move. Driving the sink's gate from a copy of the hold's diode
    current was also tried; the sink then settled about 3 % above the output PMOS (not traced further) and OUT
    stayed 50-52 mV low. Neither was adopted. The dip lies inside the clamp, READY is low throughout, and OUT
    is back at REF before the release, while the leg adds eight devices to every whole-circuit run (an
    estimated 3 % of make test's CPU time, from the flag's 27 devices at 14 %; not measured), and the flag had
    already taken make test near its budget. The datasheet states the cause.

## Lost-clock flag and run (block bench, sequencer and whole circuit)

51. **Clearing the flag's comparator with a bare switch pulled a node below VSS.** clkmon block bench at tt,
    first form of the cell: a switch that cleared the comparator's first stage on each clock edge pulled it
    down 2 V in 0.2 ns, and the second stage's gate coupling drove its output, held only by a 170 nA load, to
    -0.32 V. Fix in that form: the clear went through a 0.5 uA sink from vbn, a 60 ns fall. The slimmer cell of
    failure 52 has no clear at all; its comparator recovers within 0.26 us of the first edge back.
52. **The flag added over a third to the CPU time of every chopped run.** Offset bench at tt, samples 1 and 2,
    beside the same runs of the macro without the flag at the same load: 110.7 against 80.6 s of user time.
    Two causes: with the flag's nodes unguided the macro's operating point needed gmin and source stepping
    (about 7,000 more iterations a run, and at slow_cold it failed), and its 37 devices raised the time of
    each iteration by about 15 %. Fix: nodesets for the flag's nodes (make opguess, first seeded by hand with
    tt's values for the new nodes), and a slimmer cell of 27 devices: a capacitive kick from ck_a resets the
    timer in place of a delayed inverter and a series pair, RT is one rppd with three bends, and the
    comparator has no clear. Afterwards 84.5 against 74.1 s (+14 %). Every flag row holds at the three corners
    and the five crossings.
53. **An inverter on the comparator's output drew 6 uA while the flag was tripped.** clkmon block bench at tt,
    the slimmer cell with an inverter in place of the second stage: 5.7 uA from AVDD while tripped. Cause:
    after a trip the timing capacitor goes on charging at 34 mV/us, so the pair stays near balance and its
    output sits between the rails for tens of microseconds. Fix: the second stage against a load of four
    units from vbp, as in the first form, which bounds the current: 1.09 uA while tripped.
54. **A nodeset on a node that no longer exists stops the run.** Offset bench at every corner after the flag's
    node names changed: ngspice stopped with '.nodeset syntax error' on the old names (and earlier on
    xa.xa.xm.run, when run was renamed run_a). Fix: make opguess after every change of node names; the stale
    lines are dropped before the first regeneration.
55. **The powered-down macro's operating point failed for a mismatch sample with the flag in.** `make
    clock-loss` (wakeup bench at +10 mV, two mismatch samples a corner), tt sample 2: gmin and source
    stepping and the transient operating point failed with EN low at full supply; the other five runs
    converged. The same deck without the flag's instance converged, but only by source stepping, and pull-downs
    on the flag's two nodes that float with the bias off (the reset kick and the comparator's tail) did not
    help, so the flag tipped an operating point that was already fragile (failure 31). Fix: the wakeup bench
    starts from the supplies' 5 us ramp, as the supply bench does, with EN rising at 10 us as before. All six
    runs of make clock-loss then complete. The peak REF current from EN on (row ref_wakeup) fell from 62.0 to
    37.0 uA at tt, 56.8 to 31.1 uA at slow_cold and 45.4 to 42.5 uA at fast_hot: the spike about 0.3 us after
    EN that sets it is smaller after the ramp than after the DC start. Why was not traced.
56. **The model's phase-2 hold stopped at the clock level shifter's flip.** Clean-clone CI run of commit
    269f64c, model bench at slow_cold: the DC sweep of the clock input from the phase-1 hold (failure 47)
    stopped with 'timestep too small' at vck = 0.55 V, where the clock level shifter flips; steps of 0.002
    and 0.03 V stopped there too. Copies of the deck showed the sweep to be fragile, not broken by one change:
    it passed with the earlier nodesets and no flag, and stopped with either the new nodesets or the flag.
    Fix: phase 2 is a 200 us transient from the phase-1 hold with CLK stepping high at 1 us, 15 of the loop's
    time constants at slow_cold. At tt OUT - REF in phase 2 is -7.387 uV against -7.380 uV from the sweep, and
    every model figure is unchanged at the three corners (model_agreement 0.0283, 0.0449, 0.0209 pp).

57. **The offset floor at fast_hot stopped at a clock edge.** Offset bench without mismatch at fast_hot on commit
    aa0e0b3 (a copy, while the nodesets of failure 35 were worked out): 'timestep too small' at node bl, 1.2 ns
    into a rise of CLK, at 16.25 us with the old nodesets and with the first new set, and at 31.25 us after a
    0.1 mV rounding change in them. The operating point converged directly, so this is failure 36's class, not
    failure 35's. Not root-caused. With the flag in the macro (commit 1cf9138) the same run completed in every
    `make opguess` run (-2.02 uV); CI runs mismatch samples only, which all complete.

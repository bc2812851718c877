# Attempts at rows not yet met

We record here each binding row that is still missed, attempt by attempt, with the run that measured it
and its figure. A row can be called out of reach only after three recorded attempts. The offset row's
attempts 1 and 2 are from the schematic, attempts 3 and 4 from the whole circuit with the core's extraction
(capacitance only), the first drawing and the redrawn core.

## offset (input offset, worst of 20 fixed-seed mismatch samples, at most 50 uV at every corner)

**Attempt 1** (the first cut as committed with this file). Figures are from the CI run of `make test`
(`signoff run signoff/armodo.toml`) on a clean clone:

- tt: 20 samples, worst 54.9 uV (sample 12); the next worst 42.5 uV.
- fast_hot: 20 samples, worst 56.1 uV (sample 12).
- slow_cold: no figure. 18 of the 20 transients stopped with 'timestep too small' at a clock edge in the
  first 10 us (nodes bl or clk named); the other 2 were not settled at 250 us (their last two 10-period
  means differ by 0.66 and 0.70 mV at OUT, more than the 0.5 mV that a tenth of the limit allows).
- Without mismatch (`make floor`, tt, the clock's high time 2.505 us): -12.6 uV, ripple 1.0 mVpp. The
  architecture expected a numerical floor below 2 uV; this figure holds the design's systematic residual
  offset too, and the two were not separated (a run at a tighter chgtol would tell).

For the next attempt we planned, in this order:

- The systematic -12.6 uV, from the charge injection of CH1 and CH2 (switch sizes and complementary
  charge balance). A balancing resistor on CH2's REF side made it worse (-14.7 uV).
- The sample spread. Sample 12 at two corners points at one device pair (the CH switches, or the sinks'
  raw offset times the phase-width error).
- The transient's robustness at slow_cold.
- A longer hold for slow_cold's settling from the supply ramp.

**Attempt 2.** We reworked the sense amplifier (NMOS cascodes 40u/4u, cascoded folding sinks 200u/4u, dn
levelled to X, loads l = 2.5u, Cc 36.5 pF) and lengthened the core's input pairs to 400u/1u. The offset
bench ran from its own deck for each seed, one seed at a time, at chgtol 1e-16 and tmax 20n:

- tt: floor (no mismatch, `signoff sim ... offset --corner tt --samples 0`) -0.14 uV, ripple 1.0 mVpp.
- tt: samples 1 and 2 by `signoff sim ... --samples 2`: 5.03 and 3.34 uV. Samples 3-20 run per seed: worst
  12.8 uV (sample 7). Samples 11 and 18 stopped with 'timestep too small' at node clk (82 and 238 us).
- fast_hot: 20 samples, worst 15.3 uV (sample 7); ripple up to 69 mVpp.
- chgtol 1e-14 with tmax 100n stopped every run in the supply ramp (node clk, ~2-5 us), so it was not used
  here. The offset bench now starts from the running operating point at full supply, where these settings
  complete.

**Attempt 3.** The whole-circuit benches now simulate the drawn core's extraction. With it the floor first
moved to -31.7 uV at tt: four phase lines ran beside gate and output nets in the core's channel (failure
30 in the failures document). We gave AVDD, the phase lines and VSS rows of their own in the channel, and
the offset bench now starts from the running operating point at full supply, chopping from 2.5 us, and runs
180 us at chgtol 1e-14 and tmax 100 ns. Figures are from the sign-off run of `make test` (8 cores, the
commit that added the REF pin rows and the supply bench's settings):

- tt: 18 of 20 samples, worst 20.7 uV (sample 8). Samples 4 and 18 fail the DC operating point (gmin
  stepping, source stepping and the transient fallback, 'trouble with node bl'), so the row has no value.
- slow_cold: 19 of 20 samples, worst 23.3 uV (sample 8). Sample 12 stops with 'timestep too small' at node
  bl at 77.5 us.
- fast_hot: 20 of 20 samples, worst 18.7 uV (sample 8).
- Without mismatch at tt (`signoff sim signoff/armodo.toml offset --corner tt --samples 0`): -8.36 uV.
  The tight settings (chgtol 1e-16, tmax 20 ns, `make tight`) gave -8.29 uV, and samples 1 and 2 -1.35 and
  -6.31 uV against -1.43 and -6.39 uV at the CI settings, so the settings agree within 0.1 uV.

Every sample that completes meets the row at every corner and the aim of 25 uV. The row stays open for the
three runs that give no value. In trials, `.nodeset` guesses for vbp, vbn, X and OUT mended sample 4's
operating point but not sample 18's, and a start from the supply ramp with the clock held until 7.5 us
stopped at slow_cold during the ramp, again at node bl.


**Attempt 4.** The core is redrawn with fingers twice as wide (its extraction holds 132 MOS in place of
264), the benches that start from the running state include nodesets from the three corners' operating
points (benches/opguess.inc, `make opguess`), and the offset, cmrr and gain benches run at chgtol 1e-13,
trtol 3 and tmax 100 ns. Figures are from `signoff sim signoff/armodo.toml offset --samples 20` on the
committed design, which runs the sign-off's decks and seeds; the clean-clone CI run gave the same figures:

- tt: 20 of 20 samples, worst 21.0 uV; samples 4 and 18, which failed the operating point in attempt 3,
  give 9.6 and 15.9 uV.
- slow_cold: 20 of 20 samples, worst 22.4 uV.
- fast_hot: 19 of 20 samples, worst 20.2 uV. Sample 1 stops with 'timestep too small' at 25.0065 us,
  inside the falling edge of the bench's clock buffer (failure 34 in the failures document).
- Without mismatch at tt: -8.92 uV (`make floor`). `make tight` (the same deck at chgtol 1e-16 and tmax
  20 ns) gave 8.912, 3.115 and 14.997 uV on the floor and samples 1 and 2, against 8.922, 3.139 and 15.006
  uV at the present settings.

At chgtol 1e-13 with the default trtol, the sign-off run lost 11 of 60 samples the same way, and with 1 pF
at each bridge output 9. The row stays open for the one run that gives no value; every run that completes
meets it and the aim of 25 uV.

**Attempt 5** (met). One bench clock with 4 ns edges (benches/clock.inc), trtol 3 kept, and runs of 110 us
whose figure is the mean of the last 4 periods, checked against the 4 before (failure 36 in the failures
document). Figures are from `signoff sim signoff/armodo.toml offset` on the committed deck, which runs the
sign-off's deck and seeds:

- All 60 runs complete. Worst 20.74 uV at tt, 21.67 uV at slow_cold and 20.08 uV at fast_hot, sample 15
  at each corner (the clean-clone CI run of commit cc28781 gave the same figures).
- The shorter run moves no figure by more than 0.4 uV. The floor at the three corners and samples 1 to 5
  at each corner ran to 180 us; their 4-period figures at 110 us differ from the 10-period figures at 180
  us by at most 0.40 uV (slow_cold sample 1), 0.14 uV at tt and 0.03 uV at fast_hot, and by 0.00 uV on
  the floors (-8.945, -10.301 and -8.046 uV).
- `make tight` (chgtol 1e-16, tmax 20 ns) gives -8.910, -3.256 and -14.951 uV on the floor and samples 1
  and 2 at tt, against -8.941, -3.345 and -14.967 uV at the CI settings: within 0.09 uV.

## CI time (make test at most 150 CPU-minutes)

This is the architecture's budget (Budgets, CI time), not a row of the specification, and it is kept here
with the rows because it is not met.

**Attempt 1** (the first cut, schematic, chgtol 1e-16, 250 us offset runs from the supply ramp): CI took 54
and 59 minutes on 8 cores, about 400 CPU-minutes.

**Attempt 2** (chgtol 1e-14, tmax 100 ns, offset and cmrr from the running operating point, offset 180 us,
the core's extraction with 264 MOS): make test took 446 CPU-minutes and 75 minutes on 8 cores.

**Attempt 3** (the core redrawn with 132 MOS, chgtol 1e-13 on every chopped bench except supply, nodesets
for the benches that start from the running state): make test took 170 CPU-minutes and 24 minutes on 8
cores, with 11 offset samples and the cmrr run at tt stopping early (failure 34). Adding trtol 3 to the
offset, cmrr and gain benches, which their robustness needs, raised the offset set to 124 CPU-minutes
(7,462 s for 60 samples, ~124 s a sample against the 70 s budget). The whole of make test then takes
203 CPU-minutes in the final clean-clone CI run (the README's CI time), the offset set ~114 of them.

The offset set alone is about 60 % of the total. Each sample simulates 180 us, of which 100 us are the two
10-period windows of the settledness check and most of the rest the loop's settling from the operating
point with the choppers held (up to ~1.4 mV input-referred at the start). A whole-circuit time point costs
in proportion to the ~257 MOS devices, about 125 of them outside the core.

**Attempt 4** (met). The bench clock's 4 ns edges, trtol 3 and runs measured over 4 chopper periods (offset
attempt 5 above): the offset runs end at 110 us, cmrr at 240 us, the system bench at 580 us and the wake-up
bench at 350 us. The system bench's levels were sized on a run of the 850 us deck at slow_cold: after a 1 V
step the 4-period mean is within 0.03 mV of the level's final mean 160 us later, and within 0.01 mV at the
+10 mV level's end at 260 us; the gain error moved from 0.0450 to 0.0470 % at slow_cold. The cmrr levels
were sized on a run of the 400 us deck at slow_cold: 120 us into each level the 4-period means are within 0.3
uV at OUT of the 10-period means at the levels' ends, against a change of 43 uV between the levels. The model bench (7.6 minutes), the flow (0.8) and the
dead-time fault (about 5) came in at the same time. make test took 143.3 CPU-minutes on 8 cores in the
clean-clone CI run of commit cc28781 (the README's CI time).


**After attempt 4** (the redrawn core, commit e25cfd2). The offset runs were lengthened to 120 us because two
slow_cold samples of the new draws were not settled at 110 us (failure 46), and the model's gain deck runs at
trtol 4 (failure 48). make test took 148.9 CPU-minutes (8,880 s user and 53 s system) and 20.0 minutes in the
clean-clone CI run on 8 cores, with `make gain-mismatch` and `make offset-ends` running beside it at nice 19
for most of that time, so the figure may be a little high. It is within the budget with 1.1 CPU-minutes to
spare; the 2-core time of this commit was not measured.

**Attempt 5** (not met). The clean-clone CI run of commit b2c688a (the circuit and benches of e25cfd2, nothing
else running) took 177.4 CPU-minutes (10,579 s user and 67 s system) and 24.1 minutes on 8 cores. The model
bench's own CPU count for the same decks was 12 % higher than in the e25cfd2 run an hour before (185-188 s
against 164-167 s a corner), so the machine's speed moved between the two runs. Either way, the margin that
attempt 4 left is gone with the 120 us offset runs and the redrawn core. A tmax of 200 or 250 ns in place of
100 ns saved only 5 % of one offset run (slow_cold sample 15: 77.9 s of CPU against 74.0 and 74.9 s, offset
within 0.002 uV), because the steps sit at the clock edges; it was not taken. Not yet tried: a cheaper start
for the offset runs, whose first ~100 us are the loop settling from the held raw offset.

**Attempt 6** (met, commit 6a27d3b). A cheaper start for the offset runs and a shorter wake-up run. The offset
deck solves the held operating point once, then puts minus the raw offset that it shows in series with INP
for the run's own operating point, so OUT starts at REF and the Miller capacitor at the chopped mean's charge;
the source ramps to 0 in 5 ns, and CLK's first rise comes a quarter period in, so that the ripple's triangle
starts at its middle. Only the residual offset is left to settle. In 100 us runs of the first form of the
start (59 samples; failure 49), the 4-period means ending at 60, 70, 80 and 90 us lie within 0.45, 0.21, 0.09
and 0.03 uV of those ending at 100 us, lower in magnitude (slow_cold sample 20 the farthest), and every run
passes the settledness check at 60 us; the committed form gives the same 60 us figures within 0.02 uV. The runs
end at 60 us. With the held start the same runs needed 120 us (slow_cold sample 1 was still 0.23 uV from its
end value there). The wake-up bench ends at 300 us: at 280, 300 and 350 us its six runs give the same
settling times and final outputs within 8 uV. The first forms of the start (a B source, then a pwl source, each
with a 10 ns ramp) stopped one and two samples at clock edges (failure 49). `make test` on the tree of this commit took 121.6 CPU-minutes (7,245 s
user and 53 s system) and 16.3 minutes on 8 cores with nothing else running: offset set 45.1, system 22.7,
wake-up 17.5, supply 11.1, cmrr 9.3 and model 8.9 CPU-minutes by the runs' folders. The same machine's speed
moved within the day: the armodo configuration alone took 177.8 CPU-minutes an hour earlier with 80 us
offset runs and 350 us wake-up runs; the cuts account for about 23 of the 59 CPU-minutes between the two, and
the benches that did not change ran 15 to 30 % faster in the second run.

**With the lost-clock flag** (met, commit 5c58495). The flag's first form (37 devices) added 37 % to each
chopped run: its nodes, unguided, sent the macro's operating point through gmin and source stepping, and
each iteration cost about 15 % more. Nodesets for its nodes and a slimmer cell of 27 devices brought that to
14 % (failure 52). The clock loss runs in the +10 mV wake-up runs alone. The clean-clone CI run took 142.3
CPU-minutes (8,483 s user and 56 s system) and 19.2 minutes on 8 cores, and 140.5 CPU-minutes and 70.9 minutes on 2 cores (`taskset -c 0,1`).
A second clamp leg that kept OUT at REF during the clamp (failure 50) was not taken, partly because it would
have added an estimated 3 % more (eight devices, against the flag's 27 at 14 %; not measured).

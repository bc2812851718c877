# Design review table

Each finding of the design review of the plan (Armodo design review, findings DR1 to DR10) and each case of
the second review of the plan, with the bench, test or run that shows it handled and its state now. The
sign-off configuration is signoff/armodo.toml; figures are from the schematic (no block is drawn yet) and
name their run. "CI run" is `signoff run signoff/armodo.toml` as `make test` calls it; its figures are in
build/signoff/armodo/report.json and the README's table.

| finding | handled by | shown by | state |
|---|---|---|---|
| DR1 X could not sit at an NMOS output gate at fast_hot | PMOS common-source output stage (cells/sense.spice), X near AVDD - 0.9..1.2 V | gain_error and function rows at fast_hot (system bench); the loop bench prints X's room to its window at both output extremes (x_room_p, x_room_n, x_room_min_v): >= 0.44 V at every corner (`signoff sim ... loop`, tt, slow_cold, fast_hot) | handled: gain_error 0.11-0.17 % and function 0.21-0.33 % FS at every corner (CI run) |
| DR2 Gm2's chopped gate capacitance loads FB | input devices 300u/0.5u in moderate inversion: gm ~0.86 mS, gate capacitance ~0.5 pF each, stated in cells/core.spice | gain_error at every corner (system bench) | handled: gain_error <= 0.17 % (CI run); the gate capacitance is an estimate, not measured |
| DR3 the supply benches would count the bridge | every bench has the bridge on its own source and the macro's AVDD pin on its own 0 V source (Vidd) | system (idd_on_ua) and supply (idd_off_ua) benches as written | handled |
| DR4 the clamp fought a live output stage | while run is low: X held at AVDD, output sink gate and NMOS cascode gates pulled to VSS, OUT clamped to REF by a transmission gate (cells/sense.spice) | wakeup bench: iref_clamp_peak_ua (REF pin current from EN to READY) and t_settle_us at +10 and -10 mV; supply bench: after_run phase | handled: t_settle 170-240 us at both signs (CI run); the REF pin's peak current from EN to READY is 64-74 uA, a transient within the pin's +/-110 uA (its cause, charge at EN, was not looked into) |
| DR5 the output stage could not source full scale at slow_cold | sink of 20 vbn units: 200 uA at tt, ~160 uA at slow_cold (bias x0.8), PMOS keeps ~50 uA at REF - 1 V | gain_error and function at slow_cold (system bench) | handled: 0.170 % and 0.329 % FS at slow_cold (CI run) |
| DR6 a missing or low DVDD left the level shifters undefined | fail-safe shifter: weak gated NMOS on out, weak pull-up on the complement node (cells/lvlshift.spice) | supply bench, dvdd_off phase at 105 C (idd_off); lvlshift bench: out_v_dvdd0 and shifter_failsafe row | handled: idd_off 0.012 uA worst at 105 C over four off phases (CI run); shifter_failsafe met at every corner and crossing after the pull-up's redesign (`signoff sim`; idd_off is from the CI run before it) |
| DR7 the sequencer resets only on EN | EN is the macro's reset and power-good (integration rule in the README); the bias starts on any supply ramp | logic_bench (reset test from unknown flops with EN low, fails on any unknown output); startup row (AVDD ramp case) | met: logic_bench failures = 0; startup 12.15 / 10.07 / 12.75 us (bias block bench) |
| DR8 period means from READY on included the settling tail | each level held >= 250 us, measured over its last 10 whole chopper periods, printed only if the 10 periods before agree within a tenth of the row's limit at OUT (measure/periods.py, measure/figures.py) | tests/test_measure.py: a known settling waveform (not settled, then settled), both signs, a window outside the record, garbled and missing records; every output row | handled; tests pass |
| DR9 Cc was sized from typical Gm | Cc = 55 pF (four cmim), crossover 7.1-8.2 kHz at slow_cold, 8.7-9.5 kHz at tt (loop bench) | wakeup row at slow_cold | handled: 240 us at slow_cold (CI run) |
| DR10 the bench set did not fit 30 minutes of CI | offset and cmrr run the analog top with the sequencer's outputs at run levels, chopping from t = 0; gain, function and idd_on share one whole-circuit run per corner; chgtol = 1e-16 | the CI time in the README; the floor run (`make floor`) | open: signoff run took 54 minutes on 8 cores, an offset sample ~4-5 min, a system run ~25 min; the floor run gave -12.6 uV at tt, above the expected < 2 uV (signoff/pending) |

## Second review of the plan

Cases found by reading the plan; each was run or checked as said.

| case | what was done | shown by | state |
|---|---|---|---|
| 1. Level shifters stay latched on when DVDD is lost during run | the shifter has a pull-up to AVDD on its complement node (a PMOS gated by DVDD under a diode-connected PMOS, 2-35 nA only while out is high, fully on once DVDD is gone), so the output side PMOS turns off and out falls when DVDD goes; the supply bench has a fourth off phase, dvdd_lost: DVDD and EN collapse together during a run | lvlshift bench: out_v_dvdd_lost <= 0.35 uV with t_failsafe_us 1.73-1.86 us at the three corners and 1.55-2.02 us at the crossings (row shifter_failsafe); supply bench dvdd_lost phase in idd_off at 105 C | fixed |
| 2. Active current budget omits the 110 uA load current | idd_on_ua is defined as the highest period-mean AVDD pin current over the three input levels (measure/figures.py, tested in both orders); the output sink was cut from 24 to 20 units | idd_active row (system bench, tt) | fixed: 598 uA at tt, at the +10 mV level (CI run) |
| 3. CLK duty has no tolerance | the README's pin table gives CLK's high time as 2.5 us +/- 5 ns; the offset budget gains 2 x 5 ns / 5 us of the raw offset (8 uV at 4 mV raw) | the offset bench runs with the clock's high time at 2.505 us, the edge of that tolerance | fixed in the pin table and the bench; the offset row itself is still open (worst 56.1 uV) |
| 4. Model agreement can hide a sign slip | the system bench prints the signed gain gain_vv (tested: 99.7 and 100.3 both give 0.3 % of gain error but different gains); the model's row is to compare abs(G_model - G_transistor) in V/V, which is the difference of the signed errors | tests/test_measure.py (test_system_gain_error_and_signed_gain) | not built yet: the model is pending, with this rule in its pending entry |

## Crossings

Run once outside CI (`make crossings`, benches/crossings.toml), schematic, the short benches only:

| crossing | stability (pm_deg) | X's room (V) | noise (nV/rtHz, .noise estimate) | startup (us) |
|---|---|---|---|---|
| ss, 3.0 V, 105 C | 89.5 | 0.41 | 22.3 | 14.6 |
| ff, 3.0 V, 105 C | 89.5 | 0.40 | 21.8 | 13.9 |
| ss, 3.6 V, -40 C | 89.5 | 0.63 | 16.4 | 10.3 |
| slow_cold with passives at bcs | 89.5 | 0.39 | 15.8 | 11.7 |
| fast_hot with passives at wcs | 89.6 | 0.38 | 22.6 | 13.0 |

All within the specification's limits for these rows. The transient benches (gain, offset, CMRR, wake-up,
supply) were not run at the crossings. The level shifter's bench runs through this configuration (skew
<= 0.41 ns, static current <= 0.035 uA, output after DVDD loss <= 0.35 uV, power-up peaks <= 18 mV at the
five crossings). The chopper driver's crossings were run by its block bench in plain ngspice while it was
designed (dead time 13.2-21.2 ns, overlap 16.7-27.8 ns), not through this configuration.

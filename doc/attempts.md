# Attempts at rows not yet met

A binding row still missed is recorded here, attempt by attempt, with the run that measured it and its
figure; three recorded attempts are needed before a row can be called out of reach. All figures are from
the schematic.

## offset (input offset, worst of 20 fixed-seed mismatch samples, at most 50 uV at every corner)

**Attempt 1** (first cut as committed with this file; CI run of `make test`, `signoff run
signoff/armodo.toml`, clean clone):

- tt: 20 samples, worst 54.9 uV (sample 12); the next worst 42.5 uV.
- fast_hot: 20 samples, worst 56.1 uV (sample 12).
- slow_cold: no figure. 18 of the 20 transients stopped with 'timestep too small' at a clock edge in the
  first 10 us (nodes bl or clk named); the other 2 were not settled at 250 us (their last two 10-period
  means differ by 0.66 and 0.70 mV at OUT, more than the 0.5 mV that a tenth of the limit allows).
- Without mismatch (`make floor`, tt, the clock's high time 2.505 us): -12.6 uV, ripple 1.0 mVpp. The
  architecture expected a numerical floor below 2 uV; this figure holds the design's systematic residual
  offset too, and the two were not separated (a run at a tighter chgtol would tell).

What the next attempt should try: the systematic -12.6 uV first (charge injection of CH1/CH2: switch
sizes and complementary charge balance; the balancing resistor on CH2's REF side made it worse, -14.7 uV);
then the sample spread (sample 12 at two corners points at one device pair's draw: the CH switches, or the
sinks' raw offset times the phase-width error); the transient's robustness at slow_cold; and a longer
hold for slow_cold's settling from the supply ramp.

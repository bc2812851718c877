# Armodo

Armodo is a chopper-stabilised current-feedback instrumentation amplifier (CFIA), a hard macro on IHP
SG13G2 (sg13_hv devices, AVDD 3.0-3.6 V, -40 to 105 C). It reads a 1 kOhm resistive pressure bridge at a
gain of 100 (40 dB), untrimmed, and drives REF +/- 1 V into 10 kOhm and 20 pF. Both transconductors are
chopped at 200 kHz, so their offset and 1/f noise are moved to the chopper frequency and removed by the
demodulator in the sense amplifier; the gain is set by an rppd divider (R2/R1 = 99 from 20 identical units)
and the match of two identical, degenerated transconductors. The macro is powered down by default (EN low)
and wakes up through a sequencer that clamps the output to REF for 16 clocks, then starts chopping and
raises READY.

This is a first cut: every block is a hand-written SPICE subcircuit simulated as a schematic. No block is
drawn yet; the layout, the Python model, the sequencer's flow and the datasheet are pending
(signoff/pending).

## Block diagram

```
 INP,INN -[CH1]- Gm1: PMOS pair, Rdeg/2 per leg, tail --+--> sa --[CH3]-- NMOS cascodes --+
 FB,REF  -[CH2]- Gm2: identical, outputs crossed -------+--> sb --[CH3]-- NMOS cascodes --+
   ^                     rppd-degenerated folding sinks below sa, sb                     |
   |                     PMOS loads -[CH4]- PMOS cascodes: low-voltage cascode mirror, output X
   |                                  X -> PMOS common source + NMOS sink -> OUT
   |                                  Miller Cc (cmim, 55 pF) + Rz (rppd) from OUT to X
   +-- FB = REF + (OUT - REF)/100 from the R2/R1 unit array <--------------------------------+
 CLK,EN -> sequencer (DVDD) -> bias_en, chop_ck, ready -> 3 fail-safe level shifters -> bias, chopdrv, run
 chopdrv: p-phases (break-before-make) -> CH1, CH2;  q-phases (make-before-break) -> CH3, CH4
```

| file | block |
|---|---|
| cells/bias.spice | self-biased beta multiplier on rppd, start-up, power-down pulls |
| cells/core.spice | both chopped transconductors and the R2/R1 unit array |
| cells/sense.spice | folded-cascode sense amplifier with CH3/CH4, class-A output, Miller compensation, clamp |
| cells/chopdrv.spice | non-overlapping p-phases and overlapping q-phases from the chopper clock |
| cells/lvlshift.spice | fail-safe DVDD-to-AVDD level shifter (three in the macro) |
| cells/armodo.spice | the top that benches include, with estimated wire loads |
| layout/core.tcl | the drawn core, from the kit's device generators in Magic (`make layout`) |
| layout/extblock.py, layout/png.py | EXTBlock over the rppd resistors in the core's GDS; doc/core_layout.png |
| rtl/sequencer.sv | the wake-up sequencer (SystemVerilog); benches/sequencer.inc brings it into ngspice via d_cosim |
| benches/ | plain ngspice decks, one per bench of the sign-off |
| measure/ | period means, settledness and the transient benches' figures (Python), tests in tests/ |

## Pins

| pin | dir | what |
|---|---|---|
| AVDD, VSS | supply | 3.0-3.6 V |
| DVDD | supply | 1.08-1.32 V, the sequencer and the level shifters' inputs |
| INP, INN | in | bridge outputs, +/-10 mV differential, common mode AVDD/2 +/- 0.25 V |
| REF | in | AVDD/2 from the system; returns the load and divider current |
| OUT | out | REF + 100 (V(INP) - V(INN)); tied to REF through the clamp while not running |
| CLK | in | 200 kHz chopper clock at DVDD; high time 2.5 us +/- 5 ns (the phase widths follow it: 5 ns of error leaves 2 x 5 ns / 5 us of the raw offset, ~8 uV at 4 mV raw) |
| EN | in | high runs, low powers down at once; it is the macro's reset |
| READY | out | high from the end of the clamp, when chopping starts |

**Integration rule:** EN is the macro's reset and power-good. Keep EN low until AVDD and DVDD are both in
range; the sequencer starts from unknown flops otherwise.

## Results

Every figure in this table is from the schematic (the whole-circuit benches do not simulate the drawn core yet), from one `signoff run signoff/armodo.toml`
(`make test` on a clean clone of the first cut, 2026-12-22), worst over the corners tt, slow_cold and
fast_hot unless said; "open" rows stand in signoff/pending. Noise is an estimate from .noise with the
choppers held, and is labelled so by its bench.

| row | limit | figure (worst corner) | state |
|---|---|---|---|
| gain_error | <= 0.5 % | 0.170 % (slow_cold); 0.121 % tt, 0.110 % fast_hot; signed gain 99.83 / 99.88 / 99.89 V/V | met |
| offset | <= 50 uV, 20 samples | 54.9 uV (tt), 56.1 uV (fast_hot); slow_cold: 21 of 60 runs stopped ('timestep too small') or unsettled, and with the level shifter's new pull-up the runs complete but do not settle by 250 us (samples 1-3); -12.6 uV without mismatch (`make floor`, tt), -8.6 uV with the new pull-up | open (attempt 1) |
| cmrr | >= 100 dB | 109.8 dB (tt), 114.8 dB (fast_hot); 111.4 dB (slow_cold, `signoff sim` after the level shifter's new pull-up) | met |
| noise | <= 30 nV/rtHz | 20.7 (fast_hot); 19.0 tt, 17.2 slow_cold: estimate from .noise at 200 kHz | met |
| noise_stretch | <= 20 nV/rtHz | 20.7 (fast_hot) | stretch, missed at fast_hot |
| wakeup | <= 300 us | 240 us (slow_cold, +10 mV); 170-215 us elsewhere; READY 87.5 us after EN | met |
| idd_active | <= 650 uA at tt | 598 uA (tt, highest level +10 mV); 502 uA slow_cold, 738 uA fast_hot (not bounded) | met |
| idd_off | <= 1 uA at 105 C | 0.012 uA (fast_hot); the four off phases, DVDD lost during a run among them | met |
| function_tt, function | <= 1 % FS | 0.229 % (tt); 0.329 % (slow_cold) | met |
| stability | >= 45 deg | 89.5 deg (slow_cold); crossover 7.1-11.2 kHz, loop gain at 1 Hz 55-63 dB, X's room >= 0.44 V | met |
| startup | <= 40 us | 12.75 us (fast_hot) | met |
| logic_bench | 0 failures | 0 | met |
| chopper driver rows (project's own) | dead time and overlap 10-30 ns, widths within 2 ns | dead time 14.1-19.8 ns, overlap 18.6-24.9 ns, width mismatch 0.64 ns | met |
| level shifter rows (project's own) | skew <= 2 ns, static <= 0.1 uA, fail-safe <= 0.1 V, power-up peaks <= 0.1 V | 0.41 ns (slow_cold), 0.035 uA (fast_hot), 0.35 uV (fast_hot), 17 mV (slow_cold), from `signoff sim` at the three corners after the pull-up's redesign (not yet a CI run) | met |
| model_agreement, flow_drc, slack_slow, slack_fast | | not built yet | open |

Both planted faults (a start-up kick on the wrong node, a clamp one clock short) are caught: startup and
logic_bench fail with them.

## Core layout

![core layout](doc/core_layout.png)

The core (cells/core.spice) is drawn by layout/core.tcl and signed off by signoff/core.toml (kind analog).
Both choppers sit at the ends of the top rows, and the four input PMOS (400/1 um, two segments of 20 fingers
each, every segment in its own n-well tied to its source) form one common-centroid array (A B C D over
D C B A) between dummies. Below one routing channel are the split tails (T1 T2 | degeneration | T2 T1) and
the row of 20 R2/R1 units, R1's nine units placed so that their centroid and spread equal R2's. REF's pin
is on R1's bus.

| check | result |
|---|---|
| drc (the kit's KLayout deck), lvs, pex ("c") | clean, match, 1.80 pF of wiring capacitance |
| area | 26,460 um2 (238.3 x 111.0 um) |
| core_gain_error (coregain, extracted) | 0.0007 % tt, 0.0010 % slow_cold, 0.0005 % fast_hot (at most 0.5 %) |
| planted fault (one R2 unit 31.8 um instead of 34.8 um) | LVS still matches; core_gain_error 0.77 % at every corner |

The whole-circuit benches still simulate the core's schematic with estimated wire loads.

## Commands

    make test     # pytest, then `signoff run` on each configuration in signoff/, then signoff/pending
    make sim      # the whole circuit with the sequencer at the typical corner, with its figures

`make floor` runs the offset bench once without mismatch, `make logic` the sequencer's Icarus benches.
`make layout` builds build/gds/core.gds from layout/core.tcl (Magic, then EXTBlock), and `make layout-png`
renders doc/core_layout.png.
`.ci/run` installs what the checks use and calls `make test`.

The project needs `signoff`, the project's sign-off tool (on this machine's PATH), with ngspice 45,
Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT. The last line of `signoff run` is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## CI time

The whole of `make test` on this machine (8 cores) took 54 and 59 minutes in two clean-clone runs, nearly all of it `signoff run` (the
faults 11 s), against an aim of 30 minutes. An offset sample takes ~4-5 minutes (aim: 90 s) and a
whole-circuit system run ~25 minutes; both are open in signoff/pending.

# Armodo

Armodo is a chopper-stabilised current-feedback instrumentation amplifier (CFIA), a hard macro on IHP
SG13G2 (sg13_hv devices, AVDD 3.0-3.6 V, -40 to 105 C). It reads a 1 kOhm resistive pressure bridge at a
gain of 100 (40 dB), untrimmed, and drives REF +/- 1 V into 10 kOhm and 20 pF. Both transconductors are
chopped at 200 kHz, so their offset and 1/f noise are moved to the chopper frequency and removed by the
demodulator in the sense amplifier; the gain is set by an rppd divider (R2/R1 = 99 from 20 identical units)
and the match of two identical, degenerated transconductors. The macro is powered down by default (EN low)
and wakes up through a sequencer that clamps the output to REF for 16 clocks, then starts chopping and
raises READY.

The core (both transconductors, their choppers, degeneration and tails, and the R2/R1 array) is drawn, and
every whole-circuit bench simulates its extraction (capacitance only) with the other blocks as hand-written
SPICE subcircuits. The Python model, the sequencer's flow and the datasheet are not built yet
(signoff/pending).

## Block diagram

```
 INP,INN -[CH1]- Gm1: PMOS pair, Rdeg/2 per leg, tail --+--> sa --[CH3]-- NMOS cascodes --+
 FB,REF  -[CH2]- Gm2: identical, outputs crossed -------+--> sb --[CH3]-- NMOS cascodes --+
   ^                     rppd-degenerated folding sinks below sa, sb                     |
   |                     PMOS loads -[CH4]- PMOS cascodes: low-voltage cascode mirror, output X
   |                                  X -> PMOS common source + NMOS sink -> OUT
   |                                  Miller Cc (cmim, 36.5 pF) + Rz (rppd) from OUT to X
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
| cells/armodo.spice | the top that benches include, with estimated wire loads between blocks |
| layout/core.tcl | the drawn core, from the kit's device generators in Magic (`make layout`) |
| layout/extblock.py, layout/png.py | EXTBlock over the rppd resistors in the core's GDS; doc/core_layout.png |
| rtl/sequencer.sv | the wake-up sequencer (SystemVerilog); benches/sequencer.inc brings it into ngspice via d_cosim |
| benches/ | plain ngspice decks, one per bench of the sign-off, and the shared fixture (bridge, supplies, REF, clock, load) |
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

The sign-off run is `make test` on this design (8 cores): `signoff run signoff/armodo.toml`, every
whole-circuit bench with the core's extraction (capacitance only) and the other blocks' schematics, worst
over tt, slow_cold and fast_hot unless said. Noise is an estimate from .noise with the choppers held, and
is labelled so by its bench. Open rows stand in signoff/pending.

| row | limit | figure (worst corner) | source | state |
|---|---|---|---|---|
| gain_error | <= 0.5 % | 0.045 % (slow_cold); 0.033 % tt, 0.035 % fast_hot; signed gain 99.955-99.967 V/V | extracted core, sign-off run | met |
| offset | <= 50 uV, 20 samples | 57 of 60 runs: 23.3 uV (slow_cold), 20.7 uV tt, 18.7 uV fast_hot; tt samples 4 and 18 fail the operating point and slow_cold sample 12 stops at 77.5 us; -8.36 uV without mismatch (tt) | extracted core, sign-off run and `make floor` | open (attempt 3) |
| cmrr | >= 100 dB | 116.1 dB (tt); 118.5 slow_cold, 117.1 fast_hot | extracted core, sign-off run | met |
| noise | <= 30 nV/rtHz | 20.2 (fast_hot); 18.4 tt, 16.6 slow_cold, at 200 kHz; 0.1-10 Hz 53-66 nVrms | extracted core, sign-off run, estimate | met |
| noise_stretch | <= 20 nV/rtHz | 20.2 (fast_hot) | extracted core, sign-off run, estimate | stretch, missed at fast_hot |
| wakeup | <= 300 us | 185 us (slow_cold, -10 mV); 155-170 us elsewhere; READY 87.5 us after EN | extracted core, sign-off run | met |
| idd_active | <= 650 uA at tt | 608.7 uA (tt, the highest level); 510.6 uA slow_cold, 751.6 uA fast_hot (not bounded) | extracted core, sign-off run | met |
| idd_off | <= 1 uA at 105 C | 0.0129 uA (fast_hot), worst of four off phases | extracted core, sign-off run | met |
| function_tt, function | <= 1 % FS | 0.110 % (tt); 0.137 % (slow_cold) | extracted core, sign-off run | met |
| stability | >= 45 deg | 89.3 deg (slow_cold); crossover 10.4-15.2 kHz, loop gain at 1 Hz >= 73.3 dB, cascode VDS - VDSAT >= 0.16 V, X's room >= 0.44 V | extracted core, sign-off run | met |
| startup | <= 40 us | 12.75 us (fast_hot) | bias schematic, sign-off run | met |
| logic_bench | 0 failures | 0 | Icarus, sign-off run | met |
| chopper driver (project's rows) | dead time and overlap 10-30 ns, widths within 2 ns | dead time 18.7-25.7 ns, overlap 17.9-23.8 ns, width mismatch 0.56 ns | schematic, sign-off run | met |
| level shifter (project's rows) | skew <= 2 ns, static <= 0.1 uA, fail-safe and power-up <= 0.1 V | 0.41 ns, 0.035 uA, 0.35 uV, 17.1 mV | schematic, sign-off run | met |
| REF pin (project's rows) | <= 110 uA (100 ns mean) | 77.4 uA through the clamp and its release (tt); 46.8 uA when EN falls at +10 mV, 46.7 uA when DVDD is lost (fast_hot, 105 C) | extracted core, sign-off run | met |
| model_agreement, flow_drc, slack_slow, slack_fast | | not built yet | | open |

The planted faults are caught: a start-up kick on the wrong node fails startup, a clamp one clock short
fails logic_bench, and one R2 unit drawn 3 um short fails core_gain_error.

### Crossings

`make crossings` ran the short benches once, outside CI, at the crossings of the ranges (extracted core,
other blocks' schematics). Every row of these benches holds at every crossing:

| crossing | pm (deg) | loop gain at 1 Hz (dB) | cascode margin (V) | noise (nV/rtHz) | startup (us) | offset floor (uV) | dead time, overlap (ns) |
|---|---|---|---|---|---|---|---|
| ss, 3.0 V, 105 C | 89.4 | 67.4 | 0.14 | 21.8 | 14.6 | -11.5 | 24.9, 23.4 |
| ff, 3.0 V, 105 C | 89.4 | 70.1 | 0.17 | 21.3 | 13.9 | -9.6 | 23.1, 22.4 |
| ss, 3.6 V, -40 C | 89.4 | 78.0 | 0.45 | 15.8 | 10.3 | -8.4 | 21.1, 17.2 |
| slow_cold, passives at bcs | 89.3 | 74.9 | 0.18 | 15.3 | 11.7 | -8.8 | 19.0, 13.0 |
| fast_hot, passives at wcs | 89.5 | 71.7 | 0.14 | 22.0 | 13.0 | -8.7 | 25.7, 24.9 |

The level shifter's rows hold there too (skew <= 0.41 ns, static current <= 0.035 uA, power-up peaks
<= 17.3 mV). The loop gain at ss, 3.0 V, 105 C is 67.4 dB, under the 70 dB that the loop's plan aims at
(1/T is 0.043 % of gain error, inside the gain budget); it is listed, not a row.

`make recovery` ran once outside CI at tt without mismatch (extracted core): after 50 us at +30 mV (three
times full scale) the output is back within 0.1 % in 95 us, after an EN pulse low for 20 us in 165 us, and
with the clock held low for 30 us it never leaves the 0.1 % band (0.9 mV of drift without mismatch), all
inside the 300 us wake-up limit. Not run: these cases under mismatch or at the other corners, a supply dip,
a negative overdrive, and the gain over the mismatch set (`make gain-mismatch`, 20 whole-circuit runs).

## Core layout

![core layout](doc/core_layout.png)

The core (cells/core.spice) is drawn by layout/core.tcl and signed off by signoff/core.toml (kind analog).
Both choppers sit at the ends of the top rows, and the four input PMOS (400/1 um, two segments of 10 fingers
of 20 um each, every segment in its own n-well tied to its source) form one common-centroid array
(A B C D over D C B A) between dummies. Below one routing channel are the split tails (T1 T2 | degeneration | T2 T1) and
the row of 20 R2/R1 units, R1's nine units placed so that their centroid and spread equal R2's. REF's pin
is on R1's bus.

| check | result |
|---|---|
| drc (the kit's KLayout deck), lvs, pex ("c") | clean, match, 1.83 pF of wiring capacitance |
| area | 24,200 um2 (184.7 x 131.0 um) |
| core_gain_error (coregain, extracted) | at most 0.0010 % over the corners (at most 0.5 %) |
| planted fault (one R2 unit 31.8 um instead of 34.8 um) | LVS still matches; core_gain_error 0.77 % at every corner |

Every whole-circuit bench simulates this extraction. AVDD, the four phase lines and VSS have rows of their
own in the channel, so no gate or output net runs beside a phase line: with the phases packed among the
signals the offset floor at tt was -31.7 uV, and it is -8.4 uV now.

## Documents

doc/design_review.rst holds the review table (every finding, its failing case, severity, fix, the run that
covers it and its state), doc/failures.md the design failures met with their cause and fix, and
doc/attempts.md the attempts at rows not yet met.

## Commands

    make test     # pytest, then `signoff run` on each configuration in signoff/, then signoff/pending
    make sim      # the whole circuit with the sequencer at the typical corner, with its figures

`make floor` runs the offset bench once without mismatch and `make tight` the floor and two samples at
chgtol 1e-16 and tmax 20 ns, against which the benches' settings were checked. `make crossings` runs the
short benches at the crossings of the ranges, `make recovery` the recovery bench and `make gain-mismatch`
the gain over the 20-sample mismatch set, all outside CI. `make logic` runs the sequencer's Icarus benches.
`make layout` builds build/gds/core.gds from layout/core.tcl (Magic, then EXTBlock), and `make layout-png`
renders doc/core_layout.png, which is generated by layout/png.py and committed.
`.ci/run` installs what the checks use and calls `make test`.

The project needs `signoff`, the project's sign-off tool (on this machine's PATH), with ngspice 45,
Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT. The last line of `signoff run` is the verdict: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## CI time

The whole of `make test` took 446 CPU-minutes (75 minutes on 8 cores), from `/usr/bin/time` of the
sign-off run, and `.ci/run` on a clean clone 435 CPU-minutes (67 minutes on 8 cores, SIGNOFF OPEN with
every failure on the pending list, the core SIGNOFF PASS), against a budget of 150 CPU-minutes; the budget
is open in signoff/pending. Wall time of each
run in the sign-off run's folders, with about six runs at once (the sum, 577 minutes, overstates CPU time by
about 30 %):

| bench | runs | each | all |
|---|---|---|---|
| offset | 60 | ~5.1 min | 306 min |
| system | 3 | ~44 min | 133 min |
| wakeup | 6 | ~13.4 min | 80 min |
| cmrr | 3 | ~10.8 min | 32 min |
| supply | 3 | ~4.6 min | 14 min |
| chopdrv, lvlshift, loop, noise, startup | 3 each | 7-92 s | 12 min |
| logic, both faults, core.toml (drc, lvs, pex, coregain, its fault) | | | under 1 min |

The extracted core doubled the CPU time of each whole-circuit run: Magic extracts each finger, so the core
held 264 MOS devices in place of 44. The core has since been redrawn with fingers twice as wide, and its
extraction holds 132 MOS. The times above are from the earlier drawing.

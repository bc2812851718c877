# Armodo: chopper-stabilised instrumentation amplifier, IHP SG13G2

Armodo is a current-feedback instrumentation amplifier (CFIA) for a 1 kOhm resistive pressure bridge, delivered
as a hard macro on IHP SG13G2 with sg13_hv devices. It has a fixed gain of 100 (40 dB), set by an rppd divider
(R2/R1 = 99 from 20 identical units) and the match of two identical, source-degenerated PMOS transconductors.
Both transconductors are chopped at 200 kHz, so their offset and 1/f noise are moved to the chopper frequency
and removed by the demodulator in the folded-cascode sense amplifier. Nothing is trimmed. The macro is powered
down while EN is low and wakes up through a sequencer: the bias starts at once, the output is clamped to REF
for 16 clocks after a two-flop synchroniser, then chopping starts and READY rises. A lost-clock flag takes
READY low when CLK stops during a run and lets it rise again 16 clocks after CLK returns, while the amplifier
keeps running.

## Block diagram

```
 INP,INN -[CH1]- Gm1: PMOS pair, Rdeg/2 per leg, tail --+--> sa --[CH3]-- NMOS cascodes --+
 FB,REF  -[CH2]- Gm2: identical, outputs crossed -------+--> sb --[CH3]-- NMOS cascodes --+
   ^                     rppd-degenerated folding sinks below sa, sb                     |
   |                     PMOS loads -[CH4]- PMOS cascodes: low-voltage cascode mirror, output X
   |                                  X -> PMOS common source + NMOS sink -> OUT
   |                                  Miller Cc (cmim, 36.5 pF) + Rz (rppd) from OUT to X
   +-- FB = REF + (OUT - REF)/100 from the R2/R1 unit array <--------------------------------+
 CLK,EN -> sequencer (DVDD) -> bias_en, chop_ck, run -> 3 fail-safe level shifters -> bias, chopdrv, sense
 clkmon: timer reset by each rising edge of the shifted chop_ck -> clk_ok (open drain, DVDD) -> sequencer;
         hold (AVDD); READY = run and clk_ok and the recount of 16 clocks done
```

## Pins

| pin | direction | description |
|---|---|---|
| AVDD, VSS | supply | 3.0 to 3.6 V |
| DVDD | supply | 1.08 to 1.32 V, the sequencer and the level shifters' inputs |
| INP, INN | input | bridge outputs, +/-10 mV differential, common mode AVDD/2 +/- 0.25 V |
| REF | input | AVDD/2 from the system; returns the load and divider current (up to +/-110 uA) |
| OUT | output | REF + 100 (V(INP) - V(INN)) into 10 kOhm and 20 pF; tied to REF through the clamp while not running |
| CLK | input | 200 kHz chopper clock at DVDD, high time 2.5 us +/- 5 ns between the 50 % points |
| EN | input | high runs; low powers down at once and resets the sequencer |
| READY | output | high from the end of the clamp, when chopping starts; low while CLK is lost |

## Modes

| mode | entered by | bias | choppers | OUT | READY | AVDD current |
|---|---|---|---|---|---|---|
| off | EN low, at once | off | static in phase 1 | clamped to REF | low | under 1 uA at 105 C |
| clamp | EN rising | starting | static in phase 1 | clamped to REF | low | bias and first stage |
| run | 2 synchroniser and 16 clamp clocks after EN (about 90 us) | on | 200 kHz | REF + 100 Vin | high | about 610 uA at typical |
| lost clock | no rising edge of CLK for 14 to 22 us while running | on | static where CLK stopped | moves towards REF + 100 (Vin + raw offset) | low | as in run |
| recount | CLK's first rising edge after a loss | on | 200 kHz | back to REF + 100 Vin | high after 2 synchroniser and 16 recount clocks | as in run |

EN is both the macro's reset and its power-good. It must stay low until AVDD and DVDD are both in range,
because the sequencer starts from unknown flops otherwise. When DVDD is lost, the fail-safe level shifters turn
the bias off, clamp OUT to REF and hold the choppers static, whatever EN does.

CLK's high time sets the widths of the two chopper phases. An error of 5 ns leaves 2 x 5 ns / 5 us of the raw
offset in the output, about 8 uV at 4 mV of raw offset, so the offset is given below at both ends of the
tolerance.

If CLK stops while EN is high, the choppers rest in one phase and OUT moves towards REF plus 100 times the
raw offset of the transconductors, by up to 204 mV in 40 us over the mismatch samples run (`make clock-loss`).
The lost-clock flag then takes READY low. It times the gap since the last rising edge of the shifted chopper
clock: a capacitor charged by one bias-derived unit current reaches the voltage that sixteen such units set
across an rppd, so the timeout follows the product of a resistor and a capacitor, not the bias. It trips 14 to
22 us after the last rising edge over the corners and the crossings (READY fell 12 to 19 us after CLK's last
edge, a fall, in the wake-up runs), never at 180 or 220 kHz, and draws about 1 uA.
Chopping is not stopped and OUT is not clamped while READY is low. When CLK returns, the choppers resume at its
first edge, the flag clears within 0.26 us, and READY rises again after 2 synchroniser and 16 recount clocks
(90 us), by which time OUT is back within 0.014 % of its output before the loss. A second loss during the
recount restarts it. The system should read OUT only while READY is high.

A step of 0.1 V on AVDD alone moves the input-referred output by -0.098 uV at tt (120.2 dB), -0.171 uV at
slow_cold (115.3 dB) and -0.029 uV at fast_hot (130.8 dB), without mismatch (`make supply-step`). The step
itself kicks OUT for some tens of microseconds.

During the clamp, while the bias starts, OUT dips below REF by 0.20 V (fast_hot) to 0.27 V (slow_cold), lowest
13 to 24 us after EN, and is back at REF well before the clamp ends at 87.5 us. While X slews from AVDD to its
hold level, the hold's replica current charges Cc instead of the replica's diode, so the output PMOS, which
copies that diode, carries up to about 50 uA less than the output sink, and the 30 kOhm clamp lets OUT fall.
READY is low throughout.

## Electrical characteristics

Figures are from the sign-off run: `.ci/run` (`make test`) on a clean clone of commit 5c58495 (8 cores). Every whole-circuit bench simulates the drawn core's extraction (capacitance only) with the other blocks'
schematics, at tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, passives wcs) and fast_hot (ff, 3.6 V, 105 C,
passives bcs). A figure is the worst over the three corners unless a corner is named. Noise figures are
estimates from .noise with the choppers held, or from the model, as marked.

| parameter | limit | figure | worst corner | source |
|---|---|---|---|---|
| Gain error from 40 dB | <= 0.5 % | 0.032 % (signed gain 99.968 V/V); 0.017 % tt, 0.024 % fast_hot | slow_cold | extracted core, system bench |
| Gain error set by the core, 20 mismatch samples | <= 0.5 % | 0.170 % (sample 9); sigma 0.087 % tt, 0.090 % slow_cold, 0.084 % fast_hot | slow_cold | extracted core alone, coregain bench (core configuration) |
| Output error, +10, 0 and -10 mV | <= 1 % FS | 0.075 % FS; 0.035 % FS at tt | slow_cold | extracted core, system bench |
| Input offset, 20 mismatch samples, CLK high time 2.505 us | <= 50 uV | 24.4 uV (sample 9); 19.8 uV tt, 16.6 uV slow_cold | fast_hot | extracted core, offset bench |
| Input offset, 20 mismatch samples, CLK high time 2.495 us | <= 50 uV | 15.5 uV (sample 20); 12.3 uV tt, 15.4 uV fast_hot | slow_cold | extracted core, `make offset-ends` on commit 1cf9138 |
| Input offset without mismatch | | +0.87 uV tt, +2.96 uV slow_cold, -2.02 uV fast_hot (60 us runs, commit 1cf9138); on the schematic +0.1, +2.1 and -2.6 uV (110 us runs, commit ef9ec69, before the flag) | | extracted core, offset bench without mismatch (`make opguess`'s runs) |
| Input offset, stretch | <= 10 uV | 24.4 uV, missed | fast_hot | as above |
| CMRR at DC, 0.5 V common-mode step | >= 100 dB | 141.8 dB; 146.7 dB slow_cold, 146.4 dB fast_hot | tt | extracted core, cmrr bench, no mismatch |
| CMRR with mismatch, 20 samples at tt, samples 1-9 elsewhere | | 119.70 dB (sample 9); 120.52 dB slow_cold (8 of 9 runs), 119.94 dB fast_hot | tt | extracted core, `make cmrr-mismatch` on commit 5ac06c1, before the lost-clock flag |
| Input change for 0.1 V on AVDD alone | | -0.171 uV (115.3 dB); -0.098 uV tt (120.2 dB), -0.029 uV fast_hot (130.8 dB) | slow_cold | extracted core, `make supply-step` on commit 5ac06c1, before the lost-clock flag, no mismatch |
| Input noise at 200 kHz, bridge included | <= 30 nV/rtHz | 21.0; 19.3 tt, 17.5 slow_cold | fast_hot | extracted core, noise bench, estimate |
| Input noise at 200 kHz, stretch | <= 20 nV/rtHz | 21.0, missed by 1.0 | fast_hot | as above |
| Input noise, 0.1 to 10 Hz | | 58-77 nVrms | fast_hot | noise bench, estimate; model 57-74 nVrms |
| Input noise, 0.1 Hz to 1 kHz | | 553-666 nVrms, 1/f corner 0.16-0.52 Hz | fast_hot | model, from the model bench's parameters |
| Wake-up, EN until the 1-period mean of OUT stays within 0.1 % of its final value, +/-10 mV | <= 300 us | 190 us (-10 mV); 155-180 us elsewhere; READY 87.5 us after EN | slow_cold | extracted core, wakeup bench |
| AVDD current, running | <= 650 uA at tt | 609.7 uA; 511.5 uA slow_cold, 752.7 uA fast_hot (not bounded) | tt | extracted core, system bench |
| AVDD current, powered down at 105 C | <= 1 uA | 0.013 uA, worst of four off phases | fast_hot | extracted core, supply bench |
| Phase margin, OUT = REF +/- 1 V | >= 45 deg | 89.3 deg; crossover 10.2-15.8 kHz over both output extremes, loop gain at 1 Hz >= 68.9 dB (fast_hot) | slow_cold | extracted core, loop bench |
| Cascode VDS - VDSAT, X's room to its window | | >= 0.150 V; >= 0.467 V | fast_hot | extracted core, loop bench |
| Bias start-up to 99 % | <= 40 us | 12.75 us | fast_hot | bias schematic, startup bench |
| Model's gain error against the transistors | <= 0.1 pp | 0.045 pp; 0.028 tt, 0.021 fast_hot | slow_cold | model bench |
| Output ripple at OUT | | 2.20-2.36 mVpp at +/-10 mV; up to 72.0 mVpp at 0 mV with mismatch (sample 9) | fast_hot | system and offset benches |
| REF pin current, 100 ns mean | <= 110 uA | 42.5 uA from EN through the clamp's release; 46.4 uA when EN falls at +10 mV; 46.4 uA when DVDD is lost | fast_hot; fast_hot at 105 C | wakeup and supply benches |
| Chopper dead time and overlap | 10-30 ns | dead time 18.7-25.7 ns, overlap 17.9-23.7 ns, widths within 0.54 ns | | chopdrv bench, schematic |
| Level shifter | skew <= 2 ns, static <= 0.1 uA, fail-safe and power-up <= 0.1 V | 0.40 ns, 0.035 uA, 0.35 uV, 17.1 mV | | lvlshift bench, schematic |
| Sequencer bench and reset test | 0 failures | 0 | | Icarus |
| Sequencer, routed with the stock flow | 0 violations, slack >= 0 | 0 violations; slack +0.292 ns slow, +0.123 ns fast (both hold), 5 % derate | | flow bench |
| Lost-clock flag, last rising edge to clk_ok low and hold high | 10-30 us | 14.77-21.31 us (fast_hot, slow_cold); 14.30-22.02 us at the crossings | | clkmon bench, schematic; `make crossings` |
| Lost-clock flag, first edge back to clk_ok high | <= 1 us | 0.256 us | slow_cold | clkmon bench, schematic |
| Lost-clock flag, trips at 180 and 220 kHz | 0 | 0; the timer peaks at 26-38 % of its threshold | | clkmon bench, schematic |
| Lost-clock flag, AVDD current | <= 2 uA at tt | 0.92 uA; 0.80 uA slow_cold, 1.11 uA fast_hot | tt | clkmon bench, schematic |
| READY low after CLK's last edge, +10 mV | <= 30 us | 18.80 us; 15.38 us tt, 12.27 us fast_hot; 12.27-19.19 us over two mismatch samples a corner | slow_cold | extracted core, wakeup bench; `make clock-loss` |
| OUT at READY's return, from its settled output | <= 0.1 % | 0.00003 %; at most 0.014 % over two mismatch samples a corner | slow_cold | extracted core, wakeup bench; `make clock-loss` |
| Core area | | 35,960 um2 (250.6 x 143.5 um), DRC clean, LVS match | | core configuration |

The worst offset over both ends of CLK's tolerance is 24.4 uV, so the offset holds for a high time of 2.5 us +/-
5 ns. Some runs outside CI stopped with 'timestep too small' just after a clock edge and gave no figure: one
CMRR run (slow_cold sample 4) and two gain runs (signoff/pending). The loop gain at 1 Hz is
68.9 dB at fast_hot, under the 70 dB that the loop's plan aims at; its 1/T is 0.036 % of gain, inside the
gain error above.

## Main curves

![output against input](plots/transfer.png)

The output at +10, 0 and -10 mV at the three corners (system bench, period means), and its error in % of full
scale.

![wake-up](plots/wakeup.png)

OUT from EN at +/-10 mV at the three corners, and READY at tt (wakeup bench). The +10 mV runs go on through a
clock loss (CLK held low 291 to 331 us after EN): READY falls and returns 90 us after CLK does, and OUT, without
mismatch, hardly moves.

![offset](plots/offset.png)

The 20 mismatch samples at each corner at both ends of CLK's high-time tolerance (offset bench and `make
offset-ends`).

![noise](plots/noise.png)

Input noise density from the model at each corner (front end at 200 kHz plus the back end's white and 1/f noise
through the loop), with the noise bench's .noise estimate at 200 kHz dotted.

![core layout](core_layout.png)

The drawn core: both transconductors with their choppers, the common-centroid input array, the split tails and
the R2/R1 unit row.

The plots are generated by measure/plots.py (`make datasheet-plots RUN=...`) from the sign-off run's folders and
the offset set at 2.495 us, and the core picture by layout/png.py (`make layout-png`).

## Model

The model (model/) computes the gain as (Gm1/Gm2)(1 + R2/R1) T/(1 + T), the residual offset from CH1 and CH2's
injected charge into their source impedances, from the raw offset times the phase-width error and from the
post-demodulator term (g_o/Gm_d)(V(na) - V(nb)), the noise as the front end's white density at 200 kHz plus the
back end's 1/f noise, and the ripple as the raw offset integrated on Cc. Its parameters come from block
simulations that the model bench runs at each corner, beside a short chopped transient of the whole circuit at
+10 and -10 mV that gives the transistors' gain.

| corner | model gain (V/V) | transistor gain (V/V) | agreement (pp) | white noise (nV/rtHz) | 0.1 Hz-1 kHz (nVrms) |
|---|---|---|---|---|---|
| tt | 100.011 | 99.983 | 0.028 | 19.3 | 610 |
| slow_cold | 100.015 | 99.971 | 0.045 | 17.5 | 553 |
| fast_hot | 99.997 | 99.977 | 0.021 | 21.0 | 666 |

The gains are from the sign-off run's model bench, and the 0.1 Hz to 1 kHz noise from `python3 -m model.records`
on that run's parameters (the second step of `make model-records`). The one-second record at 0 mV gives the
model's 1 Hz to 1 kHz band within 1.1 %. The residual offset now carries CH2's REF side behind its balancing
resistor. Three gaps remain, so the model is not yet a substitute for the transistors on offset and ripple:

- The chopped model's gain sits 0.02 to 0.045 % above the transistors', while the held loop's gain (99.982 V/V
  at tt) is within 0.012 % of them at every corner.
- The demodulator's own injection (CH3, CH4) is left out. Without mismatch the model's residual offset is +1.17,
  +1.47 and +0.71 uV (tt, slow_cold, fast_hot) against the transistors' +1.66, +4.08 and -1.00 uV.
- The model's ripple comes from the raw offset alone, which is nil without mismatch, while the transistors show
  2.2-2.4 mVpp at OUT at +/-10 mV (edge spikes that grow with the signal). The one-second records carry no
  ripple for that reason.

* clkmon: lost-clock flag timeout, false trips, recovery and supply current

* SUPPLIES
* VMA and VMD measure clkmon's own AVDD and DVDD pins
Va avdd 0 {vdd}
VMA avdd avdd_m 0
Vd dvdd 0 {dvdd}
VMD dvdd dvdd_m 0

* BIAS
* The bias cell enabled, with the other blocks' gates as lumped loads as in the start-up bench
Ven ens 0 {vdd}
Ren ens en 2k
XB avdd 0 en vbp vbpc vbn vbnc bias
CP vbp avdd 20p
CPC vbpc avdd 2p
CN vbn 0 5p
CNC vbnc 0 2p

* CLOCK
* Segments in series at DVDD with 2 ns edges (times of the DVDD clock's rising edges):
* 200 kHz rising at 1 to 26 us, then held low; 200 kHz rising at 66 to 86 us, then a rise at 91 us and held
* high to 131 us; 180 kHz rising at 133.5 to 200.17 us; 220 kHz rising at 205.5 to 260.05 us, then held low.
Vs1 s1 0 PULSE(0 {dvdd} 1u 2n 2n 2.498u 5u 6)
Vs2 s2 s1 PULSE(0 {dvdd} 66u 2n 2n 2.498u 5u 5)
Vs3 s3 s2 PWL(0 0 91u 0 91.002u {dvdd} 131u {dvdd} 131.002u 0)
Vs4 s4 s3 PULSE(0 {dvdd} 133.5u 2n 2n 2.7758u 5.5556u 13)
Vs5 ckr s4 PULSE(0 {dvdd} 205.5u 2n 2n 2.2707u 4.5455u 13)
* 3 kOhm for a kit cell's output, then the level shifter as in the macro
Rck ckr ckd 3k
XL dvdd avdd 0 ckd ck_a lvlshift
Cw_ck ck_a 0 50f
* The chopper driver's input as its measured capacitance (3.9 fF at tt, the charge of an edge through
* 3 kOhm). An instance gave the same figures within 1 ns and 0.001 uA in about three times the CPU time.
Cd_ck ck_a 0 4f

* RUN
* high from the start, low from 262.5 us with the clock stopped
Vrun runs 0 PWL(0 {vdd} 262.5u {vdd} 262.505u 0)
Rrun runs run 2k
Cw_run run 0 50f

* CELL UNDER TEST
XM avdd_m dvdd_m 0 ck_a run vbp vbn hold clk_ok clkmon
Cw_hold hold 0 50f
* clk_ok into the sequencer's kit cell at DVDD and its wire
Cw_ok clk_ok 0 30f
Xseq clk_seq clk_ok dvdd 0 sg13g2_buf_1
Cl_seq clk_seq 0 5f

* BIAS OFF
* A second cell with the bias lines at their power-down levels, run and ck_a low, for its leakage
VMA2 avdd avdd_m2 0
VMD2 dvdd dvdd_m2 0
XM2 avdd_m2 dvdd_m2 0 0 0 avdd 0 hold2 clk_ok2 clkmon
Cw_ok2 clk_ok2 0 30f

.control
save v(ck_a) v(clk_ok) v(hold) v(xm.timer) v(xm.threshold) v(avdd) v(dvdd) i(vma) i(vmd) i(vma2) i(vmd2)
* tmax 50 ns resolves the ~250 ns reset pulse; figures within 1 ns of a run at 20 ns
tran 1n 300u 0 50n
let vh = v(avdd)[0]/2
let dh = v(dvdd)[0]/2
let dv = v(dvdd)[0]
let av = v(avdd)[0]

* CLOCK STOPPED LOW
* from the last rising edge of ck_a (26 us) to clk_ok below DVDD/2 and hold above AVDD/2
meas tran edge_low WHEN v(ck_a)=$&vh RISE=1 TD=25.5u
meas tran ok_low WHEN v(clk_ok)=$&dh FALL=1 TD=27u
meas tran hold_low WHEN v(hold)=$&vh RISE=1 TD=27u

* RECOVERY FROM LOW
* from the first rising edge back (66 us) to clk_ok above DVDD/2 and hold below AVDD/2
meas tran back_low WHEN v(ck_a)=$&vh RISE=1 TD=65.5u
meas tran okr_low WHEN v(clk_ok)=$&dh RISE=1 TD=65.5u
meas tran holdr_low WHEN v(hold)=$&vh FALL=1 TD=65.5u

* CLOCK STOPPED HIGH
* from the rising edge at 91 us, after which ck_a stays high
meas tran edge_high WHEN v(ck_a)=$&vh RISE=1 TD=90.5u
meas tran ok_high WHEN v(clk_ok)=$&dh FALL=1 TD=91u
meas tran hold_high WHEN v(hold)=$&vh RISE=1 TD=91u

* RECOVERY FROM HIGH
* ck_a falls at 131 us and rises again at 133.5 us, the first 180 kHz edge
meas tran back_high WHEN v(ck_a)=$&vh RISE=1 TD=133u
meas tran okr_high WHEN v(clk_ok)=$&dh RISE=1 TD=133u
meas tran holdr_high WHEN v(hold)=$&vh FALL=1 TD=133u

* NO TRIP AT 180 AND 220 KHZ
* peak of the timing node over each section against the threshold
meas tran peak_180 MAX v(xm.timer) FROM=134u TO=200.5u
meas tran thr_180 AVG v(xm.threshold) FROM=134u TO=200.5u
meas tran peak_220 MAX v(xm.timer) FROM=205.8u TO=260.3u
meas tran thr_220 AVG v(xm.threshold) FROM=205.8u TO=260.3u

* RUN LOW WITHOUT CLOCK
meas tran ok_runlow MIN v(clk_ok) FROM=263u TO=300u
meas tran hold_runlow MIN v(hold) FROM=263u TO=300u

* FALSE TRIPS
* Falls of clk_ok and rises of hold while the clock runs (2-27, 67-92 and 134.5-262.5 us), and falls of
* clk_ok while run is low (262.5-300 us)
let n = length(time)
let clocked = (time gt 2u)*(time lt 27u) + (time gt 67u)*(time lt 92u) + (time gt 134.5u)*(time lt 262.5u)
let watched = clocked + (time ge 262.5u)
let oklo = v(clk_ok) lt dh
let holdhi = v(hold) gt vh
let okfalls = mean(oklo[1,n-1]*(1 - oklo[0,n-2])*watched[1,n-1])*(n-1)
let holdrises = mean(holdhi[1,n-1]*(1 - holdhi[0,n-2])*clocked[1,n-1])*(n-1)
let okmin = vecmin(v(clk_ok) + 10*(1 - watched))

* CURRENTS
* clkmon's pins over four whole 200 kHz periods (6-26 us) and while tripped (60-65 us)
meas tran ia_run AVG i(vma) FROM=6u TO=26u
meas tran id_run AVG i(vmd) FROM=6u TO=26u
meas tran ia_trip AVG i(vma) FROM=60u TO=65u
meas tran id_trip AVG i(vmd) FROM=60u TO=65u
meas tran ia_off AVG i(vma2) FROM=250u TO=300u
meas tran id_off AVG i(vmd2) FROM=250u TO=300u

* FIGURES
let trip_low_us = (ok_low - edge_low)*1e6
let trip_high_us = (ok_high - edge_high)*1e6
let hold_low_us = (hold_low - edge_low)*1e6
let hold_high_us = (hold_high - edge_high)*1e6
let tl = (trip_low_us + hold_low_us + abs(trip_low_us - hold_low_us))/2
let th = (trip_high_us + hold_high_us + abs(trip_high_us - hold_high_us))/2
let trip_us = (tl + th + abs(tl - th))/2
let sl = (trip_low_us + hold_low_us - abs(trip_low_us - hold_low_us))/2
let sh = (trip_high_us + hold_high_us - abs(trip_high_us - hold_high_us))/2
let trip_min_us = (sl + sh - abs(sl - sh))/2
let recover_low_us = (okr_low - back_low)*1e6
let recover_high_us = (okr_high - back_high)*1e6
let recover_us = (recover_low_us + recover_high_us + abs(recover_low_us - recover_high_us))/2
let hold_recover_low_us = (holdr_low - back_low)*1e6
let hold_recover_high_us = (holdr_high - back_high)*1e6
let threshold_v = thr_180
let peak_180_v = peak_180
let peak_220_v = peak_220
let no_trip_margin_180 = 1 - peak_180/thr_180
let no_trip_margin_220 = 1 - peak_220/thr_220
let m1 = no_trip_margin_180
let m2 = no_trip_margin_220
let no_trip_margin = (m1 + m2 - abs(m1 - m2))/2
let false_trips = okfalls + holdrises
let clk_ok_min_frac = okmin/dv
let runlow_clk_ok_frac = ok_runlow/dv
let runlow_hold_frac = hold_runlow/av
let idd_ua = abs(ia_run)*1e6
let idvdd_ua = abs(id_run)*1e6
let idd_trip_ua = abs(ia_trip)*1e6
let idvdd_trip_ua = abs(id_trip)*1e6
let idd_off_ua = abs(ia_off)*1e6
let idvdd_off_ua = abs(id_off)*1e6
print trip_low_us trip_high_us hold_low_us hold_high_us trip_us trip_min_us
print recover_low_us recover_high_us recover_us hold_recover_low_us hold_recover_high_us
print threshold_v peak_180_v peak_220_v no_trip_margin_180 no_trip_margin_220 no_trip_margin
print false_trips clk_ok_min_frac runlow_clk_ok_frac runlow_hold_frac
print idd_ua idvdd_ua idd_trip_ua idvdd_trip_ua idd_off_ua idvdd_off_ua
.endc
.end

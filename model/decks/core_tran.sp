* model core_tran: the chopped core's pin currents and voltages, phase widths, at zero and at full-scale input

* SUPPLY, BIAS, CLOCK AND DRIVER
* The clock lines are the offset bench's, as they stand there: keep the two alike.
Vsup AVDD 0 dc {vdd}
Vdv DVDD 0 dc {dvdd}
XB AVDD 0 AVDD vbp vbpc vbn vbnc bias
.include benches/control_run.inc
.param first_rise = 2.5u
.param high_time = 2.505u
.include benches/clock.inc
Rck clks CLK 50
XCR DVDD 0 CLK bias_en chop_ck run control_run
XLSc DVDD AVDD 0 chop_ck ck_a lvlshift
XD AVDD 0 ck_a p1 p1b p2 p2b q1 q1b q2 q2b chopdrv

* WIRE AND SWITCH LOADS
* the macro's wire loads, and the sense amplifier's CH3 and CH4 gates on the q lines
Cw_ck ck_a 0 50f
Cw_p1 p1 0 30f
Cw_p1b p1b 0 30f
Cw_p2 p2 0 30f
Cw_p2b p2b 0 30f
Cq1 q1 0 0.5p
Cq1b q1b 0 0.5p
Cq2 q2 0 0.5p
Cq2b q2b 0 0.5p
Cw_inp INP 0 30f
Cw_inn INN 0 30f
Cw_ref REF 0 30f

* SOURCES
* INP and INN through the bridge's 500 Ohm a side, REF through 10 Ohm, each with its ammeter
Vcm cm 0 dc {vdd/2}
Vsp xinp cm dc 0
Rinp xinp INP 500
Vsn cm xinn dc 0
Rinn xinn INN 500
Vrf xref cm dc 0
Rref REF xref 10
Vout OUT cm dc 0

* FOLDING NODES
Vsa sa 0 dc {fold_a}
Vsb sb 0 dc {fold_b}

X1 AVDD 0 INP INN OUT REF p1 p1b p2 p2b vbp sa sb core

.control
set num_threads=1
set noaskquit
set wr_singlescale
set wr_vecnames
option chgtol=1e-14
save INP INN REF OUT cm x1.fb x1.ref_ch2 p1 p2 q1 q2 vsp#branch vsn#branch vrf#branch vout#branch vsa#branch vsb#branch

* ZERO INPUT
tran 5n 17.5u 0 50n
let vin = v(INP) - v(INN)
let vfb = v(x1.fb) - v(REF)
let vref = v(REF) - v(cm)
let vbal = v(x1.ref_ch2) - v(REF)
let isab = i(vsa) - i(vsb)
wrdata core_zero.dat vin vfb vref vbal v(p1) v(p2) v(q1) v(q2) isab i(vsp) i(vsn) i(vrf) i(vout)

* INPUT AT FULL SCALE
* +10 mV at the bridge, OUT at REF
alter vsp dc = 5m
alter vsn dc = 5m
tran 5n 17.5u 0 50n
let vin = v(INP) - v(INN)
let vfb = v(x1.fb) - v(REF)
let vref = v(REF) - v(cm)
let vbal = v(x1.ref_ch2) - v(REF)
let isab = i(vsa) - i(vsb)
wrdata core_input.dat vin vfb vref vbal v(p1) v(p2) v(q1) v(q2) isab i(vsp) i(vsn) i(vrf) i(vout)

* FEEDBACK AT FULL SCALE
* zero input, OUT at REF + 1 V
alter vsp dc = 0
alter vsn dc = 0
alter vout dc = 1
tran 5n 17.5u 0 50n
let vin = v(INP) - v(INN)
let vfb = v(x1.fb) - v(REF)
let vref = v(REF) - v(cm)
let vbal = v(x1.ref_ch2) - v(REF)
let isab = i(vsa) - i(vsb)
wrdata core_feedback.dat vin vfb vref vbal v(p1) v(p2) v(q1) v(q2) isab i(vsp) i(vsn) i(vrf) i(vout)
.endc
.end

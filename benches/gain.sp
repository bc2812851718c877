* gain: closed-loop gain at +10 and -10 mV with the control held at run levels
.include cells/armodo.spice
.include benches/control_run.inc
.include benches/fixture.inc
.param ramped = 0
.option chgtol=1e-13 trtol=3
.include benches/opguess.inc

Vcm bgnd 0 0
Vsp INP bl pwl(0 5m 200u 5m 201u -5m)
Vsn br INN pwl(0 5m 200u 5m 201u -5m)
Vdv DVDD 0 dc {dvdd}
.param first_rise = 2.5u
.param high_time = 2.5u
.include benches/clock.inc

XCR DVDD 0 CLK bias_en chop_ck run control_run
XA AVDD DVDD 0 INP INN REF OUT bias_en chop_ck run clk_ok armodo

.control
set noaskquit
save OUT REF run vidd#branch
tran 20n 400u 0 100n
let vd = v(OUT) - v(REF)
let idd = i(vidd)
* the held control's run line stands for READY in the system measure
let ready = v(run)
set wr_singlescale
set wr_vecnames
wrdata system.dat vd idd ready
.endc
.end

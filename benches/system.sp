* system: the whole macro with the wake-up sequencer at +10, 0 and -10 mV
.include cells/armodo.spice
.include benches/sequencer.inc
.include benches/fixture.inc
.param ramped = 0
.option chgtol=1e-13

Vcm bgnd 0 0
Vsp INP bl pwl(0 5m 260u 5m 261u 0 420u 0 421u -5m)
Vsn br INN pwl(0 5m 260u 5m 261u 0 420u 0 421u -5m)
Vdv DVDD 0 dc {dvdd}
.param first_rise = 2.5u
.param high_time = 2.5u
.include benches/clock.inc

* EN rises once both supplies are in range
Ven ens 0 pwl(0 0 10u 0 10.005u {dvdd})
Ren ens EN 50

Xseq DVDD 0 CLK EN clk_ok bias_en chop_ck run ready sequencer_x
XA AVDD DVDD 0 INP INN REF OUT bias_en chop_ck run clk_ok armodo

.control
set noaskquit
save OUT REF ready vidd#branch
tran 20n 580u 0 100n
let vd = v(OUT) - v(REF)
let idd = i(vidd)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata system.dat vd idd ready
.endc
.end

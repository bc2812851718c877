* wakeup: EN to within 0.1 % of the final output at Vin = vin_mv, with the sequencer
.include cells/armodo.spice
.include benches/sequencer.inc
.include benches/fixture.inc
.param ramped = 0
.option chgtol=1e-13

Vcm bgnd 0 0
Vsp INP bl {vin_mv/2000}
Vsn br INN {vin_mv/2000}
Vdv DVDD 0 dc {dvdd}
.param first_rise = 2.5u
.param high_time = 2.5u
.include benches/clock.inc
Ven ens 0 pwl(0 0 10u 0 10.005u {dvdd})
Ren ens EN 50

* REF pin meter: the clamp's current is the pin's alone
Viref REF REFpin 0

Xseq DVDD 0 CLK EN bias_en chop_ck ready sequencer_x
XA AVDD DVDD 0 INP INN REFpin OUT bias_en chop_ck ready armodo

.control
set noaskquit
save OUT REF ready viref#branch
tran 20n 300u 0 100n
let vd = v(OUT) - v(REF)
let iref = i(viref)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat vd iref ready
.endc
.end

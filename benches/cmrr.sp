* cmrr: bridge common mode stepped from AVDD/2 - 0.25 V to AVDD/2 + 0.25 V at Vin = 0, chopping from t = 0
.include cells/armodo.spice
.include benches/control_run.inc
.include benches/fixture.inc
.option chgtol=1e-16

* The whole bridge rides on bgnd. The low level lasts 400 us because the output still moved by 0.12 mV in the
* 50 us after 250 us, more than a tenth of the row's limit allows.
Vcm bgnd 0 pwl(0 -0.25 400u -0.25 401u 0.25)
Vsp INP bl 0
Vsn br INN 0
Vdv DVDD 0 dc {dvdd} pwl(0 0 5u {dvdd})
Vck clks 0 pulse(0 {dvdd} 2.5u 5n 5n 2.495u 5u)

XCR DVDD 0 CLK bias_en chop_ck ready control_run
XA AVDD DVDD 0 INP INN REF OUT bias_en chop_ck ready armodo

.control
set noaskquit
save OUT REF
tran 20n 650u 0 20n
let vd = v(OUT) - v(REF)
set wr_singlescale
set wr_vecnames
wrdata cmrr.dat vd
.endc
.end

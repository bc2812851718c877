* cmrr: bridge common mode stepped from AVDD/2 - 0.25 V to AVDD/2 + 0.25 V at Vin = 0
.include cells/armodo.spice
.include benches/control_run.inc
.include benches/fixture.inc
.param ramped = 0
.option chgtol=1e-13 trtol=3
.include benches/opguess.inc

* The whole bridge rides on bgnd. The run starts from the operating point with the choppers held (chopping
* from 2.5 us). The low level lasts 160 us, so the output of a mismatch sample settles from the held state
* to within a tenth of the row's limit; at 120 us two samples at tt did not.
Vcm bgnd 0 pwl(0 -0.25 160u -0.25 161u 0.25)
Vsp INP bl 0
Vsn br INN 0
Vdv DVDD 0 dc {dvdd}
.param first_rise = 2.5u
.param high_time = 2.5u
.include benches/clock.inc

XCR DVDD 0 CLK bias_en chop_ck run control_run
XA AVDD DVDD 0 INP INN REF OUT bias_en chop_ck run clk_ok armodo

.control
set noaskquit
save OUT REF
tran 20n 280u 0 100n
let vd = v(OUT) - v(REF)
set wr_singlescale
set wr_vecnames
wrdata cmrr.dat vd
.endc
.end

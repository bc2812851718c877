* supplystep: input-referred change of OUT for a 0.1 V step of the macro's AVDD alone, at Vin = 0
.include cells/armodo.spice
.include benches/control_run.inc
.include benches/fixture.inc
.param ramped = 0
.option chgtol=1e-13 trtol=3
.include benches/opguess.inc

Vcm bgnd 0 0
Vsp INP bl 0
Vsn br INN 0
Vdv DVDD 0 dc {dvdd}
.param first_rise = 2.5u
.param high_time = 2.5u
.include benches/clock.inc

* The step sits between the supply's meter and the macro's pin, so the bridge and REF stay on their own
* sources. The run starts from the operating point with the choppers held (chopping from 2.5 us).
Vstep AVDD avdd_m pwl(0 0 120u 0 121u -0.1)

XCR DVDD 0 CLK bias_en chop_ck run control_run
XA avdd_m DVDD 0 INP INN REF OUT bias_en chop_ck run clk_ok armodo

.control
set noaskquit
save OUT REF
tran 20n 300u 0 100n
let vd = v(OUT) - v(REF)
set wr_singlescale
set wr_vecnames
wrdata supply_step.dat vd
.endc
.end

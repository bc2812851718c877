* offset: input offset at Vin = 0, chopping from t = 0
.include cells/armodo.spice
.include benches/control_run.inc
.include benches/fixture.inc
.option chgtol=1e-16

Vcm bgnd 0 0
Vsp INP bl 0
Vsn br INN 0
Vdv DVDD 0 dc {dvdd} pwl(0 0 5u {dvdd})

* The clock's high time sits at the edge of the pin's tolerance (2.5 us + 5 ns), so the phase widths differ by
* ~10 ns and the raw offset's share of the residual is the largest the pin allows.
Vck clks 0 pulse(0 {dvdd} 2.5u 5n 5n 2.5u 5u)

XCR DVDD 0 CLK bias_en chop_ck ready control_run
XA AVDD DVDD 0 INP INN REF OUT bias_en chop_ck ready armodo

.control
set noaskquit
save OUT REF
tran 20n 250u 0 20n
let vd = v(OUT) - v(REF)
set wr_singlescale
set wr_vecnames
wrdata offset.dat vd
.endc
.end

* offset: input offset at Vin = 0, from the running operating point (choppers held), chopping from 2.5 us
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

* The clock's high time sits at one end of the pin's tolerance (2.5 us + 5 ns), so the phase widths differ by
* ~10 ns. A sample whose raw offset has the other sign is worst at the other end, which make offset-ends runs.
.param high_time = 2.505u
.include benches/clock.inc

XCR DVDD 0 CLK bias_en chop_ck ready control_run
XA AVDD DVDD 0 INP INN REF OUT bias_en chop_ck ready armodo

.control
set noaskquit
save OUT REF
tran 20n 120u 0 100n
let vd = v(OUT) - v(REF)
set wr_singlescale
set wr_vecnames
wrdata offset.dat vd
.endc
.end

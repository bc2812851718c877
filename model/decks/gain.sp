* model gain: chopped transient at one input level from the running operating point (choppers held)
.include cells/armodo.spice
.include benches/control_run.inc
.include benches/fixture.inc
.param ramped = 0
.option chgtol=1e-13 trtol=3
.include benches/opguess.inc

Vcm bgnd 0 0
Vsp INP bl {vhalf}
Vsn br INN {vhalf}
Vdv DVDD 0 dc {dvdd}

* CLOCK
* These two lines are the offset bench's, as they stand there: keep the two alike.
.param high_time = 2.505u
.include benches/clock.inc

XCR DVDD 0 CLK bias_en chop_ck ready control_run
XA AVDD DVDD 0 INP INN REF OUT bias_en chop_ck ready armodo

.control
set num_threads=1
set noaskquit
save OUT REF
tran 20n 82.5u 0 100n
let vd = v(OUT) - v(REF)
set wr_singlescale
set wr_vecnames
wrdata gain.dat vd
.endc
.end

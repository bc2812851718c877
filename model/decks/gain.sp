* model gain: chopped transient at one input level from the running operating point (choppers held)
.include cells/armodo.spice
.include benches/control_run.inc
.include benches/fixture.inc
.param ramped = 0
* trtol 4, because with 3 the runs at slow_cold and then fast_hot stopped just after a clock edge
* (timestep too small at bl); at slow_cold it agrees with chgtol 1e-14 and trtol 3 within 3 uV at OUT
.option chgtol=1e-13 trtol=4
.include benches/opguess.inc

Vcm bgnd 0 0
Vsp INP bl {vhalf}
Vsn br INN {vhalf}
Vdv DVDD 0 dc {dvdd}

* CLOCK
* The offset bench's high time. The first rise stays at 2.5 us: the ripple's half step that this start leaves
* (~1 mV) has decayed to ~1 % by the last windows of the 82.5 us run.
.param first_rise = 2.5u
.param high_time = 2.505u
.include benches/clock.inc

XCR DVDD 0 CLK bias_en chop_ck run control_run
XA AVDD DVDD 0 INP INN REF OUT bias_en chop_ck run clk_ok armodo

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

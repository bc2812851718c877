* offset: input offset at Vin = 0, from the running operating point with the loop's integrator at its chopped mean
.include cells/armodo.spice
.include benches/control_run.inc
.include benches/fixture.inc
.param ramped = 0
.option chgtol=1e-13 trtol=3
.include benches/opguess.inc

Vcm bgnd 0 0
* INPUT AND START
* The operating point holds the choppers, so OUT sits at REF + 100 times the raw offset, and the loop took
* ~100 us (7 of its 14 us time constants at slow_cold) to leave it. The control block solves that point, then
* puts minus the raw offset in series with INP for the run's own operating point: OUT starts at REF with the
* Miller capacitor at the chopped mean's charge, and the source ramps to 0 in 5 ns. The first rise comes a
* quarter period in, so that the ripple's triangle starts at its middle. What is left to settle is the
* residual offset itself: at 60 us every sample was within 0.45 uV of its 100 us figure (the attempts
* document, CI time, attempt 6). A 10 ns ramp stopped a run at the first clock edge (failure 49).
Vsp INP bl 0 pwl(0 0 5n 0)
Vsn br INN 0
Vdv DVDD 0 dc {dvdd}

* The clock's high time sits at one end of the pin's tolerance (2.5 us + 5 ns), so the phase widths differ by
* ~10 ns. A sample whose raw offset has the other sign is worst at the other end, which make offset-ends runs.
.param first_rise = 1.25u
.param high_time = 2.505u
.include benches/clock.inc

XCR DVDD 0 CLK bias_en chop_ck run control_run
XA AVDD DVDD 0 INP INN REF OUT bias_en chop_ck run clk_ok armodo

.control
set noaskquit
save OUT REF
op
let start = -(v(OUT) - v(REF)) / 100
alter @vsp[pwl] = [ 0 $&start 5n 0 ]
tran 20n 60u 0 100n
let vd = v(OUT) - v(REF)
set wr_singlescale
set wr_vecnames
wrdata offset.dat vd
.endc
.end

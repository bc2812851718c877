* wakeup: EN to within 0.1 % of the final output at Vin = vin_mv, with the sequencer, then a clock loss
.include cells/armodo.spice
.include benches/sequencer.inc
.include benches/fixture.inc
.option chgtol=1e-13

* The run starts from the supplies' 5 us ramp, because the operating point of the powered-down macro failed for
* a mismatch sample at tt (failure 55); EN rises at 10 us as before.

Vcm bgnd 0 0
Vsp INP bl {vin_mv/2000}
Vsn br INN {vin_mv/2000}
Vdv DVDD 0 dc {dvdd}

* BENCH CLOCK WITH A LOSS
* The bench clock of clock.inc, held low from 301 to 341 us (both inside low phases) once OUT has settled:
* the last edge is CLK's fall at 300 us and the first edge back its rise at 342.5 us. The +10 mV run goes on
* to 440 us, past READY's return, and the -10 mV run ends before the loss.
.param first_rise = 2.5u
.param high_time = 2.5u
Vckf ckf 0 pulse(0 {dvdd} {first_rise} 4n 4n {high_time - 4n} 5u)
Bck clks 0 V = (time > 301u && time < 341u) ? 0 : v(ckf)
.csparam stop_time = {vin_mv > 0 ? 440u : 300u}

Ven ens 0 pwl(0 0 10u 0 10.005u {dvdd})
Ren ens EN 50

* REF pin meter: the clamp's current is the pin's alone
Viref REF REFpin 0

Xseq DVDD 0 CLK EN clk_ok bias_en chop_ck run ready sequencer_x
XA AVDD DVDD 0 INP INN REFpin OUT bias_en chop_ck run clk_ok armodo

.control
set noaskquit
save OUT REF ready CLK viref#branch
tran 20n $&stop_time 0 100n
let vd = v(OUT) - v(REF)
let iref = i(viref)
let ready = v(ready)
let clk = v(CLK)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat vd iref ready clk
.endc
.end

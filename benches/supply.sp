* supply: AVDD and REF pin currents in the off phases, with the sequencer
.include cells/armodo.spice
.include benches/sequencer.inc
.include benches/fixture.inc
.option chgtol=1e-14

Vcm bgnd 0 0
Vsp INP bl 5m
Vsn br INN 5m
.param first_rise = 2.5u
.param high_time = 2.5u
.include benches/clock.inc

* OFF PHASES
* The run starts from the supply ramp, because the operating point of the powered-down macro at 105 C did not
* converge. Each phase is measured over the window in parentheses:
*   EN low from the start (30-50 us)
*   EN high 50-200 us, then low (260-300 us)
*   DVDD collapsed with EN low (350-400 us)
*   EN high from 420 us until DVDD and EN fall together at 560-570 us (650-700 us)
Vdv DVDD 0 pwl(0 {dvdd} 300u {dvdd} 310u 0 400u 0 410u {dvdd} 560u {dvdd} 570u 0)
Ven ens 0 pwl(0 0 50u 0 50.005u {dvdd} 200u {dvdd} 200.005u 0 420u 0 420.005u {dvdd} 560u {dvdd} 570u 0)
Ren ens EN 50
Viref REF REFpin 0

Xseq DVDD 0 CLK EN clk_ok bias_en chop_ck run ready sequencer_x
XA AVDD DVDD 0 INP INN REFpin OUT bias_en chop_ck run clk_ok armodo

.control
set noaskquit
save OUT REF vidd#branch viref#branch
tran 20n 700u 0 100n
let idd = i(vidd)
let iref = i(viref)
set wr_singlescale
set wr_vecnames
wrdata supply.dat idd iref
.endc
.end

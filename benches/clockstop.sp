* clockstop: the output while CLK is held low for 52.5 us during a run at +10 mV, and its return
.include cells/armodo.spice
.include benches/control_run.inc
.include benches/fixture.inc
.param ramped = 0
.option chgtol=1e-13 trtol=3
.include benches/opguess.inc

Vcm bgnd 0 0
Vsp INP bl 5m
Vsn br INN 5m
Vdv DVDD 0 dc {dvdd}

* CLK as the bench clock (4 ns edges, high time 2.5 us) gated low from 60 to 112.5 us
Vckp ckp 0 pulse(0 {dvdd} 2.5u 4n 4n 2.496u 5u)
Vckg ckg 0 pwl(0 1 60u 1 60.01u 0 112.5u 0 112.51u 1)
Bck clks 0 V = v(ckp) * v(ckg)

XCR DVDD 0 CLK bias_en chop_ck run control_run
XA AVDD DVDD 0 INP INN REF OUT bias_en chop_ck run clk_ok armodo

.control
set noaskquit
save OUT REF
tran 20n 260u 0 100n
let vd = v(OUT) - v(REF)
set wr_singlescale
set wr_vecnames
wrdata recovery.dat vd
.endc
.end

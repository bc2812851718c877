* recovery: the output's return after an input beyond full scale, a stopped clock and an EN pulse
.include cells/armodo.spice
.include benches/sequencer.inc
.include benches/fixture.inc
.param ramped = 0
.option chgtol=1e-13

* EVENTS
* EN rises at 10 us; +30 mV at the input 350-400 us; CLK held low 700-730 us; EN low 1000-1020 us
Vcm bgnd 0 0
Vsp INP bl pwl(0 5m 350u 5m 350.1u 15m 400u 15m 400.1u 5m)
Vsn br INN pwl(0 5m 350u 5m 350.1u 15m 400u 15m 400.1u 5m)
Vdv DVDD 0 dc {dvdd}
Vckp ckp 0 pulse(0 {dvdd} 2.5u 4n 4n 2.496u 5u)
Vckg ckg 0 pwl(0 1 700u 1 700.01u 0 730u 0 730.01u 1)
Bck clks 0 V = v(ckp) * v(ckg)
Ven ens 0 pwl(0 0 10u 0 10.005u {dvdd} 1000u {dvdd} 1000.005u 0 1020u 0 1020.005u {dvdd})
Ren ens EN 50

Xseq DVDD 0 CLK EN clk_ok bias_en chop_ck run ready sequencer_x
XA AVDD DVDD 0 INP INN REF OUT bias_en chop_ck run clk_ok armodo

.control
set noaskquit
save OUT REF ready
tran 20n 1400u 0 100n
let vd = v(OUT) - v(REF)
set wr_singlescale
set wr_vecnames
wrdata recovery.dat vd
.endc
.end

* model loop: loop gain, held-phase offsets and noise of the running macro, choppers held by the real driver
.include cells/armodo.spice
.include benches/control_run.inc
.include benches/fixture.inc
.param ramped = 0
.include benches/opguess_body.inc

Vcm bgnd 0 0
Vsp INP bl dc 0 ac 0
Vsn br INN dc 0
Vdv DVDD 0 dc {dvdd}

* chop_ck low holds phase 1, high holds phase 2: the operating point and the small-signal analyses take the dc
* value, and the transient at the end steps CLK high 1 us in
Vck clks 0 dc 0 pwl(0 0 1u 0 1.004u {dvdd})

XCR DVDD 0 CLK bias_en chop_ck run control_run
XA AVDD DVDD 0 INP INN REF OUTS OUT bias_en chop_ck run clk_ok armodo_body

* Tian's probe in the one wire from the output stage (OUTS) to the divider and pin (OUT)
Vpr OUT OUTS dc 0 ac 0
Ipr 0 OUT dc 0 ac 0

.control
set num_threads=1
set noaskquit
set filetype=ascii
set wr_singlescale
set wr_vecnames

* PHASE 1 AT ZERO INPUT
op
let idd_ua = 1e6*i(vidd)
let run_v = v(xa.xm.run_a)
let p1_out_ref_v = v(OUT) - v(REF)
let p1_na_nb_v = v(xa.xm.xs.na) - v(xa.xm.xs.nb)
let p1_sa_v = v(xa.xm.sa)
let p1_sb_v = v(xa.xm.sb)
print idd_ua run_v p1_out_ref_v p1_na_nb_v p1_sa_v p1_sb_v

* NOISE
* The sweep leaves an integrated plot after its density plot (noise2), so the density plot is named.
alter @vsp[acmag] = 1
noise v(OUT,REF) Vsp lin 1 200k 200k 1
write noise_chop.raw all
noise v(OUT,REF) Vsp dec 2 0.1 1k 1
setplot noise2
write noise_sweep.raw all
alter @vsp[acmag] = 0

* LOOP GAIN AT BOTH OUTPUT EXTREMES
foreach half 0.005 -0.005
  alter vsp dc = $half
  alter vsn dc = $half
  op
  let idd_ua = 1e6*i(vidd)
  let out_ref_v = v(OUT) - v(REF)
  print idd_ua out_ref_v
  alter @vpr[acmag] = 1
  alter @ipr[acmag] = 0
  ac dec 20 0.1 100meg
  let v1 = v(OUT)
  let i1 = vpr#branch
  set first = $curplot
  alter @vpr[acmag] = 0
  alter @ipr[acmag] = 1
  ac dec 20 0.1 100meg
  let v2 = v(OUT)
  let i2 = vpr#branch
  let v1 = {$first}.v1
  let i1 = {$first}.i1
  let t = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
  let t_re = real(t)
  let t_im = imag(t)
  wrdata loop_{$half}.dat t_re t_im
  alter @ipr[acmag] = 0
end

* PHASE 2 AT ZERO INPUT
alter vsp dc = 0
alter vsn dc = 0
* A transient from the phase-1 hold, CLK stepping high at 1 us, and 200 us (15 of the loop's time constants at
* slow_cold) for OUT to settle. A fresh operating point with phase 1's nodesets failed at slow_cold, and so did
* a DC sweep of the clock from phase 1, at the clock level shifter's flip (failures 47 and 56).
tran 100n 200u 0 2u
let last = length(v(OUT)) - 1
let idd_ua = 1e6*i(vidd)[last]
let run_v = v(xa.xm.run_a)[last]
let p2_out_ref_v = v(OUT)[last] - v(REF)[last]
let p2_na_nb_v = v(xa.xm.xs.na)[last] - v(xa.xm.xs.nb)[last]
let p2_p2_v = v(xa.p2)[last]
print idd_ua run_v p2_out_ref_v p2_na_nb_v p2_p2_v
.endc
.end

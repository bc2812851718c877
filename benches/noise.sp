* noise: input noise density of the chopped amplifier with the bridge, an estimate from .noise
.include cells/armodo.spice
.include benches/control_run.inc
.include benches/fixture.inc
.include benches/opguess.inc

Vcm bgnd 0 0
Vsp INP bl dc 0 ac 1
Vsn br INN dc 0
Vdv DVDD 0 dc {dvdd}

* Choppers held in phase 1 by the real driver: chop_ck stays low.
Vck clks 0 0

XCR DVDD 0 CLK bias_en chop_ck run control_run
XA AVDD DVDD 0 INP INN REF OUT bias_en chop_ck run clk_ok armodo

.control
set noaskquit
set filetype=ascii
op

* A failed operating point falls back to a meaningless one: write no record then, so no figure is printed.
let idd_ua = 1e6*i(vidd)
let run_v = v(xa.xa.xm.run_a)
let out_mv = 1e3*(v(OUT) - v(REF))
print idd_ua run_v out_mv
if idd_ua > 200 and idd_ua < 2000 and run_v > v(AVDD)/2 and abs(out_mv) < 100
  noise v(OUT,REF) Vsp lin 1 200k 200k 1
  write noise_chop.raw all
  noise v(OUT,REF) Vsp lin 1 1k 1k 1
  write noise_band.raw all
  * a sweep also leaves an integrated plot, so its density plot is named
  noise v(OUT,REF) Vsp dec 5 0.1 10 1
  setplot noise3
  write noise_sweep.raw all
  echo "noise: estimate from .noise with the choppers held; front end at 200 kHz, back end at 1 kHz"
else
  echo "noise: the operating point is not the running amplifier's"
end
.endc
.end

* model core_dc: transconductances, divider and output conductance of the core, choppers held in each phase

* SUPPLY, BIAS AND DRIVER
Vsup AVDD 0 dc {vdd}
XB AVDD 0 AVDD vbp vbpc vbn vbnc bias
Vck ck 0 dc 0
XD AVDD 0 ck p1 p1b p2 p2b q1 q1b q2 q2b chopdrv

* SOURCES
* INP and INN through the bridge's 500 Ohm a side, REF through 10 Ohm
Vcm cm 0 dc {vdd/2}
Vsp xinp cm dc 0
Rinp xinp INP 500
Vsn cm xinn dc 0
Rinn xinn INN 500
Vrf xref cm dc 0
Rref REF xref 10
Vout OUT cm dc 0

* FOLDING NODES
* held at the running amplifier's levels, fold_a and fold_b; Vsa and Vsb are the ammeters
Vfa folda 0 dc {fold_a}
Vsa sa folda dc 0
Vfb foldb 0 dc {fold_b}
Vsb sb foldb dc 0

X1 AVDD 0 INP INN OUT REF p1 p1b p2 p2b vbp sa sb core

.control
set num_threads=1
set noaskquit
op
let vdd_v = v(AVDD)
set vdd_level = $&vdd_v

* PHASE 1
op
let p1_p1_v = v(p1)
let idiff_p1_a = i(vsa) - i(vsb)
print p1_p1_v idiff_p1_a
dc vsp -5m 5m 10m
let id = i(vsa) - i(vsb)
let vin = v(INP) - v(INN)
let g1_p1_s = (id[1] - id[0])/(vin[1] - vin[0])
print g1_p1_s
dc vout -0.5 0.5 1
let id = i(vsa) - i(vsb)
let vfb = v(x1.fb) - v(REF)
let vo = v(OUT) - v(REF)
let g2_p1_s = (id[1] - id[0])/(vfb[1] - vfb[0])
let ratio_p1 = (vo[1] - vo[0])/(vfb[1] - vfb[0])
let rdiv_p1_ohm = (vo[1] - vo[0])/(i(vout)[0] - i(vout)[1])
print g2_p1_s ratio_p1 rdiv_p1_ohm
dc vsa -50m 50m 100m
let ga_p1_s = -(i(vsa)[1] - i(vsa)[0])/(v(sa)[1] - v(sa)[0])
print ga_p1_s
dc vsb -50m 50m 100m
let gb_p1_s = -(i(vsb)[1] - i(vsb)[0])/(v(sb)[1] - v(sb)[0])
print gb_p1_s

* PHASE 2
alter vck dc = $vdd_level
op
let p1_p2_v = v(p1)
let idiff_p2_a = i(vsa) - i(vsb)
print p1_p2_v idiff_p2_a
dc vsp -5m 5m 10m
let id = i(vsa) - i(vsb)
let vin = v(INP) - v(INN)
let g1_p2_s = (id[1] - id[0])/(vin[1] - vin[0])
print g1_p2_s
dc vout -0.5 0.5 1
let id = i(vsa) - i(vsb)
let vfb = v(x1.fb) - v(REF)
let vo = v(OUT) - v(REF)
let g2_p2_s = (id[1] - id[0])/(vfb[1] - vfb[0])
let ratio_p2 = (vo[1] - vo[0])/(vfb[1] - vfb[0])
let rdiv_p2_ohm = (vo[1] - vo[0])/(i(vout)[0] - i(vout)[1])
print g2_p2_s ratio_p2 rdiv_p2_ohm
dc vsa -50m 50m 100m
let ga_p2_s = -(i(vsa)[1] - i(vsa)[0])/(v(sa)[1] - v(sa)[0])
print ga_p2_s
dc vsb -50m 50m 100m
let gb_p2_s = -(i(vsb)[1] - i(vsb)[0])/(v(sb)[1] - v(sb)[0])
print gb_p2_s
.endc
.end

* coregain: gain set by the core alone

* SUPPLY AND BIAS
* vbp comes from a replica of the bias block's unit, a kit 25u/2u diode carrying 10 uA from the bench at
* every corner (each tail is ten such units, 100 uA)
Vsup AVDD 0 {vdd}
XMB vbp vbp AVDD AVDD sg13_hv_pmos w=25u l=2u ng=2 as=8.5p ad=4.75p ps=51.4u pd=25.8u
IB vbp 0 10u

* INPUTS AND OUTPUT
* INP and INN come through the bridge's 500 Ohm a side from AVDD/2 +- Vin/2, and REF sits at AVDD/2
* through 10 Ohm. OUT is driven from the bench.
Vcm cm 0 {vdd/2}
Vd dn 0 0
Einp inps cm dn 0 0.5
Einn inns cm dn 0 -0.5
Rinp inps INP 500
Rinn inns INN 500
Rref cm REF 10
Vo on 0 0
Eout OUT cm on 0 1

* FOLDING NODES
* sa and sb are held at 1.3 V, the folding-node level of the sense amplifier, whose folding cascodes
* present a low impedance. Each DC source is also the ammeter.
Vsa sa 0 1.3
Vsb sb 0 1.3

* PHASE LINES
* Held static from the bench, phase 1 at ph = 0 (p1 high) and phase 2 at ph = 1 (p2 high)
Vph ph 0 0
Bp1 p1 0 V = v(AVDD)*(1 - v(ph))
Bp1b p1b 0 V = v(AVDD)*v(ph)
Bp2 p2 0 V = v(AVDD)*v(ph)
Bp2b p2b 0 V = v(AVDD)*(1 - v(ph))

* signoff supplies the core, extracted or from cells/core.spice with --schematic
X1 AVDD 0 INP INN OUT REF p1 p1b p2 p2b vbp sa sb core

.control
set noaskquit
* G1 is the slope of I(sa) - I(sb) against Vin with OUT at REF, and G2 the slope against OUT - REF with
* Vin = 0. Each comes from two points, Vin = +-5 mV and OUT - REF = +-0.5 V, so that both transconductors
* see the same +-5 mV and their curvature cancels in the ratio. The loop forces
* G1 Vin + G2 (OUT - REF) = 0, so the closed-loop gain for infinite loop gain is -G1/G2.

* PHASE 1
alter vph dc = 0
dc vd -5m 5m 10m
let id = i(vsa) - i(vsb)
let vin = v(inps) - v(inns)
let g1 = (id[1] - id[0])/(vin[1] - vin[0])
set p1in = $curplot
dc vo -0.5 0.5 1
let id = i(vsa) - i(vsb)
let vfb = v(OUT) - v(REF)
let g2 = (id[1] - id[0])/(vfb[1] - vfb[0])
set p1fb = $curplot

* PHASE 2
alter vph dc = 1
dc vd -5m 5m 10m
let id = i(vsa) - i(vsb)
let vin = v(inps) - v(inns)
let g1 = (id[1] - id[0])/(vin[1] - vin[0])
set p2in = $curplot
dc vo -0.5 0.5 1
let id = i(vsa) - i(vsb)
let vfb = v(OUT) - v(REF)
let g2 = (id[1] - id[0])/(vfb[1] - vfb[0])
set p2fb = $curplot

* GAIN
let g1_p1_us = {$p1in}.g1*1e6
let g2_p1_us = {$p1fb}.g2*1e6
let g1_p2_us = {$p2in}.g1*1e6
let g2_p2_us = {$p2fb}.g2*1e6
let gain_p1_vv = -g1_p1_us/g2_p1_us
let gain_p2_vv = -g1_p2_us/g2_p2_us
let gain_vv = (gain_p1_vv + gain_p2_vv)/2
let gain_err_p1_pct = (gain_p1_vv/100 - 1)*100
let gain_err_p2_pct = (gain_p2_vv/100 - 1)*100
let gain_err_signed_pct = (gain_vv/100 - 1)*100
let gain_err_pct = abs(gain_err_signed_pct)
print g1_p1_us g2_p1_us g1_p2_us g2_p2_us
print gain_p1_vv gain_p2_vv gain_vv
print gain_err_p1_pct gain_err_p2_pct gain_err_signed_pct gain_err_pct
.endc
.end

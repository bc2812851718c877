* startup: bias reference start-up from the zero state

* CASE 1: EN STEP
* AVDD is ramped in 1 us at t = 0, and EN steps from 0 to AVDD at 10 us with a 5 ns edge through 2 kOhm.
* VM1 measures X1's own AVDD pin current, start-up included.
VA1 a1 0 PWL(0 0 1u {vdd})
VM1 a1 a1b 0
VE1 e1s 0 PWL(0 0 10u 0 10.005u {vdd})
RE1 e1s e1 2k
X1 a1b 0 e1 p1 pc1 n1 nc1 bias
* the other blocks' gates as lumped loads, to AVDD on vbp and vbpc and to VSS on vbn and vbnc
CP1 p1 a1 20p
CPC1 pc1 a1 2p
CN1 n1 0 5p
CNC1 nc1 0 2p
* The reference current is the drain current of the unit devices, a 25u/2u PMOS from vbp and a 10u/2u
* NMOS from vbn, with their drains held at AVDD/2 by 0 V ammeters
VD1 d1 0 PWL(0 0 1u {vdd/2})
XPO1 dp1 p1 a1 a1 sg13_hv_pmos w=25u l=2u as=8.5p ad=8.5p ps=50.68u pd=50.68u
VIP1 dp1 d1 0
XNO1 dn1 n1 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
VIN1 d1 dn1 0
* cascode checks on X1: unit source under a cascode from vbpc, unit sink under a cascode from vbnc
XPU1 su1 p1 a1 a1 sg13_hv_pmos w=25u l=2u as=8.5p ad=8.5p ps=50.68u pd=50.68u
XPK1 d1 pc1 su1 a1 sg13_hv_pmos w=25u l=2u as=8.5p ad=8.5p ps=50.68u pd=50.68u
XNU1 sn1 n1 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNK1 d1 nc1 sn1 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* CASE 2: AVDD RAMP
* AVDD ramps from 0 to vdd in 10 us with EN following it through 2 kOhm. Time counts from t = 0.
VA2 a2 0 PWL(0 0 10u {vdd})
RE2 a2 e2 2k
X2 a2 0 e2 p2 pc2 n2 nc2 bias
CP2 p2 a2 20p
CPC2 pc2 a2 2p
CN2 n2 0 5p
CNC2 nc2 0 2p
VD2 d2 0 PWL(0 0 10u {vdd/2})
XPO2 dp2 p2 a2 a2 sg13_hv_pmos w=25u l=2u as=8.5p ad=8.5p ps=50.68u pd=50.68u
VIP2 dp2 d2 0
XNO2 dn2 n2 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
VIN2 d2 dn2 0

* CASE 3: EN RE-ASSERTED
* AVDD is ramped in 1 us at t = 0, and EN is high from the start, low from 40 us and re-asserted at
* 41 us. Time counts from 41 us.
VA3 a3 0 PWL(0 0 1u {vdd})
VE3 e3s 0 PWL(0 0 1u {vdd} 40u {vdd} 40.005u 0 41u 0 41.005u {vdd})
RE3 e3s e3 2k
X3 a3 0 e3 p3 pc3 n3 nc3 bias
CP3 p3 a3 20p
CPC3 pc3 a3 2p
CN3 n3 0 5p
CNC3 nc3 0 2p
VD3 d3 0 PWL(0 0 1u {vdd/2})
XPO3 dp3 p3 a3 a3 sg13_hv_pmos w=25u l=2u as=8.5p ad=8.5p ps=50.68u pd=50.68u
VIP3 dp3 d3 0
XNO3 dn3 n3 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
VIN3 d3 dn3 0

* POWERED DOWN
* EN low throughout with AVDD up and the same loads, for the AVDD pin current of X4
VA4 a4 0 PWL(0 0 1u {vdd})
VM4 a4 a4b 0
RE4 0 e4 2k
X4 a4b 0 e4 p4 pc4 n4 nc4 bias
CP4 p4 a4 20p
CPC4 pc4 a4 2p
CN4 n4 0 5p
CNC4 nc4 0 2p

.control
save i(vip1) i(vin1) i(vip2) i(vin2) i(vip3) i(vin3) i(vm1) i(vm4) v(a1) v(p1) v(pc1) v(n1) v(nc1) v(su1) v(sn1)
* uic starts the run from the true zero state, every node at 0 V and the supplies ramped from 0
tran 10n 150u 0 20n uic
let trun = 150e-6
let tlast = time[length(time)-1]
* drain currents into the ammeters, positive: PMOS units push current into VIPn, NMOS units draw through VINn
let ip1 = i(vip1)
let ip2 = i(vip2)
let ip3 = i(vip3)
let in1 = i(vin1)
let in2 = i(vin2)
let in3 = i(vin3)

* FINAL CURRENTS
let fp1 = ip1[length(time)-1]
let fp2 = ip2[length(time)-1]
let fp3 = ip3[length(time)-1]
let fn1 = in1[length(time)-1]
let fn2 = in2[length(time)-1]
let fn3 = in3[length(time)-1]
let fpm = (fp1 + fp2 + abs(fp1 - fp2)) / 2
let fpbest = (fpm + fp3 + abs(fpm - fp3)) / 2
let fnm = (fn1 + fn2 + abs(fn1 - fn2)) / 2
let fnbest = (fnm + fn3 + abs(fnm - fn3)) / 2

* START TIMES
* event times: EN step, ramp start, re-assertion (edge midpoints)
let tev1 = 10.0025e-6
let tev2 = 0
let tev3 = 41.0025e-6
* t_start is the time after the event of the last sample outside +/-1 % of the final current, the value
* at the end of the run. A case whose final current is below 1 uA or more than 2 % from the best of the
* three has not started, and it gets the run's length (150 us) with a message.
let okp1 = (fp1 gt 1e-6) * (abs(fp1 - fpbest) le 0.02*fpbest)
let okp2 = (fp2 gt 1e-6) * (abs(fp2 - fpbest) le 0.02*fpbest)
let okp3 = (fp3 gt 1e-6) * (abs(fp3 - fpbest) le 0.02*fpbest)
let okn1 = (fn1 gt 1e-6) * (abs(fn1 - fnbest) le 0.02*fnbest)
let okn2 = (fn2 gt 1e-6) * (abs(fn2 - fnbest) le 0.02*fnbest)
let okn3 = (fn3 gt 1e-6) * (abs(fn3 - fnbest) le 0.02*fnbest)
let tp1 = vecmax((abs(ip1 - fp1) gt 0.01*abs(fp1)) * (time ge tev1) * time) - tev1
let tp2 = vecmax((abs(ip2 - fp2) gt 0.01*abs(fp2)) * (time ge tev2) * time) - tev2
let tp3 = vecmax((abs(ip3 - fp3) gt 0.01*abs(fp3)) * (time ge tev3) * time) - tev3
let tn1 = vecmax((abs(in1 - fn1) gt 0.01*abs(fn1)) * (time ge tev1) * time) - tev1
let tn2 = vecmax((abs(in2 - fn2) gt 0.01*abs(fn2)) * (time ge tev2) * time) - tev2
let tn3 = vecmax((abs(in3 - fn3) gt 0.01*abs(fn3)) * (time ge tev3) * time) - tev3
let t_en_us = 1e6 * (tp1 + tn1 + abs(tp1 - tn1)) / 2
let t_ramp_us = 1e6 * (tp2 + tn2 + abs(tp2 - tn2)) / 2
let t_reen_us = 1e6 * (tp3 + tn3 + abs(tp3 - tn3)) / 2
if okp1 * okn1 eq 0
  echo "case 1 (EN step): the reference did not start within the run"
  let t_en_us = 1e6 * trun
end
if okp2 * okn2 eq 0
  echo "case 2 (AVDD ramp, EN high): the reference did not start within the run"
  let t_ramp_us = 1e6 * trun
end
if okp3 * okn3 eq 0
  echo "case 3 (EN re-asserted): the reference did not start within the run"
  let t_reen_us = 1e6 * trun
end
if tlast lt 0.999 * trun
  echo "the transient stopped early"
  let t_en_us = 1e6 * trun
  let t_ramp_us = 1e6 * trun
  let t_reen_us = 1e6 * trun
end

* WORST CASE
let tsm = (t_en_us + t_ramp_us + abs(t_en_us - t_ramp_us)) / 2
let t_start_us = (tsm + t_reen_us + abs(tsm - t_reen_us)) / 2
print t_en_us t_ramp_us t_reen_us
print t_start_us

* CURRENTS
let i_unit_ua = 1e6 * fp1
let i_unit_n_ua = 1e6 * fn1
let im1 = i(vm1)
let im4 = i(vm4)
let idd_bias_ua = 1e6 * abs(im1[length(time)-1])
let idd_bias_off_ua = 1e6 * abs(im4[length(time)-1])
print i_unit_ua i_unit_n_ua idd_bias_ua idd_bias_off_ua

* BIAS VOLTAGES
let va = v(a1)
let vp = v(p1)
let vpc = v(pc1)
let vn = v(n1)
let vnc = v(nc1)
let vsu = v(su1)
let vsn = v(sn1)
let vbp_v = vp[length(time)-1]
let vbpc_v = vpc[length(time)-1]
let vbn_v = vn[length(time)-1]
let vbnc_v = vnc[length(time)-1]
let vsd_pcas_v = va[length(time)-1] - vsu[length(time)-1]
let vds_ncas_v = vsn[length(time)-1]
print vbp_v vbpc_v vbn_v vbnc_v vsd_pcas_v vds_ncas_v
.endc
.end

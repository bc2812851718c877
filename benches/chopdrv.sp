* chopdrv: chopper driver timing and supply current
Vavc avddc 0 {vdd}
Vavl avddl 0 {vdd}
Vdv dvdd 0 {dvdd}

* CLOCK
* A DVDD-level clock through a kit cell's output resistance and a level shifter, as in the macro. ck is held low
* for 1 us (static p1 and q1), then rises at 1, 6 and 11 us and falls at 3.5, 8.5 and 13.5 us.
Vck ckr 0 PULSE(0 {dvdd} 1u 2n 2n 2.498u 5u)
Rck ckr ckd 3k
XL dvdd avddl 0 ckd ck lvlshift
XD avddc 0 ck p1 p1b p2 p2b q1 q1b q2 q2b chopdrv

* LINE LOADS
Cp1 p1 0 0.5p
Cp1b p1b 0 0.5p
Cp2 p2 0 0.5p
Cp2b p2b 0 0.5p
Cq1 q1 0 0.4p
Cq1b q1b 0 0.4p
Cq2 q2 0 0.4p
Cq2b q2b 0 0.4p

* REPLICA SWITCHES
* Conduction is judged by the switches' own currents, at their own source levels: CH1's and CH2's transmission
* gates at half the supply, CH3's NMOS at the folding nodes' level (~1.3 V) and CH4's PMOS near AVDD. Each
* switch has 10 mV across it and conducts while its current is above a tenth of its fully-on value.
Vcm cm 0 {vdd/2}
Vt1 t1 cm 10m
XT1n t1 p1 cm 0 sg13_hv_nmos w=18u l=0.45u ng=2 as=6.12p ad=3.42p ps=37.4u pd=18.8u
XT1p t1 p1b cm avddc sg13_hv_pmos w=36u l=0.45u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
Vt2 t2 cm 10m
XT2n t2 p2 cm 0 sg13_hv_nmos w=18u l=0.45u ng=2 as=6.12p ad=3.42p ps=37.4u pd=18.8u
XT2p t2 p2b cm avddc sg13_hv_pmos w=36u l=0.45u ng=4 as=9.54p ad=6.84p ps=56.1u pd=37.5u
Vfn fn 0 1.3
Vn1 n1 fn 10m
XN1 n1 q1 fn 0 sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.7u pd=20.7u
Vn2 n2 fn 10m
XN2 n2 q2 fn 0 sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.7u pd=20.7u
Vfp fp 0 {vdd - 0.35}
Vm1 fp m1 10m
XM1 m1 q1b fp avddc sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
Vm2 fp m2 10m
XM2 m2 q2b fp avddc sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

.control
save v(avddc) v(ck) v(p1) v(p1b) v(p2) v(p2b) v(q1) v(q1b) v(q2) v(q2b) i(vavc) i(vt1) i(vt2) i(vn1) i(vn2) i(vm1) i(vm2)
* tmax 1 ns: without it ngspice steps the whole run at 0.1 ns; the edges still take the steps they need
* (figures within 0.06 ns of the 0.1 ns run)
tran 0.1n 16.5u 0 1n
let av = v(avddc)[0]
let mid = av/2
let v10 = 0.1*av
let v90 = 0.9*av

* STATIC LEVELS
* while ck is held low, before 1 us
meas tran sp1 FIND v(p1) AT=0.9u
meas tran sp2 FIND v(p2) AT=0.9u
meas tran sq1 FIND v(q1) AT=0.9u
meas tran sq2 FIND v(q2) AT=0.9u
meas tran ist AVG i(vavc) FROM=0.5u TO=0.9u

* CONDUCTION THRESHOLDS
* a tenth of each switch's fully-on current in its phase
let ip1 = abs(i(vt1))
let ip2 = abs(i(vt2))
let iq1n = abs(i(vn1))
let iq2n = abs(i(vn2))
let iq1p = abs(i(vm1))
let iq2p = abs(i(vm2))
meas tran onp1 FIND ip1 AT=5.9u
meas tran onp2 FIND ip2 AT=8.4u
meas tran onq1n FIND iq1n AT=5.9u
meas tran onq2n FIND iq2n AT=8.4u
meas tran onq1p FIND iq1p AT=5.9u
meas tran onq2p FIND iq2p AT=8.4u
let hp1 = onp1/10
let hp2 = onp2/10
let hq1n = onq1n/10
let hq2n = onq2n/10
let hq1p = onq1p/10
let hq2p = onq2p/10

* PHASE 1 TO PHASE 2
* ck rises at 6 us
meas tran a1 WHEN ip1=$&hp1 FALL=1 TD=5.9u
meas tran a2 WHEN ip2=$&hp2 RISE=1 TD=5.9u
meas tran b1 WHEN iq1n=$&hq1n FALL=1 TD=5.9u
meas tran b2 WHEN iq2n=$&hq2n RISE=1 TD=5.9u
meas tran b3 WHEN iq1p=$&hq1p FALL=1 TD=5.9u
meas tran b4 WHEN iq2p=$&hq2p RISE=1 TD=5.9u

* PHASE 2 TO PHASE 1
* ck falls at 8.5 us
meas tran c1 WHEN ip2=$&hp2 FALL=1 TD=8.4u
meas tran c2 WHEN ip1=$&hp1 RISE=1 TD=8.4u
meas tran d1 WHEN iq2n=$&hq2n FALL=1 TD=8.4u
meas tran d2 WHEN iq1n=$&hq1n RISE=1 TD=8.4u
meas tran d3 WHEN iq2p=$&hq2p FALL=1 TD=8.4u
meas tran d4 WHEN iq1p=$&hq1p RISE=1 TD=8.4u

* DEAD TIME AND OVERLAP
* min(a,b) = (a+b-|a-b|)/2 and max(a,b) = (a+b+|a-b|)/2
let dead12 = a2 - a1
let dead21 = c2 - c1
let ovn12 = b1 - b2
let ovp12 = b3 - b4
let ovn21 = d1 - d2
let ovp21 = d3 - d4
let ovl12 = ((ovn12)+(ovp12)-abs((ovn12)-(ovp12)))/2
let ovl21 = ((ovn21)+(ovp21)-abs((ovn21)-(ovp21)))/2

* HIGH TIMES AT AVDD/2
meas tran w1r WHEN v(p1)=$&mid RISE=1 TD=8.4u
meas tran w1f WHEN v(p1)=$&mid FALL=1 TD=10.9u
meas tran w2r WHEN v(p2)=$&mid RISE=1 TD=5.9u
meas tran w2f WHEN v(p2)=$&mid FALL=1 TD=8.4u
meas tran x1r WHEN v(q1)=$&mid RISE=1 TD=8.4u
meas tran x1f WHEN v(q1)=$&mid FALL=1 TD=10.9u
meas tran x2r WHEN v(q2)=$&mid RISE=1 TD=5.9u
meas tran x2f WHEN v(q2)=$&mid FALL=1 TD=8.4u
meas tran ckr WHEN v(ck)=$&mid RISE=1 TD=5.9u
meas tran ckf WHEN v(ck)=$&mid FALL=1 TD=8.4u
let wmp = abs((w1f - w1r) - (w2f - w2r))
let wmq = abs((x1f - x1r) - (x2f - x2r))

* LINE EDGES
* 10-90 % of every line, both directions
let ed = vector(16)
let k = 0
foreach n p1 p1b p2 p2b q1 q1b q2 q2b
  meas tran er TRIG v($n) VAL=$&v10 RISE=1 TD=5.9u TARG v($n) VAL=$&v90 RISE=1 TD=5.9u
  meas tran ef TRIG v($n) VAL=$&v90 FALL=1 TD=5.9u TARG v($n) VAL=$&v10 FALL=1 TD=5.9u
  let ed[k] = er
  let ed[k+1] = ef
  let k = k + 2
end

* SUPPLY CURRENT
* mean AVDD current over two whole periods (6-16 us)
meas tran iav AVG i(vavc) FROM=6u TO=16u

* FIGURES
let dead_ns = ((dead12)+(dead21)-abs((dead12)-(dead21)))/2*1e9
let dead_max_ns = ((dead12)+(dead21)+abs((dead12)-(dead21)))/2*1e9
let overlap_ns = ((ovl12)+(ovl21)-abs((ovl12)-(ovl21)))/2*1e9
let ovx12 = ((ovn12)+(ovp12)+abs((ovn12)-(ovp12)))/2
let ovx21 = ((ovn21)+(ovp21)+abs((ovn21)-(ovp21)))/2
let overlap_max_ns = ((ovx12)+(ovx21)+abs((ovx12)-(ovx21)))/2*1e9
let width_mismatch_ns = ((wmp)+(wmq)+abs((wmp)-(wmq)))/2*1e9
let width_mismatch_p_ns = wmp*1e9
let width_mismatch_q_ns = wmq*1e9
let ck_duty_err_ns = abs(ckf - ckr - 2.5e-6)*1e9
let edge_min_ns = vecmin(ed)*1e9
let edge_max_ns = vecmax(ed)*1e9
let idd_chop_ua = abs(iav)*1e6
let idd_static_ua = abs(ist)*1e6
let static_p1_v = sp1
let static_p2_v = sp2
let static_q1_v = sq1
let static_q2_v = sq2
print dead_ns dead_max_ns overlap_ns overlap_max_ns
print width_mismatch_ns width_mismatch_p_ns width_mismatch_q_ns ck_duty_err_ns
print edge_min_ns edge_max_ns idd_chop_ua idd_static_ua
print static_p1_v static_p2_v static_q1_v static_q2_v
.endc
.end

* lvlshift: level shifter delays, static current and power-up

* CASE 1: DELAYS AND DVDD LOSS
Vav1 avdd1 0 {vdd}
* DVDD collapses to 0 over 80-82 us with in high and following it down (the latched-high case), and
* out must then fall to ~0 by itself
Vdv1 dvdd1 0 PWL(0 {dvdd} 80u {dvdd} 82u 0)
* Edges at 2 and 4 us for the delays, in high over 10-40 us and low over 40-70 us for the static
* currents, then high from 70 us. in follows DVDD because the driving cell's output is its supply times
* the logic level.
Vctl ctl 0 PWL(0 0 2u 0 2.002u 1 4u 1 4.002u 0 10u 0 10.002u 1 40u 1 40.002u 0 70u 0 70.002u 1)
Bin inr 0 V = v(dvdd1)*v(ctl)
* 3 kOhm and 2 ns edges stand for a kit cell's output
Rin inr in1 3k
X1 dvdd1 avdd1 0 in1 out1 lvlshift
Cl1 out1 0 0.1p

* CASE 2: DVDD ABSENT
* AVDD ramps up over 1-11 us with DVDD and in held at 0, and out must stay at ~0
Vav2 avdd2 0 PWL(0 0 1u 0 11u {vdd})
X2 0 avdd2 0 0 out2 lvlshift
Cl2 out2 0 0.1p

* CASE 3: DVDD RAMP
* AVDD ramps up over 1-11 us with DVDD absent, then DVDD ramps up over 20-30 us with in (EN) held low.
* out must stay at ~0 throughout, and its peak is taken from 15 us, once AVDD is up.
Vav3 avdd3 0 PWL(0 0 1u 0 11u {vdd})
Vdv3 dvdd3 0 PWL(0 0 20u 0 30u {dvdd})
X3 dvdd3 avdd3 0 0 out3 lvlshift
Cl3 out3 0 0.1p

.control
save v(in1) v(inr) v(out1) v(out2) v(out3) v(avdd1) v(dvdd1) i(vav1)
* tmax 10 ns: without it ngspice steps the whole run at 1 ns (figures within 0.01 mV and 3 ps of that run)
tran 1n 180u 0 10n
let vh = v(avdd1)[0]/2
let dh = v(dvdd1)[0]/2
meas tran tr_s TRIG v(in1) VAL=$&dh RISE=1 TARG v(out1) VAL=$&vh RISE=1
meas tran tf_s TRIG v(in1) VAL=$&dh FALL=1 TARG v(out1) VAL=$&vh FALL=1
let iin = (v(inr)-v(in1))/3000
* input capacitance from the charge drawn through the 3 kOhm on the rising edge at 2 us, over DVDD
meas tran qin INTEG iin FROM=1.9u TO=2.5u
meas tran ih_a AVG i(vav1) FROM=30u TO=40u
meas tran il_a AVG i(vav1) FROM=60u TO=70u
* fail-safe time from the start of the DVDD collapse at 80 us
meas tran tfs_s WHEN v(out1)=$&vh FALL=1 TD=80u
meas tran vlost FIND v(out1) AT=178u
meas tran vd0 FIND v(out2) AT=178u
meas tran vd0pk MAX v(out2) FROM=0 TO=178u
meas tran vdrpk MAX v(out3) FROM=15u TO=178u
let t_rise_ns = tr_s*1e9
let t_fall_ns = tf_s*1e9
let skew_ns = abs(t_rise_ns - t_fall_ns)
let i_static_high_ua = abs(ih_a)*1e6
let i_static_low_ua = abs(il_a)*1e6
let out_v_dvdd_lost = vlost
let t_failsafe_us = (tfs_s - 80e-6)*1e6
let out_v_dvdd0 = vd0
let cin_ff = qin/(2*dh)*1e15
let out_v_dvdd0_peak = vd0pk
let out_v_dvdd_ramp_peak = vdrpk
print t_rise_ns t_fall_ns skew_ns i_static_high_ua i_static_low_ua
print cin_ff out_v_dvdd0 out_v_dvdd0_peak out_v_dvdd_ramp_peak out_v_dvdd_lost t_failsafe_us
.endc
.end

.subckt sense AVDD VSS sa sb q1 q1b q2 q2b vbp vbpc vbn vbnc run REF OUT

* RUN INVERTER
XIrp runb run AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIrn runb run VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LOCAL BIAS
* one vbp unit (10 uA); replicas of the sinks and cascodes at their current density
XBp vcn vbp AVDD AVDD sg13_hv_pmos w=25u l=2u ng=2 as=8.5p ad=4.75p ps=51.4u pd=25.8u
XBc vcn vcn vsg VSS sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XBs vsg vsg rsb VSS sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
* 0.4 V of rppd under the sink replica
XBr rsb VSS VSS rppd w=1u l=155.4u b=0
* sink-cascode gate vkc = vsg + 10 uA x 45 kOhm: sinks 0.17-0.21 V over VDSAT, their cascodes 0.18-0.46 V
XBq vkc vbp AVDD AVDD sg13_hv_pmos w=25u l=2u ng=2 as=8.5p ad=4.75p ps=51.4u pd=25.8u
XBk vkc vkr VSS rppd w=1u l=175u b=0
XBt vkr vkr rkt VSS sg13_hv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
XBu rkt VSS VSS rppd w=1u l=155.4u b=0

* FOLDING SINKS
* sink cascodes: g_o at sa/sb is left to the input pairs (1.4 uS), +3 dB of loop gain and a smaller
* (g_o/Gm_d)(V(na) - V(nb)) offset term; their mismatch sits ahead of CH3
XQa sa vkc qa VSS sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124u pd=104u
XQb sb vkc qb VSS sg13_hv_nmos w=100u l=1u ng=10 as=22p ad=19p ps=124u pd=104u
* 200u/4u = 12.5 replicas over 3.2 kOhm: 125 uA at tt
XKa qa vsg ksa VSS sg13_hv_nmos w=200u l=4u ng=20 as=41p ad=38p ps=228u pd=208u
XKb qb vsg ksb VSS sg13_hv_nmos w=200u l=4u ng=20 as=41p ad=38p ps=228u pd=208u
XRka ksa VSS VSS rppd w=2u l=24.5u b=0
XRkb ksb VSS VSS rppd w=2u l=24.5u b=0

* CH3 DEMODULATOR
* q1: sa to na, sb to nb; q2 crossed. CH3 switches ~250 Ohm at 25 uA, alike in both phases
XS3a na q1 sa VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XS3b nb q1 sb VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XS3c nb q2 sa VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XS3d na q2 sb VSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u

* NMOS CASCODES
* gate line switched off while run is low
XGcn vcg run vcn VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGcp vcg runb vcn AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XGcd vcg runb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 40u/4u (2.5 replicas, 25 uA): gm/gds ~250 sets X's impedance, sigma(V(na) - V(nb)) ~0.8 mV
XCa dn vcg na VSS sg13_hv_nmos w=40u l=4u ng=4 as=10.2p ad=7.6p ps=61.4u pd=41.6u
XCb X vcg nb VSS sg13_hv_nmos w=40u l=4u ng=4 as=10.2p ad=7.6p ps=61.4u pd=41.6u
* dn follows X at OUT = REF within 30 mV over the corners: the drop (25 uA x 4.4 kOhm) tracks the
* loads' VSG, so the cascodes' DIBL leaves no offset at mid-scale
XRd da dn VSS rppd w=1u l=17u b=0

* PMOS CASCODES
* da is the mirror's diode side (the loads' gates), X its output
* 0.16 V (fast_hot) to 0.50 V over VDSAT on the diode side, 0.19 V above X at REF - 1 V at fast_hot
XPa da vbpc ca AVDD sg13_hv_pmos w=62.5u l=2u ng=5 as=13.8p ad=13.8p ps=77.2u pd=77.2u
XPb X vbpc cb AVDD sg13_hv_pmos w=62.5u l=2u ng=5 as=13.8p ad=13.8p ps=77.2u pd=77.2u

* CH4 LOAD CHOPPER
XS4a ca q1b la AVDD sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XS4b cb q1b lb AVDD sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XS4c cb q2b la AVDD sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u
XS4d ca q2b lb AVDD sg13_hv_pmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.4u pd=20.8u

* PMOS LOADS
* l=2.5u raises VSG and gives the diode-side cascode room (0.12 V with 2u); loads keep 0.15 V over VDSAT
XLa la da AVDD AVDD sg13_hv_pmos w=62.5u l=2.5u ng=5 as=13.8p ad=13.8p ps=77.2u pd=77.2u
XLb lb da AVDD AVDD sg13_hv_pmos w=62.5u l=2.5u ng=5 as=13.8p ad=13.8p ps=77.2u pd=77.2u

* OUTPUT STAGE HOLD
* replica of one output finger and an eighth of the sink: while run is low X sits where MO carries
* the sink's current, so OUT leaves the clamp within 17-40 mV of REF and does not swing the wrong way
XRo vxr vxr AVDD AVDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XRs vxr runb vxs VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRn vxs vbnf VSS VSS sg13_hv_nmos w=25u l=2u ng=2 as=7.12p ad=4.25p ps=44.7u pd=22.8u
XHx X run vxr AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* bias-off detector (unit sink against a 1u/50u pull-up): with the bias off, X goes to AVDD and the
* sink's gate to VSS at once. Without it the filtered gate and the idle replica left ~0.2 uA in MO and
* the sink 60 us after EN fell
XDn boff vbn VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XDp boff VSS AVDD AVDD sg13_hv_pmos w=1u l=50u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDip bon boff AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDin bon boff VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPu vxr bon AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFd vbnf boff VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CLASS-A OUTPUT
* 80u/1u: 41 uA (slow_cold, REF - 1 V) to 374 uA (fast_hot, REF + 1 V)
XMo OUT X AVDD AVDD sg13_hv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=104u pd=83u
* ~0.8 MOhm onto 10 pF: a 19 kHz pole keeps the bias line's noise out of OUT
XRf vbnf AVDD vbn VSS sg13_hv_nmos w=0.5u l=100u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCf vbnf VSS cap_cmim w=81u l=81u
* 20 vbn units: 151-165 uA at slow_cold, 190-205 uA at tt, 248-262 uA at fast_hot
XMs OUT vbnf VSS VSS sg13_hv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228u pd=208u

* MILLER COMPENSATION
* Rz ~1/gm of the output PMOS
XRz X xz VSS rppd w=1u l=3.6u b=0
* 36.5 pF: crossover 10.4-12.1 kHz at slow_cold, 15.2-16.1 kHz at fast_hot, phase margin 89 deg
XCc0 xz OUT cap_cmim w=90u l=90u
XCc1 xz OUT cap_cmim w=90u l=90u
XCc2 xz OUT cap_cmim w=90u l=90u

* CLAMP
* slow clamp turn-on (weak pull-up and pull-down into MOS gate capacitors), so the clamp current does not
* coincide with the bias-off spike at REF; turn-off at the release is fast
XTp cgn run AVDD AVDD sg13_hv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTn cgn run VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTc VSS cgn VSS VSS sg13_hv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XUp cgp runb AVDD AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XUn cgp runb VSS VSS sg13_hv_nmos w=1u l=40u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XUc AVDD cgp AVDD AVDD sg13_hv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XCln OUT cgn clr VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XClp OUT cgp clr AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 30 kOhm in series: at most 1 V / 30 kOhm from OUT into REF when EN falls at full scale
XClr clr REF VSS rppd w=1u l=115.4u b=0
.ends sense


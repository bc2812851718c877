.subckt bias AVDD VSS en vbp vbpc vbn vbnc

* ENABLE BUFFERS
XMI1P enb en  AVDD AVDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1N enb en  VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2P eni enb AVDD AVDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2N eni enb VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BETA MULTIPLIER
* vbp reference, the unit that the other blocks repeat (25u/2u at 10 uA)
XMP1 vbp  vbp AVDD AVDD sg13_hv_pmos w=25u l=2u as=8.5p ad=8.5p ps=50.68u pd=50.68u
* 24u, not 25u: at Vsd ~2 V against MP1's 0.9 V a copy would carry ~4 % more, which the multiplier amplifies
XMP2 vbnc vbp AVDD AVDD sg13_hv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u
* NMOS cascode gate vbnc = vbn + I RCN (~48 kOhm): a unit sink under its cascode at Vds 0.32-0.42 V
XRCN vbnc vbn VSS rppd w=1u l=186u b=0
* vbn reference, the unit that the other blocks repeat (10u/2u at 10 uA)
XMN1 vbn  vbn VSS  VSS  sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* PMOS cascode gate vbpc = vbp - I RCP (~53 kOhm): a unit source under its cascode at Vsd 0.32-0.42 V
XRCP vbp  vbpc VSS rppd w=1u l=205u b=0
* K = 4, moderate inversion at 10 uA
XMN2A vbpc vbn nr VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2B vbpc vbn nr VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2C vbpc vbn nr VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2D vbpc vbn nr VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* I (RS + Ron(MSW)) = VGS(MN1) - VGS(MN2) sets 10 uA at tt (~8.2 kOhm of rppd + ~1.6 kOhm)
XRS  nr   nsw VSS rppd w=1u l=31.2u b=0
* Leg switch, also a fifth of the leg's resistance: its on-resistance rises with temperature and trims the
* unit current's spread to x0.80 (slow_cold) and x1.29 (fast_hot), against x0.76 and x1.38 with rppd alone,
* which keeps the cascoded units inside their 0.3-0.45 V window.
XMSW nsw  eni VSS  VSS  sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* START-UP
* weak pull-up of ns while enabled: its ~2 uA into MS3 is the only standing start-up current
XMS2 ns  enb AVDD AVDD sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* running detector, ~10x MS2's current: holds ns near VSS, so MS1 carries only fA to pA once running
XMS3 ns  vbn VSS  VSS  sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMS4 ns  enb VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* start-up kick on vbp while ns is high; l = 10u leaves an overshoot of ~2.8x on the unit current at tt
* (~6.5x at l = 4u)
XMS1 vbp ns  VSS  VSS  sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-DOWN PULLS
XMPU1 vbp  eni AVDD AVDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPU2 vbpc eni AVDD AVDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMND1 vbn  enb VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND2 vbnc enb VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DECOUPLING
* 2 pF on vbn, which has the smallest gate load (5 pF), against kicks from the sinks' drains
XCN vbn VSS cap_cmim w=36u l=36u

.ends bias

.subckt bias AVDD VSS en vbp vbpc vbn vbnc
* Junctions from one-finger geometry (as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u))

* ENABLE BUFFERS
* en is an AVDD-level input (0 V or AVDD) and drives only the first inverter's gates. The buffers are
* small because they drive only gates, a few hundred fF.
XMI1P enb en  AVDD AVDD sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1N enb en  VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2P eni enb AVDD AVDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI2N eni enb VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BETA MULTIPLIER
* MP1: the vbp reference, exactly the unit device that the other blocks repeat (25u/2u at 10 uA)
XMP1 vbp  vbp AVDD AVDD sg13_hv_pmos w=25u l=2u as=8.5p ad=8.5p ps=50.68u pd=50.68u
* MP2: copy of MP1 into the vbn side. It is 24u, not 25u, because at Vsd ~2 V against MP1's 0.9 V it
*   would carry ~4 % more, which the multiplier amplifies. 24u brings the vbn unit to the vbp unit's current.
XMP2 vbnc vbp AVDD AVDD sg13_hv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u
* RCN: vbnc = vbn + I*RCN (~48 kOhm) is the NMOS cascode gate. A unit sink under a same-size cascode sits
*   at Vds 0.32-0.42 V over corners, about 0.36 V at tt.
XRCN vbnc vbn VSS rppd w=1u l=186u b=0
* MN1: the vbn reference, exactly the unit device that the other blocks repeat (10u/2u at 10 uA)
XMN1 vbn  vbn VSS  VSS  sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* RCP: vbpc = vbp - I*RCP (~53 kOhm) is the PMOS cascode gate. A unit source under a same-size cascode
*   sits at Vsd 0.32-0.42 V over corners, about 0.36 V at tt.
XRCP vbp  vbpc VSS rppd w=1u l=205u b=0
* MN2: 4 x MN1 (K = 4, repeated instances), moderate inversion at 10 uA
XMN2A vbpc vbn nr VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2B vbpc vbn nr VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2C vbpc vbn nr VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN2D vbpc vbn nr VSS sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* RS: I * (RS + Ron(MSW)) = VGS(MN1) - VGS(MN2) sets I = 10 uA at tt (~8.2 kOhm of rppd + ~1.6 kOhm)
XRS  nr   nsw VSS rppd w=1u l=31.2u b=0
* MSW: power-down switch of the resistor leg. I*R alone tracks the multiplier's delta-VGS, which grows
*   x1.5 from slow_cold to fast_hot and would take a cascoded unit's Vsd (Vds) out of its 0.3-0.45 V
*   window. The on-resistance of MSW (hv NMOS at VGS = AVDD, ~1.6 kOhm at tt, about a fifth of the leg)
*   rises with temperature and trims that spread to x1.34. The unit current then scales x0.80 at slow_cold and x1.29 at fast_hot
*   (rppd alone: about x0.76 and x1.38).
XMSW nsw  eni VSS  VSS  sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* START-UP
* MS2: weak, long pull-up that lifts ns while the reference is off, on only while enabled. Its ~2 uA
*   (1.9-2.3 over corners) into MS3 once running is the only standing start-up current.
XMS2 ns  enb AVDD AVDD sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MS3: running detector, a unit sink from vbn with ~10x MS2's current. Once vbn is up it holds ns near
*   VSS (~20 mV), so MS1 carries only fA to pA.
XMS3 ns  vbn VSS  VSS  sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
* MS4: holds ns low while disabled
XMS4 ns  enb VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MS1: start-up kick, pulls vbp (MP1's gate and drain) down while ns is high; long (10u) so that the
*   kick leaves a start-up overshoot of ~2.8x on the unit current at tt rather than ~6.5x (l = 4u)
XMS1 vbp ns  VSS  VSS  sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down pulls (on while en is low)
XMPU1 vbp  eni AVDD AVDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPU2 vbpc eni AVDD AVDD sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMND1 vbn  enb VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMND2 vbnc enb VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DECOUPLING
* vbn has the smallest gate load (5 pF), so 2 pF of cmim keeps sink-drain kicks off it
XCN vbn VSS cap_cmim w=36u l=36u

.ends bias

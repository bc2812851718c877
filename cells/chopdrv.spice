.subckt chopdrv AVDD VSS ck p1 p1b p2 p2b q1 q1b q2 q2b
* Junctions from one-finger geometry (as = ad = W*0.34u, ps = pd = 2*(W+0.34u))

* INPUT
* One inverter senses both edges of ck at the same threshold, ~AVDD/2 (P/N = 2.4 because the hv PMOS
* carries ~0.41x the NMOS current per um), so the duty cycle of ck passes to n0 undistorted.
XMP0 n0 ck AVDD AVDD sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN0 n0 ck VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ckp = not n0 (rises on ck rise)
XMP1 ckp n0 AVDD AVDD sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMN1 ckp n0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ckn = n0 through an always-on transmission gate (rises on ck fall). The widths of p1 and p2 differ by
* twice the difference of the rise delays of ckp and ckn, so the gate is sized to match MP1/MN1.
XMTN n0 AVDD ckn VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMTP n0 VSS ckn AVDD sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* HALF A (PHASE 1)
* A = NOR(ckp, Bd) and B = NOR(ckn, Ad) form a cross-coupled pair. A (phase 1) and B (phase 2) never
* overlap, and each rises only a dead time D after the other has fallen. With ck held low, A = 1 and
* B = 0 (p1 = q1 = 1, p2 = q2 = 0), and only leakage flows. A drives only MPA3/MNA3.
XMPA1 na1 ckp AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPA2 A Bd na1 AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNA1 A ckp VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNA2 A Bd VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ab = not A drives two line drivers (p1, q2b), MPA4/MNA4 and the RC, so it is 2/0.8 um for sub-ns edges
XMPA3 Ab A AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNA3 Ab A VSS VSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* A2 = A again drives the other two line drivers (p1b, q2)
XMPA4 A2 Ab AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNA4 A2 Ab VSS VSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* Dead-time RC: 100 kOhm rppd (0.5 x 192 um) into 250 fF cmim (13 x 13 um), tau ~25 ns. The threshold
* of MPA5/MNA5 (~AVDD/2) is reached ~0.7 tau after Ab rises. The RC tracks to about +19/-17 % over the
* corners, far better than a gate delay, so the dead time holds 10-30 ns at every corner.
XRA Ab ra VSS rppd w=0.5u l=192u b=0
XCA ra VSS cap_cmim w=13u l=13u
* Ad = not ra is A delayed on its falling edge and gates NOR B. This inverter reads the slow RC node, so
* its long 1 um channels keep the crowbar current small (~10 uA for a few ns per edge). P/N = 0.8/0.3
* puts its threshold near AVDD/2.
XMPA5 Ad ra AVDD AVDD sg13_hv_pmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNA5 Ad ra VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* HALF B (PHASE 2)
* Identical to half A, device for device
XMPB1 nb1 ckn AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB2 B Ad nb1 AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB1 B ckn VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNB2 B Ad VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPB3 Bb B AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB3 Bb B VSS VSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPB4 B2 Bb AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB4 B2 Bb VSS VSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XRB Bb rb VSS rppd w=0.5u l=192u b=0
XCB rb VSS cap_cmim w=13u l=13u
XMPB5 Bd rb AVDD AVDD sg13_hv_pmos w=0.8u l=1u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMNB5 Bd rb VSS VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* LINE DRIVERS
* p lines for CH1 and CH2 break before make (p1 = A, p2 = B, non-overlapping by D). Their load is 0.5 pF
* of switch gates, and P 2.4 / N 1 um give 3-4 ns 10-90 % edges at tt (hv NMOS ~530 uA/um, PMOS
* ~220 uA/um fully on at 3.3 V), 3-4.5 ns over the corners, inside 2-8 ns.
XMPD1 p1 Ab AVDD AVDD sg13_hv_pmos w=2.4u l=0.45u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMND1 p1 Ab VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD2 p1b A2 AVDD AVDD sg13_hv_pmos w=2.4u l=0.45u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMND2 p1b A2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD3 p2 Bb AVDD AVDD sg13_hv_pmos w=2.4u l=0.45u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMND3 p2 Bb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD4 p2b B2 AVDD AVDD sg13_hv_pmos w=2.4u l=0.45u as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMND4 p2b B2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* q lines for CH3 and CH4 make before break and overlap by D. q1 = not B stays on until B rises, and
* q2 = not A is on as soon as A falls. Their load is 0.4 pF, so the drivers are scaled by 0.8.
XMPD5 q1 B2 AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMND5 q1 B2 VSS VSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPD6 q1b Bb AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMND6 q1b Bb VSS VSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPD7 q2 A2 AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMND7 q2 A2 VSS VSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMPD8 q2b Ab AVDD AVDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMND8 q2b Ab VSS VSS sg13_hv_nmos w=0.8u l=0.45u as=0.272p ad=0.272p ps=2.28u pd=2.28u

.ends chopdrv

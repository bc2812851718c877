.subckt core AVDD VSS INP INN OUT REF p1 p1b p2 p2b vbp sa sb

* INPUT CHOPPER CH1
* ~200 Ohm at mid-supply against a noise budget of 250 Ohm a switch; the complementary pair roughly
* balances the injected charge
XS1an ga1 p1 INP VSS sg13_hv_nmos w=18u l=0.45u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XS1ap ga1 p1b INP AVDD sg13_hv_pmos w=36u l=0.45u ng=2 as=6.84p ad=12.24p ps=36.76u pd=73.36u
XS1bn gb1 p1 INN VSS sg13_hv_nmos w=18u l=0.45u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XS1bp gb1 p1b INN AVDD sg13_hv_pmos w=36u l=0.45u ng=2 as=6.84p ad=12.24p ps=36.76u pd=73.36u
XS1cn gb1 p2 INP VSS sg13_hv_nmos w=18u l=0.45u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XS1cp gb1 p2b INP AVDD sg13_hv_pmos w=36u l=0.45u ng=2 as=6.84p ad=12.24p ps=36.76u pd=73.36u
XS1dn ga1 p2 INN VSS sg13_hv_nmos w=18u l=0.45u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XS1dp ga1 p2b INN AVDD sg13_hv_pmos w=36u l=0.45u ng=2 as=6.84p ad=12.24p ps=36.76u pd=73.36u

* FEEDBACK CHOPPER CH2
* CH1 and CH2 share the p-phase lines, so dead time acts on both transconductors alike
XS2an ga2 p1 FB VSS sg13_hv_nmos w=18u l=0.45u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XS2ap ga2 p1b FB AVDD sg13_hv_pmos w=36u l=0.45u ng=2 as=6.84p ad=12.24p ps=36.76u pd=73.36u
XS2bn gb2 p1 ref_ch2 VSS sg13_hv_nmos w=18u l=0.45u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XS2bp gb2 p1b ref_ch2 AVDD sg13_hv_pmos w=36u l=0.45u ng=2 as=6.84p ad=12.24p ps=36.76u pd=73.36u
XS2cn gb2 p2 FB VSS sg13_hv_nmos w=18u l=0.45u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XS2cp gb2 p2b FB AVDD sg13_hv_pmos w=36u l=0.45u ng=2 as=6.84p ad=12.24p ps=36.76u pd=73.36u
XS2dn ga2 p2 ref_ch2 VSS sg13_hv_nmos w=18u l=0.45u ng=1 as=6.12p ad=6.12p ps=36.68u pd=36.68u
XS2dp ga2 p2b ref_ch2 AVDD sg13_hv_pmos w=36u l=0.45u ng=2 as=6.84p ad=12.24p ps=36.76u pd=73.36u
* REF side through R1 || R2 (~991 Ohm of the divider's rppd), so that the switches' edge charge meets
* the same source resistance at both inputs of Gm2, whatever the switches' overlap charge. No DC
* current flows in it; it adds 4 nV/rtHz in quadrature.
XRbalance ref_ch2 REF VSS rppd w=2u l=7.4u b=0

* TRANSCONDUCTOR GM1
* n-well at each device's own source, so that the degeneration's noise does not move the bulk
* 400u/1u at 50 uA: gm ~0.77 mS, Cgg ~0.99 pF, gds ~0.77 uS (tt, first drawing's operating point). l = 1u
* keeps g_o at sa/sb and the raw offset low, and Cgg under the 1.2 pF that holds CH2's load on FB
* (2 f Cg R1) below 0.05 % of gain; the same charge through XRbalance adds ~+0.02 % (schematic, tt).
XM1a sb ga1 s1a s1a sg13_hv_pmos w=400u l=1u ng=20 as=76p ad=88p ps=407.6u pd=488.8u
XM1b sa gb1 s1b s1b sg13_hv_pmos w=400u l=1u ng=20 as=76p ad=88p ps=407.6u pd=488.8u
* Rdeg/2 = 1.5 kOhm per leg, k = gm Rdeg ~2.3 and Gm_d = gm/(1 + k/2) ~0.36 mS. Each leg is four 6 kOhm
* units in parallel (370 um2 a leg), interleaved with Gm2's in one row, so that the Gm ratio sigma from the
* resistors is ~0.05 %; two 2 x 11.4 um units a transconductor gave 0.16 %.
XR1a_0 s1a t1 VSS rppd w=2u l=46.2u b=0
XR1a_1 s1a t1 VSS rppd w=2u l=46.2u b=0
XR1a_2 s1a t1 VSS rppd w=2u l=46.2u b=0
XR1a_3 s1a t1 VSS rppd w=2u l=46.2u b=0
XR1b_0 s1b t1 VSS rppd w=2u l=46.2u b=0
XR1b_1 s1b t1 VSS rppd w=2u l=46.2u b=0
XR1b_2 s1b t1 VSS rppd w=2u l=46.2u b=0
XR1b_3 s1b t1 VSS rppd w=2u l=46.2u b=0
* Tail of ten units of the bias block's 25u/2u scaled to 50u/4u (10 uA each, 100 uA, 2000 um2 of gate): the
* tail current ratio enters the Gm ratio with weight ~0.23, and at 500 um2 a tail it added ~0.08 % of gain
* sigma. The same W/L keeps the low current density and VSD(sat), and the headroom budget leaves it >= 0.2 V
* at slow_cold and the top of the common mode.
XT1_0 t1 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT1_1 t1 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT1_2 t1 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT1_3 t1 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT1_4 t1 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT1_5 t1 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT1_6 t1 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT1_7 t1 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT1_8 t1 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT1_9 t1 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u

* TRANSCONDUCTOR GM2
* Identical to Gm1 with its outputs crossed (ga1 drives sb, ga2 drives sa), so sa and sb carry
* Gm1(Vin) - Gm2(FB - REF). The sense amplifier's loop forces FB - REF = Vin, and the divider makes
* OUT - REF = (1 + R2/R1) Vin = 100 Vin.
XM2a sa ga2 s2a s2a sg13_hv_pmos w=400u l=1u ng=20 as=76p ad=88p ps=407.6u pd=488.8u
XM2b sb gb2 s2b s2b sg13_hv_pmos w=400u l=1u ng=20 as=76p ad=88p ps=407.6u pd=488.8u
XR2a_0 s2a t2 VSS rppd w=2u l=46.2u b=0
XR2a_1 s2a t2 VSS rppd w=2u l=46.2u b=0
XR2a_2 s2a t2 VSS rppd w=2u l=46.2u b=0
XR2a_3 s2a t2 VSS rppd w=2u l=46.2u b=0
XR2b_0 s2b t2 VSS rppd w=2u l=46.2u b=0
XR2b_1 s2b t2 VSS rppd w=2u l=46.2u b=0
XR2b_2 s2b t2 VSS rppd w=2u l=46.2u b=0
XR2b_3 s2b t2 VSS rppd w=2u l=46.2u b=0
XT2_0 t2 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT2_1 t2 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT2_2 t2 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT2_3 t2 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT2_4 t2 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT2_5 t2 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT2_6 t2 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT2_7 t2 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT2_8 t2 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u
XT2_9 t2 vbp AVDD AVDD sg13_hv_pmos w=50u l=4u ng=1 as=10.5p ad=10.5p ps=100.84u pd=100.84u

* R2/R1 ARRAY
* 20 identical rppd units of ~9.0 kOhm. R2 is 11 in series from OUT to FB (~99 kOhm) and R1 is 9 in
* parallel from FB to REF (~1.0 kOhm), so R2/R1 = 99 by construction. The divider current is <= 10 uA
* at full scale. Units 2 um wide (139 um2, 0.14 % each) give a ratio sigma of ~0.06 %; 1 um units gave 0.12 %.
XU2_0 OUT r2n1 VSS rppd w=2u l=69.6u b=0
XU2_1 r2n1 r2n2 VSS rppd w=2u l=69.6u b=0
XU2_2 r2n2 r2n3 VSS rppd w=2u l=69.6u b=0
XU2_3 r2n3 r2n4 VSS rppd w=2u l=69.6u b=0
XU2_4 r2n4 r2n5 VSS rppd w=2u l=69.6u b=0
XU2_5 r2n5 r2n6 VSS rppd w=2u l=69.6u b=0
XU2_6 r2n6 r2n7 VSS rppd w=2u l=69.6u b=0
XU2_7 r2n7 r2n8 VSS rppd w=2u l=69.6u b=0
XU2_8 r2n8 r2n9 VSS rppd w=2u l=69.6u b=0
XU2_9 r2n9 r2n10 VSS rppd w=2u l=69.6u b=0
XU2_10 r2n10 FB VSS rppd w=2u l=69.6u b=0
XU1_0 FB REF VSS rppd w=2u l=69.6u b=0
XU1_1 FB REF VSS rppd w=2u l=69.6u b=0
XU1_2 FB REF VSS rppd w=2u l=69.6u b=0
XU1_3 FB REF VSS rppd w=2u l=69.6u b=0
XU1_4 FB REF VSS rppd w=2u l=69.6u b=0
XU1_5 FB REF VSS rppd w=2u l=69.6u b=0
XU1_6 FB REF VSS rppd w=2u l=69.6u b=0
XU1_7 FB REF VSS rppd w=2u l=69.6u b=0
XU1_8 FB REF VSS rppd w=2u l=69.6u b=0
.ends core

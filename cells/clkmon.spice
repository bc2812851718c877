.subckt clkmon AVDD DVDD VSS ck_a run vbp vbn hold clk_ok

* TIMER CURRENTS
* The unit is a 0.5u/10u PMOS finger on vbp (~44 nA at tt). Ic is one unit and It sixteen fingers of it, so
* It/Ic = 16 by count, and the timeout C RT It/Ic follows neither the bias level nor the temperature.
XMIC timer vbp AVDD AVDD sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIT threshold vbp AVDD AVDD sg13_hv_pmos w=8u l=10u ng=16 as=1.53p ad=1.36p ps=15.12u pd=13.44u

* THRESHOLD
* RT ~860 kOhm, four 420 um legs: It RT ~0.6 V, inside the PMOS pair's input range at 3.0 V
XRT threshold VSS VSS rppd w=0.5u l=420u b=3

* TIMING CAPACITOR
* ~1.3 pF: C RT It/Ic ~18 us at tt
XCT timer VSS cap_cmim w=29u l=29u

* RESET ON RISING EDGES
* A rising edge of ck_a couples ~2.5 V onto kick through XCK, and the ~0.5 uA sink from vbn takes it back to
* VSS in ~0.3 us, so XMR empties the capacitor once an edge and never while ck_a rests high or low. A falling
* edge takes kick below VSS, where the sink's drain junction and its reversed channel catch it.
XCK ck_a kick cap_cmim w=6u l=6u
XMK kick vbn VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* empties 1.3 pF from as high as AVDD in ~30 ns, so one edge clears a trip
XMR timer kick VSS VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* COMPARATOR
* tail of four units (~170 nA)
XMCT tail vbp AVDD AVDD sg13_hv_pmos w=2u l=10u ng=4 as=0.51p ad=0.34p ps=5.04u pd=3.36u
* pair in its own well at the tail, so the body effect does not lift the tail at 0.6 V of common mode
XMC1 mirror timer tail tail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC2 first threshold tail tail sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMC3 mirror mirror VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMC4 first mirror VSS VSS sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT LOGIC
* first is high when tripped. Its second stage pulls good down against a load of four units, so it draws
* ~170 nA while tripped and none otherwise, where an inverter on first drew ~6 uA while first was in between.
XMS1 good first VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 good vbp AVDD AVDD sg13_hv_pmos w=2u l=10u ng=4 as=0.51p ad=0.34p ps=5.04u pd=3.36u
XMBP tripped good AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBN tripped good VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RUN GATING
* While run is low the capacitor and the comparator's output are held at VSS and good at AVDD, which also
* sets every node with the bias off.
XMRP run_b run AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRN run_b run VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRT timer run_b VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRF first run_b VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRG good run AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* HOLD
* hold = not (run and good)
XMHP1 hold run AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHP2 hold good AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMHN1 hold run nand VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHN2 nand good VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CLOCK FLAG AT DVDD
XMOD clk_ok tripped VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Pull-up, gate at VSS: 0.1-0.4 uA over the corners, so clk_ok rises in ~0.1 us into a cell input and
* its wire, and DVDD carries under 1 uA while tripped
XMPU clk_ok VSS DVDD DVDD sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends clkmon

.subckt lvlshift DVDD AVDD VSS in out

* INPUT INVERTER
* At slow_cold (DVDD 1.08 V) the hv PMOS gives ~5.5 uA/um against the NMOS's ~30 uA/um, so it is 4x wider
XMPI inb in DVDD DVDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNI inb in VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PULL-DOWNS
* ~35 uA/um at Vgs = 1.08 V (ss, -40 C), 4 um sinks ~4x what MP1/MP2 source. MN1 is wider because the
* rise path also charges MCX and waits for inb to fall.
XMN1 xb in VSS VSS sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN2 y inb VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* CROSS-COUPLED PMOS
* ~35 uA fully on, so MN1/MN2 win by 4x
XMP1 xb y AVDD AVDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 y xb AVDD AVDD sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* FAIL-SAFE PULL-UP ON XB
* MPW's gate is DVDD, so it is nearly off while DVDD is up and fully on once DVDD is gone. The diode MPD
* drops its source by a threshold, which sets 2-35 nA against MN1 while out is high (75-170 nA with DVDD
* at 0). MPD's 30 um gate (~30 fF) is about three times MPW's channel and clamps node pullup from below,
* so the quasi-static channel charge cannot pump it. Do not replace the pair by one long device or a
* chain: a chain's bare inner nodes were pumped to -10 to -30 V and stopped the simulator.
XMPD pullup pullup AVDD AVDD sg13_hv_pmos w=0.3u l=30u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPW xb DVDD pullup AVDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* KEEPER ON Y
* Gated by xb, it holds y low once the pull-up has taken xb high and is off while out is high
XMNK y xb VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* POWER-UP TILT
* ~20 fF from xb to AVDD, so xb follows an AVDD ramp and y, which the buffer's gates couple up, loses
XMCX AVDD xb AVDD AVDD sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT BUFFER
* Tilted toward a fast rise (INV1 N 1.5 / P 0.4, INV2 P 4 / N 1), because y rises through the weak MP2
* but falls through MN2. INV2 drives ~0.1 pF with ~1 ns edges.
XMPB1 yb y AVDD AVDD sg13_hv_pmos w=0.4u l=0.45u as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMNB1 yb y VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPB2 out yb AVDD AVDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB2 out yb VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends lvlshift

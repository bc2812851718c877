* SUPPLY
* DC values serve .op, .ac and .noise; a transient ramps every source from 0 in 5 us, or with ramped = 0
* (set in the deck after this include) starts from the DC operating point at full supply.
.param ramped = 1
Vsup avdd_s 0 dc {vdd} pwl(0 {vdd*(1-ramped)} 5u {vdd})
Vidd avdd_s AVDD 0

* BRIDGE
Vbr vbr bgnd dc {vdd} pwl(0 {vdd*(1-ramped)} 5u {vdd})
Rt1 vbr bl 1k
Rb1 bl bgnd 1k
Rt2 vbr br 1k
Rb2 br bgnd 1k

* REFERENCE
Vref refs 0 dc {vdd/2} pwl(0 {vdd/2*(1-ramped)} 5u {vdd/2})
Rref refs REF 10

* CLOCK SOURCE
Rck clks CLK 50

* LOAD
RL OUT REF 10k
CL OUT 0 20p

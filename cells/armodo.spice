* armodo_amp brings the output stage's node (OUTS) and the divider's node (OUTF) out apart for the loop
* bench's probe; armodo ties them into the pin OUT
.subckt armodo_amp AVDD DVDD VSS INP INN REF OUTS OUTF bias_en run ck_a clk_ok p1 p1b p2 p2b q1 q1b q2 q2b
XLSb DVDD AVDD VSS bias_en en_a lvlshift
XLSr DVDD AVDD VSS run run_a lvlshift
XB AVDD VSS en_a vbp vbpc vbn vbnc bias
XC AVDD VSS INP INN OUTF REF p1 p1b p2 p2b vbp sa sb core
XS AVDD VSS sa sb q1 q1b q2 q2b vbp vbpc vbn vbnc run_a REF OUTS sense
XK AVDD DVDD VSS ck_a run_a vbp vbn hold clk_ok clkmon
* ESTIMATED WIRE LOADS
* routes between blocks; the core's own wiring (CH1/CH2 phase lines across both transconductors, its inputs,
* sa and sb) comes from its extraction
Cw_p1 p1 VSS 30f
Cw_p1b p1b VSS 30f
Cw_p2 p2 VSS 30f
Cw_p2b p2b VSS 30f
Cw_q1 q1 VSS 100f
Cw_q1b q1b VSS 100f
Cw_q2 q2 VSS 100f
Cw_q2b q2b VSS 100f
Cw_sa sa VSS 50f
Cw_sb sb VSS 50f
Cw_vbp vbp VSS 50f
Cw_en en_a VSS 50f
Cw_run run_a VSS 50f
Cw_hold hold VSS 50f
Cw_ok clk_ok VSS 50f
Cw_out OUTF VSS 200f
Cw_inp INP VSS 30f
Cw_inn INN VSS 30f
Cw_ref REF VSS 30f
.ends armodo_amp

.subckt armodo_body AVDD DVDD VSS INP INN REF OUTS OUTF bias_en chop_ck run clk_ok
XLSc DVDD AVDD VSS chop_ck ck_a lvlshift
XD AVDD VSS ck_a p1 p1b p2 p2b q1 q1b q2 q2b chopdrv
Cw_ck ck_a VSS 50f
XM AVDD DVDD VSS INP INN REF OUTS OUTF bias_en run ck_a clk_ok p1 p1b p2 p2b q1 q1b q2 q2b armodo_amp
.ends armodo_body

.subckt armodo AVDD DVDD VSS INP INN REF OUT bias_en chop_ck run clk_ok
XA AVDD DVDD VSS INP INN REF OUT OUT bias_en chop_ck run clk_ok armodo_body
.ends armodo

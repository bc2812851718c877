.subckt sequencer_x DVDD VSS CLK EN clk_ok bias_en chop_ck run ready

* ANALOG TO LOGIC
* Thresholds at dvdd/2 (the corner parameter), measured from VSS, because the kit's cells switch near
* mid-supply. The bridges and d_cosim default to 1 ns of delay. Here they are set to 10 ps, with 100 ps
* ramps in dac_bridge, small beside the kit buffer's own delay and the 5 us clock period.
Aseq_in [%vd(CLK VSS) %vd(EN VSS) %vd(clk_ok VSS)] [clk_d en_d ok_d] seq_adc
.model seq_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=10p fall_delay=10p

* RTL UNDER ICARUS
* rtl/sequencer.sv runs under Icarus Verilog through XSPICE d_cosim (ivlng), with one input vector
* [clk en clk_ok] and one output vector [bias_en chop_ck run ready] in the module's port order. Run make
* sequencer first, which writes build/sequencer.vvp.
Aseq [clk_d en_d ok_d] [bias_d chop_d run_d ready_d] seq_vvp
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
+ delay=10p

* LOGIC TO ANALOG
* 0 / DVDD levels, the dac ramps being the buffers' input edges
Aseq_out [bias_d chop_d run_d ready_d] [bias_a chop_a run_a ready_a] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise=100p t_fall=100p

* OUTPUT CELLS
* The kit's smallest buffer on DVDD drives each pin, so the outputs have that cell's output resistance and
* edges and fall with DVDD when DVDD collapses.
Xbuf_bias bias_en bias_a DVDD VSS sg13g2_buf_1
Xbuf_chop chop_ck chop_a DVDD VSS sg13g2_buf_1
Xbuf_run run run_a DVDD VSS sg13g2_buf_1
Xbuf_ready ready ready_a DVDD VSS sg13g2_buf_1

.ends sequencer_x

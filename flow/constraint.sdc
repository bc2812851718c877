# CLK at 200 kHz; times in ns and loads in pF, as in the kit's Liberty
set clk_period 5000.0
create_clock -name CLK -period $clk_period [get_ports clk]

# chop_ck = en & gate & clk is CLK forwarded through a gate to the choppers' driver: a clock, with no output delay.
# -combinational, so that its latency is traced through the gate's clock input, not through the gate flop.
create_generated_clock -name chop_ck -source [get_ports clk] -combinational [get_ports chop_ck]

# 5 % on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# the pins are driven through a buffer, and each output loads a level shifter's input
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# en and clk_ok are asynchronous. en is the macro's reset: its fall clears every flop at once and its rise
# reaches the counter through the two-flop synchroniser. clk_ok falls only while CLK is stopped and rises within
# CLK's high time, and clears and releases the recount the same way. Both keep a bound, a fifth of the period
# after CLK, for recovery and for their paths to the outputs, and have no hold or removal check.
set_input_delay -max [expr {0.2 * $clk_period}] -clock CLK [get_ports {en clk_ok}]
set_input_delay -min 0 -clock CLK [get_ports {en clk_ok}]
set_false_path -hold -from [get_ports {en clk_ok}]

# bias_en, run and ready are levels for the level shifters and the system, taken a fifth of the period before
# the next edge of CLK
set_output_delay -max [expr {0.2 * $clk_period}] -clock CLK [get_ports {bias_en run ready}]
set_output_delay -min 0 -clock CLK [get_ports {bias_en run ready}]

# CLOCK GATE
# The flop gate changes on CLK's fall, so chop_ck carries whole pulses only if gate reaches the clock gate after
# CLK has fallen there. OpenSTA infers no clock-gating check on a gate whose clock reaches no register, so this
# states it: a hold check of gate against CLK's fall at the gate's clock input, on one edge (multicycle -1).
set gate_enable [get_pins -of_objects [get_nets gate] -filter "direction == input"]
set gate_clock {}
foreach pin [get_pins -of_objects [get_cells -of_objects $gate_enable] -filter "direction == input"] {
  if {[sta::is_clock $pin]} { lappend gate_clock $pin }
}
if {[llength $gate_enable] != 1 || [llength $gate_clock] != 1} {
  error "constraint.sdc: the clock gate is not one cell with net gate and one clock at its inputs"
}
set_data_check -fall_from $gate_clock -to $gate_enable -hold 0
# the check's own cycle: gate's change at CLK's fall against that same fall
set_multicycle_path -hold -1 -through $gate_enable

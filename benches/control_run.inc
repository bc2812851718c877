.subckt control_run DVDD VSS clk bias_en chop_ck run

* RUN LEVELS
* In run the sequencer only passes the clock, so bias_en and run are tied high and chop_ck is the clock.
* Each output comes from the kit buffer at DVDD, as in sequencer.inc.
Xcb bias_en DVDD DVDD VSS sg13g2_buf_1
Xcr run DVDD DVDD VSS sg13g2_buf_1
Xcc chop_ck clk DVDD VSS sg13g2_buf_1
.ends control_run

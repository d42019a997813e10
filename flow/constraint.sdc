current_design test_sequencer

# TESTER STROBE
set strobe_period 100.0
create_clock -name strobe -period $strobe_period [get_ports strobe]

# TEST ENABLE
# test_en clears the flops asynchronously and is released without a
# synchroniser. The tester raises it at least 20 ns before a strobe rising
# edge and never within 5 ns after one, so the recovery and removal checks of
# the flops are timed against those two bounds.
set_input_delay -max [expr {$strobe_period - 20.0}] -clock strobe [get_ports test_en]
set_input_delay -min 5.0 -clock strobe [get_ports test_en]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

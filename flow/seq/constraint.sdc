current_design seq

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# test_en clears the sequencer asynchronously and its release is resynchronised by armed and active, so no
# path from the pin is timed
set_false_path -from [get_ports test_en]

# comp settles within 6 ns of the edge that raises cmp_clk: 3 ns for cmp_clk to leave the block and 3 ns for
# the comparator's decision at 3 mV of overdrive (cmp_trip, ss_hot). It changes only after that edge, so its
# earliest arrival is the edge itself.
set_input_delay -max 6.0 -clock clk [get_ports comp]
set_input_delay -min 0.0 -clock clk [get_ports comp]

# outputs drive analog switches and the flag pads, which sample nothing. Each must settle within 3 ns of its
# edge, and no hold requirement applies at the far end.
set_output_delay -max [expr {$period - 3.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

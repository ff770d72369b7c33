current_design weyra_seq

set period 625.0
set inputs [get_ports {rst_n rr_en}]
set outputs [all_outputs]

# both edges are used, so the waveform is given
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# rst_n and rr_en are asynchronous and reach only the two-stage synchronisers and
# the asynchronous resets. the count idles until the released run bit arrives, so
# a bound on the path is enough and no hold check applies.
set_input_delay -clock clk 0 $inputs
set_max_delay 20 -ignore_clock_latency -from $inputs
set_false_path -hold -from $inputs

set_output_delay -clock clk -max 60 $outputs
set_output_delay -clock clk -min 0 $outputs

# rst_n also forces the outputs to their reset values directly, which no clock times
set_false_path -from [get_ports rst_n] -to $outputs

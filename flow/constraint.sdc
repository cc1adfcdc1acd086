current_design hantic_ctrl

# CLOCK
set clk_period 2.0
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# PORT ELECTRICALS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]                        ;# a kit buffer's input and its wire

# ASYNCHRONOUS INPUTS
# These ports reach only the first stage of a two-flop synchroniser (hantic_sync, or the
# falling-edge CMP sampler), and rst_n only the reset synchroniser, so no path from them is timed.
set_false_path -from [get_ports {rst_n frame taken p cmp test hold hcell[*]}]

# OUTPUTS
# The outputs drive the analog blocks' switches through buffers, not registers. A quarter period
# is kept for those buffers, so each output must settle within 1.5 ns of the clock at its port.
set_output_delay -max [expr {$clk_period / 4}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

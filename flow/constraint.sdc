# Sequencer timing constraints

# Bench clock
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.2 [get_clocks clk]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Split the asynchronous reset from the data inputs
set data_inputs {}
foreach port [all_inputs -no_clocks] {
  if { [get_name $port] ne "rst_n" } {
    lappend data_inputs $port
  }
}

# Drive from and load by neighbouring logic
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Give neighbouring logic 30% of the period on each side
set_input_delay -clock clk -max 30.0 $data_inputs
set_input_delay -clock clk -min 0.0 $data_inputs
set_output_delay -clock clk -max 30.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Bound the reset like a data input but leave it without a hold check.
# It is asynchronous and its release is taken through a two-stage synchronizer.
set_max_delay 70.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

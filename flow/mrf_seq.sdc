current_design mrf_seq

# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PIN ENVIRONMENT
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# INPUTS
# sleep changes only while clk is high. The window ends 0.5 ns before the falling edge,
# which leaves the hold gate and the clock OR their setup against that edge.
set_input_delay -clock clk -min 0.1 [get_ports sleep]
set_input_delay -clock clk -max 2.0 [get_ports sleep]

# rst_n is asserted asynchronously. Its release keeps the same window as sleep, so
# recovery and removal are checked at both clock edges.
set_input_delay -clock clk -min 0.1 [get_ports rst_n]
set_input_delay -clock clk -max 2.0 [get_ports rst_n]

# CLOCK GATE
# OpenSTA times the hold of the OR gate's other input against the rising edge one
# period before the one that ends the low phase, which passes any change of hold just
# ahead of a rising edge. The exception moves the check onto that edge.
set clock_gate [get_cells -of_objects [get_pins -of_objects [get_nets clk] -filter "direction == input"]]
set gate_enable {}
foreach pin [get_pins -of_objects $clock_gate -filter "direction == input"] {
  if {[get_full_name [get_nets -of_objects $pin]] ne "clk"} {
    lappend gate_enable $pin
  }
}
set_multicycle_path -hold -end -1 -through $gate_enable

# OUTPUTS
# run feeds the phase latches, each closing at the next clock edge, so it gets half a
# cycle from either edge. The other outputs step the header and clamps once a cycle.
set_output_delay -clock clk 0.0 [all_outputs]
set_output_delay -clock clk -clock_fall -add_delay 0.0 [get_ports run]

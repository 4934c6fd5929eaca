# thctl: timing constraints, read by the flow (floorplan, and again after the clock tree in
# flow/post_cts.tcl) and by flow/sta.tcl, one corner a session, on the routed design.
# Times in ns, loads in pF (the kit's Liberty units).

# The 80 MHz master clock.
create_clock -name clk -period 12.5 [get_ports clk]
# Uncertainty: 0.2 ns for setup, 0.05 ns for hold (jitter of the ADC's clock source and margin).
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate, early and late, on cells and nets (data and clock paths).
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Electrical: every input (the clock too) driven by a buffer of drive 4, every output loaded
# by 10 fF (the track-and-hold's and the ADC's clock pins and their wires), the kit's fanout limit.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# Port budgets from the clock tree's mean arrival at the registers: '-clock clk' before the tree,
# plus a -reference_pin once ::clock_tree_built is set (flow/post_cts.tcl, flow/sta.tcl).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
# Request, burst length, rate select and the reset: from logic clocked by clk outside the block.
set inputs [get_ports {req nwin[*] slow rst_n}]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
# Status back to that logic.
set outputs [get_ports {busy done}]
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
# th_clk and adc_strobe leave the block as clocks: clk through the clock gate (sg13g2_lgcp_1,
# whose only arc to GCLK is from CLK), sent on with no flop. No check here counts from them, so
# neither needs a generated clock; they are the two unconstrained endpoints that check_setup
# lists. flow/sta.tcl measures their falling edges at the ports (strobe_skew_ns).

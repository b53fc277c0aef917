# -----------------------------------------------------------------------------
# constraint.sdc: timing constraints of the routed block
# -----------------------------------------------------------------------------
# Only the flip-flop's path is clocked. The converters' path, through the MCML cluster and two
# transparent kit latches, passes from port to port under a max delay.
current_design ensteer_block
create_clock -name clk -period 2.0 [get_ports clk]
set_input_delay 0.4 -clock clk [get_ports {d rst_n}]
set_output_delay 0.4 -clock clk [get_ports q]
set_max_delay 2.0 -from [get_ports {din gate en_p en_n lclk_p lclk_n}] -to [get_ports dout]

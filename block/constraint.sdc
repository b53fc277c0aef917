# -----------------------------------------------------------------------------
# constraint.sdc: timing constraints of the routed block
# -----------------------------------------------------------------------------
# Only the CMOS path is clocked. The MCML pairs pass from port to port under a max delay.
current_design ensteer_block
create_clock -name clk -period 2.0 [get_ports clk]
set_input_delay 0.4 -clock clk [get_ports {d rst_n}]
set_output_delay 0.4 -clock clk [get_ports q]
set_max_delay 1.0 -from [get_ports {in_p in_n en_p en_n lclk_p lclk_n}] -to [get_ports {out_p out_n}]

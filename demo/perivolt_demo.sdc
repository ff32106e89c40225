# ---------------------------------------------------------------------------
# perivolt_demo.sdc: clock and digital port timing of the demonstrator
# ---------------------------------------------------------------------------

current_design perivolt_demo

# Keep the name clk_period, which the platform's config.mk reads for synthesis
set clk_period    0.5
set clock_name    clock
set clock_port    CLK
set port_fraction 0.2

create_clock -name $clock_name -period $clk_period [get_ports $clock_port]

# Leave the row cells' analog ports unconstrained
set port_delay [expr {$clk_period * $port_fraction}]
set_input_delay  $port_delay -clock $clock_name [get_ports {D RESET_B}]
set_output_delay $port_delay -clock $clock_name [get_ports {Q Q_N}]

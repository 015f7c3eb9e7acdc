# core created again, with a command that bears only on checks
create_clock -name core -period 2 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks core]

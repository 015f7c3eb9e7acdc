create_clock -period 2 [get_ports clk]
set_load 0.01 [get_ports q]

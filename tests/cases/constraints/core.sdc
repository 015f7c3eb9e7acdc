create_clock -name core -period 2 [get_ports clk_core]
set_input_transition 0.3 [get_ports d]
set_load 0.02 [get_ports q]

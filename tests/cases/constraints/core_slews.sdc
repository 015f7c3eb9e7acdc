set_clock_transition 0.1 [get_clocks {core}]
set_input_transition 0.1 [get_ports d]
set_load 0.01 [get_ports q]

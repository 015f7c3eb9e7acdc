# failures: a 10 ps edge at the only input
set_input_transition 0.01 [get_ports a]

# Transitions the flow's SDC leaves unset, read after it by both tools
set_input_transition 0.1 [all_inputs]
set_clock_transition 0.1 [get_clocks {core_clock}]

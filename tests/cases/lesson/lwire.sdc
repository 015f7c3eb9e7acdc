# lwire: ideal 2 ns clock with a 0.1 ns edge, as in the lesson
create_clock -name clk -period 2 [get_ports clk]
set_clock_transition 0.1 [get_clocks clk]
set_input_transition 0.1 [get_ports d]

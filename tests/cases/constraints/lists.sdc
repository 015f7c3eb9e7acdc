# two clock ports on one clock, bus inputs, continuation lines
create_clock -name core -period 10 \
    -waveform {0 4} [get_ports {clk_a clk_b}]
set_clock_transition -fall 0.3 [get_clocks {core}]
set_input_transition 0.05 {a[0] a[1]}

set_input_transition -rise 0.07 \
    [get_ports {a[1]}]

// failures: a -> d0 (inv_zero_slew) -> n0, 200 ohm -> r0 (buffer), output open
module failures (a);
input a;
wire n0;
inv_zero_slew d0 (.A(a), .Y(n0));
buffer r0 (.A(n0), .X());
endmodule

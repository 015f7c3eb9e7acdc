// failures_downstream: as failures, with r0 driving the output y
module failures_downstream (a, y);
input a; output y;
wire n0;
inv_zero_slew d0 (.A(a), .Y(n0));
buffer r0 (.A(n0), .X(y));
endmodule

// lwire: ff1 -> drv (buf_2) -> net w, 1 mm of met1 -> rcv (buf_1) -> ff2
module lwire (clk, d, q);
input clk; input d; output q;
wire q1, w, r;
sky130_fd_sc_hd__dfxtp_1 ff1 (.CLK(clk), .D(d), .Q(q1));
sky130_fd_sc_hd__buf_2 drv (.A(q1), .X(w));
sky130_fd_sc_hd__buf_1 rcv (.A(w), .X(r));
sky130_fd_sc_hd__dfxtp_1 ff2 (.CLK(clk), .D(r), .Q(q));
endmodule

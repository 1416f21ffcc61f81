// Two dfxtp_1 flops, the first launching into the second.
module flop_flop (clk, d, q);
  input clk;
  input d;
  output q;

  wire q1;

  sky130_fd_sc_hd__dfxtp_1 U1 (.CLK(clk), .D(d), .Q(q1));
  sky130_fd_sc_hd__dfxtp_1 U2 (.CLK(clk), .D(q1), .Q(q));
endmodule

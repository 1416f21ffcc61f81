// A dfxtp_1 launching through a transparent dlxtn_1 into a second dfxtp_1.
module flop_latch_flop (clk, clk_latch, d, q);
  input clk;
  input clk_latch;   // GATE_N, low while clk is high
  input d;
  output q;

  wire q1;
  wire q2;

  sky130_fd_sc_hd__dfxtp_1 U1 (.CLK(clk), .D(d), .Q(q1));
  sky130_fd_sc_hd__dlxtn_1 U2 (.D(q1), .GATE_N(clk_latch), .Q(q2));
  sky130_fd_sc_hd__dfxtp_1 U3 (.CLK(clk), .D(q2), .Q(q));
endmodule

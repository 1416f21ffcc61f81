module sync2_reset(clk, rst_n, d, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input d;
  wire d;
  output q;
  wire q;
  wire _0_;
  wire _1_;
  wire [1:0] stages;
  sky130_fd_sc_hd__and2_0 _2_ (
    .A(d),
    .B(rst_n),
    .X(_0_)
  );
  sky130_fd_sc_hd__and2_0 _3_ (
    .A(rst_n),
    .B(stages[0]),
    .X(_1_)
  );
  sky130_fd_sc_hd__dfxtp_1 _4_ (
    .CLK(clk),
    .D(_0_),
    .Q(stages[0])
  );
  sky130_fd_sc_hd__dfxtp_1 _5_ (
    .CLK(clk),
    .D(_1_),
    .Q(stages[1])
  );
  assign q = stages[1];
endmodule

module sync3(clk, d, q);
  input clk;
  wire clk;
  input d;
  wire d;
  output q;
  wire q;
  wire [2:0] stages;
  sky130_fd_sc_hd__dfxtp_1 _0_ (
    .CLK(clk),
    .D(d),
    .Q(stages[0])
  );
  sky130_fd_sc_hd__dfxtp_2 _1_ (
    .CLK(clk),
    .D(stages[0]),
    .Q(stages[1])
  );
  sky130_fd_sc_hd__dfxtp_1 _2_ (
    .CLK(clk),
    .D(stages[1]),
    .Q(stages[2])
  );
  assign q = stages[2];
endmodule

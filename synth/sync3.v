// Three-flop synchronizers for an asynchronous level, without and with a synchronous active-low reset.

module sync3 (
    input  wire clk,
    input  wire d,  // asynchronous to clk
    output wire q
);
    reg [2:0] stages;

    always @(posedge clk)
        stages <= {stages[1:0], d};

    assign q = stages[2];
endmodule

module sync3_reset (
    input  wire clk,
    input  wire rst_n,  // sampled on clk
    input  wire d,
    output wire q
);
    reg [2:0] stages;

    always @(posedge clk)
        if (!rst_n)
            stages <= 3'b000;
        else
            stages <= {stages[1:0], d};

    assign q = stages[2];
endmodule

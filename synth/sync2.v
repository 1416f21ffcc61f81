// Two-flop synchronizers for an asynchronous level, without and with a synchronous active-low reset.

module sync2 (
    input  wire clk,
    input  wire d,  // asynchronous to clk
    output wire q
);
    reg [1:0] stages;

    always @(posedge clk)
        stages <= {stages[0], d};

    assign q = stages[1];
endmodule

module sync2_reset (
    input  wire clk,
    input  wire rst_n,  // sampled on clk
    input  wire d,
    output wire q
);
    reg [1:0] stages;

    always @(posedge clk)
        if (!rst_n)
            stages <= 2'b00;
        else
            stages <= {stages[0], d};

    assign q = stages[1];
endmodule

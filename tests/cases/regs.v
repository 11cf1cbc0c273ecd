// Registers for synth/map_regs.ys: dfflibmap maps each one onto a sequential cell of the merged library.
// Plain Verilog-2005. Module regs is the design; module regs_sr is the flip-flop with asynchronous set
// and reset that no written cell takes (tests/test_dfflibmap.py).

module regs (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    input  wire       en_n,
    input  wire [2:0] d,
    output reg  [2:0] q_ff,
    output reg        q_lat,
    output reg        q_latn
);
    // q_ff: three flip-flops on the rising edge of clk, asynchronous active-low reset rst_n (to 0)
    always @(posedge clk or negedge rst_n)
        if (!rst_n) q_ff <= 3'b000;
        else        q_ff <= d;

    // q_lat: a latch transparent while en is high, no reset; its data is q_ff[0], so that a path runs
    // from clk through the flip-flop's CLK to Q and the latch's D to Q to the port q_lat
    // (src/inputleaksheet/path.py)
    always @*
        if (en) q_lat = q_ff[0];

    // q_latn: a latch transparent while en_n is low, asynchronous active-low reset rst_n (to 0)
    always @*
        if (!rst_n)     q_latn = 1'b0;
        else if (!en_n) q_latn = d[1];
endmodule

module regs_sr (
    input  wire clk,
    input  wire rst_n,
    input  wire set_n,
    input  wire d,
    output reg  q_sr
);
    // q_sr: a flip-flop on the rising edge of clk, asynchronous active-low reset rst_n (to 0) and
    // asynchronous active-low set set_n (to 1); the reset wins
    always @(posedge clk or negedge rst_n or negedge set_n)
        if (!rst_n)      q_sr <= 1'b0;
        else if (!set_n) q_sr <= 1'b1;
        else             q_sr <= d;
endmodule

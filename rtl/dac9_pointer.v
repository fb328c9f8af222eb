`timescale 1ns / 1ps
`default_nettype none

// Codes above 8 are taken as 8, so that the cells switched on and the pointer
// step always agree and the rotation survives an out-of-range code.
module dac9_pointer (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [3:0] c,
    output wire [7:0] en
);

    reg  [2:0] p;
    wire [3:0] code = c[3] ? 4'd8 : c;

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            p <= 3'd7;
        else
            p <= p + code[2:0];

    // cell k is on when mod8(k - p - 1) < code
    genvar k;
    generate
        for (k = 0; k < 8; k = k + 1) begin : decode
            wire [2:0] distance = k[2:0] - p - 3'd1;
            assign en[k] = rst_n & ({1'b0, distance} < code);
        end
    endgenerate

endmodule

`default_nettype wire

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

    // the register holds ~P, so that flip-flops with a reset give P = 7
    reg  [2:0] p_n;
    wire [2:0] p = ~p_n;
    wire [3:0] code = c[3] ? 4'd8 : c;

    // p_n - code for each value of p_n[1:0], from the code alone
    wire [2:0] ahead [0:3];
    wire [2:0] next_n;
    genvar v;
    generate
        for (v = 0; v < 4; v = v + 1) begin : step
            assign ahead[v] = v[2:0] - code[2:0];
        end
    endgenerate

    dac9_pointer_next update (
        .p_n   (p_n),
        .high  ({ahead[3][2], ahead[2][2], ahead[1][2], ahead[0][2]}),
        .middle({ahead[3][1], ahead[2][1], ahead[1][1], ahead[0][1]}),
        .low   ({ahead[1][0], ahead[0][0]}),
        .next_n(next_n)
    );

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            p_n <= 3'd0;
        else
            p_n <= next_n;

    // cell k is on when mod8(k - p - 1) < code, that is when level[mod8(k + p_n)] is set
    wire [7:0] level;
    wire [7:0] half;
    wire [7:0] near_n;
    genvar k;
    generate
        for (k = 0; k < 8; k = k + 1) begin : decode
            assign level[k] = rst_n & (code > k);
            assign half[k] = p_n[0] ? level[(k + 1) % 8] : level[k];
            assign near_n[k] = ~(p_n[1] ? half[(k + 2) % 8] : half[k]);
        end
    endgenerate

    dac9_pointer_swap swap (
        .select  (p_n[2]),
        .select_n(p[2]),
        .near_n  (near_n),
        .en      (en)
    );

endmodule

// The last rotation, by four cells, is mapped apart from the rest. At code 4 only
// P[2] moves, so only its flip-flop and these eight gates switch. Both polarities
// of the select come in, so that each enable is one AND-OR-invert gate.
(* keep_hierarchy *)
module dac9_pointer_swap (
    input  wire       select,
    input  wire       select_n,
    input  wire [7:0] near_n,
    output wire [7:0] en
);

    assign en = ~({8{select}} & {near_n[3:0], near_n[7:4]} | {8{select_n}} & near_n);

endmodule

// The register's next value is picked by p_n from values that the code gives ahead, so
// that one selection lies between the flip-flops and their inputs, and the code settles
// while the flip-flops switch. It is mapped apart to keep abc from merging it back.
(* keep_hierarchy *)
module dac9_pointer_next (
    input  wire [2:0] p_n,
    input  wire [3:0] high,
    input  wire [3:0] middle,
    input  wire [1:0] low,
    output wire [2:0] next_n
);

    assign next_n = {p_n[2] ^ high[p_n[1:0]], middle[p_n[1:0]], low[p_n[0]]};

endmodule

`default_nettype wire

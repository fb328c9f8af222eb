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

    // one-hot register: hot[m] is set when ~P = m; reset gives ~P = 0, P = 7
    reg  [7:0] hot;
    // ~P(n+1) = mod8(~P - c): hot[m] takes hot[mod8(m + c)], one product a step of the code,
    // mapped a stage a module after the code's inverters
    wire [3:0] c_n;
    wire [3:0] both;
    wire [7:0] step_n;
    wire [7:0] step;
    wire [31:0] turn_n;
    wire [7:0] next;

    dac9_pointer_code code_stage (.c(c), .c_n(c_n), .both(both));
    dac9_pointer_step_n step_n_stage (.c(c), .c_n(c_n), .step_n(step_n));
    dac9_pointer_step step_stage (.c_n(c_n), .step_n(step_n), .step(step));
    dac9_pointer_turn turn_stage (.hot(hot), .step(step), .turn_n(turn_n));
    dac9_pointer_enable next_stage (.pair_n(turn_n), .en(next));

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            hot <= 8'd1;
        else
            hot <= next;

    // P, for the testbench; it drives nothing
    wire [2:0] p = ~{|hot[7:4], hot[7] | hot[6] | hot[3] | hot[2], hot[7] | hot[5] | hot[3] | hot[1]};

    // cell k is on when mod8(k - P - 1) = mod8(k + ~P) < c, that is when level[mod8(k + ~P)]
    // is set, level[j] being c > j; the decode is mapped a stage a module
    wire [7:0] level;
    wire [31:0] pair_n;

    dac9_pointer_level level_stage (.c_n(c_n), .both(both), .level(level));
    dac9_pointer_select select_stage (.hot(hot), .level(level), .pair_n(pair_n));
    dac9_pointer_enable enable_stage (.pair_n(pair_n), .en(en));

endmodule

// stage 1: the code inverted, and the products of its bits that the thermometer needs
// (both[0] = ~(c1 c0), both[1] = ~(c2 (c1 + c0)), both[2] = ~(c2 c1), both[3] = ~(c2 c1 c0))
(* keep_hierarchy *)
module dac9_pointer_code (
    input  wire [3:0] c,
    output wire [3:0] c_n,
    output wire [3:0] both
);

    assign c_n = ~c;
    assign both = {~(c[2] & c[1] & c[0]), ~(c[2] & c[1]), ~(c[2] & (c[1] | c[0])), ~(c[1] & c[0])};

endmodule

// stage 2 of the next value: step_n[v] is low for a code of v, v = 1 to 7, and step_n[0]
// for c[2:0] = 0
(* keep_hierarchy *)
module dac9_pointer_step_n (
    input  wire [3:0] c,
    input  wire [3:0] c_n,
    output wire [7:0] step_n
);

    genvar v;
    generate
        for (v = 1; v < 8; v = v + 1) begin : value
            assign step_n[v] = ~(c_n[3] & (v[2] ? c[2] : c_n[2]) & (v[1] ? c[1] : c_n[1]) & (v[0] ? c[0] : c_n[0]));
        end
    endgenerate
    assign step_n[0] = ~(c_n[2] & c_n[1] & c_n[0]);

endmodule

// stage 3 of the next value: step[v] is set for a code of v, and step[0] for 0 and for 8 or more
(* keep_hierarchy *)
module dac9_pointer_step (
    input  wire [3:0] c_n,
    input  wire [7:0] step_n,
    output wire [7:0] step
);

    assign step = {~step_n[7:1], ~(c_n[3] & step_n[0])};

endmodule

// stage 4 of the next value: for bit m, the products hot[mod8(m + v)] step[v] in pairs,
// each pair one AND-OR-invert gate; stage 5 is dac9_pointer_enable
(* keep_hierarchy *)
module dac9_pointer_turn (
    input  wire [7:0]  hot,
    input  wire [7:0]  step,
    output wire [31:0] turn_n
);

    genvar m, i;
    generate
        for (m = 0; m < 8; m = m + 1) begin : hot_bit
            for (i = 0; i < 4; i = i + 1) begin : pair
                assign turn_n[4 * m + i] = ~(hot[(m + 2 * i) % 8] & step[2 * i] | hot[(m + 2 * i + 1) % 8] & step[2 * i + 1]);
            end
        end
    endgenerate

endmodule

// stage 2: level[j] = c[2:0] > j for j < 7, and level[7] = c[3], each one gate
(* keep_hierarchy *)
module dac9_pointer_level (
    input  wire [3:0] c_n,
    input  wire [3:0] both,
    output wire [7:0] level
);

    assign level = {~c_n[3], ~both[3], ~both[2], ~both[1], ~c_n[2],
                    ~(c_n[2] & both[0]), ~(c_n[2] & c_n[1]), ~(c_n[2] & c_n[1] & c_n[0])};

endmodule

// stage 3: cell k is on when level[i] is set for i = mod8(k + ~P), that is when a product
// hot[mod8(i - k)] level[i] is set; the products go in pairs, each pair one AND-OR-invert
// gate. A code of 8 or more is level[7] alone, and exactly one bit of hot is set, so the
// product of level[7] is level[7] without its bit of hot.
(* keep_hierarchy *)
module dac9_pointer_select (
    input  wire [7:0]  hot,
    input  wire [7:0]  level,
    output wire [31:0] pair_n
);

    genvar k;
    generate
        for (k = 0; k < 8; k = k + 1) begin : unit
            assign pair_n[4 * k]     = ~(hot[(8 - k) % 8] & level[0] | hot[(9 - k) % 8] & level[1]);
            assign pair_n[4 * k + 1] = ~(hot[(10 - k) % 8] & level[2] | hot[(11 - k) % 8] & level[3]);
            assign pair_n[4 * k + 2] = ~(hot[(12 - k) % 8] & level[4] | hot[(13 - k) % 8] & level[5]);
            assign pair_n[4 * k + 3] = ~(hot[(14 - k) % 8] & level[6] | level[7]);
        end
    endgenerate

endmodule

// stage 4: en[k] is any of the four pairs of cell k
(* keep_hierarchy *)
module dac9_pointer_enable (
    input  wire [31:0] pair_n,
    output wire [7:0]  en
);

    genvar k;
    generate
        for (k = 0; k < 8; k = k + 1) begin : unit
            assign en[k] = ~&pair_n[4 * k + 3:4 * k];
        end
    endgenerate

endmodule

`default_nettype wire

// inscram: the encoder. Spreads q = code >> 2 (0..15) over the 15 unary elements u1..u15.
//
// DEM off: the thermometer, u1..uq selected; it reads no random bit.
// DEM on: the tree of inscram.model.TreeEncoder, bit for bit. Leaves are three groups of five,
// A1 = u1..u5, A2 = u6..u10, B = u11..u15:
//   R (15 -> 10 | 5)   root, draw word 0 mod 15: A = A1 + A2 gets kA, B gets q - kA
//   A (10 -> 5 | 5)    bit 0 of word 4: A1 gets kA1, A2 gets kA - kA1
//   F_g (5 -> 4 | 1)   g = A1, A2, B, draws words 1, 2, 3 mod 5: the four leaves get k4, the fifth k5 - k4
//   P_g (4 -> 2 | 2)   bits 1, 2, 3 of word 4: first pair gets kp, second pair k4 - kp
//   L (2 -> 1 | 1)     bits 4..9 of word 4, in the order A1 first pair, A1 second, A2 first, A2 second,
//                      B first, B second: the first leaf gets the odd one when the bit is 1
// A block with n leaves split n1 | n - n1, input k and draw u (0..n-1) gives its first side
// floor(k n1 / n) + [u < (k n1 mod n)]; a balanced block with bit b gives floor(k / 2) + (k & 1 & b).
// Combinational; the top registers the result.
`timescale 1ns/1ps
`default_nettype none

module inscram_encoder (
    input  wire         dem_en,
    input  wire [3:0]   q,
    input  wire [79:0]  rnd,       // words 0..4 of the clock, word j in bits 16 j + 15 .. 16 j
    output wire [14:0]  unary      // bit i - 1 is u_i
);
    // Block arithmetic is done 8 bits wide; every count fits in 4 bits, so only the low bits of each
    // result are used and the rest are gathered into `unused_high` (zero by construction).
    // First side of a block with n leaves split n1 | n - n1, input k, draw u in 0..n-1.
    function automatic [7:0] split(input [7:0] k, input [7:0] n1, input [7:0] n, input [7:0] u);
        reg [7:0] p;
        begin
            p     = k * n1;
            split = p / n + {7'd0, u < p % n};
        end
    endfunction

    // First side of a balanced block: the odd one to the first side when b is 1.
    function automatic [7:0] split_b(input [7:0] k, input b);
        split_b = {1'b0, k[7:1]} + {7'd0, k[0] & b};
    endfunction

    wire [15:0] u_r  = rnd[15:0]  % 16'd15;     // R's draw: word 0 mod 15
    wire [15:0] u_f0 = rnd[31:16] % 16'd5;      // F_A1: word 1 mod 5
    wire [15:0] u_f1 = rnd[47:32] % 16'd5;      // F_A2: word 2 mod 5
    wire [15:0] u_f2 = rnd[63:48] % 16'd5;      // F_B:  word 3 mod 5
    wire [9:0]  bits = rnd[73:64];              // word 4 bits 0..9: A, P_A1, P_A2, P_B, six L

    wire [7:0] q8  = {4'd0, q};
    wire [7:0] ka  = split(q8, 8'd10, 8'd15, u_r[7:0]);
    wire [7:0] ka1 = split_b(ka, bits[0]);
    wire [7:0] k5 [0:2];
    assign k5[0] = ka1;
    assign k5[1] = ka - ka1;
    assign k5[2] = q8 - ka;
    wire [7:0] uf [0:2];
    assign uf[0] = u_f0[7:0];
    assign uf[1] = u_f1[7:0];
    assign uf[2] = u_f2[7:0];

    wire [14:0] tree;
    wire [55:0] high [0:2];        // upper bits of each group's counts, zero by construction
    genvar g;
    generate
        for (g = 0; g < 3; g = g + 1) begin : g_group
            wire [7:0] k4     = split(k5[g], 8'd4, 8'd5, uf[g]);
            wire [7:0] single = k5[g] - k4;
            wire [7:0] kp     = split_b(k4, bits[1 + g]);
            wire [7:0] kq     = k4 - kp;
            wire [7:0] l0     = split_b(kp, bits[4 + 2 * g]);
            wire [7:0] l1     = split_b(kq, bits[5 + 2 * g]);
            wire [7:0] r0     = kp - l0;
            wire [7:0] r1     = kq - l1;
            assign tree[5 * g + 0] = l0[0];
            assign tree[5 * g + 1] = r0[0];
            assign tree[5 * g + 2] = l1[0];
            assign tree[5 * g + 3] = r1[0];
            assign tree[5 * g + 4] = single[0];
            assign high[g] = {l0[7:1], r0[7:1], l1[7:1], r1[7:1], single[7:1], 21'd0};
        end
    endgenerate

    wire unused_high = |{u_r[15:8], u_f0[15:8], u_f1[15:8], u_f2[15:8], rnd[79:74],
                         high[0], high[1], high[2]};

    // Thermometer: u_i selected for i <= q.
    wire [14:0] therm;
    generate
        for (g = 0; g < 15; g = g + 1) begin : g_therm
            assign therm[g] = (q > g[3:0]);
        end
    endgenerate

    assign unary = dem_en ? tree : therm;
endmodule

`default_nettype wire

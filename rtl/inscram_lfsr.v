// inscram: the 16-bit LFSR that feeds every random choice of the encoder and the scrambler.
//
// Polynomial x^16 + x^14 + x^13 + x^11 + 1 in Fibonacci form, as inscram.model.lfsr defines it: the state s
// holds the next 16 output bits, bit 0 first; one step shifts right and puts s[0]^s[2]^s[3]^s[5] into
// bit 15. The register advances 128 steps at every clock, whatever the inputs. During clock n it shows
// eight words, word j being the state 16 j steps on from the state at the start of the clock (word 0):
// words 0..4 go to the encoder, word 5 picks the scrambler's element, word 6 sets its wait, bit 0 of word
// 7 drives the auxiliary's swap inversion.
//
// Reset (synchronous, rst high at a rising edge) loads the seed, so the first clock after reset (clock 0)
// uses the seed as its word 0. A seed of 0 would lock the register at 0; the model refuses it, and here it
// loads 16'h0001 instead, so the hardware with seed 0 runs exactly as the model with seed 1.
`timescale 1ns/1ps
`default_nettype none

module inscram_lfsr (
    input  wire         clk,
    input  wire         rst,
    input  wire [15:0]  seed,
    output wire [127:0] words      // word j in bits 16 j + 15 .. 16 j
);
    // The state `n` steps on from s (n <= 128).
    function automatic [15:0] advance(input [15:0] s, input [7:0] n);
        reg [15:0] t;
        reg [7:0]  i;
        begin
            t = s;
            for (i = 8'd0; i < n; i = i + 8'd1)
                t = {t[0] ^ t[2] ^ t[3] ^ t[5], t[15:1]};
            advance = t;
        end
    endfunction

    reg [15:0] state;

    genvar j;
    generate
        for (j = 0; j < 8; j = j + 1) begin : g_word
            assign words[16*j +: 16] = advance(state, 8'd16 * j[7:0]);
        end
    endgenerate

    always @(posedge clk) begin
        if (rst)
            state <= (seed == 16'h0000) ? 16'h0001 : seed;
        else
            state <= advance(state, 8'd128);   // word 0 of the next clock
    end
endmodule

`default_nettype wire

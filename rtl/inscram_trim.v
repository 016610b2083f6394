// inscram: the 5-bit trim register and its decoder to 32 one-hot tap selects of the reference string.
// The register takes the trim code at every rising edge (reset included); during clock n tap t is
// selected when the code seen at the edge that started clock n is t (inscram.model.dac.trim_taps).
`timescale 1ns/1ps
`default_nettype none

module inscram_trim (
    input  wire         clk,
    input  wire [4:0]   trim_code,
    output wire [31:0]  tap
);
    reg [4:0] code_q;

    always @(posedge clk)
        code_q <= trim_code;

    genvar t;
    generate
        for (t = 0; t < 32; t = t + 1) begin : g_tap
            assign tap[t] = (code_q == t[4:0]);
        end
    endgenerate
endmodule

`default_nettype wire

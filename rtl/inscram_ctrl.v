// inscram: the DAC's controller, top of the RTL. The LFSR, the encoder, the ISI scrambler and the trim
// register, and the switch-gate outputs of every element's unit cell for both half-clock phases.
//
// Elements, bit i of every 18-bit port: b0 (weight 1), b1 (2), u1..u15 (4), aux (4), as in
// inscram.model.elements. Clock: 50 MHz. Reset: synchronous, rst high at a rising edge; it loads the LFSR
// seed (a seed of 0 loads 1) and puts the scrambler at its first idle clock with every swap 0. Clock 0 is
// the clock started by the first rising edge with rst low; the code, trim code and enables are taken at
// the rising edge that starts the clock they act on.
//
// During clock n (registered at the edge that starts it):
//   sel_probe     select: the element steers to outp; the auxiliary carries the bit of the element it
//                 stands in for, which is itself deselected while offline
//   swap_probe    swap bit
//   online_probe  the element carries signal; the auxiliary only while it stands in
// Gate outputs (quad switching, inscram.model.dac.Trace.gates): an online element's current goes to node 1
// when select XOR swap, else to node 2; offline to vdda. Phase a switches (ga1, ga2, gao) conduct while
// clk is high (the first half of the clock), phase b (gb1, gb2, gbo) while clk is low. swp = swap,
// nswp = not swap. In reset every primary element steers to node 2 (no swap), the auxiliary is offline.
//
// Ports are declared narrow first (1 to 8 bits, then 16, then 18 and 32) so that one instance line fits
// both Icarus and Verilator's d_cosim port order, which groups ports by width.
`timescale 1ns/1ps
`default_nettype none

module inscram_ctrl #(
    parameter integer N_DELAY = 16
) (
    input  wire         clk,
    input  wire         rst,
    input  wire         dem_en,
    input  wire         isi_en,
    input  wire [4:0]   trim_code,
    input  wire [5:0]   code,
    input  wire [15:0]  seed,
    output wire [17:0]  ga1,
    output wire [17:0]  gb1,
    output wire [17:0]  ga2,
    output wire [17:0]  gb2,
    output wire [17:0]  gao,
    output wire [17:0]  gbo,
    output wire [17:0]  swp,
    output wire [17:0]  nswp,
    output wire [17:0]  sel_probe,
    output wire [17:0]  swap_probe,
    output wire [17:0]  online_probe,
    output wire [31:0]  trim_tap
);
    localparam integer AUX = 17;

    wire [127:0] words;
    inscram_lfsr u_lfsr (.clk(clk), .rst(rst), .seed(seed), .words(words));

    wire [14:0] unary;
    inscram_encoder u_enc (.dem_en(dem_en), .q(code[5:2]), .rnd(words[79:0]), .unary(unary));

    wire [17:0] swap;
    wire [4:0]  offline;
    wire        stand_in;
    inscram_scrambler #(.N_DELAY(N_DELAY)) u_scr (
        .clk(clk), .rst(rst), .isi_en(isi_en),
        .w_elem(words[95:80]), .w_wait(words[111:96]), .w_aux(words[112]),
        .swap(swap), .offline(offline), .stand_in(stand_in));
    wire unused_words = |words[127:113];      // bits 1..15 of word 7 are drawn but not used

    inscram_trim u_trim (.clk(clk), .trim_code(trim_code), .tap(trim_tap));

    // The clock's selection before scrambling, registered at the same edge as the scrambler's state.
    reg [16:0] sel_q;
    always @(posedge clk) begin
        if (rst)
            sel_q <= 17'd0;
        else
            sel_q <= {unary, code[1:0]};
    end

    // Scrambling: the offline element's bit moves to the auxiliary.
    reg [17:0] sel;
    reg [17:0] online;
    always @* begin
        sel    = {1'b0, sel_q};
        online = {1'b0, 17'h1FFFF};
        if (stand_in) begin
            sel[AUX]     = sel_q[offline];
            sel[offline] = 1'b0;
            online[offline] = 1'b0;
            online[AUX]     = 1'b1;
        end
    end

    wire [17:0] to1 = online & (sel ^ swap);
    wire [17:0] to2 = online & ~(sel ^ swap);
    wire [17:0] hi  = {18{clk}};

    assign ga1  = to1 & hi;
    assign gb1  = to1 & ~hi;
    assign ga2  = to2 & hi;
    assign gb2  = to2 & ~hi;
    assign gao  = ~online & hi;
    assign gbo  = ~online & ~hi;
    assign swp  = swap;
    assign nswp = ~swap;

    assign sel_probe    = sel;
    assign swap_probe   = swap;
    assign online_probe = online;
endmodule

`default_nettype wire

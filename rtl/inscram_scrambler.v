// inscram: ISI scrambling ("An ISI Scrambling Technique for Dynamic Element Matching Current-Steering
// DACs", Section II), clock by clock, as inscram.model.scrambler defines it.
//
// - Idle: every primary unary element u1..u15 is online and the auxiliary is offline. At the first idle
//   clock the wait W = 1 + (word 6 & (N_DELAY - 1)) is drawn; the idle stretch lasts W clocks.
// - Episode, the 8 clocks after the idle stretch: at its first clock the element u_e, e = 1 + (word 5 mod 15),
//   goes offline for 8 clocks and the auxiliary stands in for it. The element's swap is inverted at the
//   5th offline clock. Then the next idle stretch starts.
// - The auxiliary's swap is inverted at an idle clock whose previous clock was idle too when bit 0 of
//   word 7 is 1. Every swap changes only on an edge with its element offline on both sides.
// - Reset, and the scrambling enable low: idle, at the first idle clock, every swap 0. While the enable is
//   low the scrambler stays so (every primary online, the auxiliary offline, every swap 0).
// At the rising edge that starts clock n the block computes clock n's offline element and swap bits from
// its state (what clock n - 1 left) and clock n's words, and registers them: during clock n its outputs
// are clock n's. A clock whose starting edge sees the enable low is a reset-state clock, so raising the
// enable makes the first clock it is seen at the first idle clock.
// N_DELAY: a power of two, 1..65536.
`timescale 1ns/1ps
`default_nettype none

module inscram_scrambler #(
    parameter integer N_DELAY = 16
) (
    input  wire         clk,
    input  wire         rst,
    input  wire         isi_en,
    input  wire [15:0]  w_elem,    // word 5
    input  wire [15:0]  w_wait,    // word 6
    input  wire         w_aux,     // bit 0 of word 7
    output reg  [17:0]  swap,      // swap bit of each element, registered: the clock this edge started
    output reg  [4:0]   offline,   // index 2..16 of the offline primary element, registered; 0 if none
    output reg          stand_in   // the auxiliary stands in for `offline` (registered)
);
    generate
        if (N_DELAY < 1 || N_DELAY > 65536 || (N_DELAY & (N_DELAY - 1)) != 0) begin : g_bad_n_delay
            initial $fatal(1, "inscram_scrambler: N_DELAY %0d is not a power of two 1..65536", N_DELAY);
        end
    endgenerate

    localparam integer MASK_I = N_DELAY - 1;
    localparam [16:0]  MASK = MASK_I[16:0];
    localparam integer AUX = 17;

    reg  [3:0]  phase;         // 0 idle, 1..8 offline clock of the episode
    reg  [16:0] wait_left;     // clocks left in the idle stretch, valid when wait_valid
    reg         wait_valid;
    reg         prev_idle;     // the clock before was idle
    reg  [4:0]  elem;          // the episode's element

    // Clock n, from the state and the words.
    reg  [3:0]  phase_n;
    reg  [16:0] wait_n;
    reg         wait_valid_n;
    reg         prev_idle_n;
    reg  [4:0]  elem_n;
    reg  [17:0] swap_n;
    reg  [4:0]  offline_n;
    reg         stand_in_n;
    reg  [16:0] w_now;
    reg  [15:0] e_mod;
    wire        unused_e_mod = |e_mod[15:5];   // word 5 mod 15 < 15: zero by construction

    always @* begin
        phase_n      = phase;
        wait_n       = wait_left;
        wait_valid_n = wait_valid;
        prev_idle_n  = prev_idle;
        elem_n       = elem;
        swap_n       = swap;
        offline_n    = 5'd0;
        stand_in_n   = 1'b0;
        w_now        = wait_left;
        e_mod        = w_elem % 16'd15;
        if (phase == 4'd0) begin
            if (!wait_valid)
                w_now = 17'd1 + ({1'b0, w_wait} & MASK);
            else if (prev_idle && w_aux)
                swap_n[AUX] = ~swap[AUX];
            w_now       = w_now - 17'd1;
            prev_idle_n = 1'b1;
            if (w_now == 17'd0) begin
                wait_valid_n = 1'b0;
                phase_n      = 4'd1;
            end else begin
                wait_valid_n = 1'b1;
            end
            wait_n = w_now;
        end else begin
            if (phase == 4'd1)
                elem_n = 5'd2 + e_mod[4:0];
            if (phase == 4'd5)
                swap_n[elem_n] = ~swap[elem_n];
            offline_n   = elem_n;
            stand_in_n  = 1'b1;
            prev_idle_n = 1'b0;
            phase_n     = (phase == 4'd8) ? 4'd0 : phase + 4'd1;
        end
    end

    always @(posedge clk) begin
        if (rst || !isi_en) begin
            phase      <= 4'd0;
            wait_left  <= 17'd0;
            wait_valid <= 1'b0;
            prev_idle  <= 1'b0;
            elem       <= 5'd0;
            swap       <= 18'd0;
            offline    <= 5'd0;
            stand_in   <= 1'b0;
        end else begin
            phase      <= phase_n;
            wait_left  <= wait_n;
            wait_valid <= wait_valid_n;
            prev_idle  <= prev_idle_n;
            elem       <= elem_n;
            swap       <= swap_n;
            offline    <= offline_n;
            stand_in   <= stand_in_n;
        end
    end
endmodule

`default_nettype wire

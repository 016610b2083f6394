// inscram: Icarus testbench of the controller against the reference model, bit for bit.
//
// Reads, per clock, the stimulus and the model's expected outputs written by inscram.cosim.icarus, drives
// inscram_ctrl at 50 MHz (20 ns, clk high in the first half), compares every output bit in the middle of
// each half clock and writes what the RTL gave in both halves of every clock (reset clocks included).
//   +stim=FILE     one line a clock: code trim_code (hex)
//   +expect=FILE   one line a clock: for half a then half b, ga1 gb1 ga2 gb2 gao gbo swp nswp sel_probe
//                  swap_probe online_probe (hex, 18 bits each), then trim_tap (hex, 32 bits): 23 fields
//   +out=FILE      one line a half clock: "V <cycle> <half> " then the 11 18-bit outputs and trim_tap, hex;
//                  cycle counts from -reset (reset clocks) to cycles - 1
//   +cycles=N +reset=R (default 2) +seed=HEX +dem=0|1 +isi=0|1 +trim0=HEX (trim code held during reset)
// Output lines: "MISMATCH cycle <n> half <a|b> <port> got <hex> want <hex>" (at most 20), then one
// "RESULT cycles <n> mismatches <m>". A file that cannot be opened or read ends the run with "FATAL ...".
`timescale 1ns/1ps
`default_nettype none

module tb_ctrl;
    parameter integer N_DELAY = 16;
    localparam integer T = 20;

    reg         clk = 1'b0;
    reg         rst = 1'b1;
    reg         dem_en = 1'b0;
    reg         isi_en = 1'b0;
    reg  [4:0]  trim_code = 5'd0;
    reg  [5:0]  code = 6'd0;
    reg  [15:0] seed = 16'h0001;
    wire [17:0] ga1, gb1, ga2, gb2, gao, gbo, swp, nswp, sel_probe, swap_probe, online_probe;
    wire [31:0] trim_tap;

    inscram_ctrl #(.N_DELAY(N_DELAY)) dut (
        .clk(clk), .rst(rst), .dem_en(dem_en), .isi_en(isi_en), .trim_code(trim_code), .code(code),
        .seed(seed), .ga1(ga1), .gb1(gb1), .ga2(ga2), .gb2(gb2), .gao(gao), .gbo(gbo), .swp(swp),
        .nswp(nswp), .sel_probe(sel_probe), .swap_probe(swap_probe), .online_probe(online_probe),
        .trim_tap(trim_tap));

    wire [197:0] outs = {ga1, gb1, ga2, gb2, gao, gbo, swp, nswp, sel_probe, swap_probe, online_probe};

    integer cycles, nreset, n, k, h, fs, fe, fo, rc, mism;
    reg [1023:0] stim_name, exp_name, out_name;
    reg [5:0]   s_code;
    reg [4:0]   s_trim;
    reg [17:0]  e [0:21];
    reg [31:0]  e_tap;
    reg [4:0]   trim0;
    reg [15:0]  seed_arg;
    integer     dem_arg, isi_arg;

    task automatic fatal(input [8*80-1:0] what);
        begin
            $display("FATAL %0s", what);
            $finish(0);
        end
    endtask

    task automatic write_half(input integer cyc, input integer half);
        $fdisplay(fo, "V %0d %0d %h %h %h %h %h %h %h %h %h %h %h %h", cyc, half, ga1, gb1, ga2, gb2, gao,
                  gbo, swp, nswp, sel_probe, swap_probe, online_probe, trim_tap);
    endtask

    task automatic compare(input integer cyc, input integer half);
        reg [17:0] got;
        integer p;
        begin
            for (p = 0; p < 11; p = p + 1) begin
                got = outs[18 * (10 - p) +: 18];
                if (got !== e[11 * half + p]) begin
                    mism = mism + 1;
                    if (mism <= 20)
                        $display("MISMATCH cycle %0d half %s %0s got %h want %h", cyc, half ? "b" : "a",
                                 port_name(p), got, e[11 * half + p]);
                end
            end
            if (trim_tap !== e_tap) begin
                mism = mism + 1;
                if (mism <= 20)
                    $display("MISMATCH cycle %0d half %s trim_tap got %h want %h", cyc, half ? "b" : "a",
                             trim_tap, e_tap);
            end
        end
    endtask

    function automatic [8*12-1:0] port_name(input integer p);
        case (p)
            0: port_name = "ga1";        1: port_name = "gb1";         2: port_name = "ga2";
            3: port_name = "gb2";        4: port_name = "gao";         5: port_name = "gbo";
            6: port_name = "swp";        7: port_name = "nswp";        8: port_name = "sel_probe";
            9: port_name = "swap_probe"; 10: port_name = "online_probe";
            default: port_name = "?";
        endcase
    endfunction

    always #(T / 2) clk = ~clk;

    initial begin
        mism = 0;
        if (!$value$plusargs("stim=%s", stim_name)) fatal("no +stim");
        if (!$value$plusargs("expect=%s", exp_name)) fatal("no +expect");
        if (!$value$plusargs("out=%s", out_name)) fatal("no +out");
        if (!$value$plusargs("cycles=%d", cycles)) fatal("no +cycles");
        if (!$value$plusargs("reset=%d", nreset)) nreset = 2;
        if (!$value$plusargs("seed=%h", seed_arg)) fatal("no +seed");
        if (!$value$plusargs("dem=%d", dem_arg)) fatal("no +dem");
        if (!$value$plusargs("isi=%d", isi_arg)) fatal("no +isi");
        if (!$value$plusargs("trim0=%h", trim0)) trim0 = 5'd0;
        if (cycles < 1 || nreset < 1) fatal("+cycles and +reset must be at least 1");
        fs = $fopen(stim_name, "r");
        if (fs == 0) fatal("cannot open the stimulus file");
        fe = $fopen(exp_name, "r");
        if (fe == 0) fatal("cannot open the expected file");
        fo = $fopen(out_name, "w");
        if (fo == 0) fatal("cannot open the output file");
        seed = seed_arg;
        dem_en = (dem_arg != 0);
        isi_en = (isi_arg != 0);
        trim_code = trim0;
        rst = 1'b1;
        // Clock n starts at a rising edge of clk (the first at T/2); its inputs are set a quarter clock
        // before that edge, rst included (high for the first `nreset` edges).
        for (n = -nreset; n < cycles; n = n + 1) begin
            if (n >= 0) begin
                rc = $fscanf(fs, "%h %h\n", s_code, s_trim);
                if (rc != 2) fatal("the stimulus file ends early or holds a line it cannot read");
                rc = $fscanf(fe, "%h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h\n",
                             e[0], e[1], e[2], e[3], e[4], e[5], e[6], e[7], e[8], e[9], e[10],
                             e[11], e[12], e[13], e[14], e[15], e[16], e[17], e[18], e[19], e[20], e[21],
                             e_tap);
                if (rc != 23) fatal("the expected file ends early or holds a line it cannot read");
                rst = 1'b0;
                code = s_code;
                trim_code = s_trim;
            end
            @(posedge clk);            // clock n starts
            #(T / 4);                  // middle of half a (clk high)
            write_half(n, 0);
            if (n >= 0) compare(n, 0);
            #(T / 2);                  // middle of half b (clk low)
            write_half(n, 1);
            if (n >= 0) compare(n, 1);
        end
        $display("RESULT cycles %0d mismatches %0d", cycles, mism);
        $fclose(fo);
        $finish(0);
    end
endmodule

`default_nettype wire

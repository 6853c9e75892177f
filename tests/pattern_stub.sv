// pattern_stub: an ideal tile in Verilog around benches/pattern_tb.sv, for the stimulus's own tests (tests/test_pattern_tb.py).

`timescale 1ns/1ps

// Entries start as in tests/cases/lpm4.case: 0 to 2 all-care with data 0, 3 all-X. Test parameters
// (0 = off) bend the ideal tile: FLIP_SEARCH flips MATCH bit FLIP_BIT during that search;
// GLITCH_SEARCH moves MATCH bit 0 for 1 ns, 1 ns after STB fell in that search; STOP_SEARCH keeps
// STB low from that search on (a hung tile).
module pattern_stub #(
    parameter int FLIP_SEARCH = 0,
    parameter int FLIP_BIT = 0,
    parameter int GLITCH_SEARCH = 0,
    parameter int STOP_SEARCH = 0
);
    logic clk = 1'b0;
    always #2 clk = ~clk;   // 4 ns (one step); rising edges at 2, 6, 10 ns ...

    wire [13:0] ctl;
    wire [24:0] stat;
    wire [31:0] s, w;
    logic       stb_t = 1'b0;
    logic [3:0] match = 4'd0;

    pattern_tb u_tb (.din({clk, stb_t, match}), .ctl, .stat, .s, .w);

    wire pre_n = ctl[13], sen = ctl[11], stb = ctl[10], we = ctl[9];
    wire [3:0] dwl = ctl[8:5], mwl = ctl[4:1];
    wire done = stat[22];
    wire [7:0] err = stat[21:14], nsearch = stat[13:6];
    wire [5:0] nwrite = stat[5:0];

    logic [31:0] data [0:3];
    logic [31:0] mask [0:3];
    initial begin
        for (int e = 0; e < 3; e++) begin data[e] = 32'd0; mask[e] = 32'hFFFF_FFFF; end
        data[3] = 32'd0; mask[3] = 32'd0;
    end

    // Writes: the word line's fall stores W (W and WE are held across it; reset's x to 0 is no write).
    always @(negedge mwl[0]) if (we === 1'b1) mask[0] = w;
    always @(negedge mwl[1]) if (we === 1'b1) mask[1] = w;
    always @(negedge mwl[2]) if (we === 1'b1) mask[2] = w;
    always @(negedge mwl[3]) if (we === 1'b1) mask[3] = w;
    always @(negedge dwl[0]) if (we === 1'b1) data[0] = w;
    always @(negedge dwl[1]) if (we === 1'b1) data[1] = w;
    always @(negedge dwl[2]) if (we === 1'b1) data[2] = w;
    always @(negedge dwl[3]) if (we === 1'b1) data[3] = w;

    // Searches: STB reaches the tile's pin 0.3 ns after the sequencer; MATCH settles 1.5 ns after
    // the search lines rise and holds after STB falls.
    int nsrch = 0, nsen = 0;
    logic [3:0] hit;
    always @(posedge stb) begin
        nsrch++;
        if (STOP_SEARCH == 0 || nsrch < STOP_SEARCH) #0.3 stb_t = 1'b1;
    end
    always @(negedge stb) #0.3 stb_t = 1'b0;
    always @(posedge sen) begin
        nsen++;
        for (int e = 0; e < 4; e++) hit[e] = (((s ^ data[e]) & mask[e]) == 32'd0);
        if (nsen == FLIP_SEARCH) hit[FLIP_BIT] = ~hit[FLIP_BIT];
        #1.5 if (stb_t) match = hit;
    end
    always @(negedge stb_t) if (nsrch == GLITCH_SEARCH) begin
        #1 match[0] = ~match[0];
        #1 match[0] = ~match[0];
    end

    // Gap from the end of each write to the start of the next search (the stimulus's 20 ns rule).
    wire swin = stat[24], wwin = stat[23];
    realtime t_wend = -1.0, gap_min = 1.0e9;
    always @(negedge wwin) if ($realtime > 1.0) t_wend = $realtime;
    always @(posedge swin) if (t_wend >= 0.0) begin
        if ($realtime - t_wend < gap_min) gap_min = $realtime - t_wend;
        t_wend = -1.0;
    end

    initial begin
        wait (done === 1'b1);
        #2;
        $display("stub: errors %0d searches %0d writes %0d gap %0.1f", err, nsearch, nwrite, gap_min);
        $finish;
    end
    initial begin
        #10000;
        $display("stub: no end");
        $finish;
    end
endmodule

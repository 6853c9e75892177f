// pattern_tb: the pattern bench's stimulus, run inside ngspice by d_cosim (Icarus): plays the program memory through tcam_seq and checks the tile's match vectors.

`timescale 1ns/1ps

// The program memory made from a case by tools/tcam_table.py (the Makefile passes its whole path).
`ifndef PROGRAM_MEM
`define PROGRAM_MEM "build/pattern/program.mem"
`endif

// PORTS
// d_cosim maps its input node list onto the input port and its output node list onto the output
// ports in the order declared here, each port MSB first. Icarus's shim in ngspice keeps one 32-bit
// word a port (a 40-bit port reads all zero in ngspice 45), so the outputs take four ports.
//   din  {clk, stb_tile, match[3:0]}: the bench clock, STB at the tile's pin, MATCH3..MATCH0
//   ctl  {pre_n, byp, sen, stb, we, dwl[3:0], mwl[3:0], mode_en_n}: to the tile through bridges
//        and kit buffers; MODE_EN is carried inverted because d_cosim starts every output at 0
//        before Icarus runs, and the tile must see mode control on from the operating point on
//   stat {search_win, write_win, done, err[7:0], nsearch[7:0], nwrite[5:0]}: bench status
//   s, w the search key and the write word
module pattern_tb (
    input  wire [5:0]  din,
    output wire [13:0] ctl,
    output wire [24:0] stat,
    output wire [31:0] s,
    output wire [31:0] w
);
    localparam int MAXOPS = 64;
    localparam logic [3:0] OP_SEARCH = 4'd0, OP_WRITE = 4'd1, OP_END = 4'd15;
    localparam int GAP_EDGES = 5;    // a search after a write starts its step 0 20 ns (5 steps of 4 ns)
                                     // after the write's end
    localparam int CAPTURE_EDGES = 1; // tcam_seq takes a command one edge before its step 0
    localparam int END_EDGES = 4;    // idle steps after the last command, still under the hold check

    wire       clk   = din[5];
    wire       stb_t = din[4];
    wire [3:0] match = din[3:0];

    // PROGRAM MEMORY: op[75:72] entry[71:68] key[67:36] mask[35:4] expected[3:0]
    logic [75:0] mem [0:MAXOPS];
    int  nops = 0, nexp = 0;
    bit  bad_mem = 1'b0;

    initial begin : load
        int fd, got, line;
        string text;
        logic [75:0] word;
        bit ended;
        ended = 1'b0;
        line = 0;
        fd = $fopen(`PROGRAM_MEM, "r");
        if (fd == 0) bad_mem = 1'b1;
        while (fd != 0 && !ended && !bad_mem && $fgets(text, fd) > 0) begin
            line++;
            got = $sscanf(text, "%h", word);
            if (got != 1 || text.len() < 19 || nops >= MAXOPS) begin
                bad_mem = 1'b1;
            end else if (word[75:72] == OP_END) begin
                ended = 1'b1;
            end else begin
                if (word[75:72] == OP_SEARCH && word[71:68] == 4'd0) nexp++;
                else if (word[75:72] != OP_WRITE || word[71:68] > 4'd3) bad_mem = 1'b1;
                mem[nops] = word;
                nops++;
            end
        end
        if (fd != 0) $fclose(fd);
        if (!ended || nexp == 0) bad_mem = 1'b1;
        if (bad_mem) $display("pattern: program memory %s is missing or garbled (line %0d)", `PROGRAM_MEM, line);
        else $display("pattern: %0d commands, %0d searches from %s", nops, nexp, `PROGRAM_MEM);
    end

    // RESET: asserted at 0.5 ns (before the first clock edge), released at the falling edge after
    // the fourth rising edge.
    logic rst_n;
    int   nedge = 0;
    initial begin
        rst_n = 1'b1;
        #0.5 rst_n = 1'b0;
    end
    always @(posedge clk) nedge <= nedge + 1;
    always @(negedge clk) if (nedge >= 4 && !rst_n) rst_n <= 1'b1;

    // SEQUENCER
    logic        ready, search_busy, write_busy;
    logic        pre_n, byp, sen, stb, we, mode_en;
    logic [3:0]  dwl, mwl;
    int          pc = 0;
    int          since_write = 255;     // rising edges since the last write ended
    wire  [75:0] cur = mem[pc];
    wire         cur_search = (cur[75:72] == OP_SEARCH);
    wire         running = rst_n && !bad_mem && (pc < nops);
    wire         cmd_valid = running && (!cur_search || since_write >= GAP_EDGES - 1 - CAPTURE_EDGES);

    tcam_seq u_seq (
        .clk, .rst_n, .cmd_valid, .cmd_write(cur[75:72] == OP_WRITE), .cmd_entry(cur[69:68]),
        .cmd_key(cur[67:36]), .cmd_mask(cur[35:4]), .mode_en_in(1'b1),
        .ready, .search_busy, .write_busy,
        .pre_n, .byp, .sen, .stb, .we, .dwl, .mwl, .mode_en, .s, .w);

    // COMMAND PLAYER: each command is offered as soon as the sequencer is ready (a search right
    // after a write is offered so that its step 0 comes 20 ns after the write's end: taken at the
    // edge before, the capture step).
    logic [31:0] key_q [0:MAXOPS-1];
    logic [3:0]  exp_q [0:MAXOPS-1];
    int          ntaken = 0, nwrite = 0;

    always @(posedge clk) begin
        if (write_busy) since_write <= 0;
        else if (since_write < 255) since_write <= since_write + 1;
        if (cmd_valid && ready) begin
            pc <= pc + 1;
            if (cur_search) begin
                key_q[ntaken] <= cur[67:36];
                exp_q[ntaken] <= cur[3:0];
                ntaken <= ntaken + 1;
            end else begin
                $display("write entry %0d mask %h data %h at %0.1f ns", cur[69:68], cur[35:4], cur[67:36], $realtime);
            end
        end
    end
    // A write counts when its data word-line pulse ends (write_busy stays up between two writes
    // back to back, so its fall cannot count them).
    wire any_dwl = |dwl;
    always @(negedge any_dwl) if (rst_n) nwrite <= nwrite + 1;

    // MATCH CHECKS
    // Sample: at the fall of STB at the tile's pin, the last moment at which the sense latch
    // (after the tile's STB buffer) is still transparent. Hold: from there to the next rise of STB
    // (or the end), any MATCH bit that leaves the sampled value counts once (design review R5).
    int         nsampled = 0, n_wrong = 0, n_moved = 0, n_unknown = 0;
    logic [3:0] m_hold = 4'd0, chg = 4'd0, diff;
    bit         hold = 1'b0;

    function automatic string dotted(input logic [31:0] k);
        return $sformatf("%0d.%0d.%0d.%0d", k[31:24], k[23:16], k[15:8], k[7:0]);
    endfunction

    // (d_cosim sets the inputs from x to 0 at time 0: only a fall after a rise is a strobe.)
    bit stb_was_high = 1'b0;
    always @(negedge stb_t) if (stb_was_high && !bad_mem) begin
        stb_was_high = 1'b0;
        if (nsampled >= ntaken) begin
            n_wrong += 4;
            $display("pattern: STB fell at %0.1f ns with no search taken", $realtime);
        end else begin
            diff = match ^ exp_q[nsampled];
            if ($isunknown(match)) n_wrong += 4;
            else n_wrong += $countones(diff);
            $display("search %2d key %h %s expected %b sampled %b %s", nsampled + 1, key_q[nsampled],
                     dotted(key_q[nsampled]), exp_q[nsampled], match,
                     (match === exp_q[nsampled]) ? "ok" : "WRONG");
            nsampled <= nsampled + 1;
        end
        m_hold = match;
        chg = 4'd0;
        hold = 1'b1;
    end

    always @(match) if (hold) chg = chg | (match ^ m_hold);

    task automatic close_hold(input string when_);
        if (hold) begin
            n_moved += $countones(chg);
            if (chg != 4'd0) $display("pattern: MATCH bits %b moved after STB fell (%s)", chg, when_);
            hold = 1'b0;
            chg = 4'd0;
        end
    endtask

    always @(posedge stb_t) begin
        stb_was_high = 1'b1;
        close_hold($sformatf("closed at %0.1f ns", $realtime));
    end

    // Every output stays known once reset has acted. (Icarus 13 misreads $isunknown of a
    // concatenation: test a wire.)
    wire [77:0] outs = {ctl, s, w};
    always @(negedge clk) if (nedge >= 2 && $isunknown(outs)) n_unknown++;

    // END AND WATCHDOG: the program ends END_EDGES idle steps after its last command; a hung program
    // is ended by the watchdog, and each search not sampled counts as an error.
    bit done = 1'b0;
    int idle_edges = 0;
    int budget;
    always @(posedge clk) if (rst_n && !done) begin
        // steps a command: a write 10 and a search 6, each with its capture step, and the gap
        budget = 8 + 20 + (11 + 7 + GAP_EDGES) * nops;
        if (!running && ready && !search_busy && !write_busy) idle_edges <= idle_edges + 1;
        if (bad_mem || idle_edges >= END_EDGES || nedge > budget) begin
            close_hold("at the end");
            done <= 1'b1;
            if (!bad_mem && idle_edges < END_EDGES)
                $display("pattern: the watchdog ended a hung program at %0.1f ns", $realtime);
            $display("pattern: end at %0.1f ns; %0d of %0d searches sampled, %0d wrong match bits, %0d bits moved after STB fell, %0d searches missing, %0d unknown outputs",
                     $realtime, nsampled, nexp, n_wrong, n_moved, nexp - nsampled, n_unknown);
        end
    end

    // ERROR COUNT, live: wrong bits + bits moved after STB + searches not yet sampled + unknowns.
    int errsum;
    always_comb begin
        errsum = bad_mem ? 255 : n_wrong + n_moved + $countones(chg) + (nexp - nsampled) + n_unknown;
        if (errsum > 255) errsum = 255;
    end
    wire [7:0] err = errsum[7:0];
    wire [7:0] nsearch = (nsampled > 255) ? 8'd255 : nsampled[7:0];

    assign ctl  = {pre_n, byp, sen, stb, we, dwl, mwl, ~mode_en};
    assign stat = {search_busy, write_busy, done, err, nsearch, nwrite[5:0]};
endmodule

`timescale 1ns/1ps

module seq_tb;
    logic        clk = 1'b0;
    logic        rst_n;
    logic        cmd_valid, cmd_write;
    logic [1:0]  cmd_entry;
    logic [31:0] cmd_key, cmd_mask;
    logic        mode_en_in;
    logic        ready, search_busy, write_busy;
    logic        pre_n, byp, sen, stb, we, mode_en;
    logic [3:0]  dwl, mwl;
    logic [31:0] s, w;

    tcam_seq dut (.*);

    always #2 clk = ~clk;   // 4 ns period (one step), rising edges at 2, 6, 10 ns ...

    int failures = 0;
    bit finished = 0;

    // All tile-facing outputs in one vector, for the x/z check and the edge check.
    wire [108:0] outs = {pre_n, byp, sen, stb, we, dwl, mwl, mode_en, s, w, ready, search_busy, write_busy};

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ps: %s", $time, what);
    endtask

    // ---------------------------------------------------------------- rule checks on every step
    // Sampled at the falling edge, the middle of a step.
    logic        p_we, p_pre_n, p_sen, p_stb;
    logic [31:0] p_w;
    logic [3:0]  p_dwl, p_mwl;
    int          mwl_len, dwl_len, since_mwl;
    bit          checking = 0;
    bit          rules_on = 0;

    always @(negedge clk) if (checking) begin
        if ($isunknown(outs)) fail($sformatf("unknown output %b", outs));
        if (rules_on) begin
            // WE and W one step before and one step after each word-line pulse.
            if ((dwl | mwl) != 4'd0) begin
                if (!we)   fail("word line high without WE");
                if (!p_we) fail("WE not up one step before the word line");
                if ((p_dwl | p_mwl) != 4'd0 && w != p_w) fail("W changed during a word-line pulse");
                if ((p_dwl | p_mwl) == 4'd0 && w != p_w) fail("W not settled one step before the word line");
            end
            if ((p_dwl | p_mwl) != 4'd0 && (dwl | mwl) == 4'd0) begin
                if (!we)      fail("WE not held one step after the word line");
                if (w != p_w) fail("W not held one step after the word line");
            end
            // (Icarus 13 miscounts $countones of a concatenation: count each vector apart.)
            if ($countones(dwl) + $countones(mwl) > 1) fail("more than one word line high");
            // Pulse lengths and the rail-wake wait.
            if (mwl != 4'd0) mwl_len++;
            else begin
                if (mwl_len != 0 && mwl_len != 1) fail($sformatf("MWL pulse of %0d steps", mwl_len));
                if (mwl_len != 0) since_mwl = 0;
                mwl_len = 0;
            end
            if (dwl != 4'd0) begin
                if (dwl_len == 0 && since_mwl < 5)
                    fail($sformatf("DWL %0d steps after MWL fell (>= 5, 20 ns, needed)", since_mwl));
                dwl_len++;
            end else begin
                if (dwl_len != 0 && dwl_len != 1) fail($sformatf("DWL pulse of %0d steps", dwl_len));
                dwl_len = 0;
            end
            if (mwl == 4'd0) since_mwl++;
            // Search and write exclusive; search-control nesting.
            if (we && (byp || sen || stb || pre_n)) fail("search control during a write");
            if (stb && !(pre_n && sen)) fail("STB without PRE_N and SEN");
            if (sen && !byp) fail("SEN without BYP");
            if (sen && !pre_n) fail("SEN without PRE_N");
            // Design review R5: STB falls a full step before SEN, SEN a full step before PRE_N.
            if (p_stb && !stb && p_sen && !sen) fail("STB and SEN fell on one edge");
            if (p_stb && !stb && !p_sen) fail("STB fell after SEN");
            if (p_sen && !sen && p_pre_n && !pre_n) fail("SEN and PRE_N fell on one edge");
            if (p_pre_n && !pre_n && (p_stb || stb)) fail("STB high in the step before PRE_N fell");
            if (search_busy && write_busy) fail("search and write busy together");
        end
        p_we = we; p_w = w; p_dwl = dwl; p_mwl = mwl; p_pre_n = pre_n; p_sen = sen; p_stb = stb;
    end

    // Outputs change only at a rising clock edge (4 ns period, edges at 2, 6, 10 ns ...).
    // $realtime is in ns (the timescale's unit).
    always @(outs) if (checking && rst_n && (longint'($realtime * 1000.0) % 4000) != 2000)
        fail($sformatf("output changed away from a rising clock edge (%b)", outs));

    // ---------------------------------------------------------------- helpers
    // Issue one command: present it before a rising edge, keep it until it is taken.
    task automatic issue(input bit wr, input logic [1:0] e, input logic [31:0] key, input logic [31:0] mask);
        @(negedge clk);
        cmd_valid = 1'b1; cmd_write = wr; cmd_entry = e; cmd_key = key; cmd_mask = mask;
        do @(posedge clk); while (!ready);   // taken at this edge (ready sampled before it)
        #0.1;
        cmd_valid = 1'b0; cmd_write = 1'bx; cmd_entry = 2'bx; cmd_key = 32'bx; cmd_mask = 32'bx;
    endtask

    // Expected {pre_n, byp, sen, stb, we, search_busy, ready} in the capture step (index 0), then at
    // search steps 0 to 5 (index 1 to 6), then in the first idle step (index 7).
    // Packed: entry k at bits [7k+6:7k].
    localparam logic [55:0] SRCH_TAB = {
        7'b0000001,   // idle
        7'b0000001,   // 5: idle, ready
        7'b0000011,   // 4: PRE_N, BYP down; ready (a command taken at the next edge starts at edge 6)
        7'b1100010,   // 3: SEN down
        7'b1110010,   // 2: STB down
        7'b1111010,   // 1: PRE_N, SEN, STB up
        7'b0100010,   // 0: BYP up, S = key
        7'b0000000};  // capture

    task automatic check_search(input logic [31:0] key);
        // Called right after the command was taken (the capture step running).
        for (int k = 0; k <= 7; k++) begin
            @(negedge clk);
            if ({pre_n, byp, sen, stb, we, search_busy, ready} !== SRCH_TAB[7*k +: 7])
                fail($sformatf("search step %0d: {pre_n,byp,sen,stb,we,search_busy,ready} = %b, expected %b",
                               k - 1, {pre_n, byp, sen, stb, we, search_busy, ready}, SRCH_TAB[7*k +: 7]));
            if (k >= 1 && s !== key) fail($sformatf("search step %0d: S = %h, expected %h", k - 1, s, key));
            if (dwl !== 4'd0 || mwl !== 4'd0) fail($sformatf("search step %0d: word line high", k - 1));
            if (write_busy !== 1'b0) fail($sformatf("search step %0d: write_busy up", k - 1));
        end
    endtask

    // Steps of a write: index 0 = capture, index k+1 = step k (0 to 9), index 11 = first idle step.
    task automatic check_write(input logic [1:0] e, input logic [31:0] data, input logic [31:0] mask);
        logic [3:0] onehot;
        onehot = 4'b0001 << e;
        for (int i = 0; i <= 11; i++) begin
            int          k;
            logic        exp_we, exp_busy, exp_ready;
            logic [3:0]  exp_mwl, exp_dwl;
            logic [31:0] exp_w;
            k = i - 1;
            @(negedge clk);
            exp_we    = (k >= 0 && k <= 2) || (k >= 6 && k <= 8);
            exp_mwl   = (k == 1) ? onehot : 4'd0;
            exp_dwl   = (k == 7) ? onehot : 4'd0;
            exp_w     = (k <= 5) ? mask : data;
            exp_busy  = (k >= 0 && k <= 9);
            exp_ready = (k >= 8);
            if (we !== exp_we)   fail($sformatf("write step %0d: WE = %b", k, we));
            if (mwl !== exp_mwl) fail($sformatf("write step %0d: MWL = %b, expected %b", k, mwl, exp_mwl));
            if (dwl !== exp_dwl) fail($sformatf("write step %0d: DWL = %b, expected %b", k, dwl, exp_dwl));
            if (k >= 0 && w !== exp_w) fail($sformatf("write step %0d: W = %h, expected %h", k, w, exp_w));
            if ({pre_n, byp, sen, stb, search_busy} !== 5'b00000) fail($sformatf("write step %0d: search control up", k));
            if (write_busy !== exp_busy) fail($sformatf("write step %0d: write_busy = %b", k, write_busy));
            if (ready !== exp_ready) fail($sformatf("write step %0d: ready = %b", k, ready));
        end
    endtask

    task automatic check_standby(input string when);
        if ({pre_n, byp, sen, stb, we, dwl, mwl, mode_en} !== {5'b00000, 4'd0, 4'd0, 1'b1})
            fail($sformatf("%s: controls %b not at standby", when, {pre_n, byp, sen, stb, we, dwl, mwl, mode_en}));
        if (s !== 32'd0 || w !== 32'd0) fail($sformatf("%s: S or W not zero", when));
        if ({ready, search_busy, write_busy} !== 3'b100) fail($sformatf("%s: status %b", when, {ready, search_busy, write_busy}));
    endtask

    // ---------------------------------------------------------------- the test
    initial begin
        // 1. Reset test: every input unknown except the reset itself.
        cmd_valid = 1'bx; cmd_write = 1'bx; cmd_entry = 2'bx; cmd_key = 32'bx; cmd_mask = 32'bx;
        mode_en_in = 1'bx;
        rst_n = 1'b1;
        #0.3 rst_n = 1'b0;                       // asynchronous assert, before any clock edge
        #0.2;
        if ($isunknown(outs)) fail($sformatf("unknown output right after reset assert: %b", outs));
        check_standby("reset, before any clock edge");
        @(posedge clk); @(posedge clk);           // clock edges during reset change nothing
        #0.5 check_standby("reset, after two clock edges");
        cmd_valid = 1'b0; mode_en_in = 1'b1;
        @(negedge clk) rst_n = 1'b1;              // release between edges
        checking = 1;
        repeat (3) @(negedge clk);
        check_standby("after reset release");
        rules_on = 1;

        // 2. One search, steps checked.
        issue(1'b0, 2'd0, 32'hC633_6405, 32'h0);
        check_search(32'hC633_6405);

        // 3. One write of entry 2, steps checked; then entry 0 and 3.
        issue(1'b1, 2'd2, 32'hC633_6400, 32'hFFFF_FF00);
        check_write(2'd2, 32'hC633_6400, 32'hFFFF_FF00);
        issue(1'b1, 2'd0, 32'hC633_0000, 32'hFFFF_0000);
        check_write(2'd0, 32'hC633_0000, 32'hFFFF_0000);
        issue(1'b1, 2'd3, 32'h0A01_0000, 32'hFFFF_0000);
        check_write(2'd3, 32'h0A01_0000, 32'hFFFF_0000);

        // 5. Back pressure and repetition: valid held during a search; the second search is taken
        // at the edge that starts step 5 of the first, and its step 0 comes 6 steps after the first's.
        @(negedge clk);
        cmd_valid = 1'b1; cmd_write = 1'b0; cmd_key = 32'hAC10_1000; cmd_mask = 32'h0;
        @(posedge clk); #0.1;                    // taken here (idle): capture step
        cmd_key = 32'h0A01_C805;                 // next key, valid stays up while busy
        repeat (5) begin                         // steps 0 to 4 of the first search
            @(posedge clk); #0.1;
            if (s !== 32'hAC10_1000) fail("key register changed while a search ran");
        end
        if (!ready) fail("not ready in search step 4");
        @(posedge clk); #0.1;                    // step 5 of the first; the second taken here
        if (ready || s !== 32'hAC10_1000) fail("second search not taken at step 5, or S moved");
        cmd_valid = 1'b0;
        @(posedge clk); #0.1;                    // step 0 of the second: 6 steps after the first's
        if (!(byp && !pre_n && s === 32'h0A01_C805)) fail("back-to-back search not started 6 steps after the first");

        // The same for two writes: the second's step 0 comes 10 steps after the first's.
        repeat (8) @(negedge clk);
        cmd_valid = 1'b1; cmd_write = 1'b1; cmd_entry = 2'd1; cmd_key = 32'h1234_5678; cmd_mask = 32'hFFFF_F000;
        @(posedge clk); #0.1;                    // taken: capture step
        cmd_entry = 2'd3; cmd_key = 32'h9ABC_DEF0; cmd_mask = 32'hFFFF_FF00;
        @(posedge clk); #0.1;                    // step 0 of the first write
        if (!(we && w === 32'hFFFF_F000)) fail("first write's step 0 wrong");
        repeat (8) @(posedge clk);               // steps 1 to 8
        #0.1 if (!ready) fail("not ready in write step 8");
        if (w !== 32'h1234_5678) fail("first write's data word not on W in step 8");
        @(posedge clk); #0.1;                    // step 9 of the first; the second taken here
        if (ready || we) fail("second write not taken at step 9, or WE still up");
        cmd_valid = 1'b0;
        @(posedge clk); #0.1;                    // step 0 of the second: 10 steps after the first's
        if (!(we && w === 32'hFFFF_FF00 && write_busy)) fail("back-to-back write not started 10 steps after the first");
        @(posedge clk);                          // step 1 of the second
        #0.1 if (mwl !== 4'b1000) fail("second write's MWL not on entry 3");

        // mode_en follows its input through one flop.
        repeat (8) @(negedge clk);
        mode_en_in = 1'b0;
        @(posedge clk); #0.1 if (mode_en !== 1'b0) fail("mode_en did not follow its input");
        mode_en_in = 1'b1;
        @(posedge clk); #0.1 if (mode_en !== 1'b1) fail("mode_en did not return to 1");

        // Random command stream: the rules of the always blocks above keep running.
        for (int i = 0; i < 200; i++) begin
            issue($urandom_range(0, 1), $urandom_range(0, 3), $urandom, $urandom);
        end
        repeat (20) @(negedge clk);

        // Reset in the middle of a write returns every output to standby at once.
        issue(1'b1, 2'd1, 32'hFFFF_FFFF, 32'hFFFF_FFFF);
        repeat (3) @(negedge clk);               // capture, step 0, step 1: MWL[1] is up now
        if (mwl !== 4'b0010) fail("MWL[1] not up at write step 1");
        checking = 0;
        #0.3 rst_n = 1'b0;
        #0.1 check_standby("reset during a write");
        @(negedge clk) rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check_standby("after the second reset release");

        finished = 1;
        // The count is the verdict (signoff's row sequencer_bench holds it at 0); $fatal is kept for a
        // bench that never reaches this line, which is no verdict at all.
        $display("failures: %0d", failures);
        $finish;
    end

    // A bench that hangs is a failure.
    initial begin
        #100000;
        if (!finished) begin
            $display("failures: %0d (time-out: the bench did not reach its end)", failures + 1);
            $fatal(1, "time-out");
        end
    end
endmodule

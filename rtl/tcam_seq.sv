// tcam_seq: the control sequencer of the ONALT tile (steps and ports: doc/blocks.md).
//
// One 4 ns clock a step. A command is captured at the edge that takes it (the capture step) and
// its step 0 starts at the next edge; the capture overlaps the previous command's last step, so a
// search repeats every 6 steps (24 ns) and a write every 10 (40 ns).
//
// Retimed for sky130hd at ss_n40C_1v60 (design review R22):
//  - the step is one-hot: a search chain st[0..3] and a write chain wt[0..8], each a shift of the
//    captured command (go_s, go_w);
//  - every tile control and status output is a flip-flop whose D is an OR of step bits (or one
//    step bit and one entry bit), set a step ahead: no decode between a flip-flop and the tile;
//  - every load enable is a flip-flop set a step ahead: the command register loads while ready,
//    S while ld_s (the captured search), W while ld_wm (the captured write: mask) or ld_wd (write
//    step 5: data). The enables of the 32-bit registers are split in copies (8 or 17 loads
//    each), each copy a flip-flop in its own instance of tcam_seq_copy, a module marked
//    keep_hierarchy, since yosys merges equal flip-flops in one module even when their nets
//    carry (* keep *).

`timescale 1ns/1ps

module tcam_seq (
    input  logic        clk,
    input  logic        rst_n,        // active low, asynchronous assert
    // command interface
    input  logic        cmd_valid,
    input  logic        cmd_write,    // 1 = write, 0 = search
    input  logic [1:0]  cmd_entry,    // entry to write
    input  logic [31:0] cmd_key,      // search key, or data word of a write (X bits stored as 0)
    input  logic [31:0] cmd_mask,     // mask word of a write, 1 = care
    input  logic        mode_en_in,   // mode control enable (1 = per-segment gating on)
    output logic        ready,        // a command is taken at the next edge if cmd_valid
    output logic        search_busy,  // 1 from step 0 to the end of step 4 of a search
    output logic        write_busy,   // 1 from step 0 to the end of step 9 of a write
    // tile controls, each from a flip-flop
    output logic        pre_n,
    output logic        byp,
    output logic        sen,
    output logic        stb,
    output logic        we,
    output logic [3:0]  dwl,
    output logic [3:0]  mwl,
    output logic        mode_en,
    output logic [31:0] s,
    output logic [31:0] w
);

    // Copies of a high fan-out enable: NC copies, each driving 32 / NC bits of S or W.
    localparam int NC = 4;
    localparam int SL = 32 / NC;

    logic take;                       // the command on the interface is taken at this edge
    assign take = cmd_valid & ready;

    // COMMAND REGISTER: loads the interface while ready, holds the command taken until the
    // sequencer is ready again (a write's data word and entry are used up to its step 7).
    logic [NC-1:0] rdy_c;             // copies of ready: enables of key_q, mask_q, ent_q
    logic [31:0] key_q, mask_q;
    logic [3:0]  ent_q;               // entry, one-hot

    // CAPTURED COMMAND (the capture step) and its enable copies.
    logic go_s, go_w;
    logic [NC-1:0] ld_s;              // = go_s, copies: S loads the key at step 0
    logic [NC-1:0] ld_wm;             // = go_w, copies: W loads the mask at step 0
    logic [NC-1:0] ld_wd;             // write step 5, copies: W loads the data at step 6

    // ONE-HOT STEP: st[k] is 1 during search step k, wt[k] during write step k.
    logic [3:0] st;
    logic [8:0] wt;

    // Next values of the control flip-flops: each an OR of step bits (doc/blocks.md, step tables).
    logic rdy_d;
    assign rdy_d = st[3] | wt[7] | (ready & ~take);   // ready in search step 4 and write step 8 on

    for (genvar c = 0; c < NC; c++) begin : g_copy
        tcam_seq_copy #(.RST(1'b1)) u_rdy (.clk, .rst_n, .d(rdy_d),            .q(rdy_c[c]));
        tcam_seq_copy #(.RST(1'b0)) u_lds (.clk, .rst_n, .d(take & ~cmd_write), .q(ld_s[c]));
        tcam_seq_copy #(.RST(1'b0)) u_ldm (.clk, .rst_n, .d(take & cmd_write),  .q(ld_wm[c]));
        tcam_seq_copy #(.RST(1'b0)) u_ldd (.clk, .rst_n, .d(wt[4]),             .q(ld_wd[c]));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready       <= 1'b1;
            key_q       <= 32'd0;
            mask_q      <= 32'd0;
            ent_q       <= 4'd0;
            go_s        <= 1'b0;
            go_w        <= 1'b0;
            st          <= 4'd0;
            wt          <= 9'd0;
            search_busy <= 1'b0;
            write_busy  <= 1'b0;
            pre_n       <= 1'b0;
            byp         <= 1'b0;
            sen         <= 1'b0;
            stb         <= 1'b0;
            we          <= 1'b0;
            dwl         <= 4'd0;
            mwl         <= 4'd0;
            mode_en     <= 1'b1;
            s           <= 32'd0;
            w           <= 32'd0;
        end else begin
            mode_en <= mode_en_in;

            // handshake and capture
            ready <= rdy_d;
            go_s  <= take & ~cmd_write;
            go_w  <= take & cmd_write;
            for (int c = 0; c < NC; c++) begin
                if (rdy_c[c]) begin
                    key_q[c*SL +: SL]  <= cmd_key[c*SL +: SL];
                    mask_q[c*SL +: SL] <= cmd_mask[c*SL +: SL];
                end
            end
            if (rdy_c[0]) ent_q <= 4'b0001 << cmd_entry;

            // step chains
            st <= {st[2:0], go_s};
            wt <= {wt[7:0], go_w};

            // search: 0 BYP up | 1 PRE_N, SEN, STB up | 2 STB down | 3 SEN down | 4 PRE_N, BYP down
            byp         <= go_s | st[0] | st[1] | st[2];
            pre_n       <= st[0] | st[1] | st[2];
            sen         <= st[0] | st[1];
            stb         <= st[0];
            search_busy <= go_s | st[0] | st[1] | st[2] | st[3];

            // write: 0 W = mask, WE up | 1 MWL up | 2 MWL down | 3 WE down
            //        6 W = data, WE up | 7 DWL up | 8 DWL down | 9 WE down
            we          <= go_w | wt[0] | wt[1] | wt[5] | wt[6] | wt[7];
            mwl         <= {4{wt[0]}} & ent_q;
            dwl         <= {4{wt[6]}} & ent_q;
            write_busy  <= go_w | (|wt);

            for (int c = 0; c < NC; c++) begin
                if (ld_s[c]) s[c*SL +: SL] <= key_q[c*SL +: SL];
                if (ld_wm[c])      w[c*SL +: SL] <= mask_q[c*SL +: SL];
                else if (ld_wd[c]) w[c*SL +: SL] <= key_q[c*SL +: SL];
            end
        end
    end

endmodule

// One copy of an enable flip-flop (asynchronous reset to RST). Its own kept instance, so that
// synthesis keeps each copy with its own load.
(* keep_hierarchy *)
module tcam_seq_copy #(
    parameter logic RST = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic d,
    output logic q
);
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) q <= RST;
        else        q <= d;
endmodule

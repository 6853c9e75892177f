// tcam_seq: the control sequencer of the ONALT tile (steps and ports: doc/blocks.md).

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
    output logic        ready,        // idle: a command is taken at the next edge
    output logic        search_busy,  // 1 from step 0 to the end of step 6 of a search
    output logic        write_busy,   // 1 from step 0 to the end of step 17 of a write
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

    // Step numbers of the two sequences (see the header).
    localparam logic [4:0] S_PRE  = 5'd1,  S_STB_DN = 5'd4, S_SEN_DN = 5'd5, S_END = 5'd6;
    localparam logic [4:0] W_MWL  = 5'd1,  W_MWL_DN = 5'd3, W_WE_DN  = 5'd4;
    localparam logic [4:0] W_DATA = 5'd13, W_DWL    = 5'd14, W_DWL_DN = 5'd16, W_LAST = 5'd17;

    typedef enum logic [1:0] {IDLE = 2'd0, SEARCH = 2'd1, WRITE = 2'd2} state_t;

    state_t      state;
    logic [4:0]  step;      // index of the step now running
    logic [1:0]  entry_q;   // entry of the write in progress
    logic [31:0] data_q;    // data word of the write in progress (the write-data mux's second input)

    logic [4:0]  nstep;
    assign nstep = step + 5'd1;

    assign ready = (state == IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            step        <= 5'd0;
            entry_q     <= 2'd0;
            data_q      <= 32'd0;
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
            case (state)
                IDLE: begin
                    step       <= 5'd0;
                    write_busy <= 1'b0;                         // end of write step 17
                    if (cmd_valid && cmd_write) begin           // write, step 0
                        state      <= WRITE;
                        entry_q    <= cmd_entry;
                        data_q     <= cmd_key;
                        w          <= cmd_mask;
                        we         <= 1'b1;
                        write_busy <= 1'b1;
                    end else if (cmd_valid) begin               // search, step 0
                        state       <= SEARCH;
                        s           <= cmd_key;
                        byp         <= 1'b1;
                        search_busy <= 1'b1;
                    end
                end
                SEARCH: begin
                    step <= nstep;
                    case (nstep)
                        S_PRE:    begin pre_n <= 1'b1; sen <= 1'b1; stb <= 1'b1; end
                        S_STB_DN: stb <= 1'b0;
                        S_SEN_DN: sen <= 1'b0;
                        S_END:    begin pre_n <= 1'b0; byp <= 1'b0; end
                        S_END + 5'd1: begin state <= IDLE; search_busy <= 1'b0; end
                        default: ;
                    endcase
                end
                WRITE: begin
                    step <= nstep;
                    case (nstep)
                        W_MWL:    mwl[entry_q] <= 1'b1;
                        W_MWL_DN: mwl <= 4'd0;
                        W_WE_DN:  we <= 1'b0;
                        W_DATA:   begin w <= data_q; we <= 1'b1; end
                        W_DWL:    dwl[entry_q] <= 1'b1;
                        W_DWL_DN: dwl <= 4'd0;
                        W_LAST:   begin we <= 1'b0; state <= IDLE; end
                        default: ;
                    endcase
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule

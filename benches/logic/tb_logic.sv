// ----------------------------------------------------------------------------
// tb_logic.sv: sscg_ctrl with the plant's divided clock
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_logic;

`ifdef SSCG_SYNC_MODEL
    import sscg_meta::reseed;
`endif

    // ------------------------------------------------------------------------
    // Device
    // ------------------------------------------------------------------------
    logic       clk_ref   = 1'b0;
    logic       clk_div   = 1'b0;
    logic       rst_n;
    logic       reg_we    = 1'b0;
    logic [1:0] reg_addr  = 2'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [7:0] reg_rdata;
    logic       locked, lost_lock, cal_error, en, cp3_up, cp3_en, cp_en, clk_en;
    logic [4:0] band, div_p;
    logic [5:0] cp3_code;
    logic [1:0] vc_force;

    sscg_ctrl dut (.*);

    // reference: rising edges at 20 ns + k x 40 ns
    always #20 clk_ref = !clk_ref;

    // ------------------------------------------------------------------------
    // Divided clock from the plant
    // ------------------------------------------------------------------------
    // The plant hands over the edges of one reference cycle at a time, as
    // offsets in ps from the reference edge at which it woke. Each slot
    // waits out its offset and sets the clock; the pulse ends 0.5 ns later.
    localparam int SLOTS = 8;

    int unsigned edge_ps [SLOTS];
    int unsigned edge_count = 0;
    logic        arm        = 1'b0;

    for (genvar k = 0; k < SLOTS; k++) begin : g_slot
        always @(arm)
            if (k < edge_count) begin
                #(edge_ps[k] * 1.0e-3);
                clk_div = 1'b1;
            end
    end

    always @(posedge clk_div) begin
        #0.5;
        clk_div = 1'b0;
    end

    // divider ratio after each of the last eight edges, and the edge count,
    // read back by the plant in one word
    logic [39:0] p_history = '0;
    logic [23:0] p_count   = '0;
    logic [63:0] ratios;

    always @(posedge clk_div) begin
        #0.001;
        p_history = {p_history[34:0], div_p};
        p_count   = p_count + 24'd1;
    end

    assign ratios = {p_count, p_history};

    // ------------------------------------------------------------------------
    // Outputs the plant and the checks read each reference cycle
    // ------------------------------------------------------------------------
    logic [31:0] status;

    assign status = {band, cp3_code, vc_force, cp3_up, cp3_en, cp_en, clk_en, en, locked,
                     lost_lock, cal_error, reg_rdata};

    // ------------------------------------------------------------------------
    // Word crossing checker
    // ------------------------------------------------------------------------
    // The sender holds a word until it is acknowledged, so each word the
    // divided-clock domain takes must equal the one in flight, whole.
    logic [20:0] sent, taken;
    int unsigned words_taken = 0;
    int unsigned mixed_words = 0;
    int unsigned upsets      = 0;

    assign sent  = dut.word_tx;
    assign taken = dut.word_rx;

    always @(taken)
        if (rst_n === 1'b1) begin
            words_taken++;
            if (taken !== sent)
                mixed_words++;
        end

    // each case starts the synchroniser model from its own seed, so that a
    // case run alone repeats its run within the whole bench
    logic [31:0] meta_seed = '0;

`ifdef SSCG_SYNC_MODEL
    always @(posedge clk_ref) upsets = sscg_meta::upsets;
    always @(meta_seed) reseed(meta_seed);
`endif

endmodule

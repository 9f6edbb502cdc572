// ----------------------------------------------------------------------------
// sscg_ctrl.sv: sequencer, calibration, lock detect and registers
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// vc_force is the filter's force select (01 lo, 10 mid, 11 hi, 00 released);
// "force" itself is a reserved word.
module sscg_ctrl (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       rst_n,

    input  logic       reg_we,
    input  logic [1:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    output logic       locked,
    output logic       lost_lock,
    output logic       cal_error,

    output logic       en,
    output logic [4:0] band,
    output logic [5:0] cp3_code,
    output logic       cp3_up,
    output logic       cp3_en,
    output logic       cp_en,
    output logic [1:0] vc_force,
    output logic [4:0] div_p,
    output logic       clk_en
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    // sequence, in reference cycles
    localparam int BIAS_CYCLES   = 200;
    localparam int GATE_CYCLES   = 2;
    localparam int SETTLE        = 25;
    localparam int SEARCH_WINDOW = 64;
    localparam int PAIR_WINDOW   = 256;
    localparam int CAL_WINDOW    = 256;
    localparam int FORCE_CYCLES  = 25;
    localparam int LOCK_WINDOW   = 64;
    localparam int LOCK_WINDOWS  = 4;
    localparam int GATE_WINDOWS  = 4;      // windows in lock before the gate opens
    localparam int LOCK_WAIT     = 2500;
    localparam int ACK_LIMIT     = 64;     // cycles past the settling for a word to land
    localparam int CAL_RATIO     = 8;

    // registers
    localparam logic [1:0] ADDR_N       = 2'd0;
    localparam logic [1:0] ADDR_DEPTH   = 2'd1;
    localparam logic [1:0] ADDR_CONTROL = 2'd2;
    localparam logic [1:0] ADDR_BAND    = 2'd3;
    localparam int         N_MIN        = 12;
    localparam int         N_MAX        = 24;
    localparam int         DEPTH_MAX    = 50;
    localparam logic [4:0] N_RESET      = 5'd24;
    localparam logic [7:0] DEPTH_RESET  = 8'd50;

    // force select
    localparam logic [1:0] FORCE_OFF = 2'b00;
    localparam logic [1:0] FORCE_LO  = 2'b01;
    localparam logic [1:0] FORCE_MID = 2'b10;
    localparam logic [1:0] FORCE_HI  = 2'b11;

    // word to the divided-clock domain: n, run, spread, depth, code
    localparam int WORD_W = 21;
    localparam int W_N    = 16;
    localparam int W_RUN  = 15;
    localparam int W_SPR  = 14;
    localparam int W_DEP  = 6;
    localparam int W_CODE = 0;
    localparam logic [WORD_W-1:0] WORD_RESET = {N_RESET, 1'b0, 1'b0, DEPTH_RESET, 6'd0};

    // ------------------------------------------------------------------------
    // Resets, asserted at once and released on each clock
    // ------------------------------------------------------------------------
    logic ref_rst_n, div_rst_n;

    sscg_sync u_ref_reset (.clk(clk_ref), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
    sscg_sync u_div_reset (.clk(clk_div), .rst_n(rst_n), .d(1'b1), .q(div_rst_n));

    // ------------------------------------------------------------------------
    // Divided-clock count, read in the reference domain as Gray code
    // ------------------------------------------------------------------------
    logic [11:0] div_count, div_count_next, div_gray;
    logic [11:0] gray_ref, fdiv_count;

    assign div_count_next = div_count + 12'd1;

    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_count <= '0;
            div_gray  <= '0;
        end else begin
            div_count <= div_count_next;
            div_gray  <= div_count_next ^ (div_count_next >> 1);
        end
    end

    sscg_sync #(.WIDTH(12)) u_count_sync (.clk(clk_ref), .rst_n(ref_rst_n), .d(div_gray), .q(gray_ref));

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            fdiv_count <= '0;
        else
            for (int k = 0; k < 12; k++)
                fdiv_count[k] <= ^(gray_ref >> k);
    end

    // ------------------------------------------------------------------------
    // Register block
    // ------------------------------------------------------------------------
    logic [4:0] n_q;
    logic [7:0] depth_q;
    logic [5:0] code_q;
    logic       spread_en_q;
    logic       override_q;
    logic [4:0] override_band_q;
    logic       write_error_q;
    logic       lost_lock_q;
    logic       cal_error_q;
    logic       locked_q;

    logic write_n, write_depth, write_control, write_band;
    logic accept_n, accept_depth, accept_control, accept_band;

    assign write_n       = reg_we && reg_addr == ADDR_N;
    assign write_depth   = reg_we && reg_addr == ADDR_DEPTH;
    assign write_control = reg_we && reg_addr == ADDR_CONTROL;
    assign write_band    = reg_we && reg_addr == ADDR_BAND;

    assign accept_n       = write_n && reg_wdata >= 8'(N_MIN) && reg_wdata <= 8'(N_MAX);
    assign accept_depth   = write_depth && reg_wdata <= 8'(DEPTH_MAX);
    assign accept_control = write_control && reg_wdata[3:1] == '0;
    assign accept_band    = write_band && reg_wdata[6:5] == '0;

    always_comb begin
        case (reg_addr)
            ADDR_N:       reg_rdata = {3'b000, n_q};
            ADDR_DEPTH:   reg_rdata = depth_q;
            ADDR_CONTROL: reg_rdata = {write_error_q, cal_error_q, lost_lock_q, locked_q,
                                       3'b000, spread_en_q};
            default:      reg_rdata = {override_q, 2'b00, band};
        endcase
    end

    // ------------------------------------------------------------------------
    // CP3 code, formed with the depth in one word, and placement
    // ------------------------------------------------------------------------
    // The same divider serves the end of calibration and every depth write,
    // so the code always belongs to the depth stored beside it.
    logic [11:0] diff_q, count_lo;
    logic [7:0]  cal_depth;
    logic [5:0]  cal_code;
    logic        cal_range_error;
    logic        place_ok;
    logic [1:0]  place_level;

    assign cal_depth = accept_depth ? reg_wdata : depth_q;

    sscg_cal_code u_cal_code (
        .n           (n_q),
        .depth       (cal_depth),
        .diff        (diff_q),
        .count_lo    (count_lo),
        .code        (cal_code),
        .range_error (cal_range_error),
        .place_ok    (place_ok),
        .place_level (place_level)
    );

    // ------------------------------------------------------------------------
    // Word crossing into the divided-clock domain
    // ------------------------------------------------------------------------
    typedef enum logic [3:0] {
        S_BIAS, S_GATE, S_SEARCH, S_PAIR, S_CAL, S_PLACE, S_FORCE, S_WAIT, S_LOCKED
    } state_t;

    state_t            state;
    logic              run_q;
    logic [WORD_W-1:0] want, word_tx;
    logic              req_q, ack_ref, busy, synced;

    assign want = {(state == S_CAL) ? 5'(CAL_RATIO) : n_q, run_q,
                   spread_en_q && !cal_error_q, depth_q, code_q};
    assign busy = req_q != ack_ref;

    // the divider ratio and the modulator's run bit have landed
    assign synced = !busy && word_tx[WORD_W-1:W_RUN] == want[WORD_W-1:W_RUN];

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            word_tx <= WORD_RESET;
            req_q   <= 1'b0;
        end else if (!busy && want != word_tx) begin
            word_tx <= want;
            req_q   <= !req_q;
        end
    end

    logic              req_div, seen;
    logic [WORD_W-1:0] word_rx;

    sscg_sync u_req_sync (.clk(clk_div), .rst_n(div_rst_n), .d(req_q), .q(req_div));

    sscg_capture #(.WIDTH(WORD_W), .RESET(WORD_RESET)) u_word (
        .clk(clk_div), .rst_n(div_rst_n), .load(req_div != seen), .d(word_tx), .q(word_rx));

    // The modulator's step is formed from the held word on the reference side
    // and captured beside it, because the multiply does not fit in a clk_div
    // cycle at 113.6 MHz. It is zero in reset, which no running modulator sees:
    // the run bit only arrives in a word, and that word brings its step.
    logic [15:0] step_tx, step_rx;

    sscg_step u_step (.n(word_tx[W_N +: 5]), .depth(word_tx[W_DEP +: 8]), .step(step_tx));

    sscg_capture #(.WIDTH(16)) u_step_word (
        .clk(clk_div), .rst_n(div_rst_n), .load(req_div != seen), .d(step_tx), .q(step_rx));

    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n)
            seen <= 1'b0;
        else
            seen <= req_div;
    end

    sscg_sync u_ack_sync (.clk(clk_ref), .rst_n(ref_rst_n), .d(seen), .q(ack_ref));

    // ------------------------------------------------------------------------
    // Modulator and the code applied at its top turn
    // ------------------------------------------------------------------------
    logic       mod_rst_n;
    logic       turn;
    logic [5:0] code_taken, code_next;

    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n)
            mod_rst_n <= 1'b0;
        else
            mod_rst_n <= word_rx[W_RUN];
    end

    // The stop drains the modulator's residue slowly: at half a VCO period
    // a step lifted the smoothed clock 0.058 % above N x fref at N = 13.
    sscg_mod #(.BLEED(1'b1)) u_mod (
        .clk_div   (clk_div),
        .rst_n     (mod_rst_n),
        .n         (word_rx[W_N +: 5]),
        .step_next (step_rx),
        .spread_en (word_rx[W_SPR]),
        .div_p     (div_p),
        .cp3_up    (cp3_up),
        .cp3_en    (cp3_en),
        .turn      (turn)
    );

    // two stages, as the slicer's, so the code changes as cp3_up turns
    always_ff @(posedge clk_div or negedge div_rst_n) begin
        if (!div_rst_n) begin
            code_taken <= '0;
            code_next  <= '0;
            cp3_code   <= '0;
        end else begin
            if (turn)
                code_taken <= word_rx[W_CODE +: 6];
            code_next <= code_taken;
            cp3_code  <= code_next;
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic [11:0] timer;
    logic        counting;
    logic [11:0] count_start, count;
    logic [2:0]  search_bit;
    logic [4:0]  chosen;
    logic        pair_second;
    logic [11:0] pair_first;
    logic        retried_q, cal_done_q;
    logic        restart;

    logic [5:0]  win_timer;
    logic [11:0] win_start, win_count;
    logic [2:0]  good_run;
    logic [11:0] wait_timer;
    logic        win_end, win_good, win_bad;

    logic [4:0]  search_kept;

    assign count = fdiv_count - count_start;

    // a trial band at or above the target's frequency keeps its bit
    assign search_kept = count >= 12'(SEARCH_WINDOW) ? band : chosen;

    assign win_count = fdiv_count - win_start;
    assign win_end   = win_timer == 6'(LOCK_WINDOW - 1);
    assign win_good  = win_count >= 12'(LOCK_WINDOW - 1) && win_count <= 12'(LOCK_WINDOW + 1);
    assign win_bad   = win_count < 12'(LOCK_WINDOW - 2) || win_count > 12'(LOCK_WINDOW + 2);

    // a write of N or of the band starts over, except during the bias wait
    assign restart = (accept_n || accept_band) && state != S_BIAS;

    // step timing: settle, wait for the word if it has not landed, count
    logic settled, count_done;
    logic [11:0] window;

    always_comb begin
        case (state)
            S_SEARCH: window = 12'(SEARCH_WINDOW);
            S_PAIR:   window = 12'(PAIR_WINDOW);
            default:  window = 12'(CAL_WINDOW);
        endcase
    end

    assign settled    = !counting && timer >= 12'(SETTLE - 1)
                        && (synced || timer == 12'(SETTLE - 1 + ACK_LIMIT));
    assign count_done = counting && timer == window - 12'd1;

    // nearer of two counts to the pair target
    function automatic logic [11:0] distance(input logic [11:0] value);
        return value > 12'(PAIR_WINDOW) ? value - 12'(PAIR_WINDOW) : 12'(PAIR_WINDOW) - value;
    endfunction

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            state           <= S_BIAS;
            timer           <= '0;
            counting        <= 1'b0;
            count_start     <= '0;
            search_bit      <= '0;
            chosen          <= '0;
            pair_second     <= 1'b0;
            pair_first      <= '0;
            count_lo        <= '0;
            diff_q          <= '0;
            retried_q       <= 1'b0;
            cal_done_q      <= 1'b0;
            win_timer       <= '0;
            win_start       <= '0;
            good_run        <= '0;
            wait_timer      <= '0;
            run_q           <= 1'b0;
            en              <= 1'b0;
            band            <= 5'd16;
            cp_en           <= 1'b0;
            vc_force        <= FORCE_OFF;
            clk_en          <= 1'b0;
            locked_q        <= 1'b0;
            lost_lock_q     <= 1'b0;
            cal_error_q     <= 1'b0;
            n_q             <= N_RESET;
            depth_q         <= DEPTH_RESET;
            code_q          <= '0;
            spread_en_q     <= 1'b1;
            override_q      <= 1'b0;
            override_band_q <= '0;
            write_error_q   <= 1'b0;
        end else begin
            en <= 1'b1;

            // registers
            if (accept_n)
                n_q <= reg_wdata[4:0];
            if (accept_depth || state == S_PLACE) begin
                depth_q <= cal_depth;
                code_q  <= cal_code;
            end
            if (accept_depth && cal_done_q && cal_range_error)
                cal_error_q <= 1'b1;
            if (accept_control) begin
                spread_en_q <= reg_wdata[0];
                if (reg_wdata[5])
                    lost_lock_q <= 1'b0;
            end
            if (accept_band) begin
                override_q      <= reg_wdata[7];
                override_band_q <= reg_wdata[4:0];
            end
            if (reg_we && !(accept_n || accept_depth || accept_control || accept_band))
                write_error_q <= 1'b1;
            else if (accept_control && reg_wdata[7])
                write_error_q <= 1'b0;

            // sequence
            timer <= timer + 12'd1;

            if (restart) begin
                // the gate closes here; the loop opens GATE_CYCLES later
                state      <= S_GATE;
                timer      <= '0;
                clk_en     <= 1'b0;
                locked_q   <= 1'b0;
                retried_q  <= 1'b0;
            end else begin
                case (state)
                    S_BIAS: begin
                        if (timer == 12'(BIAS_CYCLES - 1)) begin
                            state <= S_GATE;
                            timer <= 12'(GATE_CYCLES - 1);
                        end
                    end

                    S_GATE: begin
                        if (timer == 12'(GATE_CYCLES - 1)) begin
                            timer       <= '0;
                            counting    <= 1'b0;
                            run_q       <= 1'b0;
                            cp_en       <= 1'b0;
                            cal_done_q  <= 1'b0;
                            if (!retried_q)
                                cal_error_q <= 1'b0;
                            if (override_q) begin
                                state       <= S_CAL;
                                band        <= override_band_q;
                                vc_force    <= FORCE_LO;
                                pair_second <= 1'b0;
                            end else begin
                                state      <= S_SEARCH;
                                band       <= 5'd16;
                                vc_force   <= FORCE_MID;
                                search_bit <= 3'd4;
                                chosen     <= '0;
                            end
                        end
                    end

                    // bisection: frequency falls as the band code rises
                    S_SEARCH, S_PAIR, S_CAL: begin
                        if (settled) begin
                            counting    <= 1'b1;
                            timer       <= '0;
                            count_start <= fdiv_count;
                        end else if (count_done) begin
                            counting <= 1'b0;
                            timer    <= '0;
                            case (state)
                                S_SEARCH: begin
                                    chosen <= search_kept;
                                    if (search_bit == 3'd0) begin
                                        state       <= S_PAIR;
                                        band        <= search_kept;
                                        pair_second <= 1'b0;
                                    end else begin
                                        search_bit <= search_bit - 3'd1;
                                        band       <= search_kept | (5'd1 << (search_bit - 3'd1));
                                    end
                                end

                                S_PAIR: begin
                                    if (!pair_second) begin
                                        pair_first  <= count;
                                        pair_second <= 1'b1;
                                        if (count > 12'(PAIR_WINDOW) && band != 5'd31)
                                            band <= band + 5'd1;
                                        else if (count < 12'(PAIR_WINDOW) && band != 5'd0)
                                            band <= band - 5'd1;
                                        else begin
                                            state       <= S_CAL;
                                            vc_force    <= FORCE_LO;
                                            pair_second <= 1'b0;
                                        end
                                    end else begin
                                        if (distance(count) >= distance(pair_first))
                                            band <= chosen;
                                        state       <= S_CAL;
                                        vc_force    <= FORCE_LO;
                                        pair_second <= 1'b0;
                                    end
                                end

                                default: begin
                                    if (!pair_second) begin
                                        count_lo    <= count;
                                        vc_force    <= FORCE_HI;
                                        pair_second <= 1'b1;
                                    end else begin
                                        diff_q      <= count > count_lo ? count - count_lo : '0;
                                        state       <= S_PLACE;
                                        pair_second <= 1'b0;
                                    end
                                end
                            endcase
                        end
                    end

                    // code, placement and the nearest force level
                    S_PLACE: begin
                        cal_done_q <= 1'b1;
                        if (!place_ok || cal_range_error)
                            cal_error_q <= 1'b1;
                        vc_force <= place_level;
                        state    <= S_FORCE;
                        timer    <= '0;
                    end

                    S_FORCE: begin
                        if (timer == 12'(FORCE_CYCLES - 1)) begin
                            vc_force   <= FORCE_OFF;
                            cp_en      <= 1'b1;
                            state      <= S_WAIT;
                            win_timer  <= '0;
                            win_start  <= fdiv_count;
                            good_run   <= '0;
                            wait_timer <= '0;
                        end
                    end

                    // lock wait, and lock; cal_error keeps the loop closed unspread
                    S_WAIT, S_LOCKED: begin
                        win_timer <= win_timer + 6'd1;
                        if (state == S_WAIT && !cal_error_q)
                            wait_timer <= wait_timer + 12'd1;
                        if (win_end) begin
                            win_start <= fdiv_count;
                            win_timer <= '0;
                        end

                        if (state == S_WAIT) begin
                            if (win_end)
                                good_run <= win_good ? good_run + 3'd1 : '0;
                            if (win_end && win_good && good_run == 3'(LOCK_WINDOWS - 1)) begin
                                state    <= S_LOCKED;
                                locked_q <= 1'b1;
                                run_q    <= 1'b1;
                                good_run <= '0;
                            end else if (!cal_error_q && wait_timer == 12'(LOCK_WAIT - 1)) begin
                                if (retried_q) begin
                                    cal_error_q <= 1'b1;
                                end else begin
                                    retried_q <= 1'b1;
                                    state     <= S_GATE;
                                    timer     <= '0;
                                end
                            end
                        end else if (win_end && !win_bad && !clk_en) begin
                            // The clock is still settling at lock, up to 0.2 %
                            // above N x fref for 3 us, so the gate waits.
                            good_run <= good_run + 3'd1;
                            if (good_run == 3'(GATE_WINDOWS - 1))
                                clk_en <= 1'b1;
                        end else if (win_end && win_bad) begin
                            locked_q    <= 1'b0;
                            lost_lock_q <= 1'b1;
                            clk_en      <= 1'b0;
                            good_run    <= '0;
                            if (cal_error_q) begin
                                state <= S_WAIT;
                            end else begin
                                state     <= S_GATE;
                                timer     <= '0;
                                retried_q <= 1'b0;
                            end
                        end
                    end

                    default: state <= S_BIAS;
                endcase
            end
        end
    end

    assign locked    = locked_q;
    assign lost_lock = lost_lock_q;
    assign cal_error = cal_error_q;

endmodule

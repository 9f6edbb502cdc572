// ----------------------------------------------------------------------------
// sscg_mod.sv: spread triangle, MASH-1-1 and slicer
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sscg_mod #(
    parameter bit BLEED = 1'b0
) (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic [4:0]  n,
    input  logic [15:0] step_next,
    input  logic        spread_en,
    output logic [4:0]  div_p,
    output logic        cp3_up,
    output logic        cp3_en,
    output logic        turn
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam int HALF       = 400;     // count steps a half period
    localparam int FRAC       = 24;      // modulator fraction bits
    localparam int STEP_W     = 16;
    localparam int PIPE       = 2;       // count to div_p, in clk_div cycles
    localparam int BLEED_STEP = 1 << (FRAC - 10);

    // ------------------------------------------------------------------------
    // Triangle count
    // ------------------------------------------------------------------------
    // falling: the next step raises the count, so the frequency falls.
    // level holds the modulator's input 1 - count x step, updated by removing
    // or adding one step, so that stage 1 starts from a register. step_next
    // (sscg_step of the running n and depth) is taken at the turn.
    logic [8:0]        count;
    logic              falling;
    logic              active;
    logic [STEP_W-1:0] step;
    logic [FRAC+1:0]   level;
    logic              at_top;

    assign at_top = !falling && (count <= 9'd1);
    assign turn   = at_top;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            count   <= '0;
            falling <= 1'b0;
            active  <= 1'b0;
            step    <= '0;
            level   <= (FRAC + 2)'(1 << FRAC);
        end else begin
            if (falling) begin
                count <= count + 9'd1;
                level <= level - (FRAC + 2)'(step);
            end else if (count != '0) begin
                count <= count - 9'd1;
                level <= level + (FRAC + 2)'(step);
            end

            if (at_top) begin
                active  <= spread_en;
                falling <= spread_en;
                step    <= step_next;
            end else if (falling && count == 9'(HALF - 1)) begin
                falling <= 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Adders of the modulator
    // ------------------------------------------------------------------------
    // Sum of three words, one carry-save stage and then a Kogge-Stone carry
    // tree. Synthesis turned the plain sums into ripple carries, which missed
    // the divided clock's 8.8 ns at the slow corner.
    function automatic logic [FRAC+1:0] fast_sum(input logic [FRAC+1:0] a, b, c);
        logic [FRAC+1:0] half, carry, propagate, generated, group_p, group_g;
        half      = a ^ b ^ c;
        carry     = ((a & b) | (a & c) | (b & c)) << 1;
        propagate = half ^ carry;
        generated = half & carry;
        group_p   = propagate;
        group_g   = generated;
        for (int span = 1; span < FRAC + 2; span = 2 * span)
            for (int j = FRAC + 1; j >= span; j--) begin
                group_g[j] = group_g[j] | (group_p[j] & group_g[j - span]);
                group_p[j] = group_p[j] & group_p[j - span];
            end
        return propagate ^ {group_g[FRAC:0], 1'b0};
    endfunction

    // ------------------------------------------------------------------------
    // Extended-range MASH-1-1
    // ------------------------------------------------------------------------
    // The extended-range form of "A Low-Power and High-Precision Spread
    // Spectrum Clock Generator for Serial Advanced Technology Attachment
    // Applications Using Two-Point Modulation", section II-C. Stage 1 adds
    // u = 1 - count x step with two carry bits, stage 2 adds the registered
    // stage-1 residue with one, and y = c1(n-1) + c2(n) - c2(n-1).
    logic [FRAC-1:0]   acc1, acc2;
    logic [1:0]        carry1_q;
    logic              carry2_q;
    logic signed [3:0] y, y_next;
    logic signed [6:0] ratio_next;
    logic [4:0]        ratio_q;
    logic              from_ratio;
    logic              running;
    logic [FRAC+1:0]   bleed_term;
    logic [FRAC+1:0]   sum1;
    logic [FRAC:0]     sum2;
    logic              settled;
    logic              bleeding, drained;

    assign bleed_term = bleeding ? (acc1[FRAC-1] ? (FRAC + 2)'(BLEED_STEP)
                                                 : -(FRAC + 2)'(BLEED_STEP))
                                 : '0;
    assign sum1       = fast_sum(level, (FRAC + 2)'(acc1), bleed_term);
    assign sum2       = (FRAC + 1)'(fast_sum((FRAC + 2)'(acc2), (FRAC + 2)'(acc1), '0));

    // After spreading stops, u = 1 and the phase left by the modulator is
    // c2 - acc1. The state is cleared on a cycle where that is at most half
    // a VCO period, which comes within two cycles, to keep the phase step small.
    assign settled = (sum2[FRAC] == acc1[FRAC-1]);

    // With BLEED, u first runs 1/1024 above or below 1 until acc1 reaches a
    // whole period, so that the phase left reaches the loop as a ramp of at
    // most 512 cycles and not as a step of up to half a VCO period.
    assign drained  = !BLEED || (!acc1[FRAC-1] && acc1 < FRAC'(BLEED_STEP));
    assign bleeding = BLEED && !active && running && !drained;

    assign y_next     = $signed({2'b00, carry1_q}) + $signed({3'b000, sum2[FRAC]})
                        - $signed({3'b000, carry2_q});
    assign ratio_next = $signed({2'b00, n}) + $signed({{3{y_next[3]}}, y_next}) - 7'sd1;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            acc1       <= '0;
            acc2       <= '0;
            carry1_q   <= 2'd1;
            carry2_q   <= 1'b0;
            y          <= 4'sd1;
            ratio_q    <= '0;
            from_ratio <= 1'b0;
            running    <= 1'b0;
        end else if (active || running) begin
            y          <= y_next;
            ratio_q    <= ratio_next[4:0];
            from_ratio <= 1'b1;
            if (!active && settled && drained) begin
                acc1     <= '0;
                acc2     <= '0;
                carry1_q <= 2'd1;
                carry2_q <= 1'b0;
                running  <= 1'b0;
            end else begin
                acc1     <= sum1[FRAC-1:0];
                acc2     <= sum2[FRAC-1:0];
                carry1_q <= sum1[FRAC+1:FRAC];
                carry2_q <= sum2[FRAC];
                running  <= 1'b1;
            end
        end else begin
            y          <= 4'sd1;
            from_ratio <= 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Divider ratio
    // ------------------------------------------------------------------------
    // While the modulator runs, div_p comes from a register loaded with
    // n - 1 + y beside y, because the divider takes it about two VCO cycles
    // after clk_div and the adder after the clock tree did not fit. Otherwise
    // y is 1 and div_p is n itself, in reset too.
    assign div_p = from_ratio ? ratio_q : n;

    // ------------------------------------------------------------------------
    // Slicer, delayed to turn with the divider
    // ------------------------------------------------------------------------
    logic [PIPE-1:0] up_pipe, en_pipe;

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            up_pipe <= '0;
            en_pipe <= '0;
        end else begin
            up_pipe <= {up_pipe[PIPE-2:0], active && !falling};
            en_pipe <= {en_pipe[PIPE-2:0], active};
        end
    end

    assign cp3_up = up_pipe[PIPE-1];
    assign cp3_en = en_pipe[PIPE-1];

endmodule


// Step per count of the triangle. step = (depth x n x 137439 + 2^14) >> 15,
// which is exactly round(depth x 1e-4 x n / 400 x 2^24) for depth <= 50 and
// n <= 24. The gain is written in signed digits, about half the adders of a
// plain constant multiply.
module sscg_step (
    input  logic [4:0]  n,
    input  logic [7:0]  depth,
    output logic [15:0] step
);

    localparam int GAIN_SHIFT = 15;

    logic [12:0] depth_n;
    logic [30:0] step_scaled;

    assign depth_n     = depth * n;
    assign step_scaled = (31'(depth_n) << 17) + (31'(depth_n) << 13) - (31'(depth_n) << 11)
                       + (31'(depth_n) << 8)  - (31'(depth_n) << 5)  - 31'(depth_n)
                       + 31'(1 << (GAIN_SHIFT - 1));
    assign step        = step_scaled[GAIN_SHIFT +: 16];

endmodule

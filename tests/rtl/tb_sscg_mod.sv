// ----------------------------------------------------------------------------
// tb_sscg_mod.sv: self-checking testbench of the modulation logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_sscg_mod;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    localparam real    PERIOD    = 40.0;      // clk_div at 25 MHz
    localparam int     MAXE      = 8192;      // recorded edges a case
    localparam int     HALF      = 400;
    localparam longint ONE       = 64'd1 << 24;
    localparam int     DMAX      = 6;         // latencies tried for the divider
    localparam int     WINDOW    = 32;
    // A sum of y over any run of cycles stays within 2 of the sum of u, because
    // the modulator's phase error lies in (-1, 1). Hence the tolerances below.
    localparam real    HALF_TOL  = 2.01;
    localparam real    MA_TOL    = 2.0 / WINDOW + 1e-3;
    localparam real    MA2_TOL   = 4.0 / (WINDOW * WINDOW) + 1e-3;

    // ------------------------------------------------------------------------
    // Device
    // ------------------------------------------------------------------------
    logic       clk_div   = 1'b0;
    logic       rst_n     = 1'b1;
    logic       spread_en = 1'b0;
    logic [4:0] n         = 5'd12;
    logic [7:0] depth     = 8'd0;
    logic [4:0] div_p;
    logic       cp3_up, cp3_en, turn;
    logic [15:0] step_next;

    // the step as the control logic forms it beside the word
    sscg_step gain (.n(n), .depth(depth), .step(step_next));
    sscg_mod dut (.clk_div, .rst_n, .spread_en, .n, .step_next, .div_p, .cp3_up, .cp3_en, .turn);

    always #(PERIOD / 2) clk_div = !clk_div;

    int failures  = 0;
    int unknowns  = 0;
    int checks    = 0;
    bit reset_seen = 1'b0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 40)
            $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // ------------------------------------------------------------------------
    // Unknown outputs after the first reset
    // ------------------------------------------------------------------------
    // Reduction XOR is used because this Icarus gets $isunknown of a
    // concatenation wrong.
    function automatic bit outputs_unknown();
        return (^{div_p, cp3_up, cp3_en}) === 1'bx;
    endfunction

    // checked a step later, after the nonblocking updates of the same edge
    always @(div_p, cp3_up, cp3_en) begin
        #0.001;
        if (reset_seen && outputs_unknown()) begin
            unknowns++;
            fail("unknown output");
        end
    end

    // ------------------------------------------------------------------------
    // Reference triangle
    // ------------------------------------------------------------------------
    // The spread period is 800 edges long and starts with a count of 0.
    // Enable and depth are taken only where the count is 0.
    int     ref_phase, ref_count, ref_depth;
    bit     ref_active;
    longint ref_step;

    function automatic longint exact_step(input int depth_value, input int n_value);
        return longint'($floor(depth_value * n_value * 16777216.0 / 4.0e6 + 0.5));
    endfunction

    always @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            ref_phase  = 0;
            ref_count  = 0;
            ref_active = 1'b0;
            ref_depth  = 0;
            ref_step   = 0;
        end else begin
            if (ref_active)
                ref_phase = (ref_phase + 1) % (2 * HALF);
            if (!ref_active || ref_phase == 0) begin
                ref_active = spread_en;
                ref_depth  = depth;
                ref_step   = exact_step(depth, n);
            end
            ref_count = (ref_phase <= HALF) ? ref_phase : 2 * HALF - ref_phase;
        end
    end

    // ------------------------------------------------------------------------
    // Records, one entry an edge
    // ------------------------------------------------------------------------
    int     edges = 0;
    bit     recording = 1'b0;
    int     rec_ratio  [MAXE];
    bit     rec_up     [MAXE];
    bit     rec_en     [MAXE];
    int     rec_count  [MAXE];
    bit     rec_active [MAXE];
    int     rec_depth  [MAXE];
    longint rec_u      [MAXE];

    always @(posedge clk_div) begin
        if (recording) begin
            #1;
            if (outputs_unknown())
                fail($sformatf("unknown output at an edge: %b %b %b", div_p, cp3_up, cp3_en));
            if (edges < MAXE) begin
                rec_ratio[edges]  = div_p;
                rec_up[edges]     = cp3_up;
                rec_en[edges]     = cp3_en;
                rec_count[edges]  = ref_count;
                rec_active[edges] = ref_active;
                rec_depth[edges]  = ref_depth;
                rec_u[edges]      = ONE - ref_count * ref_step;
                edges++;
            end else begin
                fail("record full");
            end
        end
    end

    task automatic cycles(input int count);
        repeat (count) @(negedge clk_div);
    endtask

    // ------------------------------------------------------------------------
    // Checks on the records of one case
    // ------------------------------------------------------------------------
    function automatic int count_at(input int k);
        return (k >= 0 && k < edges) ? rec_count[k] : 0;
    endfunction

    function automatic bit active_at(input int k);
        return (k >= 0 && k < edges) ? rec_active[k] : 1'b0;
    endfunction

    function automatic longint u_at(input int k);
        return (k >= 0 && k < edges) ? rec_u[k] : ONE;
    endfunction

    function automatic real ideal_at(input int k, input int n_value);
        if (k < 0 || k >= edges)
            return n_value;
        return n_value * (1.0 - rec_depth[k] * 1e-4 * rec_count[k] / HALF);
    endfunction

    // Latency from the count to div_p: the one delay for which the double sum
    // of y - u stays within (-1, 0], as it must for a MASH-1-1 started clean.
    // The sum ends where the last count of the run reaches div_p, because the
    // modulator's state is cleared soon after.
    function automatic int divider_latency(input int first, input int last, input int n_value);
        int     found = -1;
        longint phase, twice;
        bit     bounded;
        for (int d = 0; d <= DMAX; d++) begin
            phase   = 0;
            twice   = 0;
            bounded = 1'b1;
            for (int k = first; k <= last + d - 1 && k < edges; k++) begin
                phase += longint'(rec_ratio[k] - n_value + 1) * ONE - u_at(k - d);
                twice += phase;
                if (twice > 0 || twice <= -ONE)
                    bounded = 1'b0;
            end
            if (bounded) begin
                if (found >= 0)
                    return -2;
                found = d;
            end
        end
        return found;
    endfunction

    // Latency from the count to cp3_en, used for the remaining checks where
    // the divider follows none
    function automatic int enable_latency();
        bit same;
        for (int d = 0; d <= DMAX; d++) begin
            same = 1'b1;
            for (int k = 0; k < edges; k++)
                if (rec_en[k] !== active_at(k - d))
                    same = 1'b0;
            if (same)
                return d;
        end
        return 0;
    endfunction

    task automatic check_case(input int n_value, input string name, input int whole_periods);
        int  latency = -1, segments = 0, halves = 0, periods = 0;
        int  first, last, d;
        real sum_ratio, sum_ideal, ma_ratio, ma_ideal, ma2_ratio, ma2_ideal;
        real top_ratio, bottom_ratio, top_ideal, bottom_ideal;
        real ma_r [MAXE];
        real ma_i [MAXE];
        longint phase;

        // spreading runs: divider latency and the phase left at the stop
        for (int k = 0; k < edges; k++) begin
            if (!rec_active[k] || (k > 0 && rec_active[k - 1]))
                continue;
            first = k;
            last  = k;
            while (last < edges && rec_active[last])
                last++;
            d = divider_latency(first, last, n_value);
            checks++;
            if (d < 0) begin
                d = enable_latency();
                fail($sformatf("%s: div_p follows no single latency of the triangle (cp3_en %0d)",
                               name, d));
            end
            if (latency >= 0 && d != latency)
                fail($sformatf("%s: latency %0d after %0d", name, d, latency));
            latency = d;
            segments++;
            if (last < edges - d - 4) begin
                phase = 0;
                for (int j = first; j <= last + d + 3; j++)
                    phase += longint'(rec_ratio[j] - n_value + 1) * ONE - u_at(j - d);
                checks++;
                if (phase > ONE / 2 || phase < -ONE / 2)
                    fail($sformatf("%s: phase step %0.3f VCO periods at the stop",
                                   name, real'(phase) / ONE));
            end
        end
        if (segments == 0) begin
            fail($sformatf("%s: no spreading run recorded", name));
            return;
        end

        for (int k = 0; k < edges; k++) begin
            // slicer against the divider's triangle
            checks++;
            if (rec_en[k] !== active_at(k - latency))
                fail($sformatf("%s: cp3_en %0d at edge %0d", name, rec_en[k], k));
            if (k + 1 - latency < edges && k + 1 < edges
                && rec_up[k] !== (count_at(k + 1 - latency) < count_at(k - latency)))
                fail($sformatf("%s: cp3_up %0d at edge %0d, divider count %0d then %0d",
                               name, rec_up[k], k, count_at(k - latency),
                               count_at(k + 1 - latency)));
            if (k > 0 && rec_en[k] != rec_en[k - 1] && count_at(k - latency) != 0)
                fail($sformatf("%s: cp3_en turned at count %0d", name, count_at(k - latency)));
            // integer-N while spreading is off
            if (!active_at(k - latency) && !active_at(k - latency - 1)
                && rec_ratio[k] != n_value)
                fail($sformatf("%s: div_p %0d with spreading off at edge %0d",
                               name, rec_ratio[k], k));
        end

        // means over each half period
        for (int s = latency; s + HALF <= edges; s++) begin
            if (!((count_at(s - latency) == 0 && count_at(s + 1 - latency) == 1)
                  || count_at(s - latency) == HALF))
                continue;
            sum_ratio = 0.0;
            sum_ideal = 0.0;
            for (int k = s; k < s + HALF; k++) begin
                sum_ratio += rec_ratio[k];
                sum_ideal += ideal_at(k - latency, n_value);
            end
            halves++;
            checks++;
            if (sum_ratio - sum_ideal > HALF_TOL || sum_ideal - sum_ratio > HALF_TOL)
                fail($sformatf("%s: half period from edge %0d: mean %0.5f, ideal %0.5f",
                               name, s, sum_ratio / HALF, sum_ideal / HALF));
        end
        if (halves < 2 * whole_periods)
            fail($sformatf("%s: only %0d half periods checked", name, halves));

        // moving averages of 32 cycles, single and twice
        for (int k = 0; k < edges; k++) begin
            ma_r[k] = 0.0;
            ma_i[k] = 0.0;
            if (k < WINDOW - 1)
                continue;
            for (int j = k - WINDOW + 1; j <= k; j++) begin
                ma_r[k] += rec_ratio[j];
                ma_i[k] += ideal_at(j - latency, n_value);
            end
            ma_r[k] /= WINDOW;
            ma_i[k] /= WINDOW;
            if (!active_at(k - latency) || !active_at(k - latency - WINDOW + 1))
                continue;
            checks++;
            if (ma_r[k] - ma_i[k] > MA_TOL || ma_i[k] - ma_r[k] > MA_TOL)
                fail($sformatf("%s: moving average %0.4f, ideal %0.4f at edge %0d",
                               name, ma_r[k], ma_i[k], k));
        end
        // peak-to-peak of each whole period, twice averaged
        for (int s = latency; s + 2 * HALF <= edges; s++) begin
            if (!(count_at(s - latency) == 0 && count_at(s + 1 - latency) == 1)
                || !active_at(s + 2 * HALF - 1 - latency) || s < 2 * WINDOW)
                continue;
            top_ratio    = -1.0e9;
            bottom_ratio = 1.0e9;
            top_ideal    = -1.0e9;
            bottom_ideal = 1.0e9;
            for (int k = s; k < s + 2 * HALF; k++) begin
                ma2_ratio = 0.0;
                ma2_ideal = 0.0;
                for (int j = k - WINDOW + 1; j <= k; j++) begin
                    ma2_ratio += ma_r[j] / WINDOW;
                    ma2_ideal += ma_i[j] / WINDOW;
                end
                if (ma2_ratio > top_ratio)    top_ratio    = ma2_ratio;
                if (ma2_ratio < bottom_ratio) bottom_ratio = ma2_ratio;
                if (ma2_ideal > top_ideal)    top_ideal    = ma2_ideal;
                if (ma2_ideal < bottom_ideal) bottom_ideal = ma2_ideal;
            end
            periods++;
            checks++;
            if ((top_ratio - bottom_ratio) - (top_ideal - bottom_ideal) > MA2_TOL
                || (top_ideal - bottom_ideal) - (top_ratio - bottom_ratio) > MA2_TOL)
                fail($sformatf("%s: peak-to-peak %0.5f, ideal %0.5f in the period from edge %0d",
                               name, top_ratio - bottom_ratio, top_ideal - bottom_ideal, s));
            $display("%s: period from edge %4d, depth %2d: peak-to-peak %0.5f (ideal %0.5f), %0.4f %% of N",
                     name, s, rec_depth[s + 1 - latency], top_ratio - bottom_ratio,
                     top_ideal - bottom_ideal, 100.0 * (top_ratio - bottom_ratio) / n_value);
        end
        if (periods < whole_periods)
            fail($sformatf("%s: only %0d whole periods checked", name, periods));
        $display("%s: latency %0d, %0d runs, %0d half periods", name, latency, segments, halves);
    endtask

    // ------------------------------------------------------------------------
    // One case: reset, spreading with changes between turns, stops
    // ------------------------------------------------------------------------
    task automatic run_case(input int n_value, input int depth_first, input int depth_second);
        string name;
        name = $sformatf("N=%0d depth=%0d", n_value, depth_first);

        // reset, with div_p at N
        @(negedge clk_div);
        n         = n_value;
        depth     = depth_first;
        spread_en = 1'b0;
        #5 rst_n  = 1'b0;
        reset_seen = 1'b1;
        #1;
        checks++;
        if (div_p !== n_value || cp3_en !== 1'b0 || cp3_up !== 1'b0)
            fail($sformatf("%s: in reset div_p %0d cp3_en %b cp3_up %b", name, div_p, cp3_en, cp3_up));
        cycles(3);
        checks++;
        if (div_p !== n_value)
            fail($sformatf("%s: div_p %0d in reset", name, div_p));
        rst_n     = 1'b1;
        edges     = 0;
        recording = 1'b1;
        cycles(80);

        // spreading on; enable dropped and raised again between turns
        spread_en = 1'b1;
        cycles(100);
        spread_en = 1'b0;
        cycles(200);
        spread_en = 1'b1;

        // depth changed in the second period, and changed again
        cycles(700);
        depth = depth_second;
        cycles(100);
        depth = 37;
        cycles(400);
        depth = depth_second;

        // dropped just before the bottom turn: spreads to the next top turn
        cycles(495);
        spread_en = 1'b0;
        cycles(525);

        // one period: raised and dropped again at once
        spread_en = 1'b1;
        cycles(1);
        spread_en = 1'b0;
        cycles(880);
        recording = 1'b0;
        check_case(n_value, name, 4);
    endtask

    // ------------------------------------------------------------------------
    // Phase left at the stop
    // ------------------------------------------------------------------------
    // After whole periods the stage-1 residue is the fraction of depth x N x
    // 0.04, so these settings leave residues far from 0 and 1/2.
    task automatic stop_case(input int n_value, input int depth_value);
        @(negedge clk_div);
        n         = n_value;
        depth     = depth_value;
        edges     = 0;
        recording = 1'b1;
        cycles(70);
        spread_en = 1'b1;
        cycles(1);
        spread_en = 1'b0;
        cycles(830);
        recording = 1'b0;
        check_case(n_value, $sformatf("stop at N=%0d depth=%0d", n_value, depth_value), 1);
    endtask

    // ------------------------------------------------------------------------
    // Asynchronous reset while spreading
    // ------------------------------------------------------------------------
    task automatic reset_while_spreading();
        @(negedge clk_div);
        n         = 24;
        depth     = 50;
        spread_en = 1'b1;
        cycles(530);
        #7 rst_n = 1'b0;
        #0.5;
        checks++;
        if (div_p !== 5'd24 || cp3_en !== 1'b0 || cp3_up !== 1'b0)
            fail($sformatf("reset while spreading: div_p %0d cp3_en %b cp3_up %b",
                           div_p, cp3_en, cp3_up));
        n = 17;
        #1;
        checks++;
        if (div_p !== 5'd17)
            fail($sformatf("reset: div_p %0d does not follow n = 17", div_p));
        spread_en = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(5);
        checks++;
        if (div_p !== 5'd17 || cp3_en !== 1'b0)
            fail($sformatf("after reset: div_p %0d cp3_en %b", div_p, cp3_en));
    endtask

    // ------------------------------------------------------------------------
    // Step per count at every legal N and depth
    // ------------------------------------------------------------------------
    task automatic step_table();
        longint expected;
        real    error_pct, worst_pct;
        worst_pct = 0.0;
        spread_en = 1'b0;
        for (int n_value = 12; n_value <= 24; n_value++) begin
            for (int depth_value = 0; depth_value <= 50; depth_value++) begin
                @(negedge clk_div);
                n     = n_value;
                depth = depth_value;
                @(negedge clk_div);
                expected = exact_step(depth_value, n_value);
                checks++;
                if (dut.step !== expected)
                    fail($sformatf("step %0d at N=%0d depth=%0d, expected %0d",
                                   dut.step, n_value, depth_value, expected));
                if (depth_value >= 10) begin
                    error_pct = 100.0 * (dut.step * 4.0e6 / 16777216.0 - depth_value * n_value)
                                / (depth_value * n_value);
                    if (error_pct < 0.0)
                        error_pct = -error_pct;
                    if (error_pct > worst_pct)
                        worst_pct = error_pct;
                end
            end
        end
        checks++;
        if (worst_pct >= 0.1)
            fail($sformatf("step rounding %0.3f %% of the depth", worst_pct));
        $display("step at depth 50: N=12 %0d, N=24 %0d; worst rounding %0.4f %% of depth (depth >= 10)",
                 exact_step(50, 12), exact_step(50, 24), worst_pct);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        #3 rst_n = 1'b0;
        reset_seen = 1'b1;
        cycles(2);
        rst_n = 1'b1;

        run_case(12, 50, 25);
        run_case(12, 25, 50);
        run_case(18, 50, 25);
        run_case(18, 25, 50);
        run_case(24, 50, 25);
        run_case(24, 25, 50);
        stop_case(12, 31);
        stop_case(12, 47);
        stop_case(13, 29);
        stop_case(13, 47);
        stop_case(18, 13);
        stop_case(24, 13);
        stop_case(24, 23);
        stop_case(24, 41);
        reset_while_spreading();
        step_table();

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// tb_sscg_ctrl_reset.sv: unknown outputs of sscg_ctrl after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_sscg_ctrl_reset;

    logic       clk_ref = 1'b0;
    logic       clk_div = 1'b0;
    logic       rst_n;
    logic       reg_we  = 1'b0;
    logic [1:0] reg_addr = 2'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic [7:0] reg_rdata;
    logic       locked, lost_lock, cal_error, en, cp3_up, cp3_en, cp_en, clk_en;
    logic [4:0] band, div_p;
    logic [5:0] cp3_code;
    logic [1:0] vc_force;

    sscg_ctrl dut (.*);

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // The divided clock starts only once en is up, as the oscillator does,
    // and runs 3 % off the reference.
    logic ref_on = 1'b0;
    always #20 if (ref_on) clk_ref = !clk_ref;
    always begin
        #20.6;
        if (en === 1'b1) clk_div = !clk_div;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    localparam int PORTS = 16;
    string names [PORTS] = '{"reg_rdata", "locked", "lost_lock", "cal_error", "en", "band",
                             "cp3_code", "cp3_up", "cp3_en", "cp_en", "vc_force", "div_p",
                             "clk_en", "reg_rdata@1", "reg_rdata@2", "reg_rdata@3"};
    bit     unknown [PORTS];
    int     samples = 0;

    task automatic look(input string when);
        logic [63:0] value [PORTS];
        value[0]  = reg_rdata;
        value[1]  = locked;
        value[2]  = lost_lock;
        value[3]  = cal_error;
        value[4]  = en;
        value[5]  = band;
        value[6]  = cp3_code;
        value[7]  = cp3_up;
        value[8]  = cp3_en;
        value[9]  = cp_en;
        value[10] = vc_force;
        value[11] = div_p;
        value[12] = clk_en;
        for (int a = 1; a < 4; a++) begin
            reg_addr = a;
            #0.1 value[12 + a] = reg_rdata;
        end
        reg_addr = 0;
        #0.1;
        samples++;
        for (int k = 0; k < PORTS; k++)
            if ($isunknown(value[k]) && !unknown[k]) begin
                unknown[k] = 1'b1;
                $display("unknown output %s = %b %s at %0t ns", names[k], value[k], when, $time);
            end
    endtask

    initial begin
        int count;

        // reset with both clocks stopped, then running; the flops start unknown
        #1 rst_n = 1'b0;
        #4 look("in reset, clocks stopped");
        ref_on = 1'b1;
        repeat (5) @(posedge clk_ref);
        #1 look("in reset, reference running");

        // release between edges, then every edge of either clock
        #7 rst_n = 1'b1;
        #0.5 look("at release");
        fork
            repeat (3000) begin
                @(posedge clk_ref);
                #1 look("after a reference edge");
            end
            repeat (3000) begin
                @(posedge clk_div);
                #1 look("after a divided edge");
            end
        join

        // reset again in the middle of the sequence
        rst_n = 1'b0;
        #1 look("in a second reset");

        count = 0;
        for (int k = 0; k < PORTS; k++)
            count += unknown[k];
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule

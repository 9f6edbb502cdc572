// ----------------------------------------------------------------------------
// sscg_cal_code.sv: CP3 code and placement from the calibration counts
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// code = round(2.4 x n x depth / diff) = floor((24 n depth + 5 diff) / (10 diff)),
// with depth in units of 0.01 %. A zero difference or a quotient above 63
// flags range_error and gives the end code 63.
//
// Counts at divider 8 over 256 cycles are 32 f / fref, so the target sits
// at x = (32 n - count_lo) / diff, with lo at 0 and hi at 1. The force
// levels are 5/12, 6/12 and 7/12 of vdd, so x = -1/4 lies at 0.43 V at
// 1.14 V and x = 5/4 at 0.79 V at 1.26 V. The band is placed when the
// spread's top lies at x <= 5/4 and its bottom, 32 n (1 - depth / 10000),
// at x >= -1/4, which leaves a count each way on both counts inside the
// 0.4 to 0.8 V window at every supply.
module sscg_cal_code (
    input  logic [4:0]  n,
    input  logic [7:0]  depth,
    input  logic [11:0] diff,
    input  logic [11:0] count_lo,
    output logic [5:0]  code,
    output logic        range_error,
    output logic        place_ok,
    output logic [1:0]  place_level      // 01 lo, 10 mid, 11 hi
);

    // ------------------------------------------------------------------------
    // Numerator and divisor
    // ------------------------------------------------------------------------
    localparam int NUM_W = 18;
    localparam int DEN_W = 16;

    logic [12:0]      depth_n;
    logic [NUM_W-1:0] numerator;
    logic [DEN_W-1:0] divisor;

    assign depth_n   = depth * n;
    assign numerator = (NUM_W'(depth_n) << 4) + (NUM_W'(depth_n) << 3)
                     + (NUM_W'(diff) << 2) + NUM_W'(diff);
    assign divisor   = (DEN_W'(diff) << 3) + (DEN_W'(diff) << 1);

    // ------------------------------------------------------------------------
    // Restoring division, six quotient bits
    // ------------------------------------------------------------------------
    // Quotients of 64 and above are caught first, so six stages are enough.
    logic             over;
    logic [5:0]       quotient;
    logic [NUM_W+6:0] remainder [0:6];

    assign over         = ({7'd0, numerator} >= ({9'd0, divisor} << 6));
    assign remainder[6] = {7'd0, numerator};

    for (genvar k = 5; k >= 0; k--) begin : g_stage
        logic [NUM_W+6:0] trial;
        assign trial       = {9'd0, divisor} << k;
        assign quotient[k] = remainder[k+1] >= trial;
        assign remainder[k] = quotient[k] ? remainder[k+1] - trial : remainder[k+1];
    end

    assign range_error = (diff == '0) || over;
    assign code        = range_error ? 6'd63 : quotient;

    // ------------------------------------------------------------------------
    // Placement and the nearest force level
    // ------------------------------------------------------------------------
    logic signed [15:0] target, above_lo, diff_s;
    logic signed [31:0] bottom_room, bottom_need;

    assign target      = 16'(n) <<< 5;
    assign above_lo    = target - $signed({4'd0, count_lo});
    assign diff_s      = $signed({4'd0, diff});
    assign bottom_room = 32'sd2500 * 32'(4 * above_lo + diff_s);
    assign bottom_need = 32'(target) * $signed({24'd0, depth});
    assign place_ok    = diff != '0 && 4 * above_lo <= 5 * diff_s && bottom_room >= bottom_need;

    always_comb begin
        if (4 * above_lo < diff_s)
            place_level = 2'b01;
        else if (4 * above_lo < 3 * diff_s)
            place_level = 2'b10;
        else
            place_level = 2'b11;
    end

endmodule

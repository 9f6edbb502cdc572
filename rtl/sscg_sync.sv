// ----------------------------------------------------------------------------
// sscg_sync.sv: two-flop synchroniser and word capture register
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The logic bench builds with SSCG_SYNC_MODEL defined. A flop whose input
// moved within SSCG_APERTURE_NS before its clock edge then settles to the old
// or the new value at random, from a fixed seed, as a metastable flop would.
`ifdef SSCG_SYNC_MODEL
`ifndef SSCG_APERTURE_NS
`define SSCG_APERTURE_NS 2.0
`endif
`ifndef SSCG_META_SEED
`define SSCG_META_SEED 20240611
`endif

package sscg_meta;
    int unsigned state  = `SSCG_META_SEED;
    int unsigned upsets = 0;

    function automatic void reseed(int unsigned seed);
        state = seed;
    endfunction

    function automatic bit coin();
        state = state * 32'd1664525 + 32'd1013904223;
        upsets += state[16];
        return state[16];
    endfunction
endpackage

`define SSCG_META_MODEL                                                      \
    realtime changed [WIDTH];                                                \
    realtime moved = -1.0e9;                                                 \
    for (genvar k = 0; k < WIDTH; k++) begin : g_model                       \
        initial changed[k] = -1.0e9;                                         \
        always @(d[k]) changed[k] = $realtime;                               \
    end                                                                      \
    always @(d) moved = $realtime;                                           \
    function automatic logic [WIDTH-1:0] upset();                            \
        upset = '0;                                                          \
        if ($realtime - moved < `SSCG_APERTURE_NS)                           \
            for (int k = 0; k < WIDTH; k++)                                  \
                upset[k] = ($realtime - changed[k] < `SSCG_APERTURE_NS)      \
                           && sscg_meta::coin();                             \
    endfunction
`endif


module sscg_sync #(
    parameter int               WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

`ifdef SSCG_SYNC_MODEL
    `SSCG_META_MODEL
`endif

    logic [WIDTH-1:0] first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first <= RESET;
            q     <= RESET;
        end else begin
`ifdef SSCG_SYNC_MODEL
            first <= d ^ upset();
`else
            first <= d;
`endif
            q     <= first;
        end
    end

endmodule


// Loads a word that the sender holds still; only the bench's model can upset it.
module sscg_capture #(
    parameter int               WIDTH = 1,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             load,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

`ifdef SSCG_SYNC_MODEL
    `SSCG_META_MODEL
`endif

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            q <= RESET;
        else if (load)
`ifdef SSCG_SYNC_MODEL
            q <= d ^ upset();
`else
            q <= d;
`endif
    end

endmodule

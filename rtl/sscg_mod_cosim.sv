// ----------------------------------------------------------------------------
// sscg_mod_cosim.sv: sscg_mod with one vector each way
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim gives the first node of each list to the vector's MSB.
module sscg_mod_cosim (
    input  logic [15:0] inputs,    // clk_div rst_n spread_en n[4:0] depth[7:0]
    output logic [6:0]  outputs    // div_p[4:0] cp3_up cp3_en
);

    logic [15:0] step;

    sscg_step gain (.n(inputs[12:8]), .depth(inputs[7:0]), .step(step));

    sscg_mod core (
        .clk_div   (inputs[15]),
        .rst_n     (inputs[14]),
        .spread_en (inputs[13]),
        .n         (inputs[12:8]),
        .step_next (step),
        .div_p     (outputs[6:2]),
        .cp3_up    (outputs[1]),
        .cp3_en    (outputs[0])
    );

endmodule

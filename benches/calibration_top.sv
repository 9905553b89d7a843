// Testbench wrapper that gives band_cal one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module calibration_top (
    input  logic [12:0] inputs,  // rst_n, ref_clk, vco_clk, target[9:0]
    output logic [4:0]  outputs  // fail, done, band[2:0]
);

    logic       rst_n;
    logic       ref_clk;
    logic       vco_clk;
    logic [9:0] target;
    logic       div_clk;
    logic [2:0] band;
    logic       done;
    logic       fail;

    assign {rst_n, ref_clk, vco_clk, target} = inputs;
    assign outputs = {fail, done, band};

    // DIVIDE-BY-TWO
    always_ff @(posedge vco_clk or negedge rst_n)
        if (!rst_n) div_clk <= 1'b0;
        else        div_clk <= ~div_clk;

    band_cal dut (
        .ref_clk(ref_clk),
        .rst_n  (rst_n),
        .div_clk(div_clk),
        .target (target),
        .band   (band),
        .done   (done),
        .fail   (fail)
    );

endmodule

// Reset test of the band-calibration counter with the divided clock running and stopped.
`timescale 1ns / 1ps

module calibration_reset_tb;

    logic       ref_clk = 1'b0;
    logic       div_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic [9:0] target  = 10'd400;
    logic [2:0] band_running, band_stopped;
    logic       done_running, done_stopped;
    logic       fail_running, fail_stopped;
    int         unknown = 0;

    always #31.25 ref_clk = ~ref_clk;  // 16 MHz
    always #2.5   div_clk = ~div_clk;  // 200 MHz, a mid band

    band_cal running (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .div_clk (div_clk),
        .target  (target),
        .band    (band_running),
        .done    (done_running),
        .fail    (fail_running)
    );

    band_cal stopped (
        .ref_clk (ref_clk),
        .rst_n   (rst_n),
        .div_clk (1'b0),
        .target  (target),
        .band    (band_stopped),
        .done    (done_stopped),
        .fail    (fail_stopped)
    );

    task automatic check_outputs;
        logic [9:0] outputs;
        outputs = {band_running, done_running, fail_running, band_stopped, done_stopped, fail_stopped};
        for (int i = 0; i < 10; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
    endtask

    initial begin
        // INSIDE RESET
        repeat (4) @(negedge ref_clk);
        check_outputs();

        // AFTER RELEASE, THROUGH THE FIRST CODES
        rst_n = 1'b1;
        repeat (100) begin
            @(negedge ref_clk);
            check_outputs();
        end

        // SECOND RESET FROM A RUNNING STATE
        rst_n = 1'b0;
        #1;
        check_outputs();
        repeat (4) @(negedge ref_clk);
        check_outputs();

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

// Self-checking bench of the band-calibration counter around a clock model of the VCO's band map.
`timescale 1ns / 1ps

module calibration_logic_tb;

    localparam real TIE_MHZ   = 2.0;   // the count's 1 MHz resolution plus one count
    localparam real MAX_ERROR = 24.0;  // band_cal's MAX_ERROR, in MHz at 1 MHz per count
    localparam int  TARGETS   = 10;

    logic       ref_clk = 1'b0;
    logic       vco_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic [9:0] target  = '0;
    logic [2:0] band;
    logic       done;
    logic       fail;
    logic       stopped  = 1'b0;
    int         failures = 0;
    int         targets [TARGETS];
    logic       stops   [TARGETS];

    // BAND MAP
    // Band frequencies at the calibration voltage, 0.7 V, from the calibration bench's transistor
    // points at tt
    function automatic real band_mhz(logic [2:0] code);
        case (code)
            3'd0: return 352.9;
            3'd1: return 370.2;
            3'd2: return 391.7;
            3'd3: return 414.4;
            3'd4: return 440.9;
            3'd5: return 464.0;
            3'd6: return 485.2;
            default: return 513.6;
        endcase
    endfunction

    always #31.25 ref_clk = ~ref_clk;  // 16 MHz

    // VCO
    // The clock's half period follows the band pins, as the oscillator's would. A stopped VCO,
    // as a dead core or a bias that never started leaves it, holds its clock.
    always begin
        #(500.0 / band_mhz(band));
        if (!stopped) vco_clk = ~vco_clk;
    end

    // COUNTER AND ITS DIVIDE-BY-TWO
    // The same wrapper that the calibration bench runs through d_cosim
    calibration_top dut (
        .inputs ({rst_n, ref_clk, vco_clk, target}),
        .outputs({fail, done, band})
    );

    // EXPECTED CODES
    function automatic real distance_mhz(int code, int want);
        return (band_mhz(3'(code)) > want) ? band_mhz(3'(code)) - want : want - band_mhz(3'(code));
    endfunction

    // The closest band is accepted, and the second closest too where the two distances differ by
    // less than the tie.
    function automatic logic accepted(int code, int want);
        real distance [8];
        real best, second;
        best   = 1.0e9;
        second = 1.0e9;
        for (int i = 0; i < 8; i++) begin
            distance[i] = distance_mhz(i, want);
            if (distance[i] < best) begin
                second = best;
                best   = distance[i];
            end else if (distance[i] < second) begin
                second = distance[i];
            end
        end
        if (distance[code] == best) return 1'b1;
        return distance[code] == second && second - best < TIE_MHZ;
    endfunction

    // The fail flag is expected where the closest band lies more than MAX_ERROR from the target,
    // and either level within a count of the threshold.
    function automatic int expected_fail(int want, logic clock_stopped);
        real best;
        if (clock_stopped) return 1;
        best = 1.0e9;
        for (int i = 0; i < 8; i++)
            if (distance_mhz(i, want) < best) best = distance_mhz(i, want);
        if (best > MAX_ERROR + 1.0) return 1;
        if (best < MAX_ERROR - 1.0) return 0;
        return -1;
    endfunction

    initial begin
        // Targets inside the map at 0.7 V, two beyond its ends by more than MAX_ERROR, one beyond
        // band 7 by less, and one with the VCO stopped
        targets = '{300, 353, 398, 412, 427, 443, 460, 530, 600, 412};
        stops   = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 1};
        foreach (targets[index]) begin
            int want_fail;
            logic passed;
            string note;
            rst_n   = 1'b0;
            target  = 10'(targets[index]);
            stopped = stops[index];
            repeat (4) @(negedge ref_clk);
            rst_n = 1'b1;

            fork
                wait (done === 1'b1);
                #30us;
            join_any
            disable fork;
            repeat (2) @(negedge ref_clk);

            // A stopped VCO reads zero in every code, so no band is closer than another and any
            // defined code is accepted with the flag.
            want_fail = expected_fail(targets[index], stops[index]);
            note = stops[index] ? ", VCO stopped" : "";
            passed = done === 1'b1 && !$isunknown(band) && !$isunknown(fail)
                     && (stops[index] || accepted(band, targets[index]))
                     && (want_fail < 0 || fail == want_fail[0]);
            if (!passed) begin
                failures++;
                $display("target %0d MHz%s: done %b, band %b, fail %b (expected %0d), FAIL", targets[index],
                         note, done, band, fail, want_fail);
            end else begin
                $display("target %0d MHz%s: band %0d (%.1f MHz), fail %b, pass", targets[index],
                         note, band, band_mhz(band), fail);
            end
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

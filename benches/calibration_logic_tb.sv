// Self-checking bench of the band-calibration counter around a clock model of the VCO's band map.
`timescale 1ns / 1ps

module calibration_logic_tb;

    localparam real TIE_MHZ = 2.0;  // the count's 1 MHz resolution plus one count
    localparam int  TARGETS = 9;

    logic       ref_clk = 1'b0;
    logic       vco_clk = 1'b0;
    logic       rst_n   = 1'b0;
    logic [9:0] target  = '0;
    logic [2:0] band;
    logic       done;
    int         failures = 0;
    int         targets [TARGETS];

    // BAND MAP
    // Band centres at 0.9 V from the calibration bench's transistor points at tt
    function automatic real band_mhz(logic [2:0] code);
        case (code)
            3'd0: return 362.8;
            3'd1: return 380.9;
            3'd2: return 403.8;
            3'd3: return 427.5;
            3'd4: return 451.2;
            3'd5: return 475.0;
            3'd6: return 497.3;
            default: return 526.3;
        endcase
    endfunction

    always #31.25 ref_clk = ~ref_clk;  // 16 MHz

    // VCO
    // The clock's half period follows the band pins, as the oscillator's would.
    always begin
        #(500.0 / band_mhz(band));
        vco_clk = ~vco_clk;
    end

    // COUNTER AND ITS DIVIDE-BY-TWO
    // The same wrapper that the calibration bench runs through d_cosim
    calibration_top dut (
        .inputs ({rst_n, ref_clk, vco_clk, target}),
        .outputs({done, band})
    );

    // EXPECTED CODES
    // The closest band is accepted, and the second closest too where the two distances differ by
    // less than the tie.
    function automatic logic accepted(int code, int want);
        real distance [8];
        real best, second;
        best   = 1.0e9;
        second = 1.0e9;
        for (int i = 0; i < 8; i++) begin
            distance[i] = (band_mhz(3'(i)) > want) ? band_mhz(3'(i)) - want : want - band_mhz(3'(i));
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

    initial begin
        targets = '{300, 363, 398, 412, 427, 443, 460, 497, 600};
        foreach (targets[index]) begin
            rst_n  = 1'b0;
            target = 10'(targets[index]);
            repeat (4) @(negedge ref_clk);
            rst_n = 1'b1;

            fork
                wait (done === 1'b1);
                #30us;
            join_any
            disable fork;
            repeat (2) @(negedge ref_clk);

            if (done !== 1'b1 || $isunknown(band) || !accepted(band, targets[index])) begin
                failures++;
                $display("target %0d MHz: done %b, band %b, FAIL", targets[index], done, band);
            end else begin
                $display("target %0d MHz: band %0d (%.1f MHz), pass", targets[index], band,
                         band_mhz(band));
            end
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

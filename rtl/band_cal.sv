// Power-up band calibration of the VCO against a target frequency.
module band_cal #(
    parameter int WINDOW = 32,  // reference cycles the gate is open, 1 MHz per count
    parameter int SETTLE = 4,   // reference cycles after a code change
    parameter int DRAIN  = 4,   // reference cycles from gate close to the read
    // Counts between the target and the closest band beyond which the calibration has failed:
    // half the widest step between neighbouring bands at the calibration voltage (32.4 MHz,
    // bands 6 and 7 at ss_cold) and a count, with room for the crossings. A stopped VCO reads
    // zero in every code and a target outside the band map lies further off.
    parameter int MAX_ERROR = 24
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic [9:0] target,
    output logic [2:0] band,
    output logic       done,
    output logic       fail   // with done: no band lies within MAX_ERROR counts of the target
);

    // RESET SYNCHRONISERS
    logic [1:0] ref_reset_sync;
    logic [1:0] div_reset_sync;
    logic       ref_rst_n;
    logic       div_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) ref_reset_sync <= '0;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) div_reset_sync <= '0;
        else        div_reset_sync <= {div_reset_sync[0], 1'b1};

    assign ref_rst_n = ref_reset_sync[1];
    assign div_rst_n = div_reset_sync[1];

    // GATE INTO THE DIVIDED-CLOCK DOMAIN
    logic       gate;
    logic [2:0] gate_sync;  // two synchroniser stages and one for the edge
    logic       gate_rise;
    logic       counting;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) gate_sync <= '0;
        else            gate_sync <= {gate_sync[1:0], gate};

    assign gate_rise = gate_sync[1] & ~gate_sync[2];
    assign counting  = gate_sync[2];

    // EDGE COUNTER
    // The low four bits pass a registered carry to the upper six, so the
    // longest path at the divided clock is a 6-bit increment. The upper bits
    // catch up one cycle after the gate closes, long before the read.
    logic [3:0] count_low;
    logic [5:0] count_high;
    logic       carry;
    logic [9:0] count;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            count_low  <= '0;
            count_high <= '0;
            carry      <= 1'b0;
        end else if (gate_rise) begin
            count_low  <= '0;
            count_high <= '0;
            carry      <= 1'b0;
        end else begin
            if (counting) count_low <= count_low + 4'd1;
            carry <= counting & (&count_low);
            if (carry) count_high <= count_high + 6'd1;
        end

    assign count = {count_high, count_low};

    // SEQUENCER
    typedef enum logic [1:0] {SETTLING, GATED, DRAINING, FINISHED} state_t;

    state_t     state;
    logic [5:0] timer;
    logic [9:0] error;
    logic [9:0] best_error;
    logic [2:0] best_band;
    logic       closer;
    logic [9:0] kept_error;

    // The count is static by the last draining cycle, so it is read here
    // without a synchroniser.
    assign error  = (count > target) ? count - target : target - count;
    assign closer = error < best_error;
    assign kept_error = closer ? error : best_error;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state      <= SETTLING;
            timer      <= 6'(SETTLE - 1);
            gate       <= 1'b0;
            band       <= '0;
            best_band  <= '0;
            best_error <= '1;
            done       <= 1'b0;
            fail       <= 1'b0;
        end else begin
            case (state)
                SETTLING:
                    if (timer == 0) begin
                        state <= GATED;
                        timer <= 6'(WINDOW - 1);
                        gate  <= 1'b1;
                    end else begin
                        timer <= timer - 6'd1;
                    end

                GATED:
                    if (timer == 0) begin
                        state <= DRAINING;
                        timer <= 6'(DRAIN - 1);
                        gate  <= 1'b0;
                    end else begin
                        timer <= timer - 6'd1;
                    end

                DRAINING:
                    if (timer == 0) begin
                        if (closer) begin
                            best_error <= error;
                            best_band  <= band;
                        end
                        if (band == 3'd7) begin
                            state <= FINISHED;
                            band  <= closer ? band : best_band;
                            done  <= 1'b1;
                            fail  <= kept_error > 10'(MAX_ERROR);
                        end else begin
                            state <= SETTLING;
                            timer <= 6'(SETTLE - 1);
                            band  <= band + 3'd1;
                        end
                    end else begin
                        timer <= timer - 6'd1;
                    end

                default: ;
            endcase
        end

endmodule

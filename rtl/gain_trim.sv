// Sets the pump trim from the oscillator gain at the lock voltage, estimated from counts at vcal_lo and vcal_hi.
`timescale 1ns / 1ps

module gain_trim #(
    parameter int REFERENCE_GAIN = 15933,       // 97.25 MHz/V over 0.5 V, in 1/128 of a count of 0.39 MHz
    parameter int LOCK_SLOPE = 2,               // Kvco rises 1/16 a volt: 2/128 count per count of lock offset
    parameter int TARGET_COUNT = 5120,          // 2.000 GHz over 512 cycles
    parameter int SETTLE_CYCLES = 128           // the pump hold settles to 5 mV in 1.0 to 1.3 us
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  logic [12:0] count,
    input  logic        count_done,
    output logic        measure,            // starts a 512-cycle count
    output logic        high,               // pump holds vtune at vcal_hi, else vcal_lo
    output logic [4:0]  trim,
    output logic        done                // one cycle
);

    // TRIM THRESHOLDS
    // Each trim code multiplies the pump current by 1.0284, and code 15 is
    // right at the reference gain. factor(k) is 4096 * 1.0284 ** (14.5 - k),
    // the geometric midpoint between codes k and k + 1, so the nearest code is
    // the number of thresholds above the estimate.
    function automatic logic [12:0] factor(input int k);
        case (k)
            0:  factor = 13'd6148;   1:  factor = 13'd5978;   2:  factor = 13'd5813;
            3:  factor = 13'd5652;   4:  factor = 13'd5496;   5:  factor = 13'd5344;
            6:  factor = 13'd5197;   7:  factor = 13'd5053;   8:  factor = 13'd4914;
            9:  factor = 13'd4778;   10: factor = 13'd4646;   11: factor = 13'd4518;
            12: factor = 13'd4393;   13: factor = 13'd4272;   14: factor = 13'd4154;
            15: factor = 13'd4039;   16: factor = 13'd3928;   17: factor = 13'd3819;
            18: factor = 13'd3714;   19: factor = 13'd3611;   20: factor = 13'd3511;
            21: factor = 13'd3414;   22: factor = 13'd3320;   23: factor = 13'd3228;
            24: factor = 13'd3139;   25: factor = 13'd3053;   26: factor = 13'd2968;
            27: factor = 13'd2886;   28: factor = 13'd2807;   29: factor = 13'd2729;
            default: factor = 13'd2654;
        endcase
    endfunction

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, ESTIMATE, COMPARE, DECIDE} state_t;

    state_t      state;
    logic [7:0]  settle;
    logic [12:0] low_count;
    logic [14:0] low_rest;              // 2 TARGET_COUNT - low
    logic signed [13:0] difference;     // high - low
    logic signed [15:0] offset;         // 2 TARGET_COUNT - low - high
    int          corrected;
    logic [20:0] estimate;              // 1/128 count
    logic [20:0] estimate_held;
    logic [30:0] below;                 // the estimate under threshold k
    logic [30:0] below_held;
    logic [4:0]  nearest;

    // LOCK ESTIMATE
    // The secant's difference is scaled to the lock voltage, which lies
    // (2 TARGET_COUNT - low - high) / (4 difference) volts above the middle of
    // the taps, so the correction needs no divide. A gain of zero or below
    // leaves the largest trim. The difference and the offset are registered
    // with the high count, then the estimate and the comparisons each in a
    // cycle of their own, because in one cycle they missed the slow corner
    // by 3 ns.
    always_comb begin
        corrected = 128 * int'(difference) + LOCK_SLOPE * int'(offset);
        estimate  = (difference > 0 && corrected > 0) ? 21'(corrected) : 21'd0;
        for (int k = 0; k < 31; k++)
            below[k] = {estimate_held, 12'd0} < 33'(REFERENCE_GAIN) * 33'(factor(k));
        nearest = 5'd0;
        for (int k = 0; k < 31; k++)
            nearest = nearest + 5'(below_held[k]);
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state      <= IDLE;
            settle     <= 8'd0;
            high       <= 1'b0;
            low_count  <= 13'd0;
            low_rest   <= 15'd0;
            difference <= 14'sd0;
            offset     <= 16'sd0;
            estimate_held <= 21'd0;
            below_held    <= 31'd0;
            trim       <= 5'd15;
            measure    <= 1'b0;
            done       <= 1'b0;
        end else begin
            measure <= 1'b0;
            done    <= 1'b0;

            case (state)
                IDLE:
                    if (start) begin
                        high   <= 1'b0;
                        settle <= 8'd0;
                        state  <= SETTLE;
                    end

                SETTLE:
                    if (settle == 8'(SETTLE_CYCLES - 1)) begin
                        measure <= 1'b1;
                        state   <= COUNT;
                    end else begin
                        settle <= settle + 8'd1;
                    end

                COUNT:
                    if (count_done) begin
                        if (!high) begin
                            low_count <= count;
                            low_rest  <= 15'(2 * TARGET_COUNT) - {2'd0, count};
                            high      <= 1'b1;
                            settle    <= 8'd0;
                            state     <= SETTLE;
                        end else begin
                            difference <= $signed({1'b0, count}) - $signed({1'b0, low_count});
                            offset     <= $signed({1'b0, low_rest}) - $signed({3'd0, count});
                            state      <= ESTIMATE;
                        end
                    end

                ESTIMATE: begin
                    estimate_held <= estimate;
                    state         <= COMPARE;
                end

                COMPARE: begin
                    below_held <= below;
                    state      <= DECIDE;
                end

                default: begin
                    trim  <= nearest;
                    done  <= 1'b1;
                    high  <= 1'b0;
                    state <= IDLE;
                end
            endcase
        end

endmodule

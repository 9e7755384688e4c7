// Steps the oscillator tail code until the amplitude sits inside the comparator window.
`timescale 1ns / 1ps

module aac_fsm #(
    parameter logic [5:0] RESET_CODE = 6'd32,  // held only until the first clock loads start_code
    parameter int TRACK_CYCLES = 512           // cycles between tracking decisions
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       track,
    input  logic       amp_hi,
    input  logic       amp_lo,
    input  logic [5:0] start_code,
    output logic [5:0] code,
    output logic       done,
    output logic       fail,
    output logic [1:0] fail_cause
);

    // Calibration decides every 14 cycles, so that all four agreeing samples
    // were taken after the last step: 6 cycles for the detector to settle (60 ns),
    // 2 synchronizer flops, 4 samples and the history register, plus one for
    // the comparators.
    localparam logic [8:0] CAL_LAST   = 9'd13;
    localparam logic [8:0] TRACK_LAST = 9'(TRACK_CYCLES - 1);   // a decision every TRACK_CYCLES while tracking

    localparam logic [1:0] CAUSE_NONE        = 2'd0;
    localparam logic [1:0] CAUSE_UNREACHABLE = 2'd1;
    localparam logic [1:0] CAUSE_BOTH        = 2'd2;
    localparam logic [1:0] CAUSE_END_STOP    = 2'd3;

    typedef enum logic [1:0] {IDLE, CAL, SETTLED, FAILED} state_t;
    typedef enum logic [1:0] {NONE, UP, DOWN} direction_t;

    // RESET SYNCHRONIZER
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // COMPARATOR SYNCHRONIZERS AND HISTORY
    logic [1:0] meta, sample;
    logic [7:0] history;   // last four samples of {hi, lo}, newest in the low bits

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            meta    <= 2'b00;
            sample  <= 2'b00;
            history <= 8'h00;
        end else begin
            meta    <= {amp_hi, amp_lo};
            sample  <= meta;
            history <= {history[5:0], sample};
        end

    logic agree;
    assign agree = (history[7:6] == history[5:4]) && (history[5:4] == history[3:2])
                && (history[3:2] == history[1:0]);

    // DECISIONS
    state_t     state;
    direction_t direction;
    logic [8:0] count;
    logic       decide;

    assign decide = enable && agree
                 && ((state == CAL && count == CAL_LAST) || (state == SETTLED && track && count == TRACK_LAST));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state      <= IDLE;
            direction  <= NONE;
            count      <= 9'd0;
            code       <= RESET_CODE;
            fail_cause <= CAUSE_NONE;
        end else if (!enable) begin
            state      <= IDLE;
            direction  <= NONE;
            count      <= 9'd0;
            code       <= start_code;
            fail_cause <= CAUSE_NONE;
        end else begin
            case (state)
                IDLE: begin
                    state <= CAL;
                    count <= 9'd0;
                    code  <= start_code;
                end
                CAL:     count <= (count == CAL_LAST) ? 9'd0 : count + 9'd1;
                SETTLED: count <= (!track || count == TRACK_LAST) ? 9'd0 : count + 9'd1;
                default: count <= 9'd0;
            endcase

            if (decide) begin
                case (history[1:0])
                    2'b00: begin
                        state     <= SETTLED;
                        direction <= NONE;
                    end
                    2'b11: begin
                        state      <= FAILED;
                        fail_cause <= CAUSE_BOTH;
                    end
                    2'b10: begin   // above the window: less tail current
                        count <= 9'd0;
                        if (direction == UP) begin
                            state      <= FAILED;
                            fail_cause <= CAUSE_UNREACHABLE;
                        end else if (code == 6'd0) begin
                            state      <= FAILED;
                            fail_cause <= CAUSE_END_STOP;
                        end else begin
                            state     <= CAL;
                            direction <= DOWN;
                            code      <= code - 6'd1;
                        end
                    end
                    default: begin   // below the window: more tail current
                        count <= 9'd0;
                        if (direction == DOWN) begin
                            // Hold the larger of the two codes that straddle the window.
                            state      <= FAILED;
                            fail_cause <= CAUSE_UNREACHABLE;
                            code       <= code + 6'd1;
                        end else if (code == 6'd63) begin
                            state      <= FAILED;
                            fail_cause <= CAUSE_END_STOP;
                        end else begin
                            state     <= CAL;
                            direction <= UP;
                            code      <= code + 6'd1;
                        end
                    end
                endcase
            end
        end

    assign done = (state == SETTLED);
    assign fail = (state == FAILED);

endmodule

// Sequences start-up, band search, amplitude calibration, gain trim and lock.
`timescale 1ns / 1ps

module pll_ctrl #(
    parameter int WAIT_CYCLES = 128,
    parameter int ACQUIRE_CYCLES = 1024   // without lock, start again at band search
) (
    input  logic       clk,
    input  logic       reset_n,

    // REGISTERS
    input  logic       enable,
    input  logic       restart,
    input  logic       aac_track,
    input  logic       force_band,
    input  logic       force_code,
    input  logic       force_trim,

    // STEPS
    output logic       search,          // one cycle each
    output logic       recount,
    output logic       trim_start,
    input  logic       band_done,
    input  logic       no_band,
    output logic       aac_enable,
    output logic       aac_tracking,
    input  logic       aac_done,
    input  logic       aac_fail,
    input  logic [1:0] aac_cause,
    input  logic       trim_done,
    input  logic       trim_high,
    input  logic       lock,
    input  logic       lost,

    // ANALOG CONTROLS
    output logic       pfd_en,
    output logic [1:0] hold,            // 00 pumps, 01 vmid, 10 vcal_lo, 11 vcal_hi
    output logic       ref_fast,
    output logic [1:0] window,          // counter length, 0: 16, 1: 64, 2: 512

    // STATUS
    output logic [3:0] state,
    output logic [2:0] fail_cause
);

    localparam logic [3:0] IDLE      = 4'd0;
    localparam logic [3:0] WAIT      = 4'd1;
    localparam logic [3:0] SEARCH    = 4'd2;
    localparam logic [3:0] AMPLITUDE = 4'd3;
    localparam logic [3:0] RECOUNT   = 4'd4;
    localparam logic [3:0] TRIM      = 4'd5;
    localparam logic [3:0] ACQUIRE   = 4'd6;
    localparam logic [3:0] LOCKED    = 4'd7;
    localparam logic [3:0] FAILED    = 4'd8;

    localparam logic [2:0] CAUSE_NO_BAND = 3'd4;

    // STEP ORDER
    // Forced values skip their steps, so the loop can start right after the wait.
    function automatic logic [3:0] after(input logic [3:0] step, input logic skip_band,
                                         input logic skip_code, input logic skip_trim);
        logic [3:0] next;
        next = step;
        if (next == WAIT)                     next = SEARCH;
        else if (next == SEARCH)              next = AMPLITUDE;
        else if (next == AMPLITUDE)           next = RECOUNT;
        else if (next == RECOUNT)             next = TRIM;
        else                                  next = ACQUIRE;
        if (next == SEARCH && skip_band)      next = AMPLITUDE;
        if (next == AMPLITUDE && skip_code)   next = RECOUNT;
        if (next == RECOUNT && skip_band)     next = TRIM;
        if (next == TRIM && skip_trim)        next = ACQUIRE;
        return next;
    endfunction

    logic [3:0]  next_state;
    logic [10:0] timer;
    logic        timeout;

    assign timeout = (state == ACQUIRE) && !lock && (timer == 11'(ACQUIRE_CYCLES - 1));

    always_comb begin
        next_state = state;
        case (state)
            IDLE:      if (enable) next_state = WAIT;
            WAIT:      if (timer == 11'(WAIT_CYCLES - 1)) next_state = after(WAIT, force_band, force_code, force_trim);
            SEARCH:    if (band_done) next_state = no_band ? FAILED : after(SEARCH, force_band, force_code, force_trim);
            AMPLITUDE: if (aac_done) next_state = after(AMPLITUDE, force_band, force_code, force_trim);
            RECOUNT:   if (band_done) next_state = no_band ? FAILED : after(RECOUNT, force_band, force_code, force_trim);
            TRIM:      if (trim_done) next_state = ACQUIRE;
            ACQUIRE:   if (lock) next_state = LOCKED;
                       else if (timeout) next_state = after(WAIT, force_band, force_code, force_trim);
            LOCKED:    if (lost) next_state = after(WAIT, force_band, force_code, force_trim);
            default:   ;
        endcase

        if (aac_enable && aac_fail) next_state = FAILED;
        if (restart) next_state = WAIT;
        if (!enable) next_state = IDLE;
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state      <= IDLE;
            timer      <= 11'd0;
            fail_cause <= 3'd0;
            search     <= 1'b0;
            recount    <= 1'b0;
            trim_start <= 1'b0;
        end else begin
            state      <= next_state;
            timer      <= (next_state != state || timeout) ? 11'd0 : timer + 11'd1;
            search     <= (next_state == SEARCH) && (state != SEARCH);
            recount    <= (next_state == RECOUNT) && (state != RECOUNT);
            trim_start <= (next_state == TRIM) && (state != TRIM);

            if (next_state == FAILED && state != FAILED)
                fail_cause <= (aac_enable && aac_fail) ? {1'b0, aac_cause} : CAUSE_NO_BAND;
            else if (next_state != FAILED)
                fail_cause <= 3'd0;
        end

    // OUTPUTS
    // The amplitude loop keeps its code from calibration until the next band search.
    assign aac_enable   = !force_code && (state == AMPLITUDE || state == RECOUNT || state == TRIM
                                          || state == ACQUIRE || state == LOCKED
                                          || (state == FAILED && fail_cause != CAUSE_NO_BAND));
    assign aac_tracking = aac_track && (state == LOCKED);
    assign pfd_en       = (state == ACQUIRE || state == LOCKED);
    assign ref_fast     = (state == IDLE || state == WAIT);
    assign hold         = pfd_en ? 2'b00 : (state == TRIM) ? {1'b1, trim_high} : 2'b01;
    assign window       = (state == TRIM) ? 2'd2 : (state == SEARCH || state == RECOUNT) ? 2'd1 : 2'd0;

endmodule

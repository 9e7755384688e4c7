// Control logic of the PLL, one input vector and one output vector for d_cosim.
`timescale 1ns / 1ps

module pll_logic #(
    parameter int WAIT_CYCLES = 128,           // from reset release to band search
    parameter logic [5:0] START_CODE = 6'd40   // above code 32, off its major carry
) (
    input  logic [20:0] din,    // ref, rst_n, phase[4:0], amp_hi, amp_lo, we, addr[2:0], wdata[7:0]
    output logic [31:0] dout    // pfd_en, hold[1:0], trim[4:0], band[2:0], code[5:0], target[3:0],
                                // ref_fast, lock, fail, rdata[7:0]
);

    // INPUTS
    logic       clk, rst_n, amp_hi, amp_lo, we;
    logic [4:0] phase;
    logic [2:0] addr;
    logic [7:0] wdata;

    assign clk    = din[20];
    assign rst_n  = din[19];
    assign phase  = din[18:14];
    assign amp_hi = din[13];
    assign amp_lo = din[12];
    assign we     = din[11];
    assign addr   = din[10:8];
    assign wdata  = din[7:0];

    // RESET SYNCHRONIZER
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // REGISTERS
    logic       enable, aac_track, force_band, force_code, force_trim, restart;
    logic [3:0] target;
    logic [2:0] band_set, band, search_band;
    logic [5:0] code_set, code;
    logic [4:0] trim_set, trim, trimmed;
    logic       lock, fail;
    logic [2:0] fail_cause;
    logic [3:0] state;
    logic [7:0] rdata;

    regs #(.START_CODE(START_CODE)) registers (
        .clk, .reset_n, .addr, .wdata, .we, .rdata,
        .enable, .aac_track, .force_band, .force_code, .force_trim, .restart,
        .target, .band_set, .code_set, .trim_set,
        .band, .code, .trim, .lock, .fail_cause, .state
    );

    // FREQUENCY COUNTER
    logic        measure_band, measure_trim, measure_lock;
    logic [1:0]  window;
    logic [12:0] count;
    logic        count_done;

    freq_counter counter (
        .clk, .reset_n, .phase,
        .start (measure_band | measure_trim | measure_lock),
        .length(window),
        .count, .done(count_done)
    );

    // SEQUENCER
    logic       search, recount, trim_start, band_done, no_band;
    logic       aac_enable, aac_tracking, aac_done, aac_fail;
    logic [1:0] aac_cause;
    logic       trim_done, trim_high, lost;
    logic       pfd_en, ref_fast;
    logic [1:0] hold;

    pll_ctrl #(.WAIT_CYCLES(WAIT_CYCLES)) sequencer (
        .clk, .reset_n,
        .enable, .restart, .aac_track, .force_band, .force_code, .force_trim,
        .search, .recount, .trim_start, .band_done, .no_band,
        .aac_enable, .aac_tracking, .aac_done, .aac_fail, .aac_cause,
        .trim_done, .trim_high, .lock, .lost,
        .pfd_en, .hold, .ref_fast, .window,
        .state, .fail_cause
    );

    // STEPS
    band_search bands (
        .clk, .reset_n, .search, .recount,
        .count, .count_done,
        .measure(measure_band), .band(search_band),
        .done(band_done), .no_band
    );

    aac_fsm #(.RESET_CODE(START_CODE)) amplitude (
        .clk, .rst_n(reset_n),
        .enable    (aac_enable),
        .track     (aac_tracking),
        .amp_hi, .amp_lo,
        .start_code(code_set),
        .code,
        .done      (aac_done),
        .fail      (aac_fail),
        .fail_cause(aac_cause)
    );

    gain_trim trimming (
        .clk, .reset_n, .start(trim_start),
        .count, .count_done,
        .measure(measure_trim), .high(trim_high),
        .trim(trimmed), .done(trim_done)
    );

    lock_detect locking (
        .clk, .reset_n, .enable(pfd_en),
        .count, .count_done,
        .measure(measure_lock), .lock, .lost
    );

    assign band = force_band ? band_set : search_band;
    assign trim = force_trim ? trim_set : trimmed;
    assign fail = (fail_cause != 3'd0);

    // OUTPUTS
    assign dout = {pfd_en, hold, trim, band, code, target, ref_fast, lock, fail, rdata};

endmodule

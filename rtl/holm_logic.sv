// Co-simulated logic of the PLL, one input vector and one output vector for d_cosim.
`timescale 1ns / 1ps

module holm_logic #(
    parameter int TRACK_CYCLES = 512
) (
    input  logic [11:0] din,   // clk, rst_n, enable, track, amp_hi, amp_lo, start_code[5:0]
    output logic [9:0]  dout   // code[5:0], done, fail, fail_cause[1:0]
);

    aac_fsm #(.TRACK_CYCLES(TRACK_CYCLES)) aac (
        .clk       (din[11]),
        .rst_n     (din[10]),
        .enable    (din[9]),
        .track     (din[8]),
        .amp_hi    (din[7]),
        .amp_lo    (din[6]),
        .start_code(din[5:0]),
        .code      (dout[9:4]),
        .done      (dout[3]),
        .fail      (dout[2]),
        .fail_cause(dout[1:0])
    );

endmodule

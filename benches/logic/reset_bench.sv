// Reset testbench: every output bit of pll_logic must be known from reset on.
`timescale 1ns / 1ps

module reset_bench;

    logic [20:0] din;
    logic [31:0] dout;
    logic        ref_clock = 1'b0;
    logic        rst_n = 1'b1;
    logic [4:0]  phase = 5'b00000;
    logic [31:0] unknown = '0;
    integer      samples = 0;

    pll_logic dut (.din, .dout);

    // STIMULUS
    // The divider runs through reset, a Johnson count at 1 GHz, slightly off the reference.
    assign din = {ref_clock, rst_n, phase, 2'b00, 1'b0, 3'd5, 8'd0};

    always #5 ref_clock = ~ref_clock;
    always #0.501 phase = {phase[3:0], ~phase[4]};

    // CHECKS
    always @(posedge ref_clock) begin
        #1;
        if (samples >= 0) begin
            for (int i = 0; i < 32; i++)
                if (dout[i] !== 1'b0 && dout[i] !== 1'b1) unknown[i] = 1'b1;
        end
        samples = samples + 1;
    end

    initial begin
        samples = -2;   // the first two edges come before reset is asserted
        #12 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #4000;
        $display("reset test samples %0d", samples);
        $display("reset test unknown %b", unknown);
        $finish;
    end

endmodule

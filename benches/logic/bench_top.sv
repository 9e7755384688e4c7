// Testbench top of the logic bench, with the coarse counter's clock-to-output delay put back.
`timescale 1ns / 1fs

module bench_top;

    logic [20:0] din = '0;
    logic [31:0] dout;

    pll_logic dut (.din, .dout);

    // COARSE COUNTER DELAY
    // RTL flops switch in zero time, which hides the race between the coarse
    // count and the Johnson phase. Both coarse copies are replaced by copies
    // that switch a flop's clock-to-output delay after their clock edge.
    longint      coarse_delay_fs = 0;
    logic [9:0]  first_delayed = '0;
    logic [9:0]  second_delayed = '0;
    real         coarse_delay_ns;

    assign coarse_delay_ns = coarse_delay_fs / 1.0e6;

    always @(negedge dut.counter.phase[0] or negedge dut.counter.reset_n)
        if (!dut.counter.reset_n) first_delayed <= '0;
        else                      first_delayed <= #(coarse_delay_ns) dut.counter.gray_first_next;

    always @(posedge dut.counter.phase[0] or negedge dut.counter.reset_n)
        if (!dut.counter.reset_n) second_delayed <= '0;
        else                      second_delayed <= #(coarse_delay_ns) first_delayed;

    initial begin
        force dut.counter.gray_first = first_delayed;
        force dut.counter.gray_second = second_delayed;
    end

endmodule

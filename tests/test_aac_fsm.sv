// Self-checking Icarus testbench of the amplitude state machine against a linear amplitude model.
`timescale 1ns / 1ps

module test_aac_fsm;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic       track = 1'b0;
    logic [5:0] start_code = 6'd0;
    logic [5:0] code;
    logic       done, fail;
    logic [1:0] fail_cause;

    // AMPLITUDE MODEL
    integer offset_mv = 200;     // amplitude at code 0
    integer step_mv = 10;        // amplitude step a code
    integer low_mv = 400;        // window
    integer high_mv = 430;
    logic   force_both = 1'b0;
    integer amplitude_mv;
    logic   amp_hi, amp_lo;

    assign amplitude_mv = offset_mv + step_mv * code;
    assign amp_hi = force_both || (amplitude_mv > high_mv);
    assign amp_lo = force_both || (amplitude_mv < low_mv);

    aac_fsm dut (.*);

    always #5 clk = ~clk;

    // CHECKS
    integer errors = 0;
    integer cycle = 0;
    integer last_change = 0;
    logic [5:0] previous_code;
    logic       checking = 1'b0;

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if ((^{code, done, fail, fail_cause}) === 1'bx) begin
            if (errors < 5) $display("FAIL unknown output at cycle %0d: %b %b %b %b", cycle, code, done, fail, fail_cause);
            errors = errors + 1;
        end
        if (checking && enable && code != previous_code) begin
            if (cycle - last_change < 8) begin
                $display("FAIL code stepped after %0d cycles, %0d to %0d", cycle - last_change, previous_code, code);
                errors = errors + 1;
            end
            last_change <= cycle;
        end
        previous_code <= code;
    end

    task automatic restart(input integer start);
        enable = 1'b0;
        start_code = start[5:0];
        repeat (3) @(posedge clk);
        last_change = cycle;
        enable = 1'b1;
    endtask

    task automatic expect_result(input string name, input integer cycles, input integer want_code,
                                 input logic want_done, input logic want_fail, input integer want_cause);
        repeat (cycles) @(posedge clk);
        if (code !== want_code[5:0] || done !== want_done || fail !== want_fail
            || (want_fail && fail_cause !== want_cause[1:0])) begin
            $display("FAIL %s: code %0d done %b fail %b cause %0d, expected code %0d done %b fail %b cause %0d",
                     name, code, done, fail, fail_cause, want_code, want_done, want_fail, want_cause);
            errors = errors + 1;
        end else begin
            $display("ok   %s: code %0d", name, code);
        end
    endtask

    initial begin
        // RESET
        #1 rst_n = 1'b0;
        #1;
        if ((^{code, done, fail, fail_cause}) === 1'bx) begin
            $display("FAIL unknown output in reset");
            errors = errors + 1;
        end
        repeat (4) @(posedge clk);
        #2 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        checking = 1'b1;

        // NORMAL CALIBRATION, window 400 to 430 mV reached at codes 20 to 23
        restart(16);
        expect_result("up from below", 200, 20, 1'b1, 1'b0, 0);
        restart(30);
        expect_result("down from above", 400, 23, 1'b1, 1'b0, 0);
        restart(21);
        expect_result("start inside", 40, 21, 1'b1, 1'b0, 0);

        // UNREACHABLE WINDOW, 405 to 408 mV lies between codes 20 and 21
        low_mv = 405;
        high_mv = 408;
        restart(17);
        expect_result("unreachable from below", 300, 21, 1'b0, 1'b1, 1);
        restart(25);
        expect_result("unreachable from above", 300, 21, 1'b0, 1'b1, 1);

        // END STOPS
        low_mv = 900;
        high_mv = 930;
        restart(60);
        expect_result("top end stop", 200, 63, 1'b0, 1'b1, 3);
        low_mv = 100;
        high_mv = 130;
        restart(3);
        expect_result("bottom end stop", 200, 0, 1'b0, 1'b1, 3);

        // BOTH COMPARATORS ASSERTED
        low_mv = 400;
        high_mv = 430;
        force_both = 1'b1;
        restart(20);
        expect_result("both asserted", 40, 20, 1'b0, 1'b1, 2);
        force_both = 1'b0;

        // TRACKING
        restart(18);
        expect_result("settle before tracking", 200, 20, 1'b1, 1'b0, 0);
        offset_mv = 170;
        expect_result("no tracking while track is low", 1200, 20, 1'b1, 1'b0, 0);
        track = 1'b1;
        expect_result("tracking after drift", 2000, 23, 1'b1, 1'b0, 0);
        offset_mv = 200;
        expect_result("tracking back", 2000, 23, 1'b1, 1'b0, 0);
        offset_mv = 240;
        expect_result("tracking down", 2000, 19, 1'b1, 1'b0, 0);
        track = 1'b0;

        // RESET IN OPERATION
        rst_n = 1'b0;
        #1;
        if (done !== 1'b0 || fail !== 1'b0 || code !== 6'd32) begin
            $display("FAIL reset in operation: code %0d done %b fail %b", code, done, fail);
            errors = errors + 1;
        end

        if (errors == 0) $display("PASS");
        else $display("FAILED %0d", errors);
        $finish;
    end

endmodule

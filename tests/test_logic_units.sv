// Self-checking Icarus testbench of the counter, band search, gain trim, lock detector and registers.
`timescale 1ns / 1ps

module test_logic_units;

    logic clk = 1'b0;
    logic reset_n = 1'b0;
    integer errors = 0;

    always #5 clk = ~clk;

    task automatic expect_equal(input string name, input integer got, input integer want);
        if (got !== want) begin
            $display("FAIL %s: %0d, expected %0d", name, got, want);
            errors = errors + 1;
        end else begin
            $display("ok   %s: %0d", name, got);
        end
    endtask

    // DIVIDER
    // A Johnson count whose 1 GHz period the tests set in picoseconds.
    integer     divider_period_ps = 1000;
    logic [4:0] phase = 5'b00000;

    // The edges start off the reference grid, so no edge meets a clock edge.
    initial begin
        #0.37;
        forever begin
            #(divider_period_ps * 1ps);
            phase = {phase[3:0], ~phase[4]};
        end
    end

    // FREQUENCY COUNTER
    logic        counter_start = 1'b0;
    logic [1:0]  counter_length = 2'd0;
    logic [12:0] count;
    logic        count_done;

    freq_counter counter (.clk, .reset_n, .phase, .start(counter_start), .length(counter_length),
                          .count, .done(count_done));

    task automatic measure_count(input integer length_code, output integer result);
        @(negedge clk);
        counter_length = length_code[1:0];
        counter_start = 1'b1;
        @(negedge clk);
        counter_start = 1'b0;
        @(posedge count_done);
        #1 result = count;
    endtask

    // BAND SEARCH
    // Counts for each band in 64 cycles, band 0 the fastest.
    integer      band_counts [8];
    logic        search = 1'b0, recount = 1'b0;
    logic [12:0] band_count;
    logic        band_count_done = 1'b0;
    logic        band_measure, band_done, no_band;
    logic [2:0]  band;

    band_search bands (.clk, .reset_n, .search, .recount, .count(band_count), .count_done(band_count_done),
                       .measure(band_measure), .band, .done(band_done), .no_band);

    integer band_measures = 0;

    always @(posedge clk)
        if (band_measure) begin
            band_measures = band_measures + 1;
            repeat (3) @(posedge clk);
            band_count <= band_counts[band];
            band_count_done <= 1'b1;
            @(posedge clk);
            band_count_done <= 1'b0;
        end

    task automatic run_search(input integer offset, input integer step, input logic do_recount);
        for (int b = 0; b < 8; b++) band_counts[b] = offset - step * b;
        band_measures = 0;
        @(negedge clk);
        if (do_recount) recount = 1'b1;
        else search = 1'b1;
        @(negedge clk);
        search = 1'b0;
        recount = 1'b0;
        @(posedge band_done);
        #1;
    endtask

    // GAIN TRIM
    logic        trim_start = 1'b0;
    logic [12:0] trim_count;
    logic        trim_count_done = 1'b0;
    logic        trim_measure, trim_high, trim_done;
    logic [4:0]  trim;
    integer      low_count, high_count;

    gain_trim #(.REFERENCE_GAIN(16384), .LOCK_SLOPE(3), .SETTLE_CYCLES(4)) trimming (.clk, .reset_n, .start(trim_start), .count(trim_count),
                                              .count_done(trim_count_done), .measure(trim_measure),
                                              .high(trim_high), .trim, .done(trim_done));

    always @(posedge clk)
        if (trim_measure) begin
            repeat (3) @(posedge clk);
            trim_count <= trim_high ? high_count : low_count;
            trim_count_done <= 1'b1;
            @(posedge clk);
            trim_count_done <= 1'b0;
        end

    task automatic run_trim(input integer low, input integer high);
        low_count = low;
        high_count = high;
        @(negedge clk);
        trim_start = 1'b1;
        @(negedge clk);
        trim_start = 1'b0;
        @(posedge trim_done);
        #1;
    endtask

    // LOCK DETECTOR
    logic        lock_enable = 1'b0;
    logic [12:0] lock_count = 13'd160;
    logic        lock_count_done = 1'b0;
    logic        lock_measure, lock, lost;

    lock_detect locking (.clk, .reset_n, .enable(lock_enable), .count(lock_count), .count_done(lock_count_done),
                         .measure(lock_measure), .lock, .lost);

    task automatic window(input integer value);
        repeat (15) @(negedge clk);
        lock_count = value[12:0];
        lock_count_done = 1'b1;
        @(negedge clk);
        lock_count_done = 1'b0;
    endtask

    task automatic windows_until_loss(input integer value, input integer limit, output integer taken);
        taken = 0;
        while (lock && taken < limit) begin
            window(value);
            taken = taken + 1;
        end
    endtask

    // REGISTERS
    logic [2:0] addr = 3'd0;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;
    logic [7:0] rdata;
    logic       enable, aac_track, force_band, force_code, force_trim, restart;
    logic [3:0] target;
    logic [2:0] band_set;
    logic [5:0] code_set;
    logic [4:0] trim_set;

    regs registers (.clk, .reset_n, .addr, .wdata, .we, .rdata, .enable, .aac_track, .force_band, .force_code,
                    .force_trim, .restart, .target, .band_set, .code_set, .trim_set,
                    .band(3'd5), .code(6'd33), .trim(5'd17), .lock(1'b1), .fail_cause(3'd4), .state(4'd7));

    task automatic read_register(input integer address, output integer value);
        @(negedge clk);
        addr = address[2:0];
        @(negedge clk);
        value = rdata;
    endtask

    task automatic write_register(input integer address, input integer value);
        @(negedge clk);
        addr = address[2:0];
        wdata = value[7:0];
        we = 1'b1;
        @(negedge clk);
        we = 1'b0;
    endtask

    integer value, taken;

    initial begin
        // RESET
        repeat (3) @(posedge clk);
        #1 reset_n = 1'b1;

        // COUNTS
        // 2.000 GHz gives 160, 640 and 5120 divider cycles in 16, 64 and 512 reference cycles.
        measure_count(0, value);
        measure_count(0, value);
        expect_equal("count, 16 cycles at 2.000 GHz", value, 160);
        measure_count(1, value);
        expect_equal("count, 64 cycles at 2.000 GHz", value, 640);
        measure_count(2, value);
        expect_equal("count, 512 cycles at 2.000 GHz", value, 5120);
        divider_period_ps = 1250;   // 1.600 GHz
        measure_count(1, value);
        measure_count(1, value);
        expect_equal("count, 64 cycles at 1.600 GHz", value, 512);
        divider_period_ps = 1000;

        // REGISTERS AT RESET
        read_register(0, value);
        expect_equal("CTRL at reset", value, 8'h03);
        read_register(1, value);
        expect_equal("TARGET at reset", value, 4);
        read_register(5, value);
        expect_equal("STATUS readback", value, 8'hC7);
        expect_equal("start code at reset", code_set, 40);
        expect_equal("BAND override at reset", band_set, 4);
        write_register(0, 8'h3D);
        expect_equal("CTRL force bits", {force_trim, force_code, force_band, aac_track, enable}, 5'b11101);
        expect_equal("restart pulse", restart, 1);
        @(negedge clk);
        expect_equal("restart lasts one cycle", restart, 0);
        write_register(3, 8'd21);
        expect_equal("CODE written", code_set, 21);
        read_register(3, value);
        expect_equal("CODE reads the code in use", value, 33);

        // BAND SEARCH
        // Band b counts 700 - 14 b: 640 lies nearest band 4 (644) over band 5 (630).
        run_search(700, 14, 1'b0);
        expect_equal("band, nearest above", band, 4);
        expect_equal("band found", no_band, 0);
        // 651 - 14 b: band 1 (637) is nearer than band 0 (651).
        run_search(651, 14, 1'b0);
        expect_equal("band, nearest below band 0", band, 1);
        // 645 - 14 b: band 0 (645) nearer than band 1 (631); the binary search alone never counts it.
        run_search(645, 14, 1'b0);
        expect_equal("band 0 found", band, 0);
        run_search(560, 14, 1'b0);
        expect_equal("every band slow: band 0 kept", band, 0);
        expect_equal("every band slow: no band", no_band, 1);
        run_search(760, 14, 1'b0);
        expect_equal("every band fast: band 7 kept", band, 7);
        expect_equal("every band fast: no band", no_band, 1);
        run_search(740, 14, 1'b0);
        expect_equal("band 7 within a step", no_band, 0);
        // Recount from band 7, now 10 counts slow: band 6 (+4) is nearer.
        run_search(728, 14, 1'b1);
        expect_equal("recount moves to the nearer neighbour", band, 6);
        expect_equal("recount finds a band", no_band, 0);
        expect_equal("recount counts two bands", band_measures, 2);
        // Band 6 now 4 counts slow, within half the 14-count step: one count and no move.
        run_search(720, 14, 1'b1);
        expect_equal("recount within half a step keeps the band", band, 6);
        expect_equal("recount within half a step counts once", band_measures, 1);
        // Band 6 exactly half a step off stays, a count further it moves to band 7.
        run_search(731, 14, 1'b1);
        expect_equal("recount at half a step keeps the band", band, 6);
        expect_equal("recount at half a step counts once", band_measures, 1);
        run_search(732, 14, 1'b1);
        expect_equal("recount past half a step moves", band, 7);
        expect_equal("recount past half a step counts two bands", band_measures, 2);
        run_search(700, 14, 1'b0);
        expect_equal("search counts three trials and a neighbour", band_measures, 4);
        // Band 3 at +7 and band 4 at -7: a tie keeps the band the binary search ended on.
        run_search(689, 14, 1'b0);
        expect_equal("tie keeps the binary result", band, 3);
        // A dead oscillator counts 0 and a runaway one saturates the counter.
        run_search(0, 0, 1'b0);
        expect_equal("no count: the tie keeps band 1", band, 1);
        expect_equal("no count: no band", no_band, 1);
        run_search(8191, 0, 1'b0);
        expect_equal("saturated count: band 7 kept", band, 7);
        expect_equal("saturated count: no band", no_band, 1);

        // GAIN TRIM
        // 128 counts over 0.5 V about the target is the reference gain, trim 15; a factor of 2 either way runs to an end.
        run_trim(5056, 5184);
        expect_equal("trim at the reference gain", trim, 15);
        run_trim(5054, 5186);
        expect_equal("trim, gain 3 % high", trim, 14);
        run_trim(5058, 5182);
        expect_equal("trim, gain 3 % low", trim, 16);
        run_trim(4992, 5248);
        expect_equal("trim, twice the gain", trim, 0);
        run_trim(5088, 5152);
        expect_equal("trim, half the gain", trim, 31);
        run_trim(5184, 5056);
        expect_equal("trim, counts swapped", trim, 31);
        // The same secant with the lock a quarter volt below or above the taps' middle reads 2.3 % less or more.
        run_trim(5120, 5248);
        expect_equal("trim, lock below the taps", trim, 16);
        run_trim(4992, 5120);
        expect_equal("trim, lock above the taps", trim, 14);
        // Counts at the ends of the counter's range: the offset from the lock voltage at its extremes.
        run_trim(0, 8191);
        expect_equal("trim, full-range counts", trim, 0);
        run_trim(8191, 0);
        expect_equal("trim, full-range counts swapped", trim, 31);
        run_trim(8190, 8191);
        expect_equal("trim, one count apart at the top", trim, 31);
        run_trim(0, 40);
        expect_equal("trim, 40 counts apart at the bottom", trim, 0);

        // LOCK DETECTOR
        @(negedge clk);
        lock_enable = 1'b1;
        window(161);
        expect_equal("no lock after one window", lock, 0);
        window(159);
        expect_equal("lock after two windows within 1", lock, 1);
        window(161);
        window(161);
        expect_equal("held at a running sum of 2", lock, 1);
        window(161);
        expect_equal("lost at a running sum of 3", lock, 0);
        window(160);
        window(160);
        expect_equal("lock again", lock, 1);
        windows_until_loss(159, 10, taken);
        expect_equal("windows to loss at 159", taken, 3);
        window(160);
        window(162);
        window(160);
        expect_equal("a window 2 off restarts the pair", lock, 0);
        window(160);
        expect_equal("lock after the next good pair", lock, 1);
        lock_enable = 1'b0;
        @(negedge clk);
        expect_equal("PFD off drops lock", lock, 0);

        if (errors == 0) $display("PASS");
        else $display("FAILED %0d", errors);
        $finish;
    end

endmodule

// Counts 1 GHz divider cycles over windows of reference cycles, from a coarse Gray count and the Johnson phase.
`timescale 1ns / 1ps

module freq_counter (
    input  logic        clk,            // reference
    input  logic        reset_n,
    input  logic [4:0]  phase,          // Johnson divider, phase[0] is fb
    input  logic        start,          // begins a window on this cycle
    input  logic [1:0]  length,         // 0: 16, 1: 64, 2: 512 cycles
    output logic [12:0] count,          // 1 GHz cycles in the last window
    output logic        done            // one cycle, count valid
);

    localparam int READING_MODULUS = 10240;   // ten phases of a 10-bit coarse count

    // COARSE COUNT IN THE FEEDBACK DOMAIN
    // The first copy steps on the falling edge of phase[0], half a feedback
    // period after fb, and the second copy takes it over on the rising edge.
    function automatic logic [9:0] to_binary(input logic [9:0] gray);
        for (int i = 0; i < 10; i++) to_binary[i] = ^(gray >> i);
    endfunction

    function automatic logic [9:0] to_gray(input logic [9:0] binary);
        to_gray = binary ^ (binary >> 1);
    endfunction

    logic [9:0] gray_first, gray_first_next, gray_second;

    assign gray_first_next = to_gray(to_binary(gray_first) + 10'd1);

    always_ff @(negedge phase[0] or negedge reset_n)
        if (!reset_n) gray_first <= 10'd0;
        else          gray_first <= gray_first_next;

    always_ff @(posedge phase[0] or negedge reset_n)
        if (!reset_n) gray_second <= 10'd0;
        else          gray_second <= gray_first;

    // SAMPLING IN THE REFERENCE DOMAIN
    logic [4:0] phase_meta, phase_sample;
    logic [9:0] first_meta, first_sample, second_meta, second_sample;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase_meta    <= 5'd0;
            phase_sample  <= 5'd0;
            first_meta    <= 10'd0;
            first_sample  <= 10'd0;
            second_meta   <= 10'd0;
            second_sample <= 10'd0;
        end else begin
            phase_meta    <= phase;
            phase_sample  <= phase_meta;
            first_meta    <= gray_first;
            first_sample  <= first_meta;
            second_meta   <= gray_second;
            second_sample <= second_meta;
        end

    // PHASE DECODE
    // phase[0] high covers steps 0 to 4, when the first copy last moved half a
    // period ago; phase[0] low covers steps 5 to 9, when the second copy did.
    function automatic logic [3:0] ones(input logic [4:0] bits);
        ones = 4'd0;
        for (int i = 0; i < 5; i++) ones = ones + {3'd0, bits[i]};
    endfunction

    logic [3:0] step;
    logic [9:0] coarse;

    assign step   = phase_sample[0] ? ones(phase_sample) - 4'd1 : 4'd9 - ones(phase_sample);
    assign coarse = to_binary(phase_sample[0] ? first_sample : second_sample);

    // The reading is registered, which delays every reading by one reference
    // cycle alike and keeps the Gray decode out of the window arithmetic's path.
    logic [13:0] reading;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) reading <= 14'd0;
        else          reading <= {coarse, 3'd0} + {2'd0, coarse, 1'd0} + {10'd0, step};   // 10 coarse + step

    // WINDOWS
    // Back-to-back windows share their end readings, so no cycle is lost.
    // The window's start is kept negated, and negated less the modulus, so
    // that both candidate differences take one adder each.
    logic signed [14:0] start_negated, start_wrapped;   // -start, READING_MODULUS - start
    logic signed [14:0] plain, wrapped;
    logic [8:0]  cycles;
    logic [8:0]  last_cycle;
    logic [13:0] difference;

    always_comb
        case (length)
            2'd0:    last_cycle = 9'd15;
            2'd1:    last_cycle = 9'd63;
            default: last_cycle = 9'd511;
        endcase

    assign plain      = $signed({1'b0, reading}) + start_negated;
    assign wrapped    = $signed({1'b0, reading}) + start_wrapped;
    assign difference = plain[14] ? wrapped[13:0] : plain[13:0];

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            start_negated <= 15'sd0;
            start_wrapped <= 15'(READING_MODULUS);
            cycles       <= 9'd0;
            count        <= 13'd0;
            done         <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start || cycles == last_cycle) begin
                start_negated <= -$signed({1'b0, reading});
                start_wrapped <= 15'(READING_MODULUS) - $signed({1'b0, reading});
                cycles        <= 9'd0;
            end else begin
                cycles <= cycles + 9'd1;
            end
            if (!start && cycles == last_cycle) begin
                count <= difference[13] ? 13'h1fff : difference[12:0];
                done  <= 1'b1;
            end
        end

endmodule

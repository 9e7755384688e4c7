// Asserts lock on two good 16-cycle counts and drops it when the running count error reaches three.
`timescale 1ns / 1ps

module lock_detect #(
    parameter int EXPECTED = 160,    // 1 GHz cycles in 16 reference cycles
    parameter int LOSS_SUM = 3
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        enable,      // pfd_en
    input  logic [12:0] count,
    input  logic        count_done,
    output logic        measure,     // restarts the windows
    output logic        lock,
    output logic        lost         // one cycle
);

    logic               enable_last;
    logic               started;     // own windows only
    logic               good_last;
    logic signed [5:0]  window_error, sum, next_sum;
    logic signed [5:0]  loss;

    assign loss = 6'(LOSS_SUM);

    // A window far off counts as +-16, which is already past the loss sum.
    // Within +-16 the error's low six bits are the count's less EXPECTED's,
    // so the wide subtraction stays out of the path to the sum.
    assign window_error = (count > 13'(EXPECTED + 16)) ? 6'sd16
                        : (count < 13'(EXPECTED - 16)) ? -6'sd16
                        : $signed(count[5:0] - 6'(EXPECTED));
    assign next_sum = sum + window_error;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            enable_last <= 1'b0;
            started     <= 1'b0;
            good_last   <= 1'b0;
            sum         <= 6'sd0;
            measure     <= 1'b0;
            lock        <= 1'b0;
            lost        <= 1'b0;
        end else begin
            enable_last <= enable;
            measure     <= enable && !enable_last;
            lost        <= 1'b0;

            if (measure) started <= 1'b1;

            if (!enable) begin
                started   <= 1'b0;
                good_last <= 1'b0;
                sum       <= 6'sd0;
                lock      <= 1'b0;
            end else if (count_done && started) begin
                if (lock) begin
                    // Locked, the error is carried from window to window.
                    if (next_sum >= loss || next_sum <= -loss) begin
                        lock      <= 1'b0;
                        lost      <= 1'b1;
                        good_last <= 1'b0;
                        sum       <= 6'sd0;
                    end else begin
                        sum <= next_sum;
                    end
                end else begin
                    // Unlocked, the sum restarts, so it counts only drift after lock.
                    good_last <= (window_error >= -6'sd1 && window_error <= 6'sd1);
                    lock      <= good_last && (window_error >= -6'sd1 && window_error <= 6'sd1);
                    sum       <= 6'sd0;
                end
            end
        end

endmodule

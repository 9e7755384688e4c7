// Finds the oscillator band nearest the target frequency with vtune held at vmid.
`timescale 1ns / 1ps

module band_search #(
    parameter int TARGET_COUNT = 640,   // 2.000 GHz over 64 reference cycles
    parameter int SETTLE_CYCLES = 8     // after a band switch, before counting
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        search,         // binary search, then the nearest band
    input  logic        recount,        // the nearest band again from the band in use
    input  logic [12:0] count,
    input  logic        count_done,
    output logic        measure,        // starts a 64-cycle count
    output logic [2:0]  band,
    output logic        done,           // one cycle
    output logic        no_band         // with done: nearest band more than a band step off
);

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, COMPARE, DECIDE} state_t;
    typedef enum logic [1:0] {BINARY, LAST, NEIGHBOUR} pass_t;

    state_t      state;
    pass_t       pass;
    logic [3:0]  settle;
    logic [1:0]  bit_index;
    logic [2:0]  result;
    logic [2:0]  last_band;
    logic [12:0] counted;               // this band's count
    logic [12:0] last_count;            // the last band's count
    logic [12:0] last_size;             // magnitude of the last band's error
    logic [12:0] step;                  // count difference of the last two bands counted

    // MAGNITUDES
    // Both signs of each difference are formed side by side and the
    // non-negative one is registered with the count, so that no negate and
    // comparison share a cycle. A 13-bit count keeps every magnitude within
    // 13 bits.
    logic signed [13:0] above, under;   // count - target, target - count
    logic signed [13:0] rise, fall;     // last count - count, count - last count
    logic               fast;           // count at or above the target
    logic [12:0]        error_size;
    logic [12:0]        change_size;

    assign above = $signed({1'b0, count}) - $signed(14'(TARGET_COUNT));
    assign under = $signed(14'(TARGET_COUNT)) - $signed({1'b0, count});
    assign rise  = $signed({1'b0, last_count}) - $signed({1'b0, count});
    assign fall  = $signed({1'b0, count}) - $signed({1'b0, last_count});

    // COMPARISONS
    // Each comparison a <= b is registered in two halves, the upper half's
    // less and equal and the lower half's at most, from the registered
    // magnitudes. Synthesis builds a comparison as a ripple of majority
    // cells, about 0.8 ns a bit at the slow corner, so a whole 14-bit one
    // does not fit in a cycle. The last and neighbour passes wait one cycle
    // for the halves, and the decision joins them with two gates.
    function automatic logic [2:0] halves(input logic [13:0] a, input logic [13:0] b);
        halves = {a[13:7] < b[13:7], a[13:7] == b[13:7], a[6:0] <= b[6:0]};
    endfunction

    function automatic logic at_most(input logic [2:0] parts);
        at_most = parts[2] || (parts[1] && parts[0]);
    endfunction

    logic [2:0] last_to_this;           // last size against this size
    logic [2:0] last_to_change;         // last size against the change
    logic [2:0] this_to_change;         // this size against the change
    logic [2:0] twice_to_step;          // twice this size against the step

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            last_to_this   <= 3'd0;
            last_to_change <= 3'd0;
            this_to_change <= 3'd0;
            twice_to_step  <= 3'd0;
        end else begin
            last_to_this   <= halves({1'b0, last_size}, {1'b0, error_size});
            last_to_change <= halves({1'b0, last_size}, {1'b0, change_size});
            this_to_change <= halves({1'b0, error_size}, {1'b0, change_size});
            twice_to_step  <= halves({error_size, 1'b0}, {1'b0, step});
        end

    logic keep_last;                    // the last band is at least as near
    logic last_far;                     // the last band's error exceeds the step between the two
    logic this_far;                     // this band's error exceeds it
    logic within_half;                  // this band within half the band step

    assign keep_last   = at_most(last_to_this);
    assign last_far    = !at_most(last_to_change);
    assign this_far    = !at_most(this_to_change);
    assign within_half = at_most(twice_to_step);

    // NEIGHBOUR ON THE SIDE OF THE ERROR
    // A fast band's neighbour is the next slower one, except at band 7.
    function automatic logic [2:0] neighbour_of(input logic [2:0] index, input logic above_target);
        if (above_target) neighbour_of = (index == 3'd7) ? 3'd6 : index + 3'd1;
        else              neighbour_of = (index == 3'd0) ? 3'd1 : index - 3'd1;
    endfunction

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state       <= IDLE;
            pass        <= BINARY;
            settle      <= 4'd0;
            bit_index   <= 2'd0;
            result      <= 3'd0;
            band        <= 3'd4;
            last_band   <= 3'd0;
            counted     <= 13'd0;
            last_count  <= 13'd0;
            last_size   <= 13'd0;
            fast        <= 1'b0;
            error_size  <= 13'd0;
            change_size <= 13'd0;
            step        <= 13'd0;
            measure     <= 1'b0;
            done        <= 1'b0;
            no_band     <= 1'b0;
        end else begin
            measure <= 1'b0;
            done    <= 1'b0;

            case (state)
                IDLE:
                    if (search) begin
                        pass      <= BINARY;
                        bit_index <= 2'd2;
                        result    <= 3'd0;
                        band      <= 3'd4;
                        no_band   <= 1'b0;
                        settle    <= 4'd0;
                        state     <= SETTLE;
                    end else if (recount) begin
                        pass    <= LAST;
                        no_band <= 1'b0;
                        settle  <= 4'd0;
                        state   <= SETTLE;
                    end

                SETTLE:
                    if (settle == 4'(SETTLE_CYCLES - 1)) begin
                        measure <= 1'b1;
                        state   <= COUNT;
                    end else begin
                        settle <= settle + 4'd1;
                    end

                COUNT:
                    if (count_done) begin
                        counted     <= count;
                        fast        <= !above[13];
                        error_size  <= above[13] ? under[12:0] : above[12:0];
                        change_size <= rise[13] ? fall[12:0] : rise[12:0];
                        if (pass == BINARY) state <= DECIDE;
                        else                state <= COMPARE;
                    end

                COMPARE:
                    state <= DECIDE;

                default: begin   // DECIDE
                    settle <= 4'd0;
                    case (pass)
                        BINARY: begin
                            if (fast) result <= band;
                            if (bit_index == 2'd0) begin
                                // The last trial is odd, so its neighbour on either side exists
                                // unless band 7 is still too fast.
                                last_band  <= band;
                                last_count <= counted;
                                last_size  <= error_size;
                                band       <= neighbour_of(band, fast);
                                pass       <= NEIGHBOUR;
                                state      <= SETTLE;
                            end else begin
                                band      <= (fast ? band : result) | (3'd1 << (bit_index - 2'd1));
                                bit_index <= bit_index - 2'd1;
                                state     <= SETTLE;
                            end
                        end
                        LAST: begin
                            // Within half a band step the band is still the nearest.
                            if (within_half) begin
                                done  <= 1'b1;
                                state <= IDLE;
                            end else begin
                                last_band  <= band;
                                last_count <= counted;
                                last_size  <= error_size;
                                band       <= neighbour_of(band, fast);
                                pass       <= NEIGHBOUR;
                                state      <= SETTLE;
                            end
                        end
                        default: begin   // NEIGHBOUR: keep the nearer, judge it against the band step
                            step <= change_size;
                            if (keep_last) begin
                                band    <= last_band;
                                no_band <= last_far;
                            end else begin
                                no_band <= this_far;
                            end
                            done  <= 1'b1;
                            state <= IDLE;
                        end
                    endcase
                end
            endcase
        end

endmodule

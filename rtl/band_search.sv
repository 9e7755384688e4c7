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

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE} state_t;
    typedef enum logic [1:0] {BINARY, LAST, NEIGHBOUR} pass_t;

    state_t            state;
    pass_t             pass;
    logic [3:0]        settle;
    logic [1:0]        bit_index;
    logic [2:0]        result;
    logic [2:0]        last_band;
    logic signed [13:0] error;
    logic [13:0]       step;               // count difference of the last two bands counted

    // The error and its change from the last band are registered with the
    // count, from the last band's error plus the target kept for it, so
    // that the decision holds no more than two adders in one cycle at the
    // slow corner.
    logic signed [13:0] last_plus, change;  // last band's error + TARGET_COUNT, its error less this one
    logic [13:0]       last_size;          // magnitude of the last band's error

    // NEIGHBOUR ON THE SIDE OF THE ERROR
    // A fast band's neighbour is the next slower one, except at band 7.
    function automatic logic [2:0] neighbour_of(input logic [2:0] index, input logic signed [13:0] offset);
        if (offset >= 0) neighbour_of = (index == 3'd7) ? 3'd6 : index + 3'd1;
        else             neighbour_of = (index == 3'd0) ? 3'd1 : index - 3'd1;
    endfunction

    function automatic logic [13:0] magnitude(input logic signed [13:0] value);
        magnitude = value[13] ? 14'(-value) : 14'(value);
    endfunction

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state           <= IDLE;
            pass            <= BINARY;
            settle          <= 4'd0;
            bit_index       <= 2'd0;
            result          <= 3'd0;
            band            <= 3'd4;
            last_band       <= 3'd0;
            last_plus       <= 14'sd0;
            last_size       <= 14'd0;
            error           <= 14'sd0;
            change          <= 14'sd0;
            step            <= 14'd0;
            measure         <= 1'b0;
            done            <= 1'b0;
            no_band         <= 1'b0;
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
                        error  <= $signed({1'b0, count}) - $signed(14'(TARGET_COUNT));
                        change <= last_plus - $signed({1'b0, count});
                        state  <= DECIDE;
                    end

                default: begin   // DECIDE, one cycle after the count
                    settle <= 4'd0;
                    case (pass)
                        BINARY: begin
                            if (error >= 0) result <= band;
                            if (bit_index == 2'd0) begin
                                // The last trial is odd, so its neighbour on either side exists
                                // unless band 7 is still too fast.
                                last_band  <= band;
                                last_plus  <= error + $signed(14'(TARGET_COUNT));
                                last_size  <= magnitude(error);
                                band       <= neighbour_of(band, error);
                                pass       <= NEIGHBOUR;
                                state      <= SETTLE;
                            end else begin
                                band      <= ((error >= 0) ? band : result) | (3'd1 << (bit_index - 2'd1));
                                bit_index <= bit_index - 2'd1;
                                state     <= SETTLE;
                            end
                        end
                        LAST: begin
                            // Within half a band step the band is still the nearest.
                            if ({magnitude(error), 1'b0} <= {1'b0, step}) begin
                                done  <= 1'b1;
                                state <= IDLE;
                            end else begin
                                last_band  <= band;
                                last_plus  <= error + $signed(14'(TARGET_COUNT));
                                last_size  <= magnitude(error);
                                band       <= neighbour_of(band, error);
                                pass       <= NEIGHBOUR;
                                state      <= SETTLE;
                            end
                        end
                        default: begin   // NEIGHBOUR: keep the nearer, judge it against the band step
                            step <= magnitude(change);
                            if (last_size <= magnitude(error)) begin
                                band    <= last_band;
                                no_band <= last_size > magnitude(change);
                            end else begin
                                no_band <= magnitude(error) > magnitude(change);
                            end
                            done  <= 1'b1;
                            state <= IDLE;
                        end
                    endcase
                end
            endcase
        end

endmodule

// Register block on a synchronous bus in the reference domain.
`timescale 1ns / 1ps

module regs #(
    parameter logic [5:0] START_CODE = 6'd40,
    parameter logic [4:0] START_TRIM = 5'd15    // right at the reference Kvco
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,

    // CONTROL
    output logic       enable,
    output logic       aac_track,
    output logic       force_band,
    output logic       force_code,
    output logic       force_trim,
    output logic       restart,       // one cycle
    output logic [3:0] target,
    output logic [2:0] band_set,
    output logic [5:0] code_set,
    output logic [4:0] trim_set,

    // READBACK
    input  logic [2:0] band,
    input  logic [5:0] code,
    input  logic [4:0] trim,
    input  logic       lock,
    input  logic [2:0] fail_cause,
    input  logic [3:0] state
);

    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] TARGET = 3'd1;
    localparam logic [2:0] BAND   = 3'd2;
    localparam logic [2:0] CODE   = 3'd3;
    localparam logic [2:0] TRIM   = 3'd4;
    localparam logic [2:0] STATUS = 3'd5;

    // WRITES
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            enable     <= 1'b1;
            aac_track  <= 1'b1;
            force_band <= 1'b0;
            force_code <= 1'b0;
            force_trim <= 1'b0;
            restart    <= 1'b0;
            target     <= 4'd4;
            band_set   <= 3'd4;
            code_set   <= START_CODE;
            trim_set   <= START_TRIM;
        end else begin
            restart <= 1'b0;
            if (we)
                case (addr)
                    CTRL: begin
                        enable     <= wdata[0];
                        aac_track  <= wdata[1];
                        force_band <= wdata[2];
                        force_code <= wdata[3];
                        force_trim <= wdata[4];
                        restart    <= wdata[5];
                    end
                    TARGET:  target   <= wdata[3:0];
                    BAND:    band_set <= wdata[2:0];
                    CODE:    code_set <= wdata[5:0];
                    TRIM:    trim_set <= wdata[4:0];
                    default: ;
                endcase
        end

    // READS
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) rdata <= 8'd0;
        else
            case (addr)
                CTRL:    rdata <= {3'd0, force_trim, force_code, force_band, aac_track, enable};
                TARGET:  rdata <= {4'd0, target};
                BAND:    rdata <= {5'd0, band};
                CODE:    rdata <= {2'd0, code};
                TRIM:    rdata <= {3'd0, trim};
                STATUS:  rdata <= {lock, fail_cause, state};
                default: rdata <= 8'd0;
            endcase

endmodule

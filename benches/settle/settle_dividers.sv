// ----------------------------------------------------------------------------
// settle_dividers.sv    behavioural divider and delay cell, settling run
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module settle_dividers (
    input  logic       ck,
    input  logic       rst,
    input  logic       carry,
    input  logic [3:0] nint,
    output logic       div,
    output logic       dly
);

    logic       released;
    logic [4:0] count;
    logic [4:0] length;
    logic [3:0] pulse;

    // ------------------------------------------------------------------------
    // Release and count
    // ------------------------------------------------------------------------

    // One flop resamples rst, so the count starts on one ck edge (the
    // release edge). The first terminal count then comes nint + carry - 3
    // edges later, so the retimer takes the first div high nint + carry - 1
    // edges after the release edge, as in the transistor divider. Later
    // cycles last nint + carry edges, sampled at each terminal count.

    always_ff @(posedge ck) begin
        released <= ~rst;
        if (!released) begin
            count  <= 5'd0;
            length <= 5'({1'b0, nint} + {4'd0, carry}) - 5'd2;
            pulse  <= 4'd0;
        end else begin
            if (count == length - 5'd1) begin
                count  <= 5'd0;
                length <= 5'({1'b0, nint} + {4'd0, carry});
                pulse  <= {pulse[2:0], 1'b1};
            end else begin
                count  <= count + 5'd1;
                pulse  <= {pulse[2:0], 1'b0};
            end
        end
    end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    // div is high for two ck cycles from the edge after the terminal count,
    // and dly is the same two cycles later.
    assign div = pulse[0] | pulse[1];
    assign dly = pulse[2] | pulse[3];

endmodule

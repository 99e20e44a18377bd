// ----------------------------------------------------------------------------
// accumulator.sv    20-bit fractional accumulator with forced-odd word
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module accumulator (
    input  logic        clk,
    input  logic        rst_n,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [19:0] frac,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [19:0] residue,
    output logic        carry
);

    // The LSB is forced high so that every word, even zero, runs the full
    // 2^20 period and leaves no short-cycle spur.
    logic [20:0] sum;

    assign sum = {1'b0, residue} + {1'b0, frac[19:1], 1'b1};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            carry   <= 1'b0;
        end else begin
            residue <= sum[19:0];
            carry   <= sum[20];
        end
    end

endmodule

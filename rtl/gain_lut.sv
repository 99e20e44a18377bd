// ----------------------------------------------------------------------------
// gain_lut.sv    eps(1-eps) gain correction, first difference
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module gain_lut (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic [3:0]        nint,
    input  logic [5:0]        address,
    output logic signed [4:0] step
);

`include "gain_lut_table.svh"

    logic [3:0] entry;
    logic [3:0] previous;

    assign entry = gain_lut_entry(nint, address);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            previous <= '0;
        else
            previous <= entry;
    end

    // LSB of step is 2^-10 of a VCO period
    assign step = enable ? $signed({1'b0, entry}) - $signed({1'b0, previous}) : 5'sd0;

endmodule

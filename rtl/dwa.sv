// ----------------------------------------------------------------------------
// dwa.sv    data-weighted averaging over 16 cells, path swap
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module dwa (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [3:0]  code,
    input  logic        swap_in,
    output logic [15:0] sel,
    output logic        swap,
    output logic [3:0]  mcode
);

    logic [3:0]  pointer;
    logic [3:0]  start;
    logic [3:0]  offset;
    logic [15:0] window;

    assign start = enable ? pointer : 4'd0;

    // Cells start to start + code - 1, modulo 16
    always_comb begin
        for (int index = 0; index < 16; index++) begin
            offset        = 4'(index) - start;
            window[index] = offset < code;
        end
    end

    // Reset leaves 8 cells on each path, as a code of 8 from pointer 0 would
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel     <= 16'h00ff;
            swap    <= 1'b0;
            mcode   <= 4'd8;
            pointer <= 4'd8;
        end else begin
            sel     <= window ^ {16{swap_in}};
            swap    <= swap_in;
            mcode   <= code;
            pointer <= pointer + code;
        end
    end

endmodule

// ----------------------------------------------------------------------------
// dac_modulator.sv    first-order Sigma-Delta for the cell code
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module dac_modulator (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic [19:0]       residue,
    input  logic signed [4:0] correction,
    output logic [3:0]        code
);

    // Fixed point in 2^-20 of a VCO period, so one code step (Tvco/8) is 2^17
    logic signed [22:0] state;
    logic signed [22:0] sum;
    logic signed [22:0] level;
    logic        [3:0]  q;

    assign sum   = state + $signed({3'b000, residue})
                 + $signed({{8{correction[4]}}, correction, 10'd0});
    assign level = sum >>> 17;

    // The gain correction can take the input a little outside 0 to 8. The
    // clipped part stays in the state and is paid back on later cycles.
    assign q = level < 0 ? 4'd0 : level > 8 ? 4'd8 : level[3:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= '0;
        else
            state <= sum - $signed({2'b00, q, 17'd0});
    end

    assign code = enable ? 4'd4 + q : 4'd8;

endmodule

// ----------------------------------------------------------------------------
// lfsr.sv    28-bit swap sequence, x^28 + x^25 + 1
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module lfsr (
    input  logic        clk,
    input  logic        rst_n,
    output logic [27:0] state
);

    // Any non-zero seed works. A dense one avoids a long run of zeros
    // after reset.
    localparam logic [27:0] SEED = 28'h9e3779b;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= SEED;
        else if (state == '0)
            // All zero is a lock-up state that only an upset can reach
            state <= SEED;
        else
            state <= {state[26:0], state[27] ^ state[24]};
    end

endmodule

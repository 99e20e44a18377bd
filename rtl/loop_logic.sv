// ----------------------------------------------------------------------------
// loop_logic.sv    accumulator, gain LUT, Sigma-Delta, DWA and LFSR
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module loop_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cancel_en,
    input  logic        swap_en,
    input  logic        lut_en,
    input  logic        dwa_en,
    input  logic [3:0]  nint,
    input  logic [19:0] frac,
    output logic [15:0] sel,
    output logic        carry,
    output logic        swap,
    output logic [3:0]  mcode,
    output logic [3:0]  nint_q
);

    logic [19:0]       residue;
    logic signed [4:0] correction;
    logic [3:0]        code;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [27:0]       lfsr_state;
    /* verilator lint_on UNUSEDSIGNAL */

    // ------------------------------------------------------------------------
    // Divider word
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            nint_q <= '0;
        else
            nint_q <= nint;
    end

    accumulator accumulator (
        .clk     (clk),
        .rst_n   (rst_n),
        .frac    (frac),
        .residue (residue),
        .carry   (carry)
    );

    // ------------------------------------------------------------------------
    // Cell code
    // ------------------------------------------------------------------------

    // The carry registered at falling edge k reaches the divider at its
    // terminal count near rising edge k+1 and sets the cycle that ends at
    // rising edge k+2. The residue registered with it leaves that edge early
    // by residue*Tvco, which m = 4 + 8*residue balances. The code therefore
    // goes from the residue register straight into the select register in
    // dwa, which loads at falling edge k+1. One more register stage here
    // would apply each code one reference cycle late.

    gain_lut gain_lut (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (lut_en),
        .nint    (nint_q),
        .address (residue[19:14]),
        .step    (correction)
    );

    dac_modulator dac_modulator (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (cancel_en),
        .residue    (residue),
        .correction (correction),
        .code       (code)
    );

    lfsr lfsr (
        .clk   (clk),
        .rst_n (rst_n),
        .state (lfsr_state)
    );

    dwa dwa (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (dwa_en),
        .code    (code),
        .swap_in (swap_en & lfsr_state[27]),
        .sel     (sel),
        .swap    (swap),
        .mcode   (mcode)
    );

endmodule

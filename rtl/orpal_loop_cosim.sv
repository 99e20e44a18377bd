// ----------------------------------------------------------------------------
// orpal_loop_cosim.sv    loop logic with one vector each way for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module orpal_loop_cosim (
    input  logic [29:0] din,
    output logic [25:0] dout
);

    logic        clk;
    logic [15:0] sel;
    logic        carry;
    logic        swap;
    logic [3:0]  mcode;
    logic [3:0]  nint_q;

    // Every register acts on the falling edge of the reference
    assign clk = ~din[0];

    loop_logic core (
        .clk       (clk),
        .rst_n     (din[1]),
        .cancel_en (din[2]),
        .swap_en   (din[3]),
        .lut_en    (din[4]),
        .dwa_en    (din[5]),
        .nint      (din[9:6]),
        .frac      (din[29:10]),
        .sel       (sel),
        .carry     (carry),
        .swap      (swap),
        .mcode     (mcode),
        .nint_q    (nint_q)
    );

    assign dout = {nint_q, mcode, swap, carry, sel};

endmodule

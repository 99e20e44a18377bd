// ----------------------------------------------------------------------------
// settle_cosim.sv    loop logic and behavioural dividers for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

// One Verilator model carries both, because two vlnggen libraries in one
// ngspice process crash it. din = {ck, rst_div, loop logic's 30 bits} and
// dout = {dly, div, loop logic's 26 bits}. The instance's delay is the
// transistor divider's clock to output, fitted at the run's corner, so the
// logic's outputs take it too; they change 2 ns from every phase edge.
module settle_cosim (
    input  logic [31:0] din,
    output logic [27:0] dout
);

    orpal_loop_cosim loop_side (
        .din  (din[29:0]),
        .dout (dout[25:0])
    );

    settle_dividers dividers (
        .ck    (din[31]),
        .rst   (din[30]),
        .carry (dout[16]),
        .nint  (dout[25:22]),
        .div   (dout[26]),
        .dly   (dout[27])
    );

endmodule

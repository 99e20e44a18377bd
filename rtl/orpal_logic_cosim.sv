// ----------------------------------------------------------------------------
// orpal_logic_cosim.sv    loop logic top in vectors for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

// The shim of vlnggen sets and reads port bits through a 32-bit int, so no
// port may be wider than 32 bits. The logic's ports therefore go in two input
// and three output vectors. vlnggen lists vectors of up to 16 bits ahead of
// wider ones, and the ports are declared here in the order it gives them.

module orpal_logic_cosim (
    input  logic [11:0] din_analog,
    input  logic [20:0] din_port,
    output logic [15:0] dout_read,
    output logic [31:0] dout_loop,
    output logic [20:0] dout_codes
);

    logic        bias_en;
    logic        osc_en;
    logic        preset;
    logic        cp_en;
    logic [5:0]  band;
    logic [7:0]  trk;
    logic        trk_fast;
    logic        div_rst_n;
    logic        pfd_rst_n;
    logic [3:0]  nint_q;
    logic        carry;
    logic [15:0] sel;
    logic        swap;
    logic [6:0]  trim;
    logic        trim_half;
    logic        lock;
    logic        cal_fail;

    orpal_logic core (
        .\ref      (din_analog[0]),
        .ck_vco    (din_analog[1]),
        .rst_n     (din_analog[2]),
        .reg_we    (din_port[0]),
        .reg_addr  (din_port[4:1]),
        .reg_wdata (din_port[20:5]),
        .reg_rdata (dout_read),
        .pa        (din_analog[3]),
        .pb        (din_analog[4]),
        .up_a      (din_analog[5]),
        .dn_a      (din_analog[6]),
        .up_b      (din_analog[7]),
        .dn_b      (din_analog[8]),
        .mon_hi    (din_analog[9]),
        .mon_lo    (din_analog[10]),
        .duty_hi   (din_analog[11]),
        .bias_en   (bias_en),
        .osc_en    (osc_en),
        .preset    (preset),
        .cp_en     (cp_en),
        .band      (band),
        .trk       (trk),
        .trk_fast  (trk_fast),
        .div_rst_n (div_rst_n),
        .pfd_rst_n (pfd_rst_n),
        .nint_q    (nint_q),
        .carry     (carry),
        .sel       (sel),
        .swap      (swap),
        .trim      (trim),
        .trim_half (trim_half),
        .lock      (lock),
        .cal_fail  (cal_fail)
    );

    assign dout_loop  = {trim_half, cal_fail, lock, trk_fast, osc_en, bias_en, preset, cp_en,
                         pfd_rst_n, div_rst_n, nint_q, swap, carry, sel};
    assign dout_codes = {trim, trk, band};

endmodule

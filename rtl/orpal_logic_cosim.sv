// ----------------------------------------------------------------------------
// orpal_logic_cosim.sv    loop logic top with one vector each way
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module orpal_logic_cosim (
    input  logic [33:0] din,
    output logic [63:0] dout
);

    logic [15:0] reg_rdata;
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
        .\ref      (din[0]),
        .ck_vco    (din[1]),
        .rst_n     (din[2]),
        .reg_we    (din[3]),
        .reg_addr  (din[7:4]),
        .reg_wdata (din[23:8]),
        .reg_rdata (reg_rdata),
        .pa        (din[24]),
        .pb        (din[25]),
        .up_a      (din[26]),
        .dn_a      (din[27]),
        .up_b      (din[28]),
        .dn_b      (din[29]),
        .mon_hi    (din[30]),
        .mon_lo    (din[31]),
        .duty_hi   (din[32]),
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

    // The shim of vlnggen takes vectors of 64 bits at most, so the read data
    // comes out 11 bits at a time and din[33] picks the upper bits.
    logic [10:0] read_field;

    assign read_field = din[33] ? {6'd0, reg_rdata[15:11]} : reg_rdata[10:0];

    assign dout = {read_field, cal_fail, lock, trim_half, trim, trk_fast, trk, band, osc_en,
                   bias_en, preset, cp_en, pfd_rst_n, div_rst_n, nint_q, swap, carry, sel};

endmodule

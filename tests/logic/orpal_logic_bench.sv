// ----------------------------------------------------------------------------
// orpal_logic_bench.sv    loop logic with reference and oscillator clocks
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module orpal_logic_bench;

    localparam real REF_HALF_PS = 2000.0;

    logic        ref_clk;
    logic        ck_vco;
    logic        rst_n;
    logic        reg_we;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic [15:0] reg_rdata;
    logic        pa, pb;
    logic        up_a, dn_a, up_b, dn_b;
    logic        mon_hi, mon_lo;
    logic        duty_hi;
    logic        bias_en, osc_en, preset, cp_en;
    logic [5:0]  band;
    logic [7:0]  trk;
    logic        trk_fast;
    logic        div_rst_n, pfd_rst_n;
    logic [3:0]  nint_q;
    logic        carry;
    logic [15:0] sel;
    logic        swap;
    logic [6:0]  trim;
    logic        trim_half;
    logic        lock, cal_fail;

    // Set by the plant each reference cycle
    logic [63:0] vco_period_fs;
    logic [63:0] release_fs;
    logic [63:0] pfd_release_fs;

    // One vector each way, read and written once a cycle
    logic [8:0]  plant_in;
    logic [51:0] logic_out;

    assign {pa, pb, up_a, dn_a, up_b, dn_b, mon_hi, mon_lo, duty_hi} = plant_in;
    assign logic_out = {osc_en, preset, cp_en, band, trk, trk_fast, div_rst_n, pfd_rst_n,
                        nint_q, carry, sel, swap, trim, trim_half, lock, cal_fail};

    orpal_logic dut (
        .\ref      (ref_clk),
        .ck_vco    (ck_vco),
        .rst_n     (rst_n),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .pa        (pa),
        .pb        (pb),
        .up_a      (up_a),
        .dn_a      (dn_a),
        .up_b      (up_b),
        .dn_b      (dn_b),
        .mon_hi    (mon_hi),
        .mon_lo    (mon_lo),
        .duty_hi   (duty_hi),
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

    // ------------------------------------------------------------------------
    // Reference, falling edges at 2 ns + k * 4 ns
    // ------------------------------------------------------------------------

    initial begin
        ref_clk = 1'b1;
        forever #(REF_HALF_PS) ref_clk = ~ref_clk;
    end

    // ------------------------------------------------------------------------
    // Oscillator
    // ------------------------------------------------------------------------

    // The clock runs at the period of the plant's last step and stops while
    // the period is zero (oscillator off). Its phase is not tied to the
    // plant's, which starts its divider on its own next edge after div_rst_n.
    initial begin
        ck_vco        = 1'b0;
        vco_period_fs = '0;
        forever begin
            wait (vco_period_fs != 0);
            #(vco_period_fs / 2000.0) ck_vco = 1'b1;
            #(vco_period_fs / 2000.0) ck_vco = 1'b0;
        end
    end

    // Times of the divider's and the PFDs' release
    initial release_fs = '0;
    always @(posedge div_rst_n)
        release_fs = $realtime * 1000.0;

    initial pfd_release_fs = '0;
    always @(posedge pfd_rst_n)
        pfd_release_fs = $realtime * 1000.0;

endmodule

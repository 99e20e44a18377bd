// ----------------------------------------------------------------------------
// cycles_cosim.sv    whole loop logic for the ten-cycle run
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

// The logic's reference is the pre-roll clock until handover rises, and the
// deck's reference from then on. The deck raises handover only while both
// are high, so the logic sees no extra edge and loses none.
//
// The core carries its own copy of the release flops in kit cells, so the
// deck drives its close input from the sequencer's close request, which is
// the input of loop_release. The cell code and the state are read the same
// way, for the bench's measurements. duty_hi is held low, because the run
// ends long before TRIM.
module cycles_cosim (
    input  logic [27:0] din,
    output logic [15:0] dout_status,
    output logic [31:0] dout_core
);

    logic        ref_logic;
    logic        bias_en;
    logic        osc_en;
    logic        preset;
    logic        cp_en;
    logic [5:0]  band;
    logic        trk_fast;
    logic        div_rst_n;
    logic        pfd_rst_n;
    logic [3:0]  nint_q;
    logic        carry;
    logic [15:0] sel;
    logic        swap;
    logic        lock;
    logic        cal_fail;

    // Outputs that the core has no input for
    /* verilator lint_off UNUSEDSIGNAL */
    logic [7:0]  trk;
    logic [6:0]  trim;
    logic        trim_half;
    logic [15:0] reg_rdata;
    /* verilator lint_on UNUSEDSIGNAL */

    assign ref_logic = din[12] ? din[0] : din[11];

    orpal_logic core (
        .\ref      (ref_logic),
        .ck_vco    (din[1]),
        .rst_n     (din[10]),
        .reg_we    (din[13]),
        .reg_addr  (din[17:14]),
        .reg_wdata ({6'd0, din[27:18]}),
        .reg_rdata (reg_rdata),
        .pa        (din[2]),
        .pb        (din[3]),
        .up_a      (din[4]),
        .dn_a      (din[5]),
        .up_b      (din[6]),
        .dn_b      (din[7]),
        .mon_hi    (din[8]),
        .mon_lo    (din[9]),
        .duty_hi   (1'b0),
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

    assign dout_status = {2'd0, cal_fail, lock, osc_en, bias_en, div_rst_n, trk_fast,
                          core.state, core.loop_logic.mcode};
    assign dout_core   = {pfd_rst_n, cp_en, core.close, preset, ~band, nint_q, swap, carry, sel};

endmodule

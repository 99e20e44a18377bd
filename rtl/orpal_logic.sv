// ----------------------------------------------------------------------------
// orpal_logic.sv    ORPAL loop logic top
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

// The reference port is the escaped identifier \ref , because ref is a
// keyword of SystemVerilog. Its name in the netlist and to VPI is ref.

module orpal_logic (
    input  logic        \ref ,
    input  logic        ck_vco,
    input  logic        rst_n,

    // Register port
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // Phases, PFDs, monitor and duty detector
    input  logic        pa,
    input  logic        pb,
    input  logic        up_a,
    input  logic        dn_a,
    input  logic        up_b,
    input  logic        dn_b,
    input  logic        mon_hi,
    input  logic        mon_lo,
    input  logic        duty_hi,

    // Analog enables and codes
    output logic        bias_en,
    output logic        osc_en,
    output logic        preset,
    output logic        cp_en,
    output logic [5:0]  band,
    output logic [7:0]  trk,
    output logic        trk_fast,
    output logic        div_rst_n,
    output logic        pfd_rst_n,

    // Divider, cells and swap
    output logic [3:0]  nint_q,
    output logic        carry,
    output logic [15:0] sel,
    output logic        swap,

    // Duty trim and status
    output logic [6:0]  trim,
    output logic        trim_half,
    output logic        lock,
    output logic        cal_fail
);

    logic ref_clk;
    logic ref_n;

    assign ref_clk = \ref ;
    assign ref_n   = ~\ref ;

    // Control fields
    logic        enable;
    logic        cancel_en;
    logic        lut_en;
    logic        dwa_en;
    logic        swap_request;
    logic        relock_en;
    logic        band_ovr_en;
    logic        trim_ovr_en;
    logic        track_en;
    logic        trim_en;
    logic [5:0]  band_ovr;
    logic [6:0]  trim_ovr;

    // Words
    logic [23:0] shadow;
    logic [23:0] word;
    logic        apply;
    logic        apply_far;

    // Sequencer
    logic [3:0]  state;
    logic        calibrating;
    logic        close;
    logic        closed;
    logic        loss_event;
    logic        searching;
    logic        band_stepping;
    logic        tracking;
    logic        trimming;
    logic        trim_tracking;
    logic        ramping;

    // Events
    logic        search_done;
    logic [9:0]  search_count;
    logic        band_step;
    logic        end_fail;
    logic        locked;
    logic        loss;
    logic        false_lock;
    logic        miss;
    logic        trim_done;
    logic        trk_end;
    logic        swap_en;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [3:0]  mcode;
    /* verilator lint_on UNUSEDSIGNAL */

    logic        mon_hi_q;
    logic        mon_lo_q;
    logic        preset_request;

    // ------------------------------------------------------------------------
    // Monitor samples
    // ------------------------------------------------------------------------

    // The comparators are clocked by the reference, so their outputs are
    // settled at its falling edge and one flop takes them.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            mon_hi_q <= 1'b0;
            mon_lo_q <= 1'b0;
        end else begin
            mon_hi_q <= mon_hi;
            mon_lo_q <= mon_lo;
        end
    end

    // ------------------------------------------------------------------------
    // Registers and sequence
    // ------------------------------------------------------------------------

    regs regs (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .reg_we       (reg_we),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_rdata    (reg_rdata),
        .enable       (enable),
        .cancel_en    (cancel_en),
        .lut_en       (lut_en),
        .dwa_en       (dwa_en),
        .swap_en      (swap_request),
        .relock_en    (relock_en),
        .band_ovr_en  (band_ovr_en),
        .trim_ovr_en  (trim_ovr_en),
        .track_en     (track_en),
        .trim_en      (trim_en),
        .band_ovr     (band_ovr),
        .trim_ovr     (trim_ovr),
        .word         (shadow),
        .apply        (apply),
        .apply_far    (apply_far),
        .searching    (searching),
        .state        (state),
        .lock         (lock),
        .loss_event   (loss_event),
        .cal_fail     (cal_fail),
        .trk_end      (trk_end),
        .false_lock   (false_lock),
        .band_step    (band_step),
        .band         (band),
        .trim         (trim),
        .trk          (trk),
        .search_count (search_count)
    );

    sequencer sequencer (
        .ref_clk       (ref_clk),
        .rst_n         (rst_n),
        .enable        (enable),
        .relock_en     (relock_en),
        .trim_en       (trim_en),
        .trim_ovr_en   (trim_ovr_en),
        .nint          (shadow[23:20]),
        .apply         (apply),
        .apply_far     (apply_far),
        .search_done   (search_done),
        .locked        (locked),
        .loss          (loss),
        .false_lock    (false_lock),
        .end_fail      (end_fail),
        .trim_done     (trim_done),
        .state         (state),
        .bias_en       (bias_en),
        .osc_en        (osc_en),
        .preset        (preset_request),
        .calibrating   (calibrating),
        .close         (close),
        .closed        (closed),
        .lock          (lock),
        .cal_fail      (cal_fail),
        .loss_event    (loss_event),
        .searching     (searching),
        .band_stepping (band_stepping),
        .tracking      (tracking),
        .trimming      (trimming),
        .trim_tracking (trim_tracking),
        .ramping       (ramping)
    );

    // ------------------------------------------------------------------------
    // Band, closing and lock
    // ------------------------------------------------------------------------

    band_search band_search (
        .ref_clk     (ref_clk),
        .ck_vco      (ck_vco),
        .rst_n       (rst_n),
        .searching   (searching),
        .word        (shadow),
        .done        (search_done),
        .last_count  (search_count),
        .stepping    (band_stepping),
        .mon_hi      (mon_hi_q),
        .mon_lo      (mon_lo_q),
        .band_step   (band_step),
        .end_fail    (end_fail),
        .override_en (band_ovr_en),
        .override    (band_ovr),
        .band        (band)
    );

    loop_release loop_release (
        .ref_clk   (ref_clk),
        .ck_vco    (ck_vco),
        .rst_n     (rst_n),
        .close     (close),
        .div_rst_n (div_rst_n),
        .pfd_rst_n (pfd_rst_n),
        .cp_en     (cp_en)
    );

    // A restart from a closed loop raises the preset request one cycle before
    // the PFDs and cells are back in reset, so the preset waits for cp_en to
    // fall and never drives against the pump.
    assign preset = preset_request && !cp_en;

    lock_detect lock_detect (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .enable     (closed),
        .pa         (pa),
        .pb         (pb),
        .up_a       (up_a),
        .dn_a       (dn_a),
        .up_b       (up_b),
        .dn_b       (dn_b),
        .swap       (swap),
        .locked     (locked),
        .loss       (loss),
        .false_lock (false_lock),
        .miss       (miss)
    );

    // ------------------------------------------------------------------------
    // Tracking, word and duty
    // ------------------------------------------------------------------------

    track track (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .calibrating (calibrating),
        .active      (tracking && track_en),
        .mon_hi      (mon_hi_q),
        .mon_lo      (mon_lo_q),
        .trk         (trk),
        .trk_end     (trk_end)
    );

    assign trk_fast = calibrating;

    word_ramp word_ramp (
        .ref_clk      (ref_clk),
        .rst_n        (rst_n),
        .target       (shadow),
        .ramping      (ramping),
        .swap_request (swap_request),
        .lock         (lock),
        .locked       (locked),
        .miss         (miss),
        .word         (word),
        .swap_en      (swap_en)
    );

    duty_trim duty_trim (
        .ref_clk     (ref_clk),
        .rst_n       (rst_n),
        .trimming    (trimming),
        .tracking    (trim_tracking && trim_en),
        .override_en (trim_ovr_en),
        .override    (trim_ovr),
        .duty_hi     (duty_hi),
        .trim        (trim),
        .trim_half   (trim_half),
        .done        (trim_done)
    );

    // ------------------------------------------------------------------------
    // Accumulator, cell code and swap
    // ------------------------------------------------------------------------

    loop_logic loop_logic (
        .clk       (ref_n),
        .rst_n     (rst_n),
        .cancel_en (cancel_en),
        .swap_en   (swap_en),
        .lut_en    (lut_en),
        .dwa_en    (dwa_en),
        .nint      (word[23:20]),
        .frac      (word[19:0]),
        .sel       (sel),
        .carry     (carry),
        .swap      (swap),
        .mcode     (mcode),
        .nint_q    (nint_q)
    );

endmodule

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
    logic [15:0] reg_rdata;
    logic [31:0] loop_side;
    logic [20:0] codes;

    assign ref_logic = din[12] ? din[0] : din[11];

    // Whole logic
    orpal_logic_cosim logic_side (
        .din_analog ({1'b0, din[9:2], din[10], din[1], ref_logic}),
        .din_port   ({6'd0, din[27:13]}),
        .dout_read  (reg_rdata),
        .dout_loop  (loop_side),
        .dout_codes (codes)
    );

    // Unused: read data, tracking and trim codes, trim_half
    /* verilator lint_off UNUSEDSIGNAL */
    logic        unused;
    assign unused = ^{reg_rdata, codes[20:6], loop_side[31]};
    /* verilator lint_on UNUSEDSIGNAL */

    // {cal_fail, lock, osc_en, bias_en, div_rst_n, trk_fast, state, mcode}
    assign dout_status = {2'd0, loop_side[30], loop_side[29], loop_side[27], loop_side[26],
                          loop_side[22], loop_side[28], logic_side.core.state,
                          logic_side.core.loop_logic.mcode};

    // {pfd_rst_n, cp_en, close request, preset, band inverted, nint, swap, carry, sel}
    assign dout_core   = {loop_side[23], loop_side[24], logic_side.core.close, loop_side[25],
                          ~codes[5:0], loop_side[21:0]};

endmodule

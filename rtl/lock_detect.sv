// ----------------------------------------------------------------------------
// lock_detect.sv    lock window, loss of lock and false-lock signature
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module lock_detect (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic enable,

    // Retimer phases and PFD outputs
    input  logic pa,
    input  logic pb,
    input  logic up_a,
    input  logic dn_a,
    input  logic up_b,
    input  logic dn_b,
    input  logic swap,

    output logic locked,
    output logic loss,
    output logic false_lock,
    output logic miss
);

    localparam logic [6:0] LOCK_CYCLES      = 7'd64;
    localparam int         LOSS_MISSES      = 4;
    localparam logic [3:0] SIGNATURE_CYCLES = 4'd8;

    logic pa_rise;
    logic pb_rise;
    logic up_a_rise;
    logic dn_a_rise;
    logic up_b_rise;
    logic dn_b_rise;
    logic swap_rise;
    logic early;
    logic late;
    logic early_idle;
    logic late_down;
    logic in_window;
    logic signature;

    // ------------------------------------------------------------------------
    // Samples at the rising reference edge
    // ------------------------------------------------------------------------

    // swap is the value the muxes held at this edge, set on the falling
    // edge before it.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            pa_rise   <= 1'b0;
            pb_rise   <= 1'b0;
            up_a_rise <= 1'b0;
            dn_a_rise <= 1'b0;
            up_b_rise <= 1'b0;
            dn_b_rise <= 1'b0;
            swap_rise <= 1'b0;
        end else begin
            pa_rise   <= pa;
            pb_rise   <= pb;
            up_a_rise <= up_a;
            dn_a_rise <= dn_a;
            up_b_rise <= up_b;
            dn_b_rise <= dn_b;
            swap_rise <= swap;
        end
    end

    // Swap undone
    assign early      = swap_rise ? pb_rise : pa_rise;
    assign late       = swap_rise ? pa_rise : pb_rise;
    assign early_idle = swap_rise ? !(up_b_rise || dn_b_rise) : !(up_a_rise || dn_a_rise);
    assign late_down  = swap_rise ? dn_a_rise : dn_b_rise;

    // Moved to the falling edge
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            in_window <= 1'b0;
            signature <= 1'b0;
        end else begin
            in_window <= early && !late;
            signature <= late_down && early_idle;
        end
    end

    // ------------------------------------------------------------------------
    // Counts
    // ------------------------------------------------------------------------

    logic [6:0]  run;
    logic [15:0] misses;
    logic [3:0]  signature_run;
    logic [4:0]  miss_total;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            run           <= '0;
            misses        <= '0;
            signature_run <= '0;
        end else if (!enable) begin
            run           <= '0;
            misses        <= '0;
            signature_run <= '0;
        end else begin
            run           <= !in_window ? 7'd0 : run == LOCK_CYCLES ? run : run + 7'd1;
            misses        <= {misses[14:0], !in_window};
            signature_run <= !signature ? 4'd0
                           : signature_run == SIGNATURE_CYCLES ? signature_run
                           : signature_run + 4'd1;
        end
    end

    always_comb begin
        miss_total = '0;
        for (int index = 0; index < 16; index++)
            miss_total = miss_total + {4'd0, misses[index]};
    end

    assign locked     = run == LOCK_CYCLES;
    assign loss       = miss_total >= 5'(LOSS_MISSES);
    assign false_lock = signature_run == SIGNATURE_CYCLES;
    assign miss       = enable && !in_window;

endmodule

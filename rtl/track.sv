// ----------------------------------------------------------------------------
// track.sv    tracking DAC code from the vctrl monitor
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module track (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       calibrating,
    input  logic       active,
    input  logic       mon_hi,
    input  logic       mon_lo,
    output logic [7:0] trk,
    output logic       trk_end
);

    localparam logic [7:0] TRK_MID        = 8'd128;
    localparam logic [4:0] OUTSIDE_CHECKS = 5'd16;
    localparam logic [9:0] STEP_HOLDOFF   = 10'd625;

    logic [4:0] outside;
    logic       outside_hi;
    logic [9:0] holdoff;
    logic       step_due;

    assign step_due = active && outside == OUTSIDE_CHECKS && holdoff == STEP_HOLDOFF;

    // The hold-off restarts at every preset, so the first step comes at the
    // earliest 625 cycles after the search and leaves the pull-in to the
    // band steps.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            trk        <= TRK_MID;
            outside    <= '0;
            outside_hi <= 1'b0;
            holdoff    <= '0;
        end else if (calibrating) begin
            trk        <= TRK_MID;
            outside    <= '0;
            outside_hi <= 1'b0;
            holdoff    <= '0;
        end else begin
            if (holdoff != STEP_HOLDOFF)
                holdoff <= holdoff + 10'd1;

            // Consecutive checks on one side of the inner window
            if (!active || mon_hi == mon_lo) begin
                outside <= '0;
            end else if (mon_hi != outside_hi || outside == 5'd0) begin
                outside    <= 5'd1;
                outside_hi <= mon_hi;
            end else if (outside != OUTSIDE_CHECKS) begin
                outside <= outside + 5'd1;
            end

            // vctrl high means the ring is slow, so the code rises
            if (step_due) begin
                outside <= '0;
                if (outside_hi && trk != 8'd255) begin
                    trk     <= trk + 8'd1;
                    holdoff <= 10'd1;
                end else if (!outside_hi && trk != 8'd0) begin
                    trk     <= trk - 8'd1;
                    holdoff <= 10'd1;
                end
            end
        end
    end

    assign trk_end = trk == 8'd0 || trk == 8'd255;

endmodule

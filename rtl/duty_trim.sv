// ----------------------------------------------------------------------------
// duty_trim.sv    successive approximation and tracking of the duty trim
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module duty_trim (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       trimming,
    input  logic       tracking,
    input  logic       override_en,
    input  logic [6:0] override,
    input  logic       duty_hi,
    output logic [6:0] trim,
    output logic       trim_half,
    output logic       done
);

    localparam logic [5:0] DUTY_SETTLE = 6'd32;
    localparam logic [6:0] TRIM_MID    = 7'd64;

    logic       duty_meta;
    logic       duty_high;
    logic       running;
    logic [2:0] bit_index;
    logic [5:0] cycle;
    logic       decide;

    // Detector output, asynchronous to the reference
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            duty_meta <= 1'b0;
            duty_high <= 1'b0;
        end else begin
            duty_meta <= duty_hi;
            duty_high <= duty_meta;
        end
    end

    assign decide = cycle == DUTY_SETTLE - 6'd1;

    // ------------------------------------------------------------------------
    // Search and tracking
    // ------------------------------------------------------------------------

    // The duty rises with the code. A high duty clears the trial bit, and in
    // tracking moves the code down by one.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            trim      <= TRIM_MID;
            trim_half <= 1'b0;
            running   <= 1'b0;
            done      <= 1'b0;
            bit_index <= 3'd6;
            cycle     <= '0;
        end else begin
            cycle <= decide || !(trimming || tracking) ? 6'd0 : cycle + 6'd1;

            if (!trimming) begin
                running   <= 1'b0;
                done      <= 1'b0;
                trim_half <= 1'b0;
            end

            if (trimming && !running && !done) begin
                running   <= 1'b1;
                bit_index <= 3'd6;
                cycle     <= '0;
                trim      <= TRIM_MID;
            end else if (trimming && running && decide) begin
                if (duty_high)
                    trim[bit_index] <= 1'b0;
                if (bit_index == 3'd0) begin
                    running   <= 1'b0;
                    done      <= 1'b1;
                    trim_half <= 1'b0;
                end else begin
                    trim[bit_index - 3'd1] <= 1'b1;
                    bit_index              <= bit_index - 3'd1;
                    trim_half              <= bit_index == 3'd1;
                end
            end else if (tracking && decide) begin
                if (duty_high && trim != 7'd0)
                    trim <= trim - 7'd1;
                else if (!duty_high && trim != 7'd127)
                    trim <= trim + 7'd1;
            end

            if (override_en)
                trim <= override;
        end
    end

endmodule

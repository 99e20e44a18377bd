// ----------------------------------------------------------------------------
// loop_release.sv    divider and PFD release when the loop closes
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module loop_release (
    input  logic ref_clk,
    input  logic ck_vco,
    input  logic rst_n,
    input  logic close,
    output logic div_rst_n,
    output logic pfd_rst_n,
    output logic cp_en
);

    logic release_ref;

    // Release taken on rising reference edge k
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            release_ref <= 1'b0;
        else
            release_ref <= close;
    end

    // The divider, delay cell and retimers leave reset on one VCO edge. One
    // flop only, because its latency is part of the first divider count and
    // must not vary by a VCO cycle between starts.
    always_ff @(posedge ck_vco or negedge rst_n) begin
        if (!rst_n)
            div_rst_n <= 1'b0;
        else
            div_rst_n <= release_ref;
    end

    // Both PFDs and the cells start on the falling edge after edge k
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            pfd_rst_n <= 1'b0;
            cp_en     <= 1'b0;
        end else begin
            pfd_rst_n <= release_ref;
            cp_en     <= release_ref;
        end
    end

endmodule

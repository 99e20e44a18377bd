// ----------------------------------------------------------------------------
// vco_counter.sv    VCO cycles in a reference gate, Gray handover
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module vco_counter (
    input  logic       ref_clk,
    input  logic       ck_vco,
    input  logic       rst_n,
    input  logic       gate,
    output logic [9:0] count
);

    logic       gate_meta;
    logic       gate_vco;
    logic [9:0] binary;
    logic [9:0] binary_next;
    logic [9:0] gray;
    logic [9:0] gray_meta;
    logic [9:0] gray_ref;

    // ------------------------------------------------------------------------
    // VCO domain
    // ------------------------------------------------------------------------

    // Counts the VCO edges at which the resynchronized gate is high. Both
    // ends of the gate pass the same two flops, so the count grows by the
    // number of VCO edges inside the gate to within one. It is never cleared,
    // so its Gray code changes by one bit a VCO cycle, and the reference side
    // takes the difference of the counts before and after the gate.
    assign binary_next = gate_vco ? binary + 10'd1 : binary;

    always_ff @(posedge ck_vco or negedge rst_n) begin
        if (!rst_n) begin
            gate_meta <= 1'b0;
            gate_vco  <= 1'b0;
            binary    <= '0;
            gray      <= '0;
        end else begin
            gate_meta <= gate;
            gate_vco  <= gate_meta;
            binary    <= binary_next;
            gray      <= binary_next ^ (binary_next >> 1);
        end
    end

    // ------------------------------------------------------------------------
    // Reference domain
    // ------------------------------------------------------------------------

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_ref  <= '0;
        end else begin
            gray_meta <= gray;
            gray_ref  <= gray_meta;
        end
    end

    always_comb begin
        for (int bit_index = 0; bit_index < 10; bit_index++)
            count[bit_index] = ^(gray_ref >> bit_index);
    end

endmodule

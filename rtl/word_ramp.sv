// ----------------------------------------------------------------------------
// word_ramp.sv    divider word ramp and swap hold
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module word_ramp (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [23:0] target,
    input  logic        ramping,
    input  logic        swap_request,
    input  logic        lock,
    input  logic        locked,
    input  logic        miss,
    output logic [23:0] word,
    output logic        swap_en
);

    localparam logic [23:0] WORD_RESET = 24'hf9999a;

    logic [23:0] distance;
    logic [23:0] limit;
    logic [23:0] step;
    logic        swap_hold;

    // ------------------------------------------------------------------------
    // Ramp
    // ------------------------------------------------------------------------

    // At most word/2^17 a cycle, 0.19 % of N a microsecond
    assign distance = word > target ? word - target : target - word;
    assign limit    = word >> 17;
    assign step     = distance < limit ? distance : limit;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            word <= WORD_RESET;
        else if (!ramping)
            word <= target;
        else if (word > target)
            word <= word - step;
        else
            word <= word + step;
    end

    // ------------------------------------------------------------------------
    // Swap hold
    // ------------------------------------------------------------------------

    // Swapping stops at the first miss of the lock window and resumes only
    // once 64 cycles in a row have been inside it again.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            swap_hold <= 1'b0;
        else if (miss)
            swap_hold <= 1'b1;
        else if (locked)
            swap_hold <= 1'b0;
    end

    assign swap_en = swap_request && lock && !swap_hold;

endmodule

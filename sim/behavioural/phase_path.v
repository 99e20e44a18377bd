// ----------------------------------------------------------------------------
// phase_path.v    behavioural divider, delay cell, swap muxes, retimers
// ----------------------------------------------------------------------------

`timescale 1fs/1fs

module phase_path (
    input  wire [7:0] din,
    output wire [3:0] dout
);

    wire       ck    = din[7];
    wire       rst   = din[6];
    wire       swap  = din[5];
    wire       carry = din[4];
    wire [3:0] nint  = din[3:0];

    reg  [4:0] count;
    reg        first;
    reg        div;
    reg        dly_1;
    reg        dly;
    reg        pa;
    reg        pb;

    wire       terminal = count <= 5'd1;
    wire       da       = swap ? dly : div;
    wire       db       = swap ? div : dly;

    // M = nint + carry is sampled at the terminal count and sets the next
    // cycle. div is high for the two VCO cycles after each load.
    always @(posedge ck or posedge rst) begin
        if (rst) begin
            count <= 5'd1;
            first <= 1'b0;
            div   <= 1'b0;
            dly_1 <= 1'b0;
            dly   <= 1'b0;
            pa    <= 1'b0;
            pb    <= 1'b0;
        end else begin
            count <= terminal ? {1'b0, nint} + {4'd0, carry} : count - 5'd1;
            first <= terminal;
            div   <= terminal | first;
            dly_1 <= div;
            dly   <= dly_1;
            pa    <= da;
            pb    <= db;
        end
    end

    assign dout = {pa, pb, div, dly};

endmodule

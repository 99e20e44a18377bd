// ----------------------------------------------------------------------------
// logic_reset_tb.sv    unknown outputs of orpal_logic after reset
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module tb_logic_reset;

    localparam int OUTPUT_BITS = 69;
    localparam int PORTS       = 18;

    logic ref_clk;
    logic ck_vco;
    logic rst_n;
    logic [3:0] reg_addr;
    int   unknown;

    // Output vectors of the two instances, widths and names in the same order
    logic [OUTPUT_BITS-1:0] stopped_out;
    logic [OUTPUT_BITS-1:0] running_out;

    string port_name [PORTS] = '{"reg_rdata", "bias_en", "osc_en", "preset", "cp_en", "band",
                                 "trk", "trk_fast", "div_rst_n", "pfd_rst_n", "nint_q",
                                 "carry", "sel", "swap", "trim", "trim_half", "lock",
                                 "cal_fail"};
    int    port_width [PORTS] = '{16, 1, 1, 1, 1, 6, 8, 1, 1, 1, 4, 1, 16, 1, 7, 1, 1, 1};

    // ------------------------------------------------------------------------
    // Two instances, one without a VCO clock as at power-up
    // ------------------------------------------------------------------------

    orpal_logic stopped (
        .\ref      (ref_clk),
        .ck_vco    (1'b0),
        .rst_n     (rst_n),
        .reg_we    (1'b0),
        .reg_addr  (reg_addr),
        .reg_wdata (16'd0),
        .reg_rdata (stopped_out[68:53]),
        .pa        (1'b0),
        .pb        (1'b0),
        .up_a      (1'b0),
        .dn_a      (1'b0),
        .up_b      (1'b0),
        .dn_b      (1'b0),
        .mon_hi    (1'b0),
        .mon_lo    (1'b0),
        .duty_hi   (1'b0),
        .bias_en   (stopped_out[52]),
        .osc_en    (stopped_out[51]),
        .preset    (stopped_out[50]),
        .cp_en     (stopped_out[49]),
        .band      (stopped_out[48:43]),
        .trk       (stopped_out[42:35]),
        .trk_fast  (stopped_out[34]),
        .div_rst_n (stopped_out[33]),
        .pfd_rst_n (stopped_out[32]),
        .nint_q    (stopped_out[31:28]),
        .carry     (stopped_out[27]),
        .sel       (stopped_out[26:11]),
        .swap      (stopped_out[10]),
        .trim      (stopped_out[9:3]),
        .trim_half (stopped_out[2]),
        .lock      (stopped_out[1]),
        .cal_fail  (stopped_out[0])
    );

    orpal_logic running (
        .\ref      (ref_clk),
        .ck_vco    (ck_vco),
        .rst_n     (rst_n),
        .reg_we    (1'b0),
        .reg_addr  (reg_addr),
        .reg_wdata (16'd0),
        .reg_rdata (running_out[68:53]),
        .pa        (1'b0),
        .pb        (1'b0),
        .up_a      (1'b0),
        .dn_a      (1'b0),
        .up_b      (1'b0),
        .dn_b      (1'b0),
        .mon_hi    (1'b0),
        .mon_lo    (1'b0),
        .duty_hi   (1'b0),
        .bias_en   (running_out[52]),
        .osc_en    (running_out[51]),
        .preset    (running_out[50]),
        .cp_en     (running_out[49]),
        .band      (running_out[48:43]),
        .trk       (running_out[42:35]),
        .trk_fast  (running_out[34]),
        .div_rst_n (running_out[33]),
        .pfd_rst_n (running_out[32]),
        .nint_q    (running_out[31:28]),
        .carry     (running_out[27]),
        .sel       (running_out[26:11]),
        .swap      (running_out[10]),
        .trim      (running_out[9:3]),
        .trim_half (running_out[2]),
        .lock      (running_out[1]),
        .cal_fail  (running_out[0])
    );

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------

    // 250 MHz reference and a 3.9 GHz VCO clock
    initial begin
        ref_clk = 1'b0;
        forever begin
            #2000 ref_clk = 1'b1;
            #2000 ref_clk = 1'b0;
        end
    end

    initial begin
        ck_vco = 1'b0;
        forever #128 ck_vco = ~ck_vco;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    // Every output bit, and the read data at every address
    task automatic check(input string phase, input string instance_name,
                         input logic [OUTPUT_BITS-1:0] value);
        int position;
        position = OUTPUT_BITS;
        for (int port = 0; port < PORTS; port++) begin
            position -= port_width[port];
            for (int index = port_width[port] - 1; index >= 0; index--) begin
                if (value[position + index] !== 1'b0 && value[position + index] !== 1'b1) begin
                    $display("unknown %s %s %s[%0d] = %b addr=%0d", phase, instance_name,
                             port_name[port], index, value[position + index], reg_addr);
                    unknown++;
                end
            end
        end
    endtask

    task automatic check_both(input string phase);
        reg_addr = 4'd0;
        #1;
        check(phase, "vco_stopped", stopped_out);
        check(phase, "vco_running", running_out);
        for (int address = 1; address < 16; address++) begin
            reg_addr = 4'(address);
            #1;
            check(phase, "vco_stopped", {stopped_out[68:53], 53'd0});
            check(phase, "vco_running", {running_out[68:53], 53'd0});
        end
        reg_addr = 4'd0;
    endtask

    initial begin
        unknown  = 0;
        reg_addr = 4'd0;

        // Reset from the unknown power-up state, with the clocks running
        rst_n = 1'bx;
        #700 rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        #500 check_both("in_reset");

        // Released between a rising and a falling edge
        rst_n = 1'b1;
        repeat (8) @(posedge ref_clk);
        #500 check_both("after_reset");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

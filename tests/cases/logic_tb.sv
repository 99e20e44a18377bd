// ----------------------------------------------------------------------------
// logic_tb.sv    trace testbenches for the loop logic
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

// ----------------------------------------------------------------------------
// Whole loop logic through the co-simulation wrapper
// ----------------------------------------------------------------------------

module tb_loop;

    logic [29:0] din;
    logic [25:0] dout;
    logic        ref_clk;
    logic        rst_n;
    int          frac, nint, cancel, swap, lut, dwa, cycles;
    string       trace;
    int          fd;

    orpal_loop_cosim dut (.din(din), .dout(dout));

    assign din = {frac[19:0], nint[3:0], dwa[0], lut[0], swap[0], cancel[0], rst_n, ref_clk};

    // 250 MHz reference, rising at multiples of 4 ns
    initial begin
        ref_clk = 1'b0;
        forever begin
            #2000 ref_clk = 1'b1;
            #2000 ref_clk = 1'b0;
        end
    end

    initial begin
        if (!($value$plusargs("trace=%s", trace) && $value$plusargs("frac=%d", frac)
              && $value$plusargs("nint=%d", nint) && $value$plusargs("cancel=%d", cancel)
              && $value$plusargs("swap=%d", swap) && $value$plusargs("lut=%d", lut)
              && $value$plusargs("dwa=%d", dwa) && $value$plusargs("cycles=%d", cycles)))
            $fatal(1, "tb_loop needs +trace +frac +nint +cancel +swap +lut +dwa +cycles");
        fd = $fopen(trace, "w");
        $fdisplay(fd, "# trace tb_loop frac=%0d nint=%0d cancel=%0d swap=%0d lut=%0d dwa=%0d",
                  frac, nint, cancel, swap, lut, dwa);
        $fdisplay(fd, "carry swap mcode nint_q sel residue");

        // Release between a rising and a falling edge
        rst_n = 1'b0;
        repeat (3) @(posedge ref_clk);
        #500 rst_n = 1'b1;

        // One row at each rising edge, with what the analog side sees there
        repeat (cycles) begin
            @(posedge ref_clk);
            $fdisplay(fd, "%h %h %h %h %h %h", dout[16], dout[17], dout[21:18], dout[25:22],
                      dout[15:0], dut.core.residue);
        end
        $fdisplay(fd, "# end rows=%0d", cycles);
        $fclose(fd);
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// Sigma-Delta with a constant input
// ----------------------------------------------------------------------------

module tb_modulator;

    logic              clk;
    logic              rst_n;
    logic [3:0]        code;
    int                residue, correction, cycles;
    string             trace;
    int                fd;

    dac_modulator dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (1'b1),
        .residue    (residue[19:0]),
        .correction (correction[4:0]),
        .code       (code)
    );

    initial begin
        clk = 1'b0;
        forever #2000 clk = ~clk;
    end

    initial begin
        if (!($value$plusargs("trace=%s", trace) && $value$plusargs("residue=%d", residue)
              && $value$plusargs("correction=%d", correction)
              && $value$plusargs("cycles=%d", cycles)))
            $fatal(1, "tb_modulator needs +trace +residue +correction +cycles");
        fd = $fopen(trace, "w");
        $fdisplay(fd, "# trace tb_modulator residue=%0d correction=%0d", residue, correction);
        $fdisplay(fd, "code");

        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // The code in use during each clock cycle
        repeat (cycles) begin
            @(negedge clk);
            $fdisplay(fd, "%h", code);
            @(posedge clk);
        end
        $fdisplay(fd, "# end rows=%0d", cycles);
        $fclose(fd);
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// DWA with a constant code
// ----------------------------------------------------------------------------

module tb_dwa;

    logic        clk;
    logic        rst_n;
    logic [15:0] sel;
    logic        swap;
    logic [3:0]  mcode;
    int          code, enable, cycles;
    string       trace;
    int          fd;

    dwa dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (enable[0]),
        .code    (code[3:0]),
        .swap_in (1'b0),
        .sel     (sel),
        .swap    (swap),
        .mcode   (mcode)
    );

    initial begin
        clk = 1'b0;
        forever #2000 clk = ~clk;
    end

    initial begin
        if (!($value$plusargs("trace=%s", trace) && $value$plusargs("code=%d", code)
              && $value$plusargs("enable=%d", enable) && $value$plusargs("cycles=%d", cycles)))
            $fatal(1, "tb_dwa needs +trace +code +enable +cycles");
        fd = $fopen(trace, "w");
        $fdisplay(fd, "# trace tb_dwa code=%0d enable=%0d", code, enable);
        $fdisplay(fd, "sel mcode");

        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        repeat (cycles) begin
            @(posedge clk);
            @(negedge clk);
            $fdisplay(fd, "%h %h", sel, mcode);
        end
        $fdisplay(fd, "# end rows=%0d", cycles);
        $fclose(fd);
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// LFSR from reset, with an optional all-zero upset
// ----------------------------------------------------------------------------

module tb_lfsr;

    logic        clk;
    logic        rst_n;
    logic [27:0] state;
    int          cycles, upset;
    string       trace;
    int          fd;

    lfsr dut (.clk(clk), .rst_n(rst_n), .state(state));

    initial begin
        clk = 1'b0;
        forever #2000 clk = ~clk;
    end

    initial begin
        if (!($value$plusargs("trace=%s", trace) && $value$plusargs("cycles=%d", cycles)))
            $fatal(1, "tb_lfsr needs +trace +cycles");
        if (!$value$plusargs("upset=%d", upset))
            upset = -1;
        fd = $fopen(trace, "w");
        $fdisplay(fd, "# trace tb_lfsr upset=%0d", upset);
        $fdisplay(fd, "state");

        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Row 0 is the seed, then one row a clock
        for (int row = 0; row < cycles; row++) begin
            if (row == upset)
                dut.state = '0;
            $fdisplay(fd, "%h", state);
            @(posedge clk);
            @(negedge clk);
        end
        $fdisplay(fd, "# end rows=%0d", cycles);
        $fclose(fd);
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// Gain LUT over a strided address sequence
// ----------------------------------------------------------------------------

module tb_gain_lut;

    logic              clk;
    logic              rst_n;
    logic [5:0]        address;
    logic signed [4:0] step;
    int                nint, stride, cycles;
    string             trace;
    int                fd;

    gain_lut dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (1'b1),
        .nint    (nint[3:0]),
        .address (address),
        .step    (step)
    );

    initial begin
        clk = 1'b0;
        forever #2000 clk = ~clk;
    end

    initial begin
        if (!($value$plusargs("trace=%s", trace) && $value$plusargs("nint=%d", nint)
              && $value$plusargs("stride=%d", stride) && $value$plusargs("cycles=%d", cycles)))
            $fatal(1, "tb_gain_lut needs +trace +nint +stride +cycles");
        fd = $fopen(trace, "w");
        $fdisplay(fd, "# trace tb_gain_lut nint=%0d stride=%0d", nint, stride);
        $fdisplay(fd, "address step");

        address = '0;
        rst_n   = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Step is printed as its 5-bit two's complement
        for (int row = 0; row < cycles; row++) begin
            address = 6'((row + 1) * stride);
            #1000 $fdisplay(fd, "%h %h", address, step);
            @(posedge clk);
            @(negedge clk);
        end
        $fdisplay(fd, "# end rows=%0d", cycles);
        $fclose(fd);
        $finish;
    end

endmodule

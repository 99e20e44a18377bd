// ----------------------------------------------------------------------------
// band_search.sv    binary band search and band steps before lock
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module band_search (
    input  logic        ref_clk,
    input  logic        ck_vco,
    input  logic        rst_n,

    // Search
    input  logic        searching,
    input  logic [23:0] word,
    output logic        done,
    output logic [9:0]  last_count,

    // Steps before lock
    input  logic        stepping,
    input  logic        mon_hi,
    input  logic        mon_lo,
    output logic        band_step,
    output logic        end_fail,

    // Override and band
    input  logic        override_en,
    input  logic [5:0]  override,
    output logic [5:0]  band
);

    // Cycles of one search step
    localparam logic [4:0] SETTLE_CYCLES = 5'd8;
    localparam logic [4:0] COUNT_CYCLES  = 5'd16;
    localparam logic [4:0] STEP_CYCLES   = 5'd27;

    // Band steps
    localparam logic [4:0] OUTSIDE_CHECKS = 5'd16;
    localparam logic [6:0] STEP_HOLDOFF   = 7'd64;

    localparam logic [5:0] BAND_MID = 6'd32;

    logic       running;
    logic [2:0] bit_index;
    logic [4:0] cycle;
    logic       gate;
    logic [9:0] count;
    logic [9:0] count_start;
    logic [9:0] cycles;
    logic       keep;
    logic       decide;
    logic [4:0] outside;
    logic       outside_hi;
    logic [6:0] holdoff;
    logic       step_due;

    vco_counter vco_counter (
        .ref_clk (ref_clk),
        .ck_vco  (ck_vco),
        .rst_n   (rst_n),
        .gate    (gate),
        .count   (count)
    );

    // ------------------------------------------------------------------------
    // Binary search
    // ------------------------------------------------------------------------

    // A step sets the trial bit, waits SETTLE_CYCLES, gates the counter for
    // COUNT_CYCLES and takes the count three cycles later, once the Gray
    // code has passed both reference flops. The bit is kept while the VCO
    // is not fast, cycles <= 16*N with N = word/2^20.
    assign cycles = count - count_start;
    assign keep   = {cycles, 16'd0} <= {2'd0, word};
    assign decide = running && cycle == STEP_CYCLES - 5'd1;

    assign step_due = stepping && !override_en && outside == OUTSIDE_CHECKS
                      && holdoff == STEP_HOLDOFF;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            running     <= 1'b0;
            done        <= 1'b0;
            bit_index   <= 3'd5;
            cycle       <= '0;
            gate        <= 1'b0;
            band        <= BAND_MID;
            last_count  <= '0;
            count_start <= '0;
            band_step   <= 1'b0;
            end_fail    <= 1'b0;
        end else begin
            band_step <= 1'b0;
            end_fail  <= 1'b0;

            if (!searching) begin
                running <= 1'b0;
                done    <= 1'b0;
                gate    <= 1'b0;
            end else if (!running && !done) begin
                if (override_en) begin
                    done <= 1'b1;
                end else begin
                    running   <= 1'b1;
                    bit_index <= 3'd5;
                    cycle     <= '0;
                    band      <= BAND_MID;
                end
            end else if (running) begin
                cycle <= decide ? 5'd0 : cycle + 5'd1;
                gate  <= cycle >= SETTLE_CYCLES - 5'd1
                         && cycle < SETTLE_CYCLES + COUNT_CYCLES - 5'd1;
                if (cycle == SETTLE_CYCLES - 5'd1)
                    count_start <= count;
                if (decide) begin
                    last_count <= cycles;
                    if (!keep)
                        band[bit_index] <= 1'b0;
                    if (bit_index == 3'd0) begin
                        running <= 1'b0;
                        done    <= 1'b1;
                    end else begin
                        band[bit_index - 3'd1] <= 1'b1;
                        bit_index              <= bit_index - 3'd1;
                    end
                end
            end

            // One band a step while vctrl stays outside the inner window
            if (step_due) begin
                if (outside_hi && band != 6'd63) begin
                    band      <= band + 6'd1;
                    band_step <= 1'b1;
                end else if (!outside_hi && band != 6'd0) begin
                    band      <= band - 6'd1;
                    band_step <= 1'b1;
                end else begin
                    end_fail <= 1'b1;
                end
            end

            if (override_en)
                band <= override;
        end
    end

    // ------------------------------------------------------------------------
    // Monitor checks and hold-off
    // ------------------------------------------------------------------------

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            outside    <= '0;
            outside_hi <= 1'b0;
            holdoff    <= '0;
        end else if (!stepping) begin
            outside    <= '0;
            outside_hi <= 1'b0;
            holdoff    <= '0;
        end else if (step_due) begin
            outside <= '0;
            holdoff <= 7'd1;
        end else begin
            if (holdoff != STEP_HOLDOFF)
                holdoff <= holdoff + 7'd1;
            if (mon_hi == mon_lo) begin
                outside <= '0;
            end else if (mon_hi != outside_hi || outside == 5'd0) begin
                outside    <= 5'd1;
                outside_hi <= mon_hi;
            end else if (outside != OUTSIDE_CHECKS) begin
                outside <= outside + 5'd1;
            end
        end
    end

endmodule

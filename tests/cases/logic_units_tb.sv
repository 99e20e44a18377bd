// ----------------------------------------------------------------------------
// logic_units_tb.sv    self-checking testbenches of the logic modules
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

// ----------------------------------------------------------------------------
// VCO counter and its Gray handover
// ----------------------------------------------------------------------------

module tb_vco_counter;

    logic       ref_clk;
    logic       ck_vco;
    logic       rst_n;
    logic       gate;
    logic [9:0] count;
    int         failures;
    int         period;
    int         edges;
    logic [9:0] start;
    logic [9:0] gray_last;

    function automatic int bits_changed(input logic [9:0] change);
        bits_changed = 0;
        for (int index = 0; index < 10; index++)
            bits_changed += int'(change[index]);
    endfunction

    vco_counter dut (
        .ref_clk (ref_clk),
        .ck_vco  (ck_vco),
        .rst_n   (rst_n),
        .gate    (gate),
        .count   (count)
    );

    initial begin
        ref_clk = 1'b0;
        forever begin
            #2000 ref_clk = 1'b1;
            #2000 ref_clk = 1'b0;
        end
    end

    initial begin
        ck_vco = 1'b0;
        period = 256;
        #37;
        forever begin
            #(period / 2) ck_vco = 1'b1;
            #(period - period / 2) ck_vco = 1'b0;
        end
    end

    // VCO edges inside the gate, and one Gray bit a VCO edge at most
    always @(posedge ck_vco)
        if (gate)
            edges++;

    always @(negedge ck_vco) begin
        if (rst_n && bits_changed(dut.gray ^ gray_last) > 1) begin
            $display("FAIL gray %h to %h", gray_last, dut.gray);
            failures++;
        end
        gray_last = dut.gray;
    end

    task automatic measure(input int vco_period);
        period = vco_period;
        repeat (3) @(negedge ref_clk);
        start = count;
        edges = 0;
        gate  = 1'b1;
        repeat (16) @(negedge ref_clk);
        gate = 1'b0;
        repeat (2) @(negedge ref_clk);
        #1;
        if (count != dut.binary || count - start < 10'(edges - 1)
            || count - start > 10'(edges + 1)) begin
            $display("FAIL period %0d ps: count %0d, VCO domain %0d, edges %0d", vco_period,
                     count - start, dut.binary, edges);
            failures++;
        end else begin
            $display("check period %0d ps count %0d edges %0d", vco_period, count - start,
                     edges);
        end
    endtask

    initial begin
        failures  = 0;
        gate      = 1'b0;
        gray_last = '0;
        rst_n     = 1'b0;
        #3000 rst_n = 1'b1;

        // 3.9, 2.4, 5.5 and 1.2 GHz, and a period that slides against the reference
        measure(256);
        measure(417);
        measure(182);
        measure(833);
        for (int shift = 0; shift < 8; shift++)
            measure(250 + 3 * shift);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// Lock window, loss of lock and false-lock signature
// ----------------------------------------------------------------------------

module tb_lock_detect;

    logic ref_clk;
    logic rst_n;
    logic enable;
    logic pa, pb, up_a, dn_a, up_b, dn_b, swap;
    logic locked, loss, false_lock, miss;
    int   failures;
    int   codes[$];

    lock_detect dut (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .enable     (enable),
        .pa         (pa),
        .pb         (pb),
        .up_a       (up_a),
        .dn_a       (dn_a),
        .up_b       (up_b),
        .dn_b       (dn_b),
        .swap       (swap),
        .locked     (locked),
        .loss       (loss),
        .false_lock (false_lock),
        .miss       (miss)
    );

    initial begin
        ref_clk = 1'b0;
        forever begin
            #2000 ref_clk = 1'b1;
            #2000 ref_clk = 1'b0;
        end
    end

    // Sample codes: 0 in window, 1 miss, 2 in window under swap, 3 signature
    task automatic drive(input int code);
        @(negedge ref_clk);
        #500;
        {pa, pb, up_a, dn_a, up_b, dn_b, swap} = 7'b1000000;
        case (code)
            1: pa = 1'b0;
            2: {pa, pb, swap} = 3'b011;
            3: dn_b = 1'b1;
            default: ;
        endcase
    endtask

    // Runs a stream from a cleared detector and reports which outputs rose
    task automatic stream(input string name, input logic want_locked,
                          input logic want_loss, input logic want_false);
        logic seen_locked, seen_loss, seen_false;
        // Misses ahead, since the sample in the pipeline counts once enabled
        enable = 1'b0;
        drive(1);
        drive(1);
        enable = 1'b1;
        seen_locked = 1'b0;
        seen_loss   = 1'b0;
        seen_false  = 1'b0;
        fork
            begin
                foreach (codes[index])
                    drive(codes[index]);
                repeat (3) drive(0);
            end
            begin
                repeat (codes.size() + 4) begin
                    @(posedge ref_clk);
                    seen_locked |= locked;
                    seen_loss   |= loss;
                    seen_false  |= false_lock;
                end
            end
        join
        if ({seen_locked, seen_loss, seen_false} != {want_locked, want_loss, want_false}) begin
            $display("FAIL %s: locked %b loss %b false_lock %b", name, seen_locked, seen_loss,
                     seen_false);
            failures++;
        end else begin
            $display("check %s", name);
        end
    endtask

    task automatic add(input int code, input int times);
        repeat (times) codes.push_back(code);
    endtask

    // Misses after gaps of 0, 4 and 6 cycles in window, then last_gap
    task automatic add_misses(input int last_gap);
        add(1, 1);
        add(0, 4);
        add(1, 1);
        add(0, 6);
        add(1, 1);
        if (last_gap >= 0) begin
            add(0, last_gap);
            add(1, 1);
        end
    endtask

    initial begin
        failures = 0;
        enable   = 1'b0;
        {pa, pb, up_a, dn_a, up_b, dn_b, swap} = '0;
        rst_n = 1'b0;
        #3000 rst_n = 1'b1;

        // Lock after 64 in a row, not 63
        codes = {};
        add(0, 63);
        add(1, 1);
        add(0, 63);
        add(1, 1);
        stream("63 in window", 1'b0, 1'b0, 1'b0);
        codes = {};
        add(0, 64);
        stream("64 in window", 1'b1, 1'b0, 1'b0);

        // The swap undone
        codes = {};
        add(2, 30);
        add(0, 34);
        stream("64 in window with swap", 1'b1, 1'b0, 1'b0);

        // Loss on 4 misses in 16, not 3, nor 4 in 17
        codes = {};
        add(0, 70);
        add_misses(-1);
        add(0, 20);
        stream("3 misses in 16", 1'b1, 1'b0, 1'b0);
        codes = {};
        add(0, 70);
        add_misses(2);
        stream("4 misses in 16", 1'b1, 1'b1, 1'b0);
        codes = {};
        add(0, 70);
        add_misses(3);
        stream("4 misses in 17", 1'b1, 1'b0, 1'b0);

        // False-lock signature for 8 cycles, not 7
        codes = {};
        add(3, 7);
        add(0, 4);
        add(3, 7);
        stream("signature 7 cycles", 1'b0, 1'b0, 1'b0);
        codes = {};
        add(3, 8);
        stream("signature 8 cycles", 1'b0, 1'b0, 1'b1);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// Sequence of the whole logic around a crude plant
// ----------------------------------------------------------------------------

module tb_sequence;

    logic        ref_clk;
    logic        ck_vco;
    logic        rst_n;
    logic        reg_we;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic [15:0] reg_rdata;
    logic        pa, pb, up_a, dn_a, up_b, dn_b, mon_hi, mon_lo, duty_hi;
    logic        bias_en, osc_en, preset, cp_en, trk_fast, div_rst_n, pfd_rst_n;
    logic        carry, swap, trim_half, lock, cal_fail;
    logic [5:0]  band;
    logic [7:0]  trk;
    logic [3:0]  nint_q;
    logic [15:0] sel;
    logic [6:0]  trim;

    int          failures;
    int          cycle;
    logic        in_window;
    logic        signature;
    real         vco_ghz = 4.0;

    orpal_logic dut (
        .\ref      (ref_clk),
        .ck_vco    (ck_vco),
        .rst_n     (rst_n),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .pa        (pa),
        .pb        (pb),
        .up_a      (up_a),
        .dn_a      (dn_a),
        .up_b      (up_b),
        .dn_b      (dn_b),
        .mon_hi    (mon_hi),
        .mon_lo    (mon_lo),
        .duty_hi   (duty_hi),
        .bias_en   (bias_en),
        .osc_en    (osc_en),
        .preset    (preset),
        .cp_en     (cp_en),
        .band      (band),
        .trk       (trk),
        .trk_fast  (trk_fast),
        .div_rst_n (div_rst_n),
        .pfd_rst_n (pfd_rst_n),
        .nint_q    (nint_q),
        .carry     (carry),
        .sel       (sel),
        .swap      (swap),
        .trim      (trim),
        .trim_half (trim_half),
        .lock      (lock),
        .cal_fail  (cal_fail)
    );

    // ------------------------------------------------------------------------
    // Plant
    // ------------------------------------------------------------------------

    initial begin
        ref_clk = 1'b0;
        forever begin
            #2000 ref_clk = 1'b1;
            #2000 ref_clk = 1'b0;
        end
    end

    // 2 GHz at band 0, 62.5 MHz a band
    always @(band) vco_ghz = 2.0 + 0.0625 * band;

    initial begin
        ck_vco = 1'b0;
        forever #(500.0 / vco_ghz) ck_vco = ~ck_vco;
    end

    // Window and PFD state for the next rising edge, the swap undone
    always @(negedge ref_clk) begin
        #500;
        pa   = div_rst_n && (in_window ^ swap);
        pb   = div_rst_n && swap;
        up_a = 1'b0;
        up_b = 1'b0;
        dn_a = signature && swap;
        dn_b = signature && !swap;
    end

    // The duty is high from code 90
    always_comb duty_hi = trim >= 7'd90;

    always @(negedge ref_clk)
        cycle++;

    // First lock, in cycles from the release of reset
    int first_lock;

    initial begin
        wait (rst_n === 1'b1);
        first_lock = cycle;
        wait (lock === 1'b1);
        first_lock = cycle - first_lock;
    end

    // Release times of the first closing
    realtime div_release;
    realtime pfd_release;

    initial begin
        @(posedge div_rst_n) div_release = $realtime;
        @(posedge pfd_rst_n) pfd_release = $realtime;
    end

    // Times of band and tracking steps
    int band_steps;
    int band_interval;
    int band_last;
    int trk_steps;
    int trk_interval;
    int trk_last;

    always @(band) begin
        if (dut.state == 4'd6) begin
            band_steps++;
            band_interval = cycle - band_last;
        end
        band_last = cycle;
    end

    always @(trk) begin
        if (dut.state == 4'd8) begin
            trk_steps++;
            trk_interval = cycle - trk_last;
        end
        trk_last = cycle;
    end

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    task automatic expect_value(input string name, input int value, input int wanted);
        if (value != wanted) begin
            $display("FAIL %s = %0d, expected %0d", name, value, wanted);
            failures++;
        end else begin
            $display("check %s = %0d", name, value);
        end
    endtask

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        @(posedge ref_clk);
        #500;
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(posedge ref_clk);
        #500;
        reg_we   = 1'b0;
        reg_addr = 4'd8;
    endtask

    // Cycles until the state is reached, -1 if not within limit
    task automatic wait_state(input int wanted, input int limit, output int cycles);
        int start;
        start = cycle;
        cycles = -1;
        while (cycle - start < limit) begin
            @(negedge ref_clk);
            #100;
            if (dut.state == 4'(wanted)) begin
                cycles = cycle - start;
                return;
            end
        end
    endtask

    task automatic write_word(input int nint, input int frac);
        write(4'd1, 16'(nint));
        write(4'd2, frac[15:0]);
        write(4'd3, {12'd0, frac[19:16]});
        write(4'd4, 16'd0);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        int cycles;
        int bias, osc, preset_cycles, search, close_cycles, lock_cycles, trim_cycles;
        int word, step, largest;
        bit preset_seen;

        failures  = 0;
        cycle     = 0;
        in_window = 1'b1;
        signature = 1'b0;
        reg_we    = 1'b0;
        reg_addr  = 4'd8;
        reg_wdata = 16'd0;
        mon_hi    = 1'b0;
        mon_lo    = 1'b0;
        rst_n     = 1'b0;
        #10500 rst_n = 1'b1;

        // Lock from reset with the reset word, N = 15.6
        wait_state(1, 10, cycles);
        wait_state(2, 20, bias);
        wait_state(3, 20, osc);
        wait_state(4, 100, preset_cycles);
        wait_state(5, 400, search);
        expect_value("band after search", band, 30);
        expect_value("search count", dut.search_count, 252);
        wait_state(6, 20, close_cycles);
        wait_state(7, 200, lock_cycles);
        expect_value("lock after close", lock, 1);
        wait_state(8, 400, trim_cycles);
        expect_value("BIAS cycles", bias, 8);
        expect_value("OSC_ON cycles", osc, 8);
        expect_value("PRESET cycles", preset_cycles, 50);
        expect_value("SEARCH cycles", search, 164);
        expect_value("CLOSE cycles", close_cycles, 4);
        expect_value("LOCK cycles", lock_cycles, 65);
        expect_value("TRIM cycles", trim_cycles, 226);
        expect_value("trim after search", trim, 89);
        expect_value("lock from reset release", first_lock, 300);

        // Divider on the first VCO edge after a rising edge, PFDs 2 ns later
        expect_value("div_rst_n within a VCO period of the rising edge",
                     int'(div_release) - 4000 * ((int'(div_release) - 2000) / 4000) - 2000 < 259,
                     1);
        expect_value("pfd_rst_n after divider edge (ps)",
                     int'(pfd_release) - 4000 * ((int'(div_release) - 2000) / 4000) - 2000, 2000);

        // False lock in run: the closing reruns without a preset
        signature   = 1'b1;
        preset_seen = 1'b0;
        wait_state(5, 20, cycles);
        expect_value("false lock to CLOSE", cycles, 10);
        signature = 1'b0;
        while (dut.state != 4'd6) begin
            @(negedge ref_clk);
            #100;
            preset_seen |= preset;
        end
        expect_value("preset in rerun", preset_seen, 0);
        wait_state(8, 200, cycles);
        expect_value("relock after rerun", cycles, 65);
        expect_value("trim kept", trim, 89);
        reg_addr = 4'd8;
        #1 expect_value("STATUS false_lock_seen", reg_rdata[8], 1);

        // Four misses in sixteen: loss, then relock through LOCK
        in_window = 1'b0;
        wait_state(6, 20, cycles);
        in_window = 1'b1;
        expect_value("loss to LOCK", cycles, 6);
        #1 expect_value("STATUS loss", reg_rdata[5], 1);
        wait_state(8, 200, cycles);
        // The window comes back one cycle after LOCK is entered
        expect_value("relock after loss", cycles, 66);
        reg_addr = 4'd11;
        #1 expect_value("COUNTS losses", reg_rdata[7:0], 2);

        // A word within N/64 ramps at most word/2^17 a cycle
        write_word(15, 'h8cccd);
        largest = 0;
        word = dut.word;
        repeat (600) begin
            @(negedge ref_clk);
            #100;
            step = word - dut.word;
            if (step > largest)
                largest = step;
            word = dut.word;
        end
        expect_value("ramp end", dut.word, 'hf8cccd);
        expect_value("largest ramp step", largest, 'hf8cccd >> 17);
        expect_value("state after ramp", dut.state, 8);

        // A far word restarts at PRESET and searches again
        write_word(12, 'h4cccd);
        #1 expect_value("far word state", dut.state, 3);
        wait_state(5, 400, cycles);
        expect_value("band for N = 12.3", band, 17);
        wait_state(8, 800, cycles);

        // nint 8 fails, a good word in FAIL restarts
        write_word(8, 'h80000);
        wait_state(9, 10, cycles);
        expect_value("cal_fail for nint 8", cal_fail, 1);
        write_word(15, 'h9999a);
        #1 expect_value("restart from FAIL", dut.state, 3);
        wait_state(8, 800, cycles);
        expect_value("lock after FAIL", lock, 1);

        // Tracking in RUN steps at most once in 625 cycles, the band never.
        // The hold-off runs from the end of the search, 295 cycles before.
        trk_steps = 0;
        mon_hi = 1'b1;
        repeat (1400) @(negedge ref_clk);
        mon_hi = 1'b0;
        expect_value("tracking steps in 1400 cycles", trk_steps, 2);
        expect_value("tracking step interval", trk_interval, 625);
        expect_value("trk after steps", trk, 130);
        expect_value("band in RUN", band, 30);

        // Band steps before lock, and FAIL past band 0
        in_window = 1'b0;
        write_word(9, 'he6666);
        wait_state(5, 400, cycles);
        expect_value("band for N = 9.9", band, 7);
        mon_lo     = 1'b1;
        band_steps = 0;
        wait_state(9, 2000, cycles);
        mon_lo = 1'b0;
        expect_value("band steps to band 0", band_steps, 7);
        expect_value("band step interval", band_interval, 64);
        expect_value("band at FAIL", band, 0);
        reg_addr = 4'd11;
        #1 expect_value("COUNTS band steps", reg_rdata[15:8], 7);

        // Band override: no search, the band follows BAND_OVR
        write(4'd5, 16'd20);
        write(4'd0, 16'h037f);
        write_word(15, 'h9999a);
        wait_state(4, 100, cycles);
        wait_state(5, 10, cycles);
        expect_value("SEARCH cycles with override", cycles, 2);
        expect_value("band with override", band, 20);
        write(4'd0, 16'h033f);

        // No lock: FAIL 2500 cycles after the search
        write_word(12, 'h4cccd);
        wait_state(5, 400, cycles);
        wait_state(9, 3000, cycles);
        expect_value("time-out after search", cycles, 2500);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// Random inputs and register writes against invariants
// ----------------------------------------------------------------------------

module tb_random;

    logic        ref_clk;
    logic        ck_vco;
    logic        rst_n;
    logic        reg_we;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic [15:0] reg_rdata;
    logic        pa, pb, up_a, dn_a, up_b, dn_b, mon_hi, mon_lo, duty_hi;
    logic        bias_en, osc_en, preset, cp_en, trk_fast, div_rst_n, pfd_rst_n;
    logic        carry, swap, trim_half, lock, cal_fail;
    logic [5:0]  band;
    logic [7:0]  trk;
    logic [3:0]  nint_q;
    logic [15:0] sel;
    logic [6:0]  trim;

    int          failures;
    int          seed;
    int          window_odds;
    logic        lock_before;
    logic        closed_before;
    logic [3:0]  state;
    int          visits [10];
    int          visited;

    orpal_logic dut (
        .\ref      (ref_clk),
        .ck_vco    (ck_vco),
        .rst_n     (rst_n),
        .reg_we    (reg_we),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_rdata (reg_rdata),
        .pa        (pa),
        .pb        (pb),
        .up_a      (up_a),
        .dn_a      (dn_a),
        .up_b      (up_b),
        .dn_b      (dn_b),
        .mon_hi    (mon_hi),
        .mon_lo    (mon_lo),
        .duty_hi   (duty_hi),
        .bias_en   (bias_en),
        .osc_en    (osc_en),
        .preset    (preset),
        .cp_en     (cp_en),
        .band      (band),
        .trk       (trk),
        .trk_fast  (trk_fast),
        .div_rst_n (div_rst_n),
        .pfd_rst_n (pfd_rst_n),
        .nint_q    (nint_q),
        .carry     (carry),
        .sel       (sel),
        .swap      (swap),
        .trim      (trim),
        .trim_half (trim_half),
        .lock      (lock),
        .cal_fail  (cal_fail)
    );

    initial begin
        ref_clk = 1'b0;
        forever begin
            #2000 ref_clk = 1'b1;
            #2000 ref_clk = 1'b0;
        end
    end

    initial begin
        ck_vco = 1'b0;
        forever #131 ck_vco = ~ck_vco;
    end

    assign state = dut.state;

    task automatic fail(input string rule);
        if (failures < 20)
            $display("FAIL %0t %s: state %0d", $time, rule, state);
        failures++;
    endtask

    // Inputs change between the edges, mostly in the window
    always @(negedge ref_clk) begin
        #500;
        pa      = $urandom(seed) % 100 < window_odds;
        pb      = $urandom(seed) % 100 >= window_odds;
        up_a    = $urandom(seed) % 8 == 0;
        dn_a    = $urandom(seed) % 8 == 0;
        up_b    = $urandom(seed) % 8 == 0;
        dn_b    = $urandom(seed) % 4 == 0;
        mon_hi  = $urandom(seed) % 16 == 0;
        mon_lo  = $urandom(seed) % 16 == 0;
        duty_hi = $urandom(seed) % 2 == 0;
        reg_we  = $urandom(seed) % 200 == 0;
        reg_addr  = 4'($urandom(seed));
        reg_wdata = 16'($urandom(seed));
        if (reg_addr == 4'd0)
            reg_wdata = reg_wdata | 16'h0001;
        if ($urandom(seed) % 1000 == 0)
            window_odds = $urandom(seed) % 2 == 0 ? 100 : 90;
    end

    // Invariants on every falling edge, just before it
    always @(posedge ref_clk) begin
        #1500;
        if (rst_n) begin
            if (^{reg_rdata, bias_en, osc_en, preset, cp_en, band, trk, trk_fast, div_rst_n,
                  pfd_rst_n, nint_q, carry, sel, swap, trim, trim_half, lock, cal_fail} === 1'bx)
                fail("unknown output");
            if (state > 4'd9)
                fail("state code");
            if (lock && state != 4'd7 && state != 4'd8)
                fail("lock outside TRIM and RUN");
            if (cal_fail != (state == 4'd9))
                fail("cal_fail and FAIL");
            if (trk_fast != (state == 4'd3 || state == 4'd4))
                fail("trk_fast outside PRESET and SEARCH");
            if ((state == 4'd3 || state == 4'd4) && trk != 8'd128)
                fail("trk not mid-scale in calibration");
            if (preset && cp_en)
                fail("preset with the cells on");
            // The release flops open the loop one cycle after the state does
            if (cp_en && !(state >= 4'd5 && state <= 4'd8) && !closed_before)
                fail("cells on with the loop open");
            if (pfd_rst_n != cp_en)
                fail("PFD release and cells apart");
            if (swap && !lock_before)
                fail("swap without lock");
            if (trim_half && state != 4'd7)
                fail("trim_half outside TRIM");
            if (bias_en != (state != 4'd0) || osc_en != (state != 4'd0 && state != 4'd1))
                fail("bias or oscillator enable");
        end
        if (state <= 4'd9)
            visits[state]++;
        lock_before   = lock;
        closed_before = state >= 4'd5 && state <= 4'd8;
    end

    initial begin
        failures    = 0;
        seed        = 11;
        window_odds = 100;
        lock_before   = 1'b0;
        closed_before = 1'b0;
        rst_n         = 1'b0;
        #10500 rst_n = 1'b1;
        repeat (4) begin
            repeat (10000) @(negedge ref_clk);
            #700 rst_n = 1'b0;
            #3000 rst_n = 1'b1;
        end
        // Every state must have been reached
        visited = 0;
        foreach (visits[code])
            visited += int'(visits[code] > 0);
        $display("cycles in states 0 to 9: %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", visits[0],
                 visits[1], visits[2], visits[3], visits[4], visits[5], visits[6], visits[7],
                 visits[8], visits[9]);
        if (visited != 10)
            fail("states not reached");
        else
            $display("check every state reached");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// ----------------------------------------------------------------------------
// sequencer.sv    start-up, closing, lock and failure states
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module sequencer (
    input  logic       ref_clk,
    input  logic       rst_n,

    // Control
    input  logic       enable,
    input  logic       relock_en,
    input  logic       trim_en,
    input  logic       trim_ovr_en,
    input  logic [3:0] nint,
    input  logic       apply,
    input  logic       apply_far,

    // Events
    input  logic       search_done,
    input  logic       locked,
    input  logic       loss,
    input  logic       false_lock,
    input  logic       end_fail,
    input  logic       trim_done,

    // State and analog enables
    output logic [3:0] state,
    output logic       bias_en,
    output logic       osc_en,
    output logic       preset,
    output logic       calibrating,
    output logic       close,
    output logic       closed,
    output logic       lock,
    output logic       cal_fail,
    output logic       loss_event,

    // Module enables
    output logic       searching,
    output logic       band_stepping,
    output logic       tracking,
    output logic       trimming,
    output logic       trim_tracking,
    output logic       ramping
);

    localparam logic [3:0] RESET  = 4'd0;
    localparam logic [3:0] BIAS   = 4'd1;
    localparam logic [3:0] OSC_ON = 4'd2;
    localparam logic [3:0] PRESET = 4'd3;
    localparam logic [3:0] SEARCH = 4'd4;
    localparam logic [3:0] CLOSE  = 4'd5;
    localparam logic [3:0] LOCK   = 4'd6;
    localparam logic [3:0] TRIM   = 4'd7;
    localparam logic [3:0] RUN    = 4'd8;
    localparam logic [3:0] FAIL   = 4'd9;

    // Cycle counts
    localparam logic [11:0] BIAS_CYCLES   = 12'd8;
    localparam logic [11:0] OSC_CYCLES    = 12'd8;
    localparam logic [11:0] PRESET_CYCLES = 12'd50;
    localparam logic [11:0] CLOSE_HOLD    = 12'd2;
    localparam logic [11:0] CLOSE_CYCLES  = 12'd4;
    localparam logic [11:0] LOCK_TIMEOUT  = 12'd2500;

    logic [3:0]  next;
    logic [11:0] count;
    logic [11:0] next_count;
    logic        restart;
    logic        rerun;
    logic        next_rerun;
    logic        next_lock;
    logic        lost;
    logic        loop_closed;
    logic        next_closed;
    logic        armed;
    logic        next_armed;
    logic        trimmed;
    logic [11:0] waited;

    assign loop_closed = state == LOCK || state == TRIM || state == RUN;
    assign lost        = lock && loss;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    always_comb begin
        next       = state;
        next_rerun = rerun;
        restart    = 1'b0;

        case (state)
            RESET:  if (enable) next = BIAS;
            BIAS:   if (count == BIAS_CYCLES - 12'd1) next = OSC_ON;
            OSC_ON: if (count == OSC_CYCLES - 12'd1) next = PRESET;
            PRESET: if (nint < 4'd9)
                        next = FAIL;
                    else if (count == PRESET_CYCLES - 12'd1)
                        next = SEARCH;
            SEARCH: if (search_done) begin
                        next       = CLOSE;
                        next_rerun = 1'b0;
                    end
            CLOSE:  if (count == CLOSE_CYCLES - 12'd1) next = LOCK;
            LOCK:   if (locked) next = trim_en && !trim_ovr_en && !trimmed ? TRIM : RUN;
            TRIM:   if (lost && relock_en)
                        next = LOCK;
                    else if (trim_done)
                        next = RUN;
            RUN:    if (relock_en && (lost || !lock)) next = LOCK;
            default: ;
        endcase

        // A false lock reruns the closing without a preset
        if (loop_closed && false_lock) begin
            next       = CLOSE;
            next_rerun = 1'b1;
        end

        if (state == LOCK && end_fail)
            next = FAIL;
        if (armed && waited == LOCK_TIMEOUT - 12'd1 && !(state == LOCK && locked))
            next = FAIL;

        // APPLY restarts a search in progress, a failure, and a far word
        if (apply && (state == PRESET || state == SEARCH || state == FAIL
                      || ((state == CLOSE || loop_closed) && apply_far))) begin
            next    = PRESET;
            restart = 1'b1;
        end

        if (!enable)
            next = RESET;
    end

    assign next_count  = next != state || restart ? 12'd0
                       : count == 12'hfff ? count : count + 12'd1;
    assign next_closed = next == LOCK || next == TRIM || next == RUN;

    // Lock holds from its declaration until a loss or the loop opens
    always_comb begin
        next_lock = lock;
        if (state == LOCK && next != LOCK && next_closed)
            next_lock = 1'b1;
        if (lost || !next_closed || (loop_closed && false_lock))
            next_lock = 1'b0;
    end

    // The lock time-out runs from the end of the search to the first lock
    always_comb begin
        next_armed = armed;
        if (state == SEARCH && next == CLOSE)
            next_armed = 1'b1;
        if (next_lock || next == FAIL || next == RESET || next == PRESET)
            next_armed = 1'b0;
    end

    // ------------------------------------------------------------------------
    // State and outputs
    // ------------------------------------------------------------------------

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= RESET;
            count         <= '0;
            rerun         <= 1'b0;
            armed         <= 1'b0;
            waited        <= '0;
            trimmed       <= 1'b0;
            lock          <= 1'b0;
            loss_event    <= 1'b0;
            bias_en       <= 1'b0;
            osc_en        <= 1'b0;
            preset        <= 1'b0;
            calibrating   <= 1'b0;
            close         <= 1'b0;
            closed        <= 1'b0;
            cal_fail      <= 1'b0;
            searching     <= 1'b0;
            band_stepping <= 1'b0;
            tracking      <= 1'b0;
            trimming      <= 1'b0;
            trim_tracking <= 1'b0;
            ramping       <= 1'b0;
        end else begin
            state      <= next;
            count      <= next_count;
            rerun      <= next_rerun;
            armed      <= next_armed;
            waited     <= next_armed && armed ? waited + 12'd1 : 12'd0;

            // The trim search runs once a calibration, so relocks keep the code
            if (next == PRESET || next == RESET)
                trimmed <= 1'b0;
            else if (state == TRIM && next == RUN)
                trimmed <= 1'b1;
            lock       <= next_lock;
            loss_event <= lost || (lock && loop_closed && false_lock);

            bias_en       <= next != RESET;
            osc_en        <= next != RESET && next != BIAS;
            preset        <= next == PRESET || next == SEARCH
                             || (next == CLOSE && !next_rerun && next_count < CLOSE_HOLD);
            calibrating   <= next == PRESET || next == SEARCH;
            close         <= next_closed || (next == CLOSE && next_count >= CLOSE_HOLD);
            closed        <= next_closed;
            cal_fail      <= next == FAIL;
            searching     <= next == SEARCH;
            band_stepping <= next == LOCK;
            tracking      <= next == LOCK || next == RUN;
            trimming      <= next == TRIM;
            trim_tracking <= next == RUN;
            ramping       <= next == CLOSE || next_closed;
        end
    end

endmodule

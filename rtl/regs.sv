// ----------------------------------------------------------------------------
// regs.sv    register file, shadow word and status
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module regs (
    input  logic        ref_clk,
    input  logic        rst_n,

    // Register port
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    // Control fields
    output logic        enable,
    output logic        cancel_en,
    output logic        lut_en,
    output logic        dwa_en,
    output logic        swap_en,
    output logic        relock_en,
    output logic        band_ovr_en,
    output logic        trim_ovr_en,
    output logic        track_en,
    output logic        trim_en,
    output logic [5:0]  band_ovr,
    output logic [6:0]  trim_ovr,

    // Shadow word and APPLY
    output logic [23:0] word,
    output logic        apply,
    output logic        apply_far,
    input  logic        searching,

    // Status sources
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        loss_event,
    input  logic        cal_fail,
    input  logic        trk_end,
    input  logic        false_lock,
    input  logic        band_step,
    input  logic [5:0]  band,
    input  logic [6:0]  trim,
    input  logic [7:0]  trk,
    input  logic [9:0]  search_count
);

    localparam logic [3:0] ADDR_CTRL      = 4'd0;
    localparam logic [3:0] ADDR_NINT      = 4'd1;
    localparam logic [3:0] ADDR_FRAC_LO   = 4'd2;
    localparam logic [3:0] ADDR_FRAC_HI   = 4'd3;
    localparam logic [3:0] ADDR_APPLY     = 4'd4;
    localparam logic [3:0] ADDR_BAND_OVR  = 4'd5;
    localparam logic [3:0] ADDR_TRIM_OVR  = 4'd6;
    localparam logic [3:0] ADDR_STATUS    = 4'd8;
    localparam logic [3:0] ADDR_BAND_TRIM = 4'd9;
    localparam logic [3:0] ADDR_TRACK     = 4'd10;
    localparam logic [3:0] ADDR_COUNTS    = 4'd11;
    localparam logic [3:0] ADDR_SEARCH    = 4'd12;

    localparam logic [9:0]  CTRL_RESET = 10'h33f;
    localparam logic [23:0] WORD_RESET = 24'hf9999a;

    logic [9:0]  ctrl;
    logic [3:0]  staged_nint;
    logic [15:0] staged_frac_lo;
    logic [3:0]  staged_frac_hi;
    logic [23:0] staged;
    logic [23:0] search_word;
    logic [24:0] distance;
    logic        loss_seen;
    logic        false_lock_seen;
    logic [7:0]  loss_count;
    logic [7:0]  step_count;

    assign enable      = ctrl[0];
    assign cancel_en   = ctrl[1];
    assign lut_en      = ctrl[2];
    assign dwa_en      = ctrl[3];
    assign swap_en     = ctrl[4];
    assign relock_en   = ctrl[5];
    assign band_ovr_en = ctrl[6];
    assign trim_ovr_en = ctrl[7];
    assign track_en    = ctrl[8];
    assign trim_en     = ctrl[9];

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------

    assign staged = {staged_nint, staged_frac_hi, staged_frac_lo};
    assign apply  = reg_we && reg_addr == ADDR_APPLY;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl           <= CTRL_RESET;
            staged_nint    <= WORD_RESET[23:20];
            staged_frac_hi <= WORD_RESET[19:16];
            staged_frac_lo <= WORD_RESET[15:0];
            word           <= WORD_RESET;
            band_ovr       <= 6'd32;
            trim_ovr       <= 7'd64;
        end else begin
            if (reg_we) begin
                case (reg_addr)
                    ADDR_CTRL:     ctrl           <= reg_wdata[9:0];
                    ADDR_NINT:     staged_nint    <= reg_wdata[3:0];
                    ADDR_FRAC_LO:  staged_frac_lo <= reg_wdata;
                    ADDR_FRAC_HI:  staged_frac_hi <= reg_wdata[3:0];
                    ADDR_BAND_OVR: band_ovr       <= reg_wdata[5:0];
                    ADDR_TRIM_OVR: trim_ovr       <= reg_wdata[6:0];
                    default: ;
                endcase
            end
            if (apply)
                word <= staged;
        end
    end

    // ------------------------------------------------------------------------
    // Distance from the word of the last search
    // ------------------------------------------------------------------------

    // A new word more than N/64 from the searched one, or an integer word
    // below 9, needs a new band search.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            search_word <= WORD_RESET;
        else if (searching)
            search_word <= word;
    end

    assign distance  = staged >= search_word ? {1'b0, staged - search_word}
                                             : {1'b0, search_word - staged};
    assign apply_far = distance > {7'd0, search_word[23:6]} || staged_nint < 4'd9;

    // ------------------------------------------------------------------------
    // Status
    // ------------------------------------------------------------------------

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            loss_seen       <= 1'b0;
            false_lock_seen <= 1'b0;
            loss_count      <= '0;
            step_count      <= '0;
        end else begin
            if (loss_event)
                loss_seen <= 1'b1;
            else if (apply)
                loss_seen <= 1'b0;
            if (false_lock)
                false_lock_seen <= 1'b1;
            if (loss_event && loss_count != 8'hff)
                loss_count <= loss_count + 8'd1;
            if (band_step && step_count != 8'hff)
                step_count <= step_count + 8'd1;
        end
    end

    // Read-back
    always_comb begin
        case (reg_addr)
            ADDR_CTRL:      reg_rdata = {6'd0, ctrl};
            ADDR_NINT:      reg_rdata = {12'd0, staged_nint};
            ADDR_FRAC_LO:   reg_rdata = staged_frac_lo;
            ADDR_FRAC_HI:   reg_rdata = {12'd0, staged_frac_hi};
            ADDR_BAND_OVR:  reg_rdata = {10'd0, band_ovr};
            ADDR_TRIM_OVR:  reg_rdata = {9'd0, trim_ovr};
            ADDR_STATUS:    reg_rdata = {7'd0, false_lock_seen, trk_end, cal_fail, loss_seen,
                                         lock, state};
            ADDR_BAND_TRIM: reg_rdata = {1'b0, trim, 2'd0, band};
            ADDR_TRACK:     reg_rdata = {8'd0, trk};
            ADDR_COUNTS:    reg_rdata = {step_count, loss_count};
            ADDR_SEARCH:    reg_rdata = {6'd0, search_count};
            default:        reg_rdata = 16'd0;
        endcase
    end

endmodule

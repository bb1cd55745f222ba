// -----------------------------------------------------------------------------
// varlift_ctrl.sv  Transition sequencer and t_E calibration
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module varlift_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] precharge,
    input  logic       peak,
    input  logic       dec,
    input  logic       done,
    output logic       gt_on,
    output logic       gb_on,
    output logic       bt_on,
    output logic       bb_on,
    output logic       tie_on,
    output logic       clk_req,
    output logic       sen_en,
    output logic       sen_az,
    output logic       sen_sela,
    output logic       sen_side,
    output logic       stb_en,
    output logic [1:0] tap,
    output logic       blank,
    output logic       settle_start,
    output logic [5:0] te_code,
    output logic       ready
);

    // =========================================================================
    // States
    // =========================================================================

    typedef enum logic [3:0] {
        START     = 4'd0,
        HOLD      = 4'd1,
        ARM       = 4'd2,
        WAIT_LOW  = 4'd3,
        WAIT_PEAK = 4'd4,
        ZERO      = 4'd5,
        SHORT     = 4'd6,
        BATTERY   = 4'd7,
        SETTLE    = 4'd8,
        FLIP      = 4'd9,
        RELEASE   = 4'd10
    } state_t;

    localparam logic [6:0] ZERO_LAST    = 7'd16;
    localparam logic [6:0] AZ_LAST      = 7'd15;
    // The settle timer also times the arming wait after the blank, with the
    // clock stopped. RELEASE holds its start low for 8 clocks so that DONE has
    // fallen before the controller waits on it again.
    localparam logic [6:0] RELEASE_LAST = 7'd7;
    localparam logic [6:0] CAL_FLIP     = 7'd84;

    state_t     state, next;
    logic [6:0] count;
    logic       half;
    logic [2:0] level;
    logic [5:0] result;
    logic [2:0] trial;
    logic       calibrating;

    // =========================================================================
    // Reset synchroniser
    // =========================================================================

    // Release is synchronised because the clock runs while reset is held.
    logic reset_meta, reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // =========================================================================
    // Wake request
    // =========================================================================

    logic wait_done, wait_peak, wait_low;
    logic waiting, wake, wake_meta, wake_sync;
    logic request_set, running;

    assign waiting = wait_done | wait_peak | wait_low;
    assign wake    = (wait_done & done) | (wait_peak & peak) | (wait_low & ~peak);

    // The first two edges after a wake may be a runt, so only these flops
    // take them. Both clear on the edge that leaves the wait, so a wait that
    // follows at once (ARM to WAIT_PEAK) starts clean.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
        end else begin
            wake_meta <= waiting & wake & (next == state);
            wake_sync <= waiting & wake_meta & (next == state);
        end
    end

    assign running     = !(state == HOLD || state == ARM || state == SETTLE
                           || state == WAIT_PEAK || state == WAIT_LOW);
    assign request_set = ~reset_n | wake;

    // Cleared on the falling edge so the gate enable moves only while CLK is
    // low. Reset sets it, which keeps the clock alive for the synchroniser.
    always_ff @(negedge clk or posedge request_set) begin
        if (request_set)
            clk_req <= 1'b1;
        else
            clk_req <= running | wake_meta | wake_sync;
    end

    // =========================================================================
    // Peak synchroniser
    // =========================================================================

    logic peak_meta, peak_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            peak_meta <= 1'b0;
            peak_sync <= 1'b0;
        end else begin
            peak_meta <= peak;
            peak_sync <= peak_meta;
        end
    end

    // =========================================================================
    // Phase lengths
    // =========================================================================

    logic [5:0] code;
    logic [4:0] code_div3;
    logic [1:0] third;
    logic [6:0] whole;
    logic [7:0] two_te;
    logic [9:0] short_eighths;

    assign calibrating = !ready;
    assign code        = calibrating ? (result | (6'b100000 >> trial)) : te_code;

    // t_E = whole + third / 3 clocks, and two_te is the whole part of 2 t_E
    assign code_div3     = 5'(code / 6'd3);
    assign third         = 2'(code - 6'(code_div3) * 6'd3);
    assign whole         = 7'd43 + 7'(code_div3);
    assign two_te        = {whole, 1'b0} + 8'(third == 2'd2);
    assign short_eighths = 10'(whole) * 10'(3'd7 - level);

    // Each phase ends on the edge after the count reaches its last value.
    logic [6:0] last;
    logic       expired, skip_extract;

    always_comb begin
        case (state)
            RELEASE: last = RELEASE_LAST;
            ZERO:    last = ZERO_LAST;
            SHORT:   last = calibrating ? whole + 7'd1 : 7'(short_eighths >> 3) - 7'd1;
            BATTERY: last = 7'(two_te - 8'd2);
            FLIP:    last = calibrating ? CAL_FLIP : 7'(two_te - 8'd4);
            default: last = 7'd0;
        endcase
    end

    assign expired      = count >= last;
    assign skip_extract = !calibrating && level == 3'd7;

    // =========================================================================
    // Next state
    // =========================================================================

    always_comb begin
        next = state;
        case (state)
            START:     next = HOLD;
            HOLD:      if (wake_sync) next = RELEASE;
            RELEASE:   if (expired) next = ARM;
            ARM:       if (wake_sync) next = state_t'(peak_sync ? WAIT_LOW : WAIT_PEAK);
            WAIT_LOW:  if (wake_sync) next = RELEASE;
            WAIT_PEAK: if (wake_sync) next = ZERO;
            ZERO:      if (expired) next = state_t'(skip_extract ? SETTLE : SHORT);
            SHORT:     if (expired) next = BATTERY;
            BATTERY:   if (expired || (count != 7'd0 && dec)) next = SETTLE;
            SETTLE:    if (wake_sync) next = FLIP;
            FLIP:      if (expired) next = HOLD;
            default:   next = HOLD;
        endcase
    end

    logic flip_end, decide, half_next;

    assign flip_end  = state == FLIP && next == HOLD;
    assign decide    = state == SHORT && next == BATTERY && calibrating;
    assign half_next = half ^ flip_end;

    // =========================================================================
    // Step clock
    // =========================================================================

    // Registers other than the count and the synchronisers change only on a
    // state change, at the auto-zero end and one clock into a short phase or
    // flip, so they run from a gated clock to save clock-pin energy.
    logic step, step_clk;

    assign step = next != state
                  || (state == ZERO && count == AZ_LAST)
                  || ((state == SHORT || state == FLIP) && count == 7'd0);

    varlift_step_gate step_gate (
        .clk    (clk),
        .enable (step),
        .gclk   (step_clk)
    );

    // =========================================================================
    // Sequencer registers
    // =========================================================================

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            count <= 7'd0;
        else if (next != state || !running)
            count <= 7'd0;
        else if (count != 7'h7f)
            count <= count + 7'd1;
    end

    always_ff @(posedge step_clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= START;
            half      <= 1'b0;
            level     <= 3'd0;
            result    <= 6'd0;
            trial     <= 3'd0;
            te_code   <= 6'd0;
            ready     <= 1'b0;
            wait_done <= 1'b0;
            wait_peak <= 1'b0;
            wait_low  <= 1'b0;
        end else begin
            state <= next;
            half  <= half_next;

            if (state == WAIT_PEAK && next == ZERO)
                level <= precharge;

            // Search step
            if (decide && (dec ^ half))
                result <= code;

            if (flip_end && calibrating) begin
                if (trial == 3'd5) begin
                    ready   <= 1'b1;
                    te_code <= result;
                end else begin
                    trial <= trial + 3'd1;
                end
            end

            wait_done <= next == HOLD || next == ARM || next == SETTLE;
            wait_peak <= next == WAIT_PEAK;
            wait_low  <= next == WAIT_LOW;
        end
    end

    // =========================================================================
    // Switch and sensor outputs
    // =========================================================================

    logic ground_both, battery_side, gt_next, gb_next;

    assign ground_both  = next == SHORT || next == FLIP;
    assign battery_side = next == BATTERY;
    assign gt_next      = half_next | ground_both;
    assign gb_next      = !half_next | ground_both;

    always_ff @(posedge step_clk or negedge reset_n) begin
        if (!reset_n) begin
            gt_on        <= 1'b0;
            gb_on        <= 1'b1;
            bt_on        <= 1'b0;
            bb_on        <= 1'b0;
            tie_on       <= 1'b0;
            sen_en       <= 1'b0;
            sen_az       <= 1'b0;
            sen_sela     <= 1'b0;
            sen_side     <= 1'b0;
            tap          <= 2'd0;
            blank        <= 1'b1;
            settle_start <= 1'b0;
        end else begin
            gt_on <= gt_next;
            gb_on <= gb_next;

            // Interlock on each node
            bt_on <= battery_side & !half_next & !gt_next;
            bb_on <= battery_side &  half_next & !gb_next;

            tie_on <= (next == SHORT || next == BATTERY || next == SETTLE || next == FLIP)
                      && (tie_on || state == SHORT || state == FLIP);

            sen_en   <= next == ZERO || next == SHORT || next == BATTERY;
            sen_az   <= next == ZERO && !(state == ZERO && count >= AZ_LAST);
            sen_sela <= calibrating && (next == ZERO || next == SHORT);
            sen_side <= half_next;
            tap      <= (calibrating && (next == ZERO || next == SHORT)) ? third : 2'd0;

            blank        <= !(next == RELEASE || next == ARM || next == WAIT_LOW
                              || next == WAIT_PEAK);
            settle_start <= next == HOLD || next == ARM || next == SETTLE;
        end
    end

    // =========================================================================
    // Strobe enable
    // =========================================================================

    // Changed on the falling edge only, so CLK AND stb_en never gives a runt.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            stb_en <= 1'b0;
        else
            stb_en <= state == BATTERY
                      || (state == SHORT && calibrating && count == whole - 7'd1);
    end

endmodule

// =============================================================================
// Step clock gate
// =============================================================================

module varlift_step_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 icg (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gclk)
    );
`else
    logic open;

    always_latch
        if (!clk)
            open <= enable;

    assign gclk = clk & open;
`endif

endmodule

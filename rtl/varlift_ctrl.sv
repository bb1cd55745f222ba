// -----------------------------------------------------------------------------
// varlift_ctrl.sv  Transition sequencer and t_E calibration
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module varlift_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bias_ok,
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
    output logic       settle_short,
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
        RELEASE   = 4'd10,
        FLIP_ZERO = 4'd11
    } state_t;

    localparam logic [6:0] ZERO_LAST    = 7'd16;
    localparam logic [6:0] AZ_LAST      = 7'd15;
    // The settle timer also times the arming wait after the blank, with the
    // clock stopped. RELEASE holds its start low for 8 clocks so that DONE has
    // fallen before the controller waits on it again.
    localparam logic [6:0] RELEASE_LAST = 7'd7;

    state_t     state, next;
    logic [6:0] count;
    logic       half;
    logic [2:0] level;
    logic [5:0] result;
    logic [2:0] trial;
    logic       calibrating;
    logic       drain;
    logic       primed;

    // =========================================================================
    // Reset synchroniser
    // =========================================================================

    // RST_N and BIAS_OK both reset at once. The release is synchronised on
    // the clock that the release itself requests.
    logic reset_in, reset_meta, reset_n;

    assign reset_in = rst_n & bias_ok;

    always_ff @(posedge clk or negedge reset_in) begin
        if (!reset_in) begin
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
    logic request, running;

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

    assign running = !(state == HOLD || state == ARM || state == SETTLE
                       || state == WAIT_PEAK || state == WAIT_LOW);

    // Cleared on the falling edge so the gate enable moves only while CLK is
    // low. The clock stays off through a reset and is requested from its
    // release until the synchroniser has passed it, which the first falling
    // edge takes over before reset_n rises.
    always_ff @(negedge clk or posedge wake) begin
        if (wake)
            request <= 1'b1;
        else
            request <= ~reset_n | running | wake_meta | wake_sync;
    end

    assign clk_req = reset_in & (request | ~reset_n);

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
            RELEASE:   last = RELEASE_LAST;
            ZERO:      last = ZERO_LAST;
            FLIP_ZERO: last = ZERO_LAST;
            SHORT:     last = drain ? whole - 7'd1
                            : calibrating ? whole + 7'd1
                            : 7'(short_eighths >> 3) - 7'd1;
            BATTERY:   last = drain ? (whole >> 1) - 7'd1 : whole + 7'd7;
            FLIP:      last = 7'(two_te - 8'd4);
            default:   last = 7'd0;
        endcase
    end

    assign expired      = count >= last;
    assign skip_extract = !calibrating && level == 3'd7;

    // v_PZ read against the half's polarity at the flip strobe
    logic reversed;

    assign reversed = !(dec ^ half);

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
            WAIT_PEAK: if (wake_sync) next = state_t'(primed ? ZERO : HOLD);
            ZERO:      if (expired) next = state_t'(skip_extract ? SETTLE : SHORT);
            SHORT:     if (expired) next = BATTERY;
            BATTERY:   if (expired || (count != 7'd0 && dec))
                           next = state_t'(drain ? HOLD : SETTLE);
            SETTLE:    if (wake_sync) next = state_t'(calibrating ? ZERO : FLIP_ZERO);
            FLIP_ZERO: if (expired) next = FLIP;
            FLIP:      if (expired || (count == 7'd1 && reversed)) next = HOLD;
            default:   next = HOLD;
        endcase
    end

    logic flip_end, drain_turn, drain_end, drain_next, decide, half_next;

    // The drain-back takes over the other half at its battery phase, so the
    // interlock equations below give the mirrored switches.
    assign flip_end   = state == FLIP && next == HOLD;
    assign drain_turn = drain && state == SHORT && next == BATTERY;
    assign drain_end  = drain && state == BATTERY && next == HOLD;
    assign drain_next = (next == ZERO || next == SHORT || next == BATTERY)
                        && (drain || state == SETTLE);
    assign decide     = state == SHORT && next == BATTERY && calibrating && !drain;
    assign half_next  = half ^ flip_end ^ drain_turn;

    // =========================================================================
    // Step clock
    // =========================================================================

    // Registers other than the count and the synchronisers change only on a
    // state change, at the auto-zero end and one clock into a short phase or
    // flip, so they run from a gated clock to save clock-pin energy.
    logic step, step_clk;

    assign step = next != state
                  || ((state == ZERO || state == FLIP_ZERO) && count == AZ_LAST)
                  || ((state == SHORT || state == FLIP) && count == 7'd0)
                  || (state == FLIP && count == 7'd1);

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
            drain     <= 1'b0;
            primed    <= 1'b0;
            wait_done <= 1'b0;
            wait_peak <= 1'b0;
            wait_low  <= 1'b0;
        end else begin
            state <= next;
            half  <= half_next;
            drain <= drain_next;

            // The first peak after a reset only arms the detector again
            if (state == WAIT_PEAK && next == HOLD)
                primed <= 1'b1;

            if (state == WAIT_PEAK && next == ZERO)
                level <= precharge;

            // Search step
            if (decide && (dec ^ half))
                result <= code;

            if (drain_end) begin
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

    logic first_flip, flip_read, select_a;

    // The flip's decision is taken on its second edge, so that a late tap-2
    // strobe at the slow corner still settles first, and the sensor stays on
    // until then.
    assign first_flip = next == FLIP && state == FLIP_ZERO;
    assign flip_read  = first_flip || (state == FLIP && next == FLIP && count == 7'd0);
    assign select_a   = (calibrating && !drain_next && (next == ZERO || next == SHORT))
                        || next == FLIP_ZERO || flip_read;

    always_ff @(posedge step_clk or negedge reset_n) begin
        if (!reset_n) begin
            gt_on        <= 1'b1;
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
            settle_short <= 1'b0;
        end else begin
            gt_on <= gt_next;
            gb_on <= gb_next;

            // Interlock on each node
            bt_on <= battery_side & !half_next & !gt_next;
            bb_on <= battery_side &  half_next & !gb_next;

            // From one clock into the first short until the transfer ends
            tie_on <= !(next == HOLD || next == START)
                      && (tie_on || state == SHORT || state == FLIP);

            sen_en   <= next == ZERO || next == SHORT || next == BATTERY
                        || next == FLIP_ZERO || flip_read;
            sen_az   <= (next == ZERO || next == FLIP_ZERO)
                        && !((state == ZERO || state == FLIP_ZERO) && count >= AZ_LAST);
            sen_sela <= select_a;
            sen_side <= half_next;

            // Tap 2 at a flip strobes 2/3 of a clock after both grounds close
            tap <= !select_a ? 2'd0
                 : (next == FLIP_ZERO || next == FLIP) ? 2'd2
                 : third;

            blank        <= !(next == RELEASE || next == ARM || next == WAIT_LOW
                              || next == WAIT_PEAK);
            settle_start <= next == HOLD || next == ARM || next == SETTLE;
            settle_short <= next == ARM;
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
                      || (state == SHORT && calibrating && !drain && count == whole - 7'd1)
                      || (state == FLIP_ZERO && count == ZERO_LAST);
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

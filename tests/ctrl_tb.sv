// -----------------------------------------------------------------------------
// ctrl_tb.sv  Self-checking testbench for varlift_ctrl
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module ctrl_tb;

    // =========================================================================
    // Constants and controls
    // =========================================================================

    localparam real T        = 62.5;
    localparam real HALF     = 31.25;
    localparam real NEVER    = 1.0e12;
    localparam real EPS      = 0.01;

    integer failures        = 0;
    integer unknown_outputs = 0;
    integer checks          = 0;
    integer seed            = 20240611;

    // 0: source started low on the request, 1: free-running pin AND clk_req,
    // 2: as 0 with a 2 ns runt right after the request, 3: runts of 1 to 3 ns
    // on the first two edges, at phase runt_phase of 16
    integer clock_mode   = 0;
    integer runt_phase   = 0;
    integer peak_mode    = 0;
    integer timer_mode   = 0;
    real    peak_delay   = 200000.0;
    real    settle_nom   = 128000.0;
    real    t_true       = 3000.0;
    real    t_rev        = 2000.0;
    real    dec_delay_a  = 20.0;
    real    dec_delay_b  = 20.0;
    real    dec_delay_f  = 10.0;
    integer flip_reverse = 0;
    integer silent       = 0;

    // =========================================================================
    // Device under test
    // =========================================================================

    reg        rst_n;
    reg        bias_ok = 1'b1;
    reg  [2:0] precharge = 3'd0;
    reg        peak = 1'b0;
    reg        dec = 1'b0;
    reg        done = 1'b0;
    wire       clk;

    wire       gt_on, gb_on, bt_on, bb_on, tie_on, clk_req;
    wire       sen_en, sen_az, sen_sela, sen_side, stb_en;
    wire [1:0] tap;
    wire       blank, settle_start, settle_short, ready;
    wire [5:0] te_code;

    varlift_ctrl dut (
        .clk(clk), .rst_n(rst_n), .bias_ok(bias_ok), .precharge(precharge), .peak(peak),
        .dec(dec), .done(done), .gt_on(gt_on), .gb_on(gb_on), .bt_on(bt_on), .bb_on(bb_on),
        .tie_on(tie_on), .clk_req(clk_req), .sen_en(sen_en), .sen_az(sen_az),
        .sen_sela(sen_sela), .sen_side(sen_side), .stb_en(stb_en), .tap(tap),
        .blank(blank), .settle_start(settle_start), .settle_short(settle_short),
        .te_code(te_code), .ready(ready)
    );

    wire [22:0] outputs  = {gt_on, gb_on, bt_on, bb_on, tie_on, clk_req, sen_en, sen_az,
                            sen_sela, sen_side, stb_en, tap, blank, settle_start,
                            settle_short, te_code, ready};
    wire        both     = gt_on & gb_on;
    wire        battery  = bt_on | bb_on;
    wire        in_reset = rst_n !== 1'b1 || bias_ok !== 1'b1;

    // Both grounds on, blank high, all else off
    localparam logic [22:0] RESET_OUTPUTS = {2'b11, 11'd0, 1'b1, 2'b00, 6'd0, 1'b0};

    // =========================================================================
    // Helpers
    // =========================================================================

    task automatic fail(input string what);
        begin
            failures = failures + 1;
            if (failures <= 40)
                $display("FAIL %0.3f ns: %0s", $realtime, what);
        end
    endtask

    task automatic expect_int(input string what, input integer got, input integer want);
        begin
            checks = checks + 1;
            if (got !== want)
                fail($sformatf("%0s = %0d, expected %0d", what, got, want));
        end
    endtask

    function integer whole_of(input integer code);
        whole_of = 43 + code / 3;
    endfunction

    function integer two_te_of(input integer code);
        two_te_of = (258 + 2 * code) / 3;
    endfunction

    function integer extract_limit(input integer code);
        extract_limit = whole_of(code) + 8;
    endfunction

    function integer drain_limit(input integer code);
        drain_limit = whole_of(code) / 2;
    endfunction

    function integer short_of(input integer code, input integer k);
        short_of = (whole_of(code) * (7 - k)) / 8;
    endfunction

    function real te_ns(input integer code);
        te_ns = (129.0 + code) * T / 3.0;
    endfunction

    function integer clocks(input real span);
        clocks = $rtoi(span / T + 0.5);
    endfunction

    function real uniform(input real low, input real high);
        integer r;
        begin
            r = $random(seed);
            uniform = low + (high - low) * ($unsigned(r) % 100000) / 100000.0;
        end
    endfunction

    // =========================================================================
    // Clock
    // =========================================================================

    reg  clk_pin = 1'b0;
    reg  clk_started = 1'b0;
    real start_jitter = 0.0;

    always #(HALF) clk_pin = ~clk_pin;

    task automatic runt(input real width);
        if (clk_req === 1'b1) begin
            clk_started = 1'b1;
            #(width);
            clk_started = 1'b0;
        end
    endtask

    always begin
        wait (clk_req === 1'b1);
        if (clock_mode == 2) begin
            #0.5 clk_started = 1'b1;
            #2.0 clk_started = 1'b0;
        end
        if (clock_mode == 3) begin
            #(0.5 + runt_phase * T / 16.0);
            runt(1.0 + runt_phase % 3);
            #(T - 1.0 - runt_phase % 3);
            runt(1.0 + (runt_phase + 1) % 3);
        end
        #(HALF + start_jitter);
        while (clk_req === 1'b1) begin
            clk_started = 1'b1;
            #(HALF);
            clk_started = 1'b0;
            #(HALF);
        end
    end

    assign clk = (clock_mode == 1) ? (clk_pin & clk_req) : clk_started;

    always @(posedge clk_req) start_jitter = uniform(0.0, 40.0);

    // =========================================================================
    // Peak detector model
    // =========================================================================

    // Each run of a model is a named block that a change of its input
    // disables. Icarus shares one frame among the forks of an automatic
    // task, so a pending fork cannot keep its own generation number.
    integer peak_legit = 0;

    always @(blank)
        if (blank !== 1'b0) begin
            peak = 1'b0;
            disable peak_run;
        end

    always begin
        wait (blank === 1'b0);
        begin : peak_run
            // Modes 1 and 2 start high at the unblank, and mode 1 then falls
            // before its true peak.
            if (peak_mode == 1 || peak_mode == 2) begin
                #(20.0);
                peak_legit = 0;
                peak = 1'b1;
            end
            if (peak_mode == 1) begin
                #(250000.0);
                peak = 1'b0;
            end
            if (peak_mode == 0 || peak_mode == 1) begin
                #(peak_delay);
                peak_legit = 1;
                peak = 1'b1;
            end
            wait (blank !== 1'b0);
        end
        wait (blank !== 1'b0);
    end

    // =========================================================================
    // Settle timer model
    // =========================================================================

    always @(settle_start) begin
        done = 1'b0;
        if (settle_start !== 1'b1)
            disable timer_run;
    end

    // The short interval is read once the edge's registers have settled.
    always begin
        wait (settle_start === 1'b1);
        begin : timer_run
            #(EPS);
            #(uniform(0.7, 1.3) * (settle_short === 1'b1 ? 0.5 : 1.0) * settle_nom);
            if (timer_mode == 0)
                done = 1'b1;
            wait (settle_start !== 1'b1);
        end
        wait (settle_start !== 1'b1);
    end

    // =========================================================================
    // Drain sensor model
    // =========================================================================

    realtime t_both_rise = 0.0;
    realtime t_battery_rise = 0.0;
    realtime t_strobe_a = 0.0;
    integer  strobes_a = 0;
    integer  strobes = 0;
    integer  strobe_gen = 0;
    integer  phase = 0;
    integer  trans_cal = 0;

    task automatic evaluate_strobe;
        real    elapsed;
        reg     value;
        real    delay;
        integer gen;
        begin
            checks = checks + 1;
            strobes = strobes + 1;
            if (sen_en !== 1'b1 || sen_az !== 1'b0)
                fail("strobe while the sensor is off or auto-zeroing");
            if (sen_sela === 1'b1) begin
                strobes_a  = strobes_a + 1;
                t_strobe_a = $realtime;
                if (both !== 1'b1)
                    fail("input A strobe outside the short phase");
                elapsed = $realtime - t_both_rise;
                value   = sen_side ? (elapsed > t_true) : (elapsed < t_true);
                delay   = dec_delay_a;
                // At a flip the reading is taken 2/3 of a clock in, and it
                // must settle before the next edge.
                if (phase == 3 && !trans_cal) begin
                    value = flip_reverse ? sen_side : !sen_side;
                    delay = dec_delay_f;
                end
            end else begin
                value = (battery === 1'b1) && ($realtime - t_battery_rise >= t_rev);
                delay = dec_delay_b;
            end
            strobe_gen = strobe_gen + 1;
            gen = strobe_gen;
            dec = 1'bx;
            fork
                begin
                    #(delay);
                    if (gen == strobe_gen) dec = value;
                end
            join_none
        end
    endtask

    task automatic fire_strobe(input integer thirds);
        fork
            begin
                #(thirds * T / 3.0);
                evaluate_strobe;
            end
        join_none
    endtask

    always @(posedge clk)
        if (stb_en === 1'b1)
            fire_strobe(tap);

    // =========================================================================
    // Unknown outputs and interlocks
    // =========================================================================

    reg x_armed = 1'b0;

    always @(outputs or x_armed)
        if (x_armed && ^outputs === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            fail($sformatf("unknown output %b", outputs));
        end

    // Registers of one edge settle in any order, so judge after they all have.
    always @(gt_on or bt_on or gb_on or bb_on) begin
        #(EPS);
        checks = checks + 1;
        if ((gt_on === 1'b1 && bt_on === 1'b1) || (gb_on === 1'b1 && bb_on === 1'b1))
            fail("two switches on one node");
        if (bt_on === 1'b1 && bb_on === 1'b1)
            fail("both battery switches on");
    end

    always @(stb_en)
        if (x_armed && !in_reset && clk !== 1'b0)
            fail("stb_en changed while the clock was high");

    // A reset takes the request away at once, whatever the clock.
    always @(negedge clk_req)
        if (!in_reset && clk !== 1'b0)
            fail("clk_req fell while the clock was high");

    // Short settle interval in the arming wait only
    always @(settle_short or settle_start or blank) if (x_armed) begin
        #(EPS);
        checks = checks + 1;
        if (settle_short !== (settle_start & ~blank))
            fail($sformatf("settle_short %b with settle_start %b, blank %b",
                           settle_short, settle_start, blank));
    end

    // =========================================================================
    // Synchronising edges
    // =========================================================================

    integer edges_since_wake = 99;

    always @(posedge clk_req) edges_since_wake = 0;

    always @(posedge clk) begin : sync_edges
        reg [22:0] snapshot;
        #0;
        edges_since_wake = edges_since_wake + 1;
        if (edges_since_wake <= 2 && !in_reset) begin
            snapshot = outputs;
            #(EPS);
            checks = checks + 1;
            if (outputs !== snapshot)
                fail($sformatf("outputs moved on synchronising edge %0d", edges_since_wake));
        end
    end

    // No clock while a settle or hold-off timer runs
    integer quiet_edges = 0;

    always @(posedge clk)
        if (settle_start === 1'b1 && done === 1'b0)
            quiet_edges = quiet_edges + 1;

    always @(posedge settle_start) quiet_edges = 0;

    always @(posedge done) begin
        checks = checks + 1;
        if (quiet_edges > 0)
            fail($sformatf("%0d clock edges during a settle or hold-off", quiet_edges));
    end

    // =========================================================================
    // Transition monitor
    // =========================================================================

    // Phase 1 runs from the first auto-zero to the settle, phase 2 is the
    // settle, and phase 3 runs from the second auto-zero (drain-back or flip)
    // to the hold-off.
    integer  transitions = 0;
    integer  cal_done = 0;
    integer  ref_result = 0;
    integer  expect_half = 0;
    integer  trans_side, trans_k, trans_code, trans_trial;
    integer  wake_edges_az, wake_edges_az2;
    realtime t_az_rise, t_az_fall, t_en_fall, t_short_rise, t_short_fall;
    realtime t_batt_fall, t_settle, t_tie_rise, t_tie_fall;
    realtime t_az2_rise, t_az2_fall, t_en2_fall, t_short2_rise, t_short2_fall;
    realtime t_batt2_fall, t_hold;
    integer  had_short, had_battery, had_tie, strobes_in_short;
    integer  had_short2, had_battery2, strobes_mark, strobes_in_drain;
    integer  timeouts = 0;
    integer  drain_timeouts = 0;
    integer  drain_backs = 0;
    integer  skips = 0;
    integer  flips = 0;
    integer  early_flips = 0;
    integer  skip_pending = 0;
    integer  peaks_seen = 0;

    always @(negedge rst_n or negedge bias_ok) begin
        phase        = 0;
        cal_done     = 0;
        ref_result   = 0;
        expect_half  = 0;
        skip_pending = 1;
        peaks_seen   = 0;
    end

    always @(posedge peak) if (peak_legit) peaks_seen = peaks_seen + 1;

    always @(posedge sen_az) if (!in_reset) begin : az_start
        realtime now;
        integer  edges;
        now   = $realtime;
        edges = edges_since_wake;
        #(EPS);
        if (phase == 0)
            start_transition(now, edges);
        else if (phase == 2)
            start_second(now, edges);
        else
            fail("auto-zero inside a transfer");
    end

    task automatic start_transition(input realtime now, input integer edges);
        begin
            phase         = 1;
            t_az_rise     = now;
            wake_edges_az = edges;
            trans_cal     = !ready;
            trans_side    = sen_side;
            trans_k       = precharge;
            trans_trial   = ref_result | (32 >> cal_done);
            trans_code    = trans_cal ? trans_trial : te_code;
            had_short     = 0;
            had_battery   = 0;
            had_tie       = 0;
            had_short2    = 0;
            had_battery2  = 0;
            strobes_a     = 0;
            checks        = checks + 3;
            if (sen_en !== 1'b1) fail("sen_en not raised with sen_az");
            if (blank !== 1'b1) fail("blank not raised at the wake");
            if (trans_side != expect_half) fail("wrong sen_side for this half cycle");
            if (sen_sela !== trans_cal[0]) fail("sen_sela wrong for the mode");
            if (trans_cal && tap !== trans_code % 3) fail("tap is not the trial third");
            if (peak_legit == 0) fail("transition started without a fresh PEAK rise");
            if (skip_pending) begin
                expect_int("PEAK rises up to the first transfer after a reset", peaks_seen, 2);
                skip_pending = 0;
            end
        end
    endtask

    task automatic start_second(input realtime now, input integer edges);
        begin
            phase          = 3;
            t_az2_rise     = now;
            wake_edges_az2 = edges;
            strobes_a      = 0;
            expect_int("sen_en at the second auto-zero", sen_en, 1);
            expect_int("blank at the second auto-zero", blank, 1);
            expect_int("sen_side at the second auto-zero", sen_side, trans_side);
            expect_int("sen_sela at the second auto-zero", sen_sela, !trans_cal);
            expect_int("tap at the second auto-zero", tap, trans_cal ? 0 : 2);
            expect_int("switches at the second auto-zero", {gt_on, gb_on, bt_on, bb_on},
                       trans_side ? 4'b1000 : 4'b0100);
            expect_int("tie held through the settle", tie_on, had_tie);
            if (trans_cal)
                expect_int("ready before the drain-back", ready, 0);
        end
    endtask

    always @(negedge sen_az) begin
        if (phase == 1) t_az_fall = $realtime;
        if (phase == 3) t_az2_fall = $realtime;
    end

    always @(negedge sen_en) if (phase != 0) begin
        if (phase == 3) begin
            t_en2_fall = $realtime;
            #(EPS);
            expect_int("input A select after the sensor", sen_sela, 0);
            expect_int("tap after the sensor", tap, 0);
        end else begin
            t_en_fall = $realtime;
        end
    end

    always @(posedge both) begin
        t_both_rise = $realtime;
        if (phase == 1) begin
            had_short    = 1;
            t_short_rise = $realtime;
        end else if (phase == 3) begin
            had_short2    = had_short2 + 1;
            t_short2_rise = $realtime;
            strobes_mark  = strobes;
        end else if (!in_reset) begin
            fail("both ground switches closed outside a short or flip");
        end
    end

    always @(negedge both) begin
        if (phase == 1) begin
            t_short_fall     = $realtime;
            strobes_in_short = strobes_a;
            if (trans_cal) begin
                checks = checks + 1;
                if (strobes_a != 1)
                    fail($sformatf("%0d input A strobes in a trial", strobes_a));
                else if ($realtime - t_strobe_a < T - EPS)
                    fail("short phase ends less than a clock after the strobe");
                else if ($realtime - t_strobe_a > 2.0 * T + EPS)
                    fail("short phase ends more than two clocks after the strobe");
            end
        end else if (phase == 3) begin
            t_short2_fall    = $realtime;
            strobes_in_drain = strobes - strobes_mark;
        end
    end

    always @(posedge battery) begin : battery_start
        realtime now;
        now = $realtime;
        t_battery_rise = now;
        #(EPS);
        if (phase == 1) begin
            had_battery = 1;
            checks = checks + 1;
            if (!had_short || now != t_short_fall)
                fail("battery switch did not close at the short phase end");
        end else if (phase == 3 && trans_cal) begin
            had_battery2 = 1;
            checks = checks + 1;
            if (now != t_short2_fall)
                fail("drain-back battery switch did not close at its short end");
            expect_int("switches in the drain-back battery phase", {gt_on, gb_on, bt_on, bb_on},
                       trans_side ? 4'b0110 : 4'b1001);
            expect_int("side sensed in the drain-back", sen_side, 1 - trans_side);
        end else begin
            fail("battery switch outside an extract or drain-back");
        end
    end

    // Phases 1 and 2 count as the extract, because the settle can take over
    // at the same edge.
    always @(negedge battery) if (phase != 0 && !in_reset) begin : battery_end
        integer length, trip, limit;
        length = clocks($realtime - t_battery_rise);
        if (phase == 3) begin
            t_batt2_fall = $realtime;
            limit        = drain_limit(trans_code);
        end else begin
            t_batt_fall = $realtime;
            limit       = extract_limit(trans_code);
        end
        if (t_rev >= NEVER)
            trip = limit;
        else begin
            trip = $rtoi(t_rev / T);
            if (trip * T < t_rev) trip = trip + 1;
            if (trip < 1) trip = 1;
            trip = trip + 1;
        end
        expect_int(phase == 3 ? "drain-back battery clocks" : "battery phase clocks", length,
                   (trip < limit) ? trip : limit);
        if (t_rev >= NEVER && length == limit) begin
            if (phase == 3)
                drain_timeouts = drain_timeouts + 1;
            else
                timeouts = timeouts + 1;
        end
    end

    // The half's own ground switch stays closed through the extract and
    // settle. The other one closes for good at the drain-back or flip.
    task automatic ground_opened(input integer top);
        begin
            checks = checks + 1;
            if (top == trans_side) begin
                if (phase != 3 || had_short2 == 0)
                    fail("ground switch of the half opened before the flip or drain-back");
            end else if (phase != 1) begin
                fail("ground switch opened again after the flip or drain-back closed it");
            end
        end
    endtask

    always @(negedge gt_on) if (!in_reset && phase != 0) ground_opened(1);
    always @(negedge gb_on) if (!in_reset && phase != 0) ground_opened(0);

    always @(posedge tie_on) if (!in_reset) begin
        t_tie_rise = $realtime;
        had_tie    = 1;
    end

    always @(negedge tie_on) t_tie_fall = $realtime;

    always @(posedge settle_start) if (!in_reset) begin
        if (phase == 1) begin
            phase    = 2;
            t_settle = $realtime;
        end else if (phase == 2) begin
            fail("second settle start inside a settle");
        end else if (phase == 3) begin
            t_hold = $realtime;
            #(EPS);
            finish_transition;
        end
    end

    task automatic finish_transition;
        integer  want;
        realtime t_end;
        begin
            phase       = 0;
            transitions = transitions + 1;

            // Wake and auto-zero
            expect_int("edges from wake to auto-zero", wake_edges_az, 3);
            expect_int("edges from done to the second auto-zero", wake_edges_az2, 3);
            expect_int("auto-zero clocks", clocks(t_az_fall - t_az_rise), 16);
            expect_int("second auto-zero clocks", clocks(t_az2_fall - t_az2_rise), 16);

            // Short phase
            if (trans_cal) begin
                expect_int("trial short clocks", clocks(t_short_fall - t_short_rise),
                           whole_of(trans_code) + 2);
                expect_int("strobe offset, ps", $rtoi((t_strobe_a - t_short_rise) * 1000.0 + 0.5),
                           $rtoi(te_ns(trans_code) * 1000.0 + 0.5));
            end else if (trans_k == 7) begin
                expect_int("short phase at k = 7", had_short, 0);
                if (!had_short && !had_battery)
                    skips = skips + 1;
            end else begin
                expect_int("short clocks", clocks(t_short_fall - t_short_rise),
                           short_of(trans_code, trans_k));
                expect_int("input A strobes in harvest", strobes_in_short, 0);
            end
            if (had_short)
                expect_int("az fall to short, clocks", clocks(t_short_rise - t_az_fall), 1);

            // Battery phase
            want = !(trans_k == 7 && !trans_cal);
            expect_int("battery phase present", had_battery, want);
            if (had_battery) begin
                expect_int("settle at battery end", clocks(t_settle - t_batt_fall), 0);
                expect_int("sensor off at battery end", clocks(t_en_fall - t_batt_fall), 0);
            end else begin
                expect_int("settle after auto-zero, clocks", clocks(t_settle - t_az_fall), 1);
            end

            // Drain-back or flip
            expect_int("both grounds closed once after the settle", had_short2, 1);
            expect_int("second auto-zero fall to short, clocks",
                       clocks(t_short2_rise - t_az2_fall), 1);
            if (trans_cal) begin
                drain_backs = drain_backs + 1;
                expect_int("drain-back short clocks", clocks(t_short2_fall - t_short2_rise),
                           whole_of(trans_code));
                expect_int("strobes in the drain-back short", strobes_in_drain, 0);
                expect_int("input A strobes in the drain-back", strobes_a, 0);
                expect_int("drain-back battery phase present", had_battery2, 1);
                expect_int("hold-off at the drain-back end, clocks", clocks(t_hold - t_batt2_fall), 0);
                expect_int("sensor off at the drain-back end, clocks",
                           clocks(t_en2_fall - t_batt2_fall), 0);
                t_end = t_batt2_fall;
            end else begin
                flips = flips + 1;
                want  = flip_reverse ? 2 : two_te_of(trans_code) - 3;
                expect_int("flip clocks", clocks(t_short2_fall - t_short2_rise), want);
                if (want == 2)
                    early_flips = early_flips + 1;
                expect_int("input A strobes at the flip", strobes_a, 1);
                expect_int("flip strobe offset, ps",
                           $rtoi((t_strobe_a - t_short2_rise) * 1000.0 + 0.5),
                           $rtoi(2.0 * T / 3.0 * 1000.0 + 0.5));
                expect_int("sensor off after the flip decision, clocks",
                           clocks(t_en2_fall - t_short2_rise), 2);
                expect_int("battery switch at a flip", had_battery2, 0);
                t_end = t_short2_fall;
            end

            // Tie, from one clock into the first short until the transfer ends
            want = had_short || !trans_cal;
            expect_int("tie raised", had_tie, want);
            if (want) begin
                expect_int("tie after both grounds, clocks",
                           clocks(t_tie_rise - (had_short ? t_short_rise : t_short2_rise)), 1);
                expect_int("tie falls at the transfer end, clocks", clocks(t_tie_fall - t_end), 0);
            end

            // Half cycle handed over
            if (trans_side == 0)
                expect_int("static switches after a positive half", {gt_on, gb_on, bt_on, bb_on}, 4'b1000);
            else
                expect_int("static switches after a negative half", {gt_on, gb_on, bt_on, bb_on}, 4'b0100);
            expect_int("blank through the hold-off", blank, 1);
            expect_int("long settle interval in the hold-off", settle_short, 0);
            expect_half = 1 - expect_half;

            // Search step
            if (trans_cal) begin
                if ((trans_side == 0) ? (te_ns(trans_trial) < t_true) : !(te_ns(trans_trial) > t_true))
                    ref_result = trans_trial;
                cal_done = cal_done + 1;
                expect_int("ready after this trial", ready, cal_done == 6);
                if (cal_done == 6)
                    expect_int("te_code at ready", te_code, ref_result);
            end else begin
                expect_int("ready stays", ready, 1);
            end
        end
    endtask

    // Static state while idle
    always @(negedge clk_req) if (!in_reset && x_armed) begin
        #(EPS);
        checks = checks + 1;
        if (!((gt_on ^ gb_on) && !bt_on && !bb_on && !sen_en && !stb_en))
            fail($sformatf("idle in a non-static switch state %b", outputs));
        if (gt_on !== expect_half[0])
            fail("idle on the wrong half");
    end

    // =========================================================================
    // Scenario helpers
    // =========================================================================

    integer clock_edges = 0;

    always @(posedge clk) clock_edges = clock_edges + 1;

    task automatic wait_transitions(input integer count, input real limit);
        integer  goal;
        realtime deadline;
        begin
            goal     = transitions + count;
            deadline = $realtime + limit;
            while (transitions < goal && $realtime < deadline)
                #(10000.0);
            if (transitions < goal)
                fail($sformatf("timed out waiting for %0d transitions", goal - transitions));
        end
    endtask

    // source 0 is RST_N, 1 is BIAS_OK
    task automatic reset_pulse(input integer source, input real length);
        integer edges;
        begin
            if (source == 0) rst_n = 1'b0; else bias_ok = 1'b0;
            #(EPS);
            expect_int("outputs at the reset", outputs, RESET_OUTPUTS);
            edges = clock_edges;
            #(length);
            expect_int("clock edges in reset", clock_edges - edges, 0);
            expect_int("outputs through the reset", outputs, RESET_OUTPUTS);
            if (source == 0) rst_n = 1'b1; else bias_ok = 1'b1;
            #(EPS);
            expect_int("clock requested at the release", clk_req, 1);
        end
    endtask

    task automatic apply_reset;
        reset_pulse(0, 500.0);
    endtask

    task automatic calibrate(input integer target, input real offset, input integer mode);
        begin
            clock_mode = mode;
            t_true     = te_ns(target) + offset;
            t_rev      = uniform(0.3, 1.4) * t_true;
            if (silent)
                t_rev = NEVER;
            apply_reset;
            wait_transitions(6, 9.0e6);
            checks = checks + 1;
            if (ready !== 1'b1)
                fail("ready missing after six half cycles");
        end
    endtask

    // Phases for a reset: 0 hold-off, 1 release, 2 arming wait, 3 peak wait,
    // 4 auto-zero, 5 short, 6 battery, 7 settle, 8 second auto-zero,
    // 9 drain-back short or flip, 10 drain-back battery
    task automatic wait_phase(input integer where);
        reg placed;
        begin
            case (where)
                0:  begin wait (phase == 0 && settle_start === 1'b1 && blank === 1'b1); #(2000.0); end
                1:  begin @(negedge blank); #(200.0); end
                2:  begin @(posedge settle_short); #(2000.0); end
                3:  begin @(negedge settle_short); #(2000.0); end
                4:  begin wait (phase == 1); #(300.0); end
                5:  begin wait (phase == 1 && both === 1'b1); #(300.0); end
                6:  begin wait (phase == 1 && battery === 1'b1); #(40.0); end
                7:  begin wait (phase == 2); #(2000.0); end
                8:  begin wait (phase == 3); #(300.0); end
                9:  begin wait (phase == 3 && both === 1'b1); #(100.0); end
                10: begin wait (phase == 3 && battery === 1'b1); #(40.0); end
                default: ;
            endcase
            case (where)
                0:  placed = phase == 0 && settle_start && blank && !settle_short;
                1:  placed = !blank && !settle_start && clk_req;
                2:  placed = settle_short;
                3:  placed = !blank && !settle_start && !clk_req;
                4:  placed = phase == 1 && sen_az;
                5:  placed = phase == 1 && both;
                6:  placed = phase == 1 && battery;
                7:  placed = phase == 2 && settle_start;
                8:  placed = phase == 3 && sen_az;
                9:  placed = phase == 3 && both;
                10: placed = phase == 3 && battery;
                default: placed = 1'b0;
            endcase
            expect_int($sformatf("reset placed in phase %0d", where), placed, 1);
        end
    endtask

    integer resets = 0;

    task automatic reset_in_phase(input integer source, input integer where, input integer harvest);
        integer target;
        begin
            target    = (5 + 11 * where + 29 * source + 17 * harvest) % 64;
            precharge = 3'd2;
            if (harvest) begin
                calibrate(target, 5.0, where % 3);
            end else begin
                clock_mode = where % 3;
                t_true     = te_ns(target) + 5.0;
                t_rev      = uniform(0.3, 1.4) * t_true;
                apply_reset;
                wait_transitions(2, 4.0e6);
            end
            wait_phase(where);
            reset_pulse(source, 2000.0);
            resets = resets + 1;

            // Idle half at the release, then the whole search again
            wait (settle_start === 1'b1);
            #(EPS);
            expect_int("switches after the release", {gt_on, gb_on, bt_on, bb_on}, 4'b0100);
            wait_transitions(6, 9.0e6);
            expect_int("ready after the search restarted", ready, 1);
            expect_int("code after a reset inside a phase", te_code, target);
        end
    endtask

    // =========================================================================
    // Scenarios
    // =========================================================================

    integer  code, want, runs_above, runs_below, converged_above, converged_below;
    integer  start_count, edges, source, where, harvest, level;
    reg [8*256-1:0] vcd_path, window_path;
    integer  power_run, file;
    realtime window_start;

    initial begin
        power_run = $test$plusargs("power");
        if (!$value$plusargs("vcd=%s", vcd_path)) vcd_path = "ctrl.vcd";
        if (!$value$plusargs("window=%s", window_path)) window_path = "window.txt";

        // Reset with every output known
        rst_n = 1'b0;
        #(1.0);
        x_armed = 1'b1;
        checks  = checks + 1;
        if (^outputs === 1'bx) begin
            unknown_outputs = unknown_outputs + 1;
            fail("unknown output under reset");
        end
        #(200.0);
        rst_n = 1'b1;

        if (power_run) begin
            // One harvest transition for the activity file
            precharge = 3'd3;
            calibrate(32, 10.0, 0);
            wait (blank === 1'b0);
            wait (clk_req === 1'b0);
            wait (clk_req === 1'b1);
            window_start = $realtime;
            $dumpfile(vcd_path);
            $dumpvars(0, ctrl_tb.dut);
            start_count = transitions;
            wait (transitions == start_count + 1);
            wait (blank === 1'b0);
            wait (clk_req === 1'b0);
            #(100.0);
            $dumpflush;
            file = $fopen(window_path, "w");
            $fdisplay(file, "%0.3f", $realtime - window_start);
            $fclose(file);
            $display("power window = %0.3f ns, code = %0d, k = %0d", $realtime - window_start,
                     te_code, precharge);
            report;
        end

        // Search over every code, target just above and just below t_E(code)
        runs_above = 0; runs_below = 0; converged_above = 0; converged_below = 0;
        for (code = 0; code < 64; code = code + 1) begin
            precharge   = code % 8;
            dec_delay_a = (code % 4 == 0) ? 80.0 : 20.0;
            calibrate(code, 5.0, code % 3);
            runs_above = runs_above + 1;
            if (te_code === code) converged_above = converged_above + 1;
            expect_int("code, target above", te_code, code);
            wait_transitions(2, 4.0e6);

            calibrate(code, -5.0, (code + 1) % 3);
            runs_below = runs_below + 1;
            want = (code == 0) ? 0 : code - 1;
            if (te_code === want) converged_below = converged_below + 1;
            expect_int("code, target below", te_code, want);
        end
        $display("search: %0d of %0d converged (target above), %0d of %0d (target below)",
                 converged_above, runs_above, converged_below, runs_below);
        dec_delay_a = 20.0;

        // Battery time-out with a sensor that never trips, and the k = 7 skip
        foreach_code_timeout(0);
        foreach_code_timeout(31);
        foreach_code_timeout(63);

        // Silent sensor through whole searches, extract and drain-back
        silent = 1;
        calibrate(0, 5.0, 0);
        expect_int("code with a silent battery sensor", te_code, 0);
        calibrate(31, 5.0, 1);
        expect_int("code with a silent battery sensor", te_code, 31);
        calibrate(63, 5.0, 2);
        expect_int("code with a silent battery sensor", te_code, 63);
        silent = 0;
        $display("battery: %0d time-outs at t_E + 8 and %0d drain-back time-outs at t_E/2 with a silent sensor, %0d skips at k = 7",
                 timeouts, drain_timeouts, skips);
        $display("drain-back: %0d trials drained back, %0d flips", drain_backs, flips);

        // Flip whose first reading is already reversed
        calibrate(25, 5.0, 0);
        flip_reverse = 1;
        for (level = 0; level < 8; level = level + 1) begin
            precharge  = level;
            clock_mode = level % 4;
            wait_transitions(2, 4.0e6);
        end
        flip_reverse = 0;
        $display("flip: %0d flips ended on a reversed first reading", early_flips);

        // Runts on the first two edges after every wake
        for (code = 0; code < 16; code = code + 1) begin
            runt_phase = code;
            precharge  = code % 8;
            calibrate(4 * code + 2, (code % 2) ? 5.0 : -5.0, 3);
            expect_int("code with runts after each wake", te_code, (code % 2) ? 4 * code + 2 : 4 * code + 1);
            wait_transitions(2, 4.0e6);
        end
        clock_mode = 0;
        $display("runts: 16 phases of 1 to 3 ns runts on the first two edges after each wake");

        // RST_N and BIAS_OK dropped in every phase, calibrating and harvesting
        for (source = 0; source < 2; source = source + 1)
            for (harvest = 0; harvest < 2; harvest = harvest + 1)
                for (where = 0; where < 11; where = where + 1)
                    if (!(harvest && where == 10))
                        reset_in_phase(source, where, harvest);
        $display("reset: %0d resets (RST_N and BIAS_OK in every phase), search restarted each time",
                 resets);

        // PEAK already high when the blank ends
        calibrate(20, 5.0, 1);
        peak_mode = 1;
        wait_transitions(4, 4.0e6);
        peak_mode = 0;
        $display("arming: PEAK high at unblank waited for low, then rise");

        // No excitation, PEAK stays high after the hold-off
        calibrate(40, 5.0, 0);
        peak_mode = 2;
        wait (blank === 1'b1);
        wait (blank === 1'b0);
        wait (clk_req === 1'b0);
        wait (clk_req === 1'b1);
        wait (clk_req === 1'b0);
        start_count = transitions;
        edges       = clock_edges;
        #(5.0e6);
        edges       = clock_edges - edges;
        expect_int("transitions without excitation", transitions - start_count, 0);
        expect_int("clock edges without excitation", edges, 0);
        peak_mode = 0;
        $display("no excitation: %0d transitions and %0d clock edges in 5 ms",
                 transitions - start_count, edges);

        // Settle timer never finishes
        precharge = 3'd3;
        calibrate(10, 5.0, 2);
        wait (settle_start === 1'b1 && tie_on === 1'b1);
        timer_mode = 1;
        #(3.0e6);
        checks = checks + 1;
        if (!((gt_on ^ gb_on) && !bt_on && !bb_on && !clk_req && !sen_en))
            fail($sformatf("stuck settle is not a static state %b", outputs));
        timer_mode = 0;
        $display("missing done: held at %b (gt gb bt bb), clock off, tie_on %b",
                 {gt_on, gb_on, bt_on, bb_on}, tie_on);

        // Reset in the middle of a battery phase
        calibrate(50, 5.0, 1);
        t_rev = NEVER;
        wait (battery === 1'b1);
        #(500.0);
        rst_n = 1'b0;
        #(EPS);
        checks = checks + 1;
        if ({gt_on, gb_on, bt_on, bb_on, tie_on, sen_en} !== 6'b110000)
            fail($sformatf("reset during the battery phase left %b", outputs));
        #(300.0);
        rst_n = 1'b1;
        calibrate(50, 5.0, 0);
        expect_int("code after a mid-run reset", te_code, 50);

        report;
    end

    task automatic foreach_code_timeout(input integer target);
        integer level;
        begin
            calibrate(target, 5.0, 0);
            t_rev = NEVER;
            for (level = 0; level < 8; level = level + 1) begin
                precharge = level;
                wait_transitions(2, 4.0e6);
            end
            t_rev = 0.6 * t_true;
            for (level = 0; level < 8; level = level + 1) begin
                precharge = level;
                clock_mode = level % 3;
                wait_transitions(2, 4.0e6);
            end
        end
    endtask

    task automatic report;
        begin
            $display("transitions = %0d", transitions);
            $display("checks = %0d", checks);
            $display("unknown_outputs = %0d", unknown_outputs);
            $display("failures = %0d", failures);
            if (failures != 0)
                $fatal(1, "controller bench failed");
            $finish;
        end
    endtask

    initial begin
        #(2.0e9);
        fail("bench time limit");
        report;
    end

endmodule

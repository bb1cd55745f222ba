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
    // 2: as 0 with a 2 ns runt right after the request
    integer clock_mode   = 0;
    integer peak_mode    = 0;
    integer timer_mode   = 0;
    real    peak_delay   = 200000.0;
    real    settle_nom   = 128000.0;
    real    t_true       = 3000.0;
    real    t_rev        = 2000.0;
    real    dec_delay_a  = 20.0;
    real    dec_delay_b  = 20.0;

    // =========================================================================
    // Device under test
    // =========================================================================

    reg        rst_n;
    reg  [2:0] precharge = 3'd0;
    reg        peak = 1'b0;
    reg        dec = 1'b0;
    reg        done = 1'b0;
    wire       clk;

    wire       gt_on, gb_on, bt_on, bb_on, tie_on, clk_req;
    wire       sen_en, sen_az, sen_sela, sen_side, stb_en;
    wire [1:0] tap;
    wire       blank, settle_start, ready;
    wire [5:0] te_code;

    varlift_ctrl dut (
        .clk(clk), .rst_n(rst_n), .precharge(precharge), .peak(peak), .dec(dec),
        .done(done), .gt_on(gt_on), .gb_on(gb_on), .bt_on(bt_on), .bb_on(bb_on),
        .tie_on(tie_on), .clk_req(clk_req), .sen_en(sen_en), .sen_az(sen_az),
        .sen_sela(sen_sela), .sen_side(sen_side), .stb_en(stb_en), .tap(tap),
        .blank(blank), .settle_start(settle_start), .te_code(te_code), .ready(ready)
    );

    wire [21:0] outputs = {gt_on, gb_on, bt_on, bb_on, tie_on, clk_req, sen_en, sen_az,
                           sen_sela, sen_side, stb_en, tap, blank, settle_start, te_code,
                           ready};
    wire        both    = gt_on & gb_on;
    wire        battery = bt_on | bb_on;

    // =========================================================================
    // Helpers
    // =========================================================================

    task automatic fail(input string what);
        begin
            failures = failures + 1;
            if (failures <= 40)
                $display("FAIL %0t ns: %0s", $realtime, what);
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

    always begin
        wait (clk_req === 1'b1);
        if (clock_mode == 2) begin
            #0.5 clk_started = 1'b1;
            #2.0 clk_started = 1'b0;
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

    integer peak_gen = 0;
    integer peak_legit = 0;

    task automatic schedule_peak(input integer gen);
        fork
            begin
                case (peak_mode)
                    0: begin
                        #(peak_delay);
                        if (gen == peak_gen) begin peak_legit = 1; peak = 1'b1; end
                    end
                    1: begin
                        #(20.0);
                        if (gen == peak_gen) begin peak_legit = 0; peak = 1'b1; end
                        #(250000.0);
                        if (gen == peak_gen) peak = 1'b0;
                        #(peak_delay);
                        if (gen == peak_gen) begin peak_legit = 1; peak = 1'b1; end
                    end
                    2: begin
                        #(20.0);
                        if (gen == peak_gen) begin peak_legit = 0; peak = 1'b1; end
                    end
                    default: ;
                endcase
            end
        join_none
    endtask

    always @(blank) begin
        peak_gen = peak_gen + 1;
        if (blank !== 1'b0)
            peak = 1'b0;
        else
            schedule_peak(peak_gen);
    end

    // =========================================================================
    // Settle timer model
    // =========================================================================

    integer timer_gen = 0;

    task automatic schedule_done(input integer gen);
        real delay;
        begin
            delay = uniform(0.7, 1.3) * settle_nom;
            fork
                begin
                    #(delay);
                    if (gen == timer_gen && timer_mode == 0) done = 1'b1;
                end
            join_none
        end
    endtask

    always @(settle_start) begin
        timer_gen = timer_gen + 1;
        done = 1'b0;
        if (settle_start === 1'b1)
            schedule_done(timer_gen);
    end

    // =========================================================================
    // Drain sensor model
    // =========================================================================

    realtime t_both_rise = 0.0;
    realtime t_battery_rise = 0.0;
    realtime t_strobe_a = 0.0;
    integer  strobes_a = 0;
    integer  strobe_gen = 0;

    task automatic evaluate_strobe;
        real    elapsed;
        reg     value;
        real    delay;
        integer gen;
        begin
            checks = checks + 1;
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
        if ((gt_on === 1'b1 && bt_on === 1'b1) || (gb_on === 1'b1 && bb_on === 1'b1))
            fail("two switches on one node");
    end

    always @(stb_en)
        if (x_armed && rst_n === 1'b1 && clk !== 1'b0)
            fail("stb_en changed while the clock was high");

    always @(negedge clk_req)
        if (clk !== 1'b0)
            fail("clk_req fell while the clock was high");

    // =========================================================================
    // Synchronising edges
    // =========================================================================

    integer edges_since_wake = 99;

    always @(posedge clk_req) edges_since_wake = 0;

    always @(posedge clk) begin : sync_edges
        reg [21:0] snapshot;
        #0;
        edges_since_wake = edges_since_wake + 1;
        if (edges_since_wake <= 2 && rst_n === 1'b1) begin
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

    integer  phase = 0;
    integer  transitions = 0;
    integer  cal_done = 0;
    integer  ref_result = 0;
    integer  expect_half = 0;
    integer  trans_cal, trans_side, trans_k, trans_code, trans_trial;
    integer  wake_edges_az, wake_edges_flip;
    realtime t_az_rise, t_az_fall, t_en_fall, t_short_rise, t_short_fall;
    realtime t_batt_fall, t_settle, t_flip_rise, t_flip_fall, t_tie_rise, t_tie_fall;
    integer  had_short, had_battery, had_tie, strobes_in_short;
    integer  battery_expected;
    integer  timeouts = 0;
    integer  skips = 0;

    always @(negedge rst_n) begin
        phase       = 0;
        cal_done    = 0;
        ref_result  = 0;
        expect_half = 0;
    end

    always @(posedge sen_az) if (rst_n === 1'b1) begin
        t_az_rise     = $realtime;
        wake_edges_az = edges_since_wake;
        #(EPS);
        if (phase != 0) fail("transition started inside another");
        phase         = 1;
        trans_cal     = !ready;
        trans_side    = sen_side;
        trans_k       = precharge;
        trans_trial   = ref_result | (32 >> cal_done);
        trans_code    = trans_cal ? trans_trial : te_code;
        had_short     = 0;
        had_battery   = 0;
        had_tie       = 0;
        strobes_a     = 0;
        checks        = checks + 3;
        if (sen_en !== 1'b1) fail("sen_en not raised with sen_az");
        if (blank !== 1'b1) fail("blank not raised at the wake");
        if (trans_side != expect_half) fail("wrong sen_side for this half cycle");
        if (sen_sela !== trans_cal[0]) fail("sen_sela wrong for the mode");
        if (trans_cal && tap !== trans_code % 3) fail("tap is not the trial third");
        if (peak_legit == 0) fail("transition started without a fresh PEAK rise");
    end

    always @(negedge sen_az) if (phase == 1) t_az_fall = $realtime;

    always @(negedge sen_en) if (phase != 0) t_en_fall = $realtime;

    always @(posedge both) begin
        t_both_rise = $realtime;
        if (phase == 1) begin
            had_short    = 1;
            t_short_rise = $realtime;
        end else if (phase == 2) begin
            t_flip_rise     = $realtime;
            wake_edges_flip = edges_since_wake;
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
        end else if (phase == 2) begin
            t_flip_fall = $realtime;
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
        end else begin
            fail("battery switch outside the extract step");
        end
    end

    always @(negedge battery) if (phase != 0) begin : battery_end
        integer length, trip, limit;
        t_batt_fall = $realtime;
        length = clocks($realtime - t_battery_rise);
        limit  = two_te_of(trans_code) - 1;
        if (t_rev >= NEVER)
            trip = limit;
        else begin
            trip = $rtoi(t_rev / T);
            if (trip * T < t_rev) trip = trip + 1;
            if (trip < 1) trip = 1;
            trip = trip + 1;
        end
        battery_expected = (trip < limit) ? trip : limit;
        expect_int("battery phase clocks", length, battery_expected);
        if (t_rev >= NEVER && length == limit)
            timeouts = timeouts + 1;
    end

    always @(posedge tie_on) begin
        t_tie_rise = $realtime;
        had_tie    = 1;
    end

    always @(negedge tie_on) t_tie_fall = $realtime;

    always @(posedge settle_start) if (rst_n === 1'b1) begin
        if (phase == 1) begin
            phase    = 2;
            t_settle = $realtime;
        end else if (phase == 2) begin
            #(EPS);
            finish_transition;
        end
    end

    task automatic finish_transition;
        integer want;
        begin
            phase       = 0;
            transitions = transitions + 1;

            // Wake and auto-zero
            expect_int("edges from wake to auto-zero", wake_edges_az, 3);
            expect_int("edges from done to flip", wake_edges_flip, 3);
            expect_int("auto-zero clocks", clocks(t_az_fall - t_az_rise), 16);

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

            // Flip
            want = trans_cal ? 85 : two_te_of(trans_code) - 3;
            expect_int("flip clocks", clocks(t_flip_fall - t_flip_rise), want);

            // Tie
            expect_int("tie raised", had_tie, 1);
            want = had_short ? clocks(t_tie_rise - t_short_rise) : clocks(t_tie_rise - t_flip_rise);
            expect_int("tie after both grounds, clocks", want, 1);
            expect_int("tie falls at the flip end, clocks", clocks(t_tie_fall - t_flip_fall), 0);

            // Half cycle handed over
            if (trans_side == 0)
                expect_int("static switches after a positive half", {gt_on, gb_on, bt_on, bb_on}, 4'b1000);
            else
                expect_int("static switches after a negative half", {gt_on, gb_on, bt_on, bb_on}, 4'b0100);
            expect_int("blank through the hold-off", blank, 1);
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
    always @(negedge clk_req) if (rst_n === 1'b1 && x_armed) begin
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

    task automatic apply_reset;
        begin
            rst_n = 1'b0;
            #(500.0);
            checks = checks + 1;
            if ({gt_on, gb_on, bt_on, bb_on, tie_on, sen_en, blank, settle_start, ready}
                !== 9'b010000100)
                fail($sformatf("reset state %b", outputs));
            rst_n = 1'b1;
        end
    endtask

    task automatic calibrate(input integer target, input real offset, input integer mode);
        begin
            clock_mode = mode;
            t_true     = te_ns(target) + offset;
            t_rev      = uniform(0.3, 1.4) * t_true;
            apply_reset;
            wait_transitions(6, 8.0e6);
            checks = checks + 1;
            if (ready !== 1'b1)
                fail("ready missing after six half cycles");
        end
    endtask

    // =========================================================================
    // Scenarios
    // =========================================================================

    integer  code, want, runs_above, runs_below, converged_above, converged_below;
    integer  start_count, edges;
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
        $display("battery: %0d time-outs at 2 t_E - 1 with a silent sensor, %0d skips at k = 7",
                 timeouts, skips);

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
        edges  = 0;
        fork : idle_watch
            begin forever begin @(posedge clk); edges = edges + 1; end end
            begin #(5.0e6); end
        join_any
        disable idle_watch;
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
        if ({gt_on, gb_on, bt_on, bb_on, tie_on, sen_en} !== 6'b010000)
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

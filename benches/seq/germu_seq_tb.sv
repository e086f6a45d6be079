// -----------------------------------------------------------------------------
// germu_seq_tb.sv  Self-checking sequencer testbench around the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

// =============================================================================
// One ramp-current setting
// =============================================================================

module germu_seq_case #(
    parameter      NAME     = "typical",
    parameter real I_TOP    = 2.0e-6,
    parameter real I_BOTTOM = 2.0e-6,
    parameter real D        = 150e-9,
    parameter real TW       = 1e-6,
    parameter real T_RESET  = 2e-9,
    parameter real T_START  = 20e-6
) (
    output logic done
);
    // bench timing, ns
    localparam real D_NS                  = D * 1e9;
    localparam real TW_NS                 = TW * 1e9;
    localparam real RESET_NS              = T_RESET * 1e9;
    localparam real STEP                  = 1e-6;       // one time step of 1 fs
    localparam real DELAY_TOLERANCE       = 1e-3;
    localparam real SELECT_CHECK          = 0.5;
    localparam real RESTART_MAX           = TW_NS + RESET_NS + 5.0;
    localparam real SETTLE                = 5.0;
    localparam real NOTCH                 = 2.0;
    localparam real PULSE                 = 30.0;
    localparam real PULSE_NOTCH           = 0.5;        // inside a watchdog pulse
    localparam real EDGE_TIMEOUT          = T_START * 1e9 + 5.0 * TW_NS + 20e3;
    localparam real HALF_PERIOD_TOLERANCE = 1e-4;       // relative
    localparam int  SKIP_EDGES            = 6;
    localparam int  MEASURE               = 4;

    logic en;
    logic cmp, cmp_in, sel, unsel_start, pre_a, pre_b, toggle, pd, pd_b, clk, ready;
    logic sel_late, unsel_late, watchdog;
    real  temp_c = 27.0;
    real  vdd = 1.8;

    // comparator disturbance
    logic inject_on    = 1'b0;
    logic inject_level = 1'b0;
    logic stuck        = 1'b0;

    assign cmp_in = stuck | (inject_on ? inject_level : cmp);

    int failures = 0;
    int checks   = 0;

    initial done = 1'b0;

    // =========================================================================
    // Model around the design under test
    // =========================================================================

    germu_analog_model #(.I_TOP(I_TOP), .I_BOTTOM(I_BOTTOM), .T_START(T_START)) analog (
        .en(en), .sel(sel), .pre_a(pre_a), .pre_b(pre_b),
        .temp_c(temp_c), .vdd(vdd), .cmp(cmp)
    );

    germu_edge_delay #(.RISE(D),  .FALL(T_RESET)) delay_a       (.en(en), .in(sel),         .out(sel_late));
    germu_edge_delay #(.RISE(D),  .FALL(T_RESET)) delay_b       (.en(en), .in(unsel_start), .out(unsel_late));
    germu_edge_delay #(.RISE(TW), .FALL(T_RESET)) watchdog_cell (.en(en), .in(toggle),      .out(watchdog));

    germu_seq dut (
        .en(en), .cmp(cmp_in), .sel_late(sel_late), .unsel_late(unsel_late),
        .watchdog(watchdog), .sel(sel), .unsel_start(unsel_start),
        .pre_a(pre_a), .pre_b(pre_b), .toggle(toggle), .pd(pd), .pd_b(pd_b),
        .clk(clk), .ready(ready)
    );

    // The count follows the design's own parameter.
    int ready_toggles;

    initial ready_toggles = dut.READY_TOGGLES;

    // =========================================================================
    // Check bookkeeping
    // =========================================================================

    task automatic verify(input bit ok, input string check);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %0s: %0s at %.4f us", NAME, check, $realtime * 1e-3);
        end
    endtask

    // =========================================================================
    // One select change for each decision
    // =========================================================================

    // Decisions are counted from the comparator as it reaches the sequencer
    // and from the watchdog, not from the sequencer's own toggle output.
    logic decision;
    int   decisions   = 0;
    int   sel_changes = 0;

    assign decision = cmp_in & ~watchdog;

    task automatic verify_select();
        #(SELECT_CHECK);
        verify(sel_changes == decisions && sel === ((decisions % 2) == 1),
               "sel changes exactly once for each decision");
        if (en === 1'b1)
            verify(clk === sel && unsel_start === ~sel && pd === 1'b0 && pd_b === 1'b1
                   && ^{pre_a, pre_b} !== 1'bx, "outputs follow sel while running");
    endtask

    always @(posedge decision)
        if (en === 1'b1) begin
            decisions++;
            fork verify_select(); join_none
        end

    always @(sel)
        if (en === 1'b1) begin
            sel_changes++;
            fork verify_select(); join_none
        end

    always @(negedge en) begin
        decisions   = 0;
        sel_changes = 0;
    end

    // =========================================================================
    // Selected capacitor never precharged
    // =========================================================================

    // Sampled one time step after each change, so that zero-delay glitches
    // inside a time step pass and any overlap of finite length fails.
    task automatic verify_overlap();
        #(STEP);
        verify(!(pre_a === 1'b1 && sel !== 1'b1) && !(pre_b === 1'b1 && sel !== 1'b0),
               "selected capacitor never precharged");
    endtask

    always @(sel or pre_a or pre_b)
        fork verify_overlap(); join_none

    // =========================================================================
    // Precharge rule
    // =========================================================================

    realtime unselected_a = 0.0;
    realtime unselected_b = 0.0;
    realtime sel_moved    = -1.0;
    realtime en_fell      = -1.0;

    always @(posedge sel) begin
        unselected_a = $realtime;
        sel_moved    = $realtime;
    end

    always @(negedge sel) begin
        unselected_b = $realtime;
        sel_moved    = $realtime;
    end

    always @(posedge en) unselected_b = $realtime;
    always @(negedge en) en_fell = $realtime;

    logic pre_a_was = 1'b0;
    logic pre_b_was = 1'b0;

    task automatic verify_precharge_end(input string check);
        realtime ended;
        ended = $realtime;
        #(STEP);
        verify(sel_moved == ended || en_fell == ended, check);
    endtask

    // capacitor 0 is C_A, 1 is C_B
    task automatic verify_precharge_start(input logic capacitor);
        realtime started;
        started = $realtime;
        #(STEP);
        if (capacitor == 1'b0)
            verify(pre_a !== 1'b1 || (sel === 1'b1 && en === 1'b1
                                      && started - unselected_a >= D_NS - DELAY_TOLERANCE),
                   "C_A precharged only after D unselected");
        else
            verify(pre_b !== 1'b1 || (sel === 1'b0 && en === 1'b1
                                      && started - unselected_b >= D_NS - DELAY_TOLERANCE),
                   "C_B precharged only after D unselected");
    endtask

    always @(pre_a) begin
        if (pre_a === 1'b1 && pre_a_was !== 1'b1)
            fork verify_precharge_start(1'b0); join_none
        if (pre_a !== 1'b1 && pre_a_was === 1'b1)
            fork verify_precharge_end("C_A precharge lasts until the next toggle"); join_none
        pre_a_was = pre_a;
    end

    always @(pre_b) begin
        if (pre_b === 1'b1 && pre_b_was !== 1'b1)
            fork verify_precharge_start(1'b1); join_none
        if (pre_b !== 1'b1 && pre_b_was === 1'b1)
            fork verify_precharge_end("C_B precharge lasts until the next toggle"); join_none
        pre_b_was = pre_b;
    end

    // =========================================================================
    // READY after N comparator toggles
    // =========================================================================

    // Each decision is classed by its cause one time step later, when both
    // edge times are known. A comparator decision comes with a rising cmp
    // edge, a watchdog decision with the falling edge of a watchdog pulse.
    // Decisions of an earlier enable are dropped.
    realtime cmp_rose_at          = -1.0;
    realtime watchdog_fell_at     = -1.0;
    realtime ready_rose_at        = -1.0;
    int      comparator_decisions = 0;
    int      watchdog_decisions   = 0;
    int      ready_rises          = 0;
    int      enable_count         = 0;

    always @(posedge cmp_in)   cmp_rose_at      = $realtime;
    always @(negedge watchdog) watchdog_fell_at = $realtime;

    task automatic class_decision();
        realtime decided;
        int      enable;
        decided = $realtime;
        enable  = enable_count;
        #(STEP);
        if (enable != enable_count)
            return;
        if (cmp_rose_at == decided)
            comparator_decisions++;
        else if (watchdog_fell_at == decided)
            watchdog_decisions++;
        else
            verify(1'b0, "decision made by a cmp or a watchdog edge");
        #(SELECT_CHECK);
        if (enable == enable_count)
            verify(ready === (comparator_decisions >= ready_toggles),
                   "READY low before the Nth comparator toggle and high from it");
    endtask

    always @(posedge decision)
        if (en === 1'b1)
            fork class_decision(); join_none

    // READY may rise only at the select edge of the Nth comparator toggle,
    // and fall only with EN.
    task automatic verify_ready_edge(input logic level);
        realtime changed;
        changed = $realtime;
        #(2 * STEP);
        if (level === 1'b1)
            verify(en === 1'b1 && sel_moved == changed && cmp_rose_at == changed
                   && comparator_decisions == ready_toggles,
                   "READY rises at the select edge of the Nth comparator toggle");
        else
            verify(en_fell == changed, "READY falls only with EN");
    endtask

    always @(ready) begin
        if (ready === 1'b1) begin
            ready_rises++;
            ready_rose_at = $realtime;
        end
        if (ready === 1'b1 || ready === 1'b0)
            fork verify_ready_edge(ready); join_none
        else
            verify(1'b0, "READY never unknown");
    end

    always @(negedge en) begin
        enable_count++;
        comparator_decisions = 0;
        watchdog_decisions   = 0;
        ready_rises          = 0;
    end

    // =========================================================================
    // Half periods
    // =========================================================================

    event    sel_edge;
    realtime edge_at     = 0.0;
    realtime half_period = 0.0;
    logic    half_sel    = 1'b0;
    realtime reference [2];

    always @(sel)
        if (en === 1'b1) begin
            half_period = $realtime - edge_at;
            half_sel    = ~sel;
            edge_at     = $realtime;
            -> sel_edge;
        end

    always @(posedge en) edge_at = $realtime;

    task automatic next_edge(output bit seen);
        seen = 1'b0;
        fork
            begin
                @(sel_edge);
                seen = 1'b1;
            end
            #(EDGE_TIMEOUT);
        join_any
        disable fork;
    endtask

    task automatic edge_with_sel(input logic level, output bit seen);
        next_edge(seen);
        if (seen && sel !== level)
            next_edge(seen);
    endtask

    // The next select edge, where a missing one fails the check and restarts
    // the oscillator.
    task automatic expect_edge(input string failure, output bit seen);
        next_edge(seen);
        if (!seen) begin
            verify(1'b0, failure);
            restore();
        end
    endtask

    // A stopped oscillator is restarted from power-down, so that the cases
    // after it still run.
    task automatic restore();
        stuck     = 1'b0;
        inject_on = 1'b0;
        en        = 1'b0;
        #(1000.0);
        en        = 1'b1;
    endtask

    // The oscillator must keep toggling and, after SKIP_EDGES, each half
    // period must equal the undisturbed one of the same capacitor.
    task automatic verify_recovery(input string check);
        bit      seen;
        realtime error;
        for (int edge_count = 0; edge_count < SKIP_EDGES + MEASURE; edge_count++) begin
            expect_edge({check, ": oscillator stopped"}, seen);
            if (!seen)
                return;
            if (edge_count >= SKIP_EDGES) begin
                error = half_period - reference[half_sel];
                verify((error < 0 ? -error : error) <= HALF_PERIOD_TOLERANCE * reference[half_sel],
                       {check, ": half period back to its undisturbed value"});
            end
        end
    endtask

    // =========================================================================
    // Power-down values
    // =========================================================================

    task automatic verify_power_down(input string check);
        verify(sel === 1'b0 && pre_a === 1'b0 && pre_b === 1'b0 && unsel_start === 1'b0
               && pd === 1'b1 && pd_b === 1'b0 && clk === 1'b0 && ready === 1'b0, check);
    endtask

    // EN is dropped with READY high where a case reaches it, and READY must
    // fall in the same time step.
    task automatic drop_ready(input string check, input bit high);
        if (high)
            verify(ready === 1'b1, {check, ": READY high before EN falls"});
        en = 1'b0;
        #(STEP);
        verify(ready === 1'b0, {check, ": READY falls with EN"});
    endtask

    // The oscillator runs on until N comparator toggles have been made since
    // EN rose, and READY must then be high, having risen once.
    task automatic verify_ready_restart(input string check);
        bit seen;
        while (comparator_decisions < ready_toggles) begin
            expect_edge({check, ": oscillator stopped before READY"}, seen);
            if (!seen)
                return;
        end
        #(SELECT_CHECK + STEP);
        verify(ready === 1'b1 && ready_rises == 1,
               {check, ": READY high after N comparator toggles"});
    endtask

    // =========================================================================
    // Disturbances
    // =========================================================================

    // A notch and a pulse make a second rising edge at the sequencer even
    // while the comparator is still high from the toggle.
    task automatic inject_second_edge(input real offset, input logic level);
        bit seen;
        string check;
        check = $sformatf("second cmp edge %0.0f ns after a toggle to sel %0b", offset, level);
        edge_with_sel(level, seen);
        if (!seen) begin
            verify(1'b0, {check, ": no toggle to start from"});
            restore();
            return;
        end
        #(offset - NOTCH);
        inject_level = 1'b0;
        inject_on    = 1'b1;
        #(NOTCH);
        inject_level = 1'b1;
        #(PULSE);
        inject_on    = 1'b0;
        verify_recovery(check);
    endtask

    // watchdog restarts while stuck
    realtime stuck_last = 0.0;

    always @(sel)
        if (stuck && en === 1'b1) begin
            verify($realtime - stuck_last <= RESTART_MAX, "watchdog restarts a stuck comparator");
            stuck_last = $realtime;
        end

    always @(posedge en) stuck_last = $realtime;

    task automatic stick_comparator(input real offset, input real length, input string phase);
        bit seen;
        string check;
        check = {"comparator stuck high ", phase};
        expect_edge({check, ": no toggle to start from"}, seen);
        if (!seen)
            return;
        #(offset);
        stuck_last = $realtime;
        stuck = 1'b1;
        #(length);
        verify($realtime - stuck_last <= RESTART_MAX, {check, ": restarted to the end"});
        stuck = 1'b0;
        verify_recovery({check, ", released"});
    endtask

    // The phase is checked when EN falls, so that a case that was never
    // reached fails instead of passing unseen.
    typedef enum {RAMP, PRECHARGE, CMP_HIGH} phase_t;

    task automatic drop_enable(input phase_t phase, input real offset, input real low_time);
        bit seen;
        bit reached;
        string check;
        case (phase)
            RAMP:      check = "EN low during a ramp";
            PRECHARGE: check = "EN low during a precharge";
            CMP_HIGH:  check = "EN low while cmp is high";
        endcase
        expect_edge({check, ": no toggle to start from"}, seen);
        if (!seen)
            return;
        #(offset);
        case (phase)
            RAMP:      reached = cmp_in === 1'b0 && pre_a === 1'b0 && pre_b === 1'b0;
            PRECHARGE: reached = pre_a === 1'b1 || pre_b === 1'b1;
            CMP_HIGH:  reached = cmp_in === 1'b1;
        endcase
        verify(reached, {check, ": phase reached"});
        drop_ready(check, 1'b1);
        #(SETTLE - STEP);
        verify_power_down({check, ": outputs at power-down"});
        #(low_time - SETTLE);
        verify_power_down({check, ": outputs held at power-down"});
        en = 1'b1;
        verify_recovery({check, ", EN high again"});
        verify_ready_restart({check, ", EN high again"});
    endtask

    // EN drops while the core is still starting and cmp has not yet moved.
    task automatic drop_during_start(input real offset, input real low_time);
        drop_ready("EN low before a start-up", 1'b1);
        #(SETTLE - STEP);
        verify_power_down("EN low before a start-up: outputs at power-down");
        #(low_time - SETTLE);
        en = 1'b1;
        #(offset);
        en = 1'b0;
        #(SETTLE);
        verify_power_down("EN low during start-up: outputs at power-down");
        #(low_time - SETTLE);
        en = 1'b1;
        verify_recovery("EN low during start-up, EN high again");
        verify_ready_restart("EN low during start-up, EN high again");
    endtask

    // EN falls and rises with the comparator held high, so that only the
    // watchdog can restart the loop.
    task automatic drop_while_stuck(input real length, input real low_time);
        bit seen;
        expect_edge("EN low while cmp is stuck: no toggle to start from", seen);
        if (!seen)
            return;
        #(500.0);
        stuck_last = $realtime;
        stuck = 1'b1;
        #(length);
        drop_ready("EN low while cmp is stuck", 1'b1);
        #(SETTLE - STEP);
        verify_power_down("EN low while cmp is stuck: outputs at power-down");
        #(low_time - SETTLE);
        en = 1'b1;
        #(length);
        verify($realtime - stuck_last <= RESTART_MAX,
               "EN low while cmp is stuck: restarted after EN high");
        verify(ready === 1'b0 && watchdog_decisions > 0,
               "EN low while cmp is stuck: READY low through the watchdog toggles");
        stuck = 1'b0;
        verify_recovery("EN low while cmp is stuck, released");
        verify_ready_restart("EN low while cmp is stuck, released");
    endtask

    // A cmp edge inside a watchdog pulse toggles nothing, and the toggle at
    // the end of the pulse is the watchdog's.
    logic notch_pulses = 1'b0;

    always @(posedge watchdog)
        if (notch_pulses && stuck) begin
            inject_level = 1'b0;
            inject_on    = 1'b1;
            stuck        = 1'b0;
            #(PULSE_NOTCH);
            inject_level = 1'b1;
            stuck        = 1'b1;
            inject_on    = 1'b0;
        end

    // The comparator is held high from enable, so that the watchdog makes the
    // first toggles, as at a start from cold capacitors. READY must stay low
    // through them and rise after N comparator toggles once cmp is released.
    task automatic start_stuck(input int toggles, input bit notch, input string check);
        bit seen;
        drop_ready(check, 1'b0);
        stuck = 1'b1;
        #(1000.0 - STEP);
        en = 1'b1;
        stuck_last = $realtime;
        notch_pulses = notch;
        while (watchdog_decisions < toggles) begin
            next_edge(seen);
            if (!seen) begin
                notch_pulses = 1'b0;
                verify(1'b0, {check, ": watchdog stopped"});
                restore();
                return;
            end
        end
        notch_pulses = 1'b0;
        #(SELECT_CHECK + STEP);
        verify(ready === 1'b0 && comparator_decisions == 0,
               $sformatf("%0s: READY low through %0d watchdog toggles", check, toggles));
        stuck = 1'b0;
        verify_recovery({check, ", released"});
        verify_ready_restart({check, ", released"});
    endtask

    // EN falls after half the count and rises again, so that READY must wait
    // for N new comparator toggles.
    task automatic drop_while_counting(input real low_time);
        bit seen;
        drop_ready("EN low while counting", 1'b0);
        #(low_time - STEP);
        en = 1'b1;
        while (comparator_decisions < ready_toggles / 2) begin
            expect_edge("EN low while counting: no toggle to start from", seen);
            if (!seen)
                return;
        end
        #(SELECT_CHECK + STEP);
        verify(ready === 1'b0, "EN low while counting: READY low at half the count");
        drop_ready("EN low while counting", 1'b0);
        #(low_time - STEP);
        en = 1'b1;
        verify_recovery("EN low while counting, EN high again");
        verify_ready_restart("EN low while counting, EN high again");
    endtask

    // =========================================================================
    // Stimulus
    // =========================================================================

    // undisturbed reference
    task automatic start_reference(output bit started);
        bit seen;
        started = 1'b0;
        for (int edge_count = 0; edge_count < 12; edge_count++) begin
            next_edge(seen);
            if (!seen) begin
                verify(1'b0, "oscillator starts from enable");
                return;
            end
            reference[half_sel] = half_period;
        end
        started = 1'b1;
        $display("%0s: undisturbed half periods %.3f ns (sel 0) and %.3f ns (sel 1)",
                 NAME, reference[0], reference[1]);
        verify_recovery("undisturbed run");
    endtask

    real edge_offsets [6] = '{20.0, 45.0, 70.0, 95.0, 120.0, 140.0};

    initial begin
        bit started;

        // power-up, then power-down and enable
        #(1.0);
        en = 1'b0;
        #(2e3);
        verify_power_down("power-down from start: outputs at power-down");
        en = 1'b1;
        start_reference(started);

        if (started) begin
            verify_ready_restart("start from enable");

            // second cmp edge after a toggle
            foreach (edge_offsets[index])
                inject_second_edge(edge_offsets[index], index % 2);

            // comparator stuck high
            stick_comparator(1000.0, 4500.0, "during a ramp");
            stick_comparator(20.0, 3200.0, "from a toggle");
            stick_comparator(D_NS + 500.0, 2500.0, "during a precharge");

            // EN low in each phase
            drop_enable(RAMP,      100.0,        3000.0);
            drop_enable(PRECHARGE, D_NS + 800.0, 3000.0);
            drop_enable(CMP_HIGH,  20.0,         3000.0);
            drop_during_start(5000.0, 2000.0);
            drop_while_stuck(2500.0, 2000.0);

            // READY against watchdog toggles
            start_stuck(2 * ready_toggles + 1, 1'b0, "comparator stuck high from enable");
            start_stuck(2 * ready_toggles + 1, 1'b1, "cmp edges inside watchdog pulses");
            start_stuck(ready_toggles / 2, 1'b0, "start with watchdog toggles");
            drop_while_counting(2000.0);
        end

        done = 1'b1;
    end
endmodule

// =============================================================================
// Bench
// =============================================================================

module germu_seq_tb;
    localparam real TIME_LIMIT = 10e6;

    logic done_typical, done_fast, done_slow;

    // The fast and slow ramp currents give half periods of about 2.0 and
    // 7.0 us, near the shortest and longest over corners and temperature.
    germu_seq_case #(.NAME("typical")) typical (.done(done_typical));
    germu_seq_case #(.NAME("fast"), .I_TOP(3.6e-6), .I_BOTTOM(3.2e-6)) fast (.done(done_fast));
    germu_seq_case #(.NAME("slow"), .I_TOP(1.0e-6), .I_BOTTOM(0.9e-6)) slow (.done(done_slow));

    initial begin
        wait (done_typical === 1'b1 && done_fast === 1'b1 && done_slow === 1'b1);
        $display("checks = %0d", typical.checks + fast.checks + slow.checks);
        $display("failures = %0d", typical.failures + fast.failures + slow.failures);
        $finish;
    end

    // A run that never ends gives no summary line.
    initial begin
        #(TIME_LIMIT);
        $fatal(1, "sequencer bench: time limit of %0.0f us reached", TIME_LIMIT * 1e-3);
    end
endmodule

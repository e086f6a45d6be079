// -----------------------------------------------------------------------------
// germu_seq_reset_tb.sv  Sequencer outputs after reset by EN
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

// =============================================================================
// One sequencer and its output check
// =============================================================================

module germu_seq_reset_slot (
    input  logic en,
    input  logic cmp,
    input  logic sel_late,
    input  logic unsel_late,
    input  logic watchdog,
    output int   wrong
);
    logic sel, unsel_start, pre_a, pre_b, toggle, pd, pd_b, clk, ready;

    germu_seq dut (
        .en(en), .cmp(cmp), .sel_late(sel_late), .unsel_late(unsel_late),
        .watchdog(watchdog), .sel(sel), .unsel_start(unsel_start),
        .pre_a(pre_a), .pre_b(pre_b), .toggle(toggle), .pd(pd), .pd_b(pd_b),
        .clk(clk), .ready(ready)
    );

    // Outputs that are x, z or off their power-down value. toggle has no
    // power-down value of its own and must follow cmp and the watchdog.
    logic [8:0] seen;
    logic [8:0] expected;

    assign seen     = {sel, unsel_start, pre_a, pre_b, toggle, pd, pd_b, clk, ready};
    assign expected = {1'b0, 1'b0, 1'b0, 1'b0, cmp & ~watchdog, 1'b1, 1'b0, 1'b0, 1'b0};

    always @(seen or expected) begin
        wrong = 0;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            if (seen[bit_index] !== expected[bit_index])
                wrong++;
    end
endmodule

// =============================================================================
// Bench
// =============================================================================

module germu_seq_reset_tb;
    localparam int  COMBINATIONS = 16;
    localparam int  READY_MOST   = 31;      // largest count READY can be set to
    localparam real SETTLE       = 5.0;
    localparam real TIME_LIMIT   = 1e6;

    int unknown = 0;
    int cases   = 0;

    // {cmp, sel_late, unsel_late, watchdog} of every slot
    logic       en     [COMBINATIONS];
    logic [3:0] inputs [COMBINATIONS];
    int         wrong  [COMBINATIONS];

    // EN and the inputs already at their levels when the run starts, with
    // no edge for the sequencer to see
    logic [COMBINATIONS-1:0]      held_en     = '0;
    logic [COMBINATIONS-1:0][3:0] held_inputs = 64'hfedc_ba98_7654_3210;
    int                           held_wrong  [COMBINATIONS];

    genvar slot;
    generate
        for (slot = 0; slot < COMBINATIONS; slot++) begin : power_up
            germu_seq_reset_slot check (
                .en(en[slot]), .cmp(inputs[slot][3]), .sel_late(inputs[slot][2]),
                .unsel_late(inputs[slot][1]), .watchdog(inputs[slot][0]),
                .wrong(wrong[slot])
            );
        end

        for (slot = 0; slot < COMBINATIONS; slot++) begin : held_low
            germu_seq_reset_slot check (
                .en(held_en[slot]), .cmp(held_inputs[slot][3]),
                .sel_late(held_inputs[slot][2]), .unsel_late(held_inputs[slot][1]),
                .watchdog(held_inputs[slot][0]),
                .wrong(held_wrong[slot])
            );
        end
    endgenerate

    // one sequencer for the running states
    logic       run_en;
    logic [3:0] run_inputs = 4'b0000;
    int         run_wrong;
    int         toggle_counts [3] = '{0, 1, READY_MOST};

    germu_seq_reset_slot running (
        .en(run_en), .cmp(run_inputs[3]), .sel_late(run_inputs[2]),
        .unsel_late(run_inputs[1]), .watchdog(run_inputs[0]), .wrong(run_wrong)
    );

    // =========================================================================
    // Checks
    // =========================================================================

    task automatic tally(input int wrong, input string label, input logic [3:0] levels);
        cases++;
        if (wrong > 0) begin
            unknown += wrong;
            $display("FAIL reset: %0d outputs wrong %0s, cmp sel_late unsel_late watchdog %4b, at %.3f ns",
                     wrong, label, levels, $realtime);
        end
    endtask

    // =========================================================================
    // Stimulus
    // =========================================================================

    // The sequencer is brought into power-down by EN and the inputs, which
    // are unknown until the supply is up.
    task automatic power_up_cases();
        #(1.0);
        for (int index = 0; index < COMBINATIONS; index++) begin
            en[index]     = 1'b0;
            inputs[index] = index[3:0];
        end
        #(SETTLE);
        for (int index = 0; index < COMBINATIONS; index++) begin
            tally(wrong[index], "from power-up", inputs[index]);
            tally(held_wrong[index], "with EN low from time zero", held_inputs[index]);
        end

        // Every slot then walks through all other combinations with EN low.
        for (int step = 1; step < COMBINATIONS; step++) begin
            for (int index = 0; index < COMBINATIONS; index++) begin
                inputs[index]      = (index + step) % COMBINATIONS;
                held_inputs[index] = (index + step) % COMBINATIONS;
            end
            #(SETTLE);
            for (int index = 0; index < COMBINATIONS; index++) begin
                tally(wrong[index], "with EN low", inputs[index]);
                tally(held_wrong[index], "with EN low", held_inputs[index]);
            end
        end
    endtask

    // The running sequencer is toggled zero times, once, or enough times for
    // READY to be high at any count it can be set to, given each input
    // combination, and then EN is dropped.
    task automatic running_cases();
        foreach (toggle_counts[setting])
            for (int combination = 0; combination < COMBINATIONS; combination++) begin
                int toggles;
                toggles    = toggle_counts[setting];
                run_inputs = 4'b0000;
                run_en     = 1'b0;
                #(SETTLE);
                run_en     = 1'b1;
                #(SETTLE);
                repeat (toggles) begin
                    run_inputs[3] = 1'b1;
                    #(SETTLE);
                    run_inputs[3] = 1'b0;
                    #(SETTLE);
                end
                if (running.sel !== toggles[0]
                    || (toggles >= READY_MOST && running.ready !== 1'b1)) begin
                    unknown++;
                    $display("FAIL reset: running state after %0d toggles not reached at %.3f ns",
                             toggles, $realtime);
                end
                run_inputs = combination[3:0];
                #(SETTLE);
                run_en = 1'b0;
                #(SETTLE);
                tally(run_wrong, $sformatf("after EN low from %0d toggles", toggles), run_inputs);
                run_inputs = ~run_inputs;
                #(SETTLE);
                tally(run_wrong, "with EN low after running", run_inputs);
            end
    endtask

    initial begin
        power_up_cases();
        running_cases();
        $display("reset cases = %0d", cases);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "reset test: time limit of %0.0f ns reached", TIME_LIMIT);
    end
endmodule

// -----------------------------------------------------------------------------
// germu_model.sv  Real-number model of the Germu oscillator
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

// =============================================================================
// Delay and watchdog cells
// =============================================================================

// A rising input reaches the output after RISE if it is still high, and a
// falling one after FALL. Without bias (en low) the output stays low.
module germu_edge_delay #(
    parameter real RISE = 150e-9,
    parameter real FALL = 2e-9
) (
    input  logic en,
    input  logic in,
    output logic out
);
    int epoch = 0;

    initial out = 1'b0;

    task automatic settle(input logic level, input real delay, input int mine);
        #(delay * 1e9);
        if (mine == epoch)
            out = level;
    endtask

    always @(in or en) begin
        epoch++;
        if (!en)
            out = 1'b0;
        else
            fork
                settle(in, in ? RISE : FALL, epoch);
            join_none
    end
endmodule

// =============================================================================
// Reference, core, ramp and comparator
// =============================================================================

// Each ramp discharges one capacitor C from V1 by MD's current 4 I1, where I1
// is set by VR across the M1/M3 pair. That current follows the capacitor's
// voltage as I(v) = I_BOTTOM + g (v - V2) with
// g = (I_TOP - I_BOTTOM) / (V1 - V2). The comparator rises T_D after the
// selected capacitor crosses V2, so each half period is
//
//     T/2 = (C / g) ln(I(V1 - delta) / I(V2)) + T_D  ->  C dV' / I + T_D
//
// with dV' = V1 - V2 - delta and delta = SHARE (V1 - v_old), the charge that
// the new capacitor shares with the comparator input at each toggle, and
// f = 1 / T.
//
// Temperature moves the current and the comparator's delay as power laws with
// curvature in x = ln(T/T0), the shared charge and the taps linearly, and the
// supply moves the current less the tap difference by SUPPLY_COEF per volt.
module germu_analog_model #(
    parameter real T_CORNER    = 27.0,      // temperature of the parameters, C
    parameter real VDD_CORNER  = 1.8,       // supply of the parameters, V
    parameter real V1          = 0.95,      // buffered top tap vr1b, V
    parameter real V2          = 0.50,      // threshold tap vr2, V
    parameter real V1_TC       = 0.0,       // V/K
    parameter real V2_TC       = 0.0,       // V/K
    parameter real I_TOP       = 2.0e-6,    // ramp current at V1, A
    parameter real I_BOTTOM    = 2.0e-6,    // ramp current at V2, A
    parameter real I_EXP       = -1.5,      // d ln I / d ln T
    parameter real I_CURV      = 0.0,       // second-order term in ln T
    parameter real I_CUBE      = 0.0,       // third-order term in ln T
    parameter real SUPPLY_COEF = 0.0,       // 1/V
    parameter real C_RAMP      = 14.7e-12,  // F
    parameter real SHARE       = 0.01,      // charge shared at a toggle
    parameter real SHARE_TC    = 0.0,       // 1/K
    parameter real T_D         = 100e-9,    // comparator delay, s
    parameter real TD_EXP      = 1.5,       // d ln T_D / d ln T
    parameter real TD_CURV     = 0.0,       // second-order term in ln T
    parameter real T_RECOVER   = 50e-9,     // comparator fall after a toggle, s
    parameter real T_START     = 20e-6      // reference and core start-up, s
) (
    input  logic en,
    input  logic sel,
    input  logic pre_a,
    input  logic pre_b,
    input  real  temp_c,
    input  real  vdd,
    output logic cmp
);
    real v_a      = 0.0;
    real v_b      = 0.0;
    real t_state  = 0.0;
    real t_enable = 0.0;
    logic running  = 1'b0;
    logic below    = 1'b0;
    int   crossing = 0;
    int   output_epoch = 0;

    initial cmp = 1'b0;

    // corner laws
    function automatic real log_temp();
        return $ln((temp_c + 273.15) / (T_CORNER + 273.15));
    endfunction

    function automatic real current_scale();
        real x;
        x = log_temp();
        return $exp(I_EXP * x + I_CURV * x * x + I_CUBE * x * x * x)
             * (1.0 + SUPPLY_COEF * (vdd - VDD_CORNER));
    endfunction

    function automatic real delay_now();
        real x;
        x = log_temp();
        return T_D * $exp(TD_EXP * x + TD_CURV * x * x);
    endfunction

    function automatic real share_now();
        return SHARE * (1.0 + SHARE_TC * (temp_c - T_CORNER));
    endfunction

    function automatic real v1_now();
        return V1 + V1_TC * (temp_c - T_CORNER);
    endfunction

    function automatic real v2_now();
        return V2 + V2_TC * (temp_c - T_CORNER);
    endfunction

    function automatic real current_at(input real v);
        real v1, v2;
        v1 = v1_now();
        v2 = v2_now();
        return current_scale() * (I_BOTTOM + (I_TOP - I_BOTTOM) * (v - v2) / (v1 - v2));
    endfunction

    function automatic real conductance();
        return current_scale() * (I_TOP - I_BOTTOM) / (v1_now() - v2_now());
    endfunction

    // discharge by I(v)
    function automatic real discharged(input real v, input real dt);
        real g, u;
        g = conductance();
        if ($abs(g) < 1e-15)
            return v - current_at(v) * dt / C_RAMP;
        u = current_at(v) * $exp(-g * dt / C_RAMP);
        return v + (u - current_at(v)) / g;
    endfunction

    function automatic real time_to(input real v, input real level);
        real g;
        g = conductance();
        if ($abs(g) < 1e-15)
            return (v - level) * C_RAMP / current_at(v);
        return C_RAMP / g * $ln(current_at(v) / current_at(level));
    endfunction

    // state up to now
    task automatic advance();
        real dt;
        dt = $realtime * 1e-9 - t_state;
        t_state = $realtime * 1e-9;
        if (running && dt > 0.0) begin
            if (sel) v_b = discharged(v_b, dt);
            else     v_a = discharged(v_a, dt);
        end
        if (pre_a) v_a = v1_now();
        if (pre_b) v_b = v1_now();
    endtask

    // comparator input and its next crossing
    task automatic evaluate();
        real v;
        v = sel ? v_b : v_a;
        crossing++;
        below = running && v <= v2_now();
        if (running && !below)
            fork
                cross_at(time_to(v, v2_now()), crossing);
            join_none
    endtask

    task automatic cross_at(input real delay, input int mine);
        #(delay * 1e9);
        if (mine == crossing) begin
            advance();
            below = 1'b1;
        end
    endtask

    // comparator output
    always @(below) begin
        output_epoch++;
        fork
            drive(below, below ? delay_now() : T_RECOVER, output_epoch);
        join_none
    end

    task automatic drive(input logic level, input real delay, input int mine);
        #(delay * 1e9);
        if (mine == output_epoch)
            cmp = level;
    endtask

    // enable and start-up
    always @(en) begin
        advance();
        running = 1'b0;
        if (en) begin
            t_enable = $realtime * 1e-9;
            fork
                start_core(t_enable);
            join_none
        end
        evaluate();
    end

    task automatic start_core(input real enabled);
        #(T_START * 1e9);
        if (en && enabled == t_enable) begin
            advance();
            running = 1'b1;
            evaluate();
        end
    endtask

    // toggle: the new capacitor shares charge with the comparator input
    always @(sel) begin
        advance();
        if (running) begin
            if (sel) v_b = v_b - share_now() * (v_b - v_a);
            else     v_a = v_a - share_now() * (v_a - v_b);
        end
        evaluate();
    end

    always @(pre_a or pre_b or temp_c or vdd) begin
        advance();
        evaluate();
    end
endmodule

// =============================================================================
// Macro
// =============================================================================

module germu_model #(
    parameter real T_CORNER    = 27.0,
    parameter real VDD_CORNER  = 1.8,
    parameter real V1          = 0.95,
    parameter real V2          = 0.50,
    parameter real V1_TC       = 0.0,
    parameter real V2_TC       = 0.0,
    parameter real I_TOP       = 2.0e-6,
    parameter real I_BOTTOM    = 2.0e-6,
    parameter real I_EXP       = -1.5,
    parameter real I_CURV      = 0.0,
    parameter real I_CUBE      = 0.0,
    parameter real SUPPLY_COEF = 0.0,
    parameter real C_RAMP      = 14.7e-12,
    parameter real SHARE       = 0.01,
    parameter real SHARE_TC    = 0.0,
    parameter real T_D         = 100e-9,
    parameter real TD_EXP      = 1.5,
    parameter real TD_CURV     = 0.0,
    parameter real T_RECOVER   = 50e-9,
    parameter real T_START     = 20e-6,
    parameter real D           = 150e-9,    // precharge delay, s
    parameter real TW          = 1e-6,      // watchdog, s
    parameter real T_RESET     = 2e-9       // delay and watchdog reset, s
) (
    input  logic en,
    input  real  temp_c,
    input  real  vdd,
    output logic clk
);
    logic cmp, sel, pre_a, pre_b, toggle, pd, pd_b;
    logic unsel_start, sel_late, unsel_late, watchdog;

    germu_analog_model #(
        .T_CORNER(T_CORNER), .VDD_CORNER(VDD_CORNER), .V1(V1), .V2(V2),
        .V1_TC(V1_TC), .V2_TC(V2_TC), .I_TOP(I_TOP), .I_BOTTOM(I_BOTTOM),
        .I_EXP(I_EXP), .I_CURV(I_CURV), .I_CUBE(I_CUBE), .SUPPLY_COEF(SUPPLY_COEF),
        .C_RAMP(C_RAMP), .SHARE(SHARE), .SHARE_TC(SHARE_TC), .T_D(T_D),
        .TD_EXP(TD_EXP), .TD_CURV(TD_CURV), .T_RECOVER(T_RECOVER),
        .T_START(T_START)
    ) analog (
        .en(en), .sel(sel), .pre_a(pre_a), .pre_b(pre_b),
        .temp_c(temp_c), .vdd(vdd), .cmp(cmp)
    );

    germu_edge_delay #(.RISE(D),  .FALL(T_RESET)) delay_a  (.en(en), .in(sel),         .out(sel_late));
    germu_edge_delay #(.RISE(D),  .FALL(T_RESET)) delay_b  (.en(en), .in(unsel_start), .out(unsel_late));
    germu_edge_delay #(.RISE(TW), .FALL(T_RESET)) watchdog_cell (.en(en), .in(toggle), .out(watchdog));

    germu_seq logic_block (
        .en(en), .cmp(cmp), .sel_late(sel_late), .unsel_late(unsel_late),
        .watchdog(watchdog), .sel(sel), .unsel_start(unsel_start),
        .pre_a(pre_a), .pre_b(pre_b), .toggle(toggle), .pd(pd), .pd_b(pd_b),
        .clk(clk), .ready()
    );
endmodule

// -----------------------------------------------------------------------------
// germu_model_tb.sv  Model run from enable, CLK written as a waveform
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

module germu_model_tb #(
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
    parameter real D           = 150e-9,
    parameter real TW          = 1e-6,
    parameter real T_RESET     = 2e-9
);
    logic en;
    logic clk;
    real  temp_c = 27.0;
    real  vdd = 1.8;
    real  stop_us = 200.0;
    real  enable_us = 2.0;
    string wave = "clk.txt";
    int   channel;

    germu_model #(
        .T_CORNER(T_CORNER), .VDD_CORNER(VDD_CORNER), .V1(V1), .V2(V2),
        .V1_TC(V1_TC), .V2_TC(V2_TC), .I_TOP(I_TOP), .I_BOTTOM(I_BOTTOM),
        .I_EXP(I_EXP), .I_CURV(I_CURV), .I_CUBE(I_CUBE), .SUPPLY_COEF(SUPPLY_COEF),
        .C_RAMP(C_RAMP), .SHARE(SHARE), .SHARE_TC(SHARE_TC), .T_D(T_D),
        .TD_EXP(TD_EXP), .TD_CURV(TD_CURV), .T_RECOVER(T_RECOVER),
        .T_START(T_START), .D(D), .TW(TW), .T_RESET(T_RESET)
    ) dut (
        .en(en), .temp_c(temp_c), .vdd(vdd), .clk(clk)
    );

    // CLK as a waveform of two points at each edge, in volts
    always @(clk) begin
        $fdisplay(channel, "%.9e %.6f", $realtime * 1e-9, clk === 1'b1 ? 0.0 : vdd);
        $fdisplay(channel, "%.9e %.6f", $realtime * 1e-9, clk === 1'b1 ? vdd : 0.0);
    end

    initial begin
        void'($value$plusargs("temp=%f", temp_c));
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("stop_us=%f", stop_us));
        void'($value$plusargs("wave=%s", wave));
        en = 1'b0;
        channel = $fopen(wave, "w");
        if (channel == 0)
            $fatal(1, "cannot write %s", wave);
        $fdisplay(channel, "%.9e %.6f", 0.0, 0.0);
        #(enable_us * 1e3) en = 1'b1;
        #((stop_us - enable_us) * 1e3);
        $fdisplay(channel, "%.9e %.6f", $realtime * 1e-9, clk === 1'b1 ? vdd : 0.0);
        $fclose(channel);
        $display("model run to %0.1f us at %0.2f C, %0.3f V", stop_us, temp_c, vdd);
        $finish;
    end
endmodule

// -----------------------------------------------------------------------------
// germu_seq_cosim.v  Sequencer netlist wrapped for ngspice co-simulation
// -----------------------------------------------------------------------------

// ngspice's d_cosim maps its input and output vectors onto this module's
// inputs and outputs in declaration order, so the order here is the order of
// the bridges in spice/sequencer.spice. The module wraps the synthesised
// kit-cell netlist and is never synthesised itself.

`timescale 1ps / 1ps

module germu_seq_cosim (
    input  wire en,
    input  wire cmp,
    input  wire sel_late,
    input  wire unsel_late,
    input  wire watchdog,
    output wire sel,
    output wire unsel_start,
    output wire pre_a,
    output wire pre_b,
    output wire toggle,
    output wire pd,
    output wire pd_b,
    output wire clk
);

    germu_seq logic_cells (
        .en          (en),
        .cmp         (cmp),
        .sel_late    (sel_late),
        .unsel_late  (unsel_late),
        .watchdog    (watchdog),
        .sel         (sel),
        .unsel_start (unsel_start),
        .pre_a       (pre_a),
        .pre_b       (pre_b),
        .toggle      (toggle),
        .pd          (pd),
        .pd_b        (pd_b),
        .clk         (clk)
    );

endmodule

// -----------------------------------------------------------------------------
// germu_seq_cosim.v  Sequencer netlist wrapped for ngspice co-simulation
// -----------------------------------------------------------------------------

// ngspice's d_cosim maps its input and output vectors onto this module's
// inputs and outputs in declaration order, so the order here is the order of
// the bridges in spice/logic_cosim.spice. The module wraps the synthesised
// kit-cell netlist and is never synthesised itself.
//
// d_cosim holds every output at 0 through the DC operating point, while pd is
// high in power-down. pd therefore leaves as its complement, which a kit
// inverter at transistor level restores, so that the operating point is the
// power-down state of the kit-cell netlist.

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
    output wire pd_n,
    output wire pd_b,
    output wire clk,
    output wire ready
);

    wire pd;

    assign pd_n = ~pd;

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
        .clk         (clk),
        .ready       (ready)
    );

endmodule

// -----------------------------------------------------------------------------
// germu_seq.sv  Capacitor select, precharge, power-down and ready logic
// -----------------------------------------------------------------------------

module germu_seq (
    input  logic en,
    input  logic cmp,
    input  logic sel_late,
    input  logic unsel_late,
    input  logic watchdog,
    output logic sel,
    output logic unsel_start,
    output logic pre_a,
    output logic pre_b,
    output logic toggle,
    output logic pd,
    output logic pd_b,
    output logic clk,
    output logic ready
);

    // comparator-ended toggles up to READY, 1 to 31
    localparam int READY_TOGGLES = 14;

    logic       sel_q;
    logic [4:0] remaining_q;
    logic       ready_q;

    // toggle event
    // A rising cmp toggles at once. While cmp stays high the watchdog pulses
    // and each of its falling edges toggles again.
    assign toggle = cmp & ~watchdog;

    always_ff @(posedge toggle or negedge en) begin
        if (!en)
            sel_q <= 1'b0;
        else
            sel_q <= ~sel_q;
    end

    // EN gates the select, so that power-down holds every output even before
    // the register has seen a reset edge (EN low from power-up).
    assign sel = en & sel_q;

    // precharge
    // A capacitor is precharged only while it has been unselected for D, so
    // the selected one is never precharged.
    assign unsel_start = en & ~sel_q;
    assign pre_a       = sel & sel_late;
    assign pre_b       = en & ~sel_q & unsel_late;

    // power-down and output
    assign pd   = ~en;
    assign pd_b = en;
    assign clk  = sel;

    // start-up count
    // The count is clocked by cmp itself, so the watchdog's toggles, which
    // come with no cmp edge, never advance it. A cmp edge inside a watchdog
    // pulse toggles nothing and is masked as well. It counts down to zero,
    // which keeps every output of the decrement in use whatever the count.
    always_ff @(posedge cmp or negedge en) begin
        if (!en) begin
            remaining_q <= 5'(READY_TOGGLES - 1);
            ready_q     <= 1'b0;
        end else if (!watchdog && !ready_q) begin
            remaining_q <= remaining_q - 1'b1;
            ready_q     <= remaining_q == '0;
        end
    end

    // EN gates READY as it gates the select.
    assign ready = en & ready_q;

endmodule

* -----------------------------------------------------------------------------
* sequencer.spice  Sequencer logic with its delay and watchdog cells
* -----------------------------------------------------------------------------

.subckt sequencer VDDD VSS EN cmp ib_d1 ib_d2 ib_d3 sel pre_a pre_b pd pd_b CLK READY

* select, precharge, power-down and ready logic
* The testbench includes its view, logic_cosim.spice or logic_cells.spice.
xlogic     VDDD VSS EN cmp sel_late unsel_late watchdog
+          sel unsel_start pre_a pre_b toggle pd pd_b CLK READY germu_seq_io

* precharge delays D, one for each capacitor
xdelay_a   VDDD VSS sel         sel_late   ib_d1 delay
xdelay_b   VDDD VSS unsel_start unsel_late ib_d2 delay

* watchdog Tw
xwatchdog  VDDD VSS toggle      watchdog   ib_d3 watchdog

* estimated wire loads
cw_toggle      toggle      VSS 20f
cw_sel_late    sel_late    VSS 10f
cw_unsel_late  unsel_late  VSS 10f
cw_unsel_start unsel_start VSS 10f
cw_watchdog    watchdog    VSS 10f
cw_clk         CLK         VSS 20f
cw_ready       READY       VSS 20f

.ends sequencer

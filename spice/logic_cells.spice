* -----------------------------------------------------------------------------
* logic_cells.spice  Sequencer logic as kit cells at transistor level
* -----------------------------------------------------------------------------

.include ../build/seq/germu_seq.spice

.subckt germu_seq_io VDDD VSS en cmp sel_late unsel_late watchdog
+        sel unsel_start pre_a pre_b toggle pd pd_b clk ready
xcells VDDD VSS en cmp sel_late unsel_late watchdog
+      sel unsel_start pre_a pre_b toggle pd pd_b clk ready germu_seq
.ends germu_seq_io

* -----------------------------------------------------------------------------
* logic_cosim.spice  Sequencer logic co-simulated in Icarus
* -----------------------------------------------------------------------------

* The synthesised kit-cell netlist runs in Icarus with the kit's functional cell
* models, so a register holds its state between events and can't be flipped by
* the analog solver. Every signal enters through a kit buffer at transistor
* level, read at VDDD/2 with no unknown band, and leaves through another, so the
* analog blocks see real gate loads and real edges and never an ideal source.

.subckt germu_seq_io VDDD VSS en cmp sel_late unsel_late watchdog
+        sel unsel_start pre_a pre_b toggle pd pd_b clk ready

* input buffers
xin_en         en         VSS VSS VDDD VDDD en_b         sky130_fd_sc_hd__buf_1
xin_cmp        cmp        VSS VSS VDDD VDDD cmp_b        sky130_fd_sc_hd__buf_1
xin_sel_late   sel_late   VSS VSS VDDD VDDD sel_late_b   sky130_fd_sc_hd__buf_1
xin_unsel_late unsel_late VSS VSS VDDD VDDD unsel_late_b sky130_fd_sc_hd__buf_1
xin_watchdog   watchdog   VSS VSS VDDD VDDD watchdog_b   sky130_fd_sc_hd__buf_1

* input pin loads
* The bridges load nothing, so each buffer carries the kit's tt pin
* capacitance of the cells that it drives in the netlist, plus 2 fF of wire.
cpin_en         en_b         VSS 35.8f
cpin_cmp        cmp_b        VSS 14.2f
cpin_sel_late   sel_late_b   VSS 3.6f
cpin_unsel_late unsel_late_b VSS 3.6f
cpin_watchdog   watchdog_b   VSS 10.6f

* threshold at VDDD/2
ehalf half VSS VDDD VSS 0.5

* bridges into Icarus, one threshold and 1 ps
ain_en         [%vd en_b half] [den]         bridge_in
ain_cmp        [%vd cmp_b half] [dcmp]        bridge_in
ain_sel_late   [%vd sel_late_b half] [dsel_late]   bridge_in
ain_unsel_late [%vd unsel_late_b half] [dunsel_late] bridge_in
ain_watchdog   [%vd watchdog_b half] [dwatchdog]   bridge_in
.model bridge_in adc_bridge (in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)

* logic
* The kit's functional models carry no delay, so the model's own output delay
* stands for the cells' path from the input buffers to the outputs. 1 ns gives
* the kit-cell netlist's 1.4 ns from cmp to sel at tt.
alogic [den dcmp dsel_late dunsel_late dwatchdog]
+      [dsel dunsel_start dpre_a dpre_b dtoggle dpd_n dpd_b dclk dready] logic_cells
.model logic_cells d_cosim (simulation="ivlng" sim_args=["$ROOT/build/seq/germu_seq.vvp"] delay=1e-9)

* bridges out of Icarus, scaled to VDDD
aout [dsel dunsel_start dpre_a dpre_b dtoggle dpd_n dpd_b dclk dready]
+    [usel uunsel_start upre_a upre_b utoggle upd_n upd_b uclk uready] bridge_out
.model bridge_out dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)
bsel         sel_r         VSS v = v(VDDD, VSS) * v(usel)
bunsel_start unsel_start_r VSS v = v(VDDD, VSS) * v(uunsel_start)
bpre_a       pre_a_r       VSS v = v(VDDD, VSS) * v(upre_a)
bpre_b       pre_b_r       VSS v = v(VDDD, VSS) * v(upre_b)
btoggle      toggle_r      VSS v = v(VDDD, VSS) * v(utoggle)
bpd_n        pd_n_r        VSS v = v(VDDD, VSS) * v(upd_n)
bpd_b        pd_b_r        VSS v = v(VDDD, VSS) * v(upd_b)
bclk         clk_r         VSS v = v(VDDD, VSS) * v(uclk)
bready       ready_r       VSS v = v(VDDD, VSS) * v(uready)

* output buffers, pd restored from its complement
xout_sel         sel_r         VSS VSS VDDD VDDD sel         sky130_fd_sc_hd__buf_2
xout_unsel_start unsel_start_r VSS VSS VDDD VDDD unsel_start sky130_fd_sc_hd__buf_2
xout_pre_a       pre_a_r       VSS VSS VDDD VDDD pre_a       sky130_fd_sc_hd__buf_2
xout_pre_b       pre_b_r       VSS VSS VDDD VDDD pre_b       sky130_fd_sc_hd__buf_2
xout_toggle      toggle_r      VSS VSS VDDD VDDD toggle      sky130_fd_sc_hd__buf_2
xout_pd          pd_n_r        VSS VSS VDDD VDDD pd          sky130_fd_sc_hd__inv_2
xout_pd_b        pd_b_r        VSS VSS VDDD VDDD pd_b        sky130_fd_sc_hd__buf_2
xout_clk         clk_r         VSS VSS VDDD VDDD clk         sky130_fd_sc_hd__buf_2
xout_ready       ready_r       VSS VSS VDDD VDDD ready       sky130_fd_sc_hd__buf_2

.ends germu_seq_io

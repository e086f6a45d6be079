* -----------------------------------------------------------------------------
* germu.spice  Germu oscillator macro, top level
* -----------------------------------------------------------------------------

.include reference.spice
.include core.spice
.include sequencer.spice

.subckt germu VDDA VDDD VSS VREF EN CLK READY

* reference: ladder, V-to-I, I0 mirror, Vr1 buffer
xreference  VDDA VSS VREF pd pd_b vr1b vr2 i0 ib_core ib_d1 ib_d2 ib_d3 reference

* mobility core
xcore       VDDA VSS pd pd_b i0 ib_core md ib_cmp core

* timing capacitors and comparator
xramp       VDDA VDDD VSS vr1b md sel pre_a pre_b vc ramp
xcomparator VDDA VSS vc vr2 ib_cmp pd pd_b cmp comparator

* select, precharge, power-down and ready
xsequencer  VDDD VSS EN cmp ib_d1 ib_d2 ib_d3 sel pre_a pre_b pd pd_b CLK READY sequencer

* estimated wire loads between blocks
xwires     VSS i0 ib_core md ib_cmp vr1b vr2 vc cmp sel pre_a pre_b pd pd_b ib_d1 ib_d2 ib_d3
+          germu_wires

.ends germu

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------

.subckt germu_wires VSS i0 ib_core md ib_cmp vr1b vr2 vc cmp sel pre_a pre_b pd pd_b
+        ib_d1 ib_d2 ib_d3
cw_i0      i0      VSS 20f
cw_ib_core ib_core VSS 20f
cw_md      md      VSS 30f
cw_ib_cmp  ib_cmp  VSS 30f
cw_vr1b    vr1b    VSS 40f
cw_vr2     vr2     VSS 30f
cw_vc      vc      VSS 20f
cw_cmp     cmp     VSS 20f
cw_sel     sel     VSS 30f
cw_pre_a   pre_a   VSS 20f
cw_pre_b   pre_b   VSS 20f
cw_pd      pd      VSS 60f
cw_pd_b    pd_b    VSS 60f
cw_ib_d1   ib_d1   VSS 20f
cw_ib_d2   ib_d2   VSS 20f
cw_ib_d3   ib_d3   VSS 20f
.ends germu_wires

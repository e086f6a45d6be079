# ------------------------------------------------------------------------------
# Makefile  Germu netlists, sequencer, tests and sign-off
# ------------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
KIT_CELLS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
KIT_VLOG   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
BUILD      := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
SEQ_PORTS  := en cmp sel_late unsel_late watchdog sel unsel_start pre_a pre_b toggle pd pd_b clk ready
CONFIGS    := $(wildcard signoff/*.toml)
CONFIG     := signoff/germu.toml
CORNER     ?= tt
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS    := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: all netlist seq layout test check osc osc-dr8 decision crossings mismatch model-records model-mismatch flow signoff batch-poly plots clean

all: netlist seq layout

# ------------------------------------------------------------------------------
# Leaf-cell netlists
# ------------------------------------------------------------------------------

# xschem exits 1 with no netlist where HOME has no .xschem folder.
netlist: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) $< >/dev/null
	@test -s $@

# ------------------------------------------------------------------------------
# Core layout, drawn by Magic scripts
# ------------------------------------------------------------------------------

# Each script runs in build/layout and writes its cell's .mag and .gds there.
layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl $(wildcard layout/lib/*.tcl)
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1
	@test -s $@

# ------------------------------------------------------------------------------
# Sequencer: synthesis and SPICE in the kit's port order
# ------------------------------------------------------------------------------

seq: $(BUILD)/seq/germu_seq.spice $(BUILD)/seq/germu_seq.vvp

$(BUILD)/seq/germu_seq.spice: rtl/germu_seq.sv tcl/synth_seq.tcl tcl/blif2spice.tcl
	@mkdir -p $(@D)
	SEQ_OUT=$(@D) yosys -q -l $(@D)/yosys.log -c tcl/synth_seq.tcl
	tclsh tcl/blif2spice.tcl $(@D)/germu_seq.blif $(KIT_CELLS) $@ "$(SEQ_PORTS)"

# The same netlist on the kit's functional cell models, for co-simulation
$(BUILD)/seq/germu_seq.vvp: rtl/germu_seq_cosim.v $(BUILD)/seq/germu_seq.spice
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s germu_seq_cosim -o $@ \
	    rtl/germu_seq_cosim.v $(BUILD)/seq/germu_seq.v \
	    $(KIT_VLOG)/primitives.v $(KIT_VLOG)/sky130_fd_sc_hd.v

# ------------------------------------------------------------------------------
# Sequencer through the stock OpenROAD flow
# ------------------------------------------------------------------------------

# Outputs in build/flow. An empty SIGNOFF_DIR keeps them out of a sign-off folder.
flow:
	SIGNOFF_DIR= tclsh flow/flow_bench.tcl

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	tclsh tests/all.tcl

# The project's test command: the Tcl tests, then sign-off on every configuration.
check: test signoff

# The oscillator at one corner: frequency, wake-up and supply current.
osc: all
	signoff sim $(CONFIG) osc --corner $(CORNER) --samples 0

# Every configuration runs, and the target fails after them if one failed.
signoff: all
	@failed=0; \
	for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || failed=1; \
	done; \
	exit $$failed

# ------------------------------------------------------------------------------
# Batch polynomial of the trim
# ------------------------------------------------------------------------------

# Fits the polynomial on the typical sweep into tcl/batch_poly.tcl, which is
# committed, so that the slow and fast sweeps of sign-off test it.
batch-poly: all
	GERMU_FIT_POLY=$(CURDIR)/tcl/batch_poly.tcl signoff sim $(CONFIG) trim --corner tt --samples 0 \
	    --out $(BUILD)/signoff/batch_poly

# ------------------------------------------------------------------------------
# Records of the real-number model, outside CI
# ------------------------------------------------------------------------------

# The model bench runs at each corner's process and temperature at 1.8 V, and
# its parameters drive the model over -40 to 125 C in 5 C steps, beside the
# transistors of the trim runs in TRIM_RUNS (those of make check by default).
# The run's exit status is ignored because --corner holds the typical-only row
# model_freq_typ at every corner, and the records script fails on any missing
# parameter file.
model-records: all
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --at vdd=1.8 -j 3 \
	    --out $(BUILD)/signoff/model_records
	tclsh tcl/model_records.tcl corners $(BUILD)/signoff/model_records $(TRIM_RUNS) > doc/model_record.txt
	@tail -12 doc/model_record.txt

# The same over the seeds of the spread, without the whole-circuit transient.
model-mismatch: all
	-GERMU_MODEL_ONLY=1 signoff sim $(CONFIG) model --corner tt --at vdd=1.8 --samples 20 -j 2 \
	    --out $(BUILD)/signoff/model_mismatch
	tclsh tcl/model_records.tcl mismatch $(BUILD)/signoff/model_mismatch > doc/model_mismatch_record.txt
	@tail -3 doc/model_mismatch_record.txt

# ------------------------------------------------------------------------------
# Start from C_A just above Vr2, outside CI
# ------------------------------------------------------------------------------

# C_A floats in power-down, so the initial condition holds until enable.
osc-dr8: all
	@mkdir -p $(BUILD)/dr8
	sed -e '1s/.*/Germu oscillator from C_A at Vr2 + 10 mV/' \
	    -e 's#^\.include \.\./spice/#.include ../../spice/#' \
	    -e 's/^\.tran .*/.ic v(xdut.xramp.ca)={vref*10\/24 + 0.01}\n&/' \
	    benches/osc.sp > $(BUILD)/dr8/osc_dr8.sp
	@{ echo "# dr8_record.txt  Start with C_A at Vr2 + 10 mV, written by make osc-dr8"; \
	   signoff sim benches/dr8/dr8.toml osc_dr8 --corner tt --samples 0 2>&1 \
	       | grep -v '^Not a sign-off'; } > doc/dr8_record.txt
	@cat doc/dr8_record.txt

# ------------------------------------------------------------------------------
# Decisions with kit cells and co-simulated logic, outside CI
# ------------------------------------------------------------------------------

DECISION         := benches/decision/decision.sp
DECISION_CORNER  ?= ff_hot
DECISION_VDD     ?= 1.62
COMPARE_CORNER   ?= tt
COMPARE_RUN       = $(BUILD)/decision/$(1)/spec/$(1)/$(COMPARE_CORNER)

# Both logic views run where the kit flip-flop was seen to flip. The Euler
# copies, under which it flips rarely, compare the views decision by decision
# at the typical corner. Both copies set trtol to 1, because ngspice forces it
# there in the co-simulated view, and at the default of 7 the kit-cell view's
# longer steps moved the comparator's delay by 2.2 ns.
EULER := .option method=gear maxord=1 trtol=1

decision: all
	@mkdir -p $(BUILD)/decision
	sed -e 's#logic_cosim#logic_cells#' $(DECISION) > $(BUILD)/decision/cells.sp
	sed -e 's#^\.tran #$(EULER)\n.tran #' $(DECISION) > $(BUILD)/decision/cosim_euler.sp
	sed -e 's#^\.tran #$(EULER)\n.tran #' $(BUILD)/decision/cells.sp > $(BUILD)/decision/cells_euler.sp
	@{ echo "# decision_record.txt  Decisions of both logic views, written by make decision"; \
	   echo "At $(DECISION_CORNER), $(DECISION_VDD) V, trapezoidal integration:"; \
	   for bench in cosim cells; do \
	       signoff sim benches/decision/decision.toml $$bench --corner $(DECISION_CORNER) \
	           --at vdd=$(DECISION_VDD) --samples 0 --out $(BUILD)/decision/$$bench 2>&1 \
	           | grep -v '^Not a sign-off'; \
	   done; \
	   echo "At $(COMPARE_CORNER), first-order integration:"; \
	   for bench in cosim_euler cells_euler; do \
	       signoff sim benches/decision/decision.toml $$bench --corner $(COMPARE_CORNER) \
	           --samples 0 --out $(BUILD)/decision/$$bench 2>&1 | grep -v '^Not a sign-off'; \
	   done; \
	   echo "Kit cells against co-simulation at $(COMPARE_CORNER), select edges:"; \
	   tclsh tcl/compare_edges.tcl $(call COMPARE_RUN,cosim_euler) $(call COMPARE_RUN,cells_euler) 2>&1; \
	 } > doc/decision_record.txt
	@cat doc/decision_record.txt

# ------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------

# ss, -40 C, 1.62 V is the sign-off corner ss_cold; the other three crossings
# are corners of benches/crossings/crossings.toml.
CROSSINGS        := ss_cold ff_hot_low ss_passives_low ff_passives_high
CROSSING_BENCHES := ref_ratio core_step ramp_cycle cmp_delay delay_timing osc_long

# The oscillator bench runs 260 us there in place of its corner's record: at
# ff with high resistors and capacitors (89 kHz) the period settles later
# than at any sign-off corner, and the record must still hold ten settled
# periods after it.
$(BUILD)/crossings/osc_long.sp: benches/osc.sp
	@mkdir -p $(@D)
	sed -e '1s/.*/Germu whole oscillator from enable, long record/' \
	    -e 's#^\.include \.\./spice/#.include ../../spice/#' \
	    -e 's/^\.param record_\([a-z]*\) *= .*/.param record_\1 = 260e-6/' $< > $@
	test $$(grep -c '^\.param record_[a-z]* = 260e-6' $@) -eq 3

# The corners run side by side, one ngspice process each.
crossings: all $(BUILD)/crossings/osc_long.sp
	@mkdir -p $(BUILD)/crossings
	@for corner in $(CROSSINGS); do \
	    ( for bench in $(CROSSING_BENCHES); do \
	          signoff sim benches/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	              $$( [ $$bench = ref_ratio ] && echo --schematic ) \
	              --out $(BUILD)/crossings/$${corner}_$$bench 2>&1 | grep -v '^Not a sign-off'; \
	      done > $(BUILD)/crossings/$$corner.txt ) & \
	done; wait
	@{ echo "# crossings_record.txt  Benches at the corner crossings, written by make crossings"; \
	   for corner in $(CROSSINGS); do cat $(BUILD)/crossings/$$corner.txt; done; } > doc/crossings_record.txt
	@cat doc/crossings_record.txt

# ------------------------------------------------------------------------------
# Block shares of the mismatch spread, outside CI
# ------------------------------------------------------------------------------

# The core's deck reads M1's current by device name, so it runs on the
# schematic of the drawn cells.
MISMATCH_RUNS := mm_reference mm_core mm_comparator mm_ramp

mismatch: all
	for bench in $(MISMATCH_RUNS); do \
	    signoff sim benches/mismatch/mismatch.toml $$bench --corner tt --samples 20 \
	        $$( case $$bench in mm_core|mm_reference) echo --schematic ;; esac ) \
	        --out $(BUILD)/signoff/mismatch_$$bench || exit 1; \
	done
	tclsh tcl/mismatch_shares.tcl $(addprefix $(BUILD)/signoff/mismatch_,$(MISMATCH_RUNS)) > doc/mismatch_record.txt
	@tail -6 doc/mismatch_record.txt

# ------------------------------------------------------------------------------
# Datasheet plots, from the runs of make check
# ------------------------------------------------------------------------------

OSC_RUN   ?= $(BUILD)/signoff/germu/spec/osc/tt
TRIM_RUNS ?= $(BUILD)/signoff/germu/spec/trim

PYTHON_EXE ?= python3

# gnuplot is installed here where missing, since the machines come without it.
plots: layout
	command -v gnuplot >/dev/null || { apt-get update -q && apt-get install -y -q gnuplot-nox; }
	gnuplot -e "run='$(OSC_RUN)'; start=120; out='doc/osc_period.png'" doc/plots/osc_period.gp
	gnuplot -e "run='$(OSC_RUN)'; out='doc/wake.png'" doc/plots/wake.gp
	gnuplot -e "runs='$(TRIM_RUNS)'; out='doc/trim_corners.png'" doc/plots/trim_corners.gp
	$(PYTHON_EXE) doc/plots/core_layout.py $(BUILD)/layout doc/core_layout.png

clean:
	rm -rf $(BUILD)

# ------------------------------------------------------------------------------
# germu_seq.sdc  Sequencer constraints for the stock flow
# ------------------------------------------------------------------------------

current_design germu_seq

# ------------------------------------------------------------------------------
# Decision clocks
# ------------------------------------------------------------------------------

# toggle = cmp & ~watchdog clocks sel_q on each rising cmp edge and at the end
# of each watchdog pulse. Half periods are 1.9 us or more (ff, -40 C). The
# watchdog acts Tw (about 1 us) after a cmp edge and then at shorter
# intervals while cmp stays high, each still a ramp of its timing capacitor,
# but a second cmp edge can follow a toggle by 20 ns, so both sources are
# timed at 10 ns, twice that rate.
# The watchdog pulses only while cmp is high, so its 2 ns pulse is placed
# inside the high phase of cmp and ends (toggles) 3 ns after the cmp edge.
# The start-up count and READY are clocked by cmp as well, and the watchdog
# reaches only their data pins, where its edges are timed as data against cmp.
set period 10.0

create_clock -name cmp      -period $period -waveform {0.0 5.0} [get_ports cmp]
create_clock -name watchdog -period $period -waveform {1.0 3.0} [get_ports watchdog]

# ------------------------------------------------------------------------------
# Analog neighbours
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {en cmp sel_late unsel_late watchdog}]

# The delay cells' outputs reach only the precharge gates, so they are given
# a budget against cmp like any other input.
set_input_delay -clock cmp -max 1.0 [get_ports {sel_late unsel_late}]
set_input_delay -clock cmp -min 0.0 [get_ports {sel_late unsel_late}]

# en rises while the analog blocks are still powered down, so the first toggle
# follows it by microseconds. Its delay counts from the falling edge of cmp,
# half a period from any toggle, which puts the recovery and removal checks of
# sel_q on it.
set_input_delay -clock cmp -clock_fall -max 1.0 [get_ports en]
set_input_delay -clock cmp -clock_fall -min 0.0 [get_ports en]

# Output loads
# pd and pd_b reach every analog block, so they carry twice the load.
set_load 0.05 [get_ports {sel clk unsel_start pre_a pre_b toggle ready}]
set_load 0.10 [get_ports {pd pd_b}]

set_output_delay -clock cmp -max 2.0 [all_outputs]
set_output_delay -clock cmp -min 0.0 [all_outputs]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

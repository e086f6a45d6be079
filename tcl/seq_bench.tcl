#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# seq_bench.tcl  Sequencer testbench and reset test in Icarus
# -----------------------------------------------------------------------------

if {[info exists ::env(SIGNOFF_DIR)]} {
    set folder [file normalize $::env(SIGNOFF_DIR)]
} else {
    set folder [file join build seq_bench]
}
cd [file dirname [file dirname [file normalize [info script]]]]
file mkdir $folder

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit_vlog [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd verilog]
set netlist  [file join build seq germu_seq.v]

proc stop {message} {
    puts stderr "seq_bench: $message"
    exit 1
}

# Runs a command into its own log, and stops the bench if it fails.
proc run_logged {log args} {
    set failed [catch {exec {*}$args 2>@1} output]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$failed} {
        puts stderr $output
        stop "[file tail [lindex $args 0]] failed, log in $log"
    }
    return $output
}

# The single summary line NAME = N of a run, as a whole number
proc summary {output name log} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $output]
    set count [expr {[llength $values] / 2}]
    if {$count != 1} {
        stop "$count lines '$name = N' in $log, expected one"
    }
    set value [lindex $values 1]
    if {![string is digit -strict $value]} {
        stop "'$name = $value' in $log is not a whole number"
    }
    return [scan $value %d]
}

proc show_failures {output} {
    set lines [lsearch -all -inline -regexp [split $output \n] {^FAIL }]
    foreach line [lrange $lines 0 19] {
        puts $line
    }
    if {[llength $lines] > 20} {
        puts "([expr {[llength $lines] - 20}] more failed checks in the log)"
    }
}

# =============================================================================
# Compile
# =============================================================================

if {![file exists $netlist]} {
    stop "$netlist is missing: run make seq first"
}
if {[file mtime $netlist] < [file mtime rtl/germu_seq.sv]} {
    puts "note: $netlist is older than rtl/germu_seq.sv, so the cells view may not match the RTL"
}

set bench     [file join $folder germu_seq_tb.vvp]
set reset_rtl [file join $folder germu_seq_reset_rtl.vvp]
set reset_net [file join $folder germu_seq_reset_cells.vvp]

run_logged [file join $folder compile_bench.log] \
    iverilog -g2012 -s germu_seq_tb -o $bench \
    rtl/germu_model.sv rtl/germu_seq.sv benches/seq/germu_seq_tb.sv
run_logged [file join $folder compile_reset_rtl.log] \
    iverilog -g2012 -s germu_seq_reset_tb -o $reset_rtl \
    benches/seq/germu_seq_reset_tb.sv rtl/germu_seq.sv
run_logged [file join $folder compile_reset_cells.log] \
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s germu_seq_reset_tb -o $reset_net \
    benches/seq/germu_seq_reset_tb.sv $netlist \
    [file join $kit_vlog primitives.v] [file join $kit_vlog sky130_fd_sc_hd.v]

# =============================================================================
# Run
# =============================================================================

set log [file join $folder germu_seq_tb.log]
set output [run_logged $log vvp -n $bench]
show_failures $output
set failures [summary $output failures $log]
set checks   [summary $output checks $log]
puts "sequencer testbench: $failures of $checks checks failed"

set unknown 0
foreach view {rtl cells} image [list $reset_rtl $reset_net] {
    set log [file join $folder germu_seq_reset_$view.log]
    set output [run_logged $log vvp -n $image]
    show_failures $output
    set count [summary $output unknown_outputs $log]
    set cases [summary $output {reset cases} $log]
    puts "reset test, $view view: $count wrong outputs in $cases cases"
    incr unknown $count
}

# =============================================================================
# Figures
# =============================================================================

puts "failures = $failures"
puts "unknown_outputs = $unknown"

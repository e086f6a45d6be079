#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# supply_bench.tcl  Frequency at 1.62 V and 1.98 V, one process each
# -----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here runs.tcl]

set low_supply  1.62
set high_supply 1.98
set folder      $::env(SIGNOFF_DIR)
set temp        $::env(SIGNOFF_TEMP)

runs::run_all [list [list low $temp $low_supply] [list high $temp $high_supply]] 2

# records
set faults 0
set bias -Inf
foreach tag {low high} supply [list $low_supply $high_supply] {
    set count [record::faults $folder ${tag}_ [expr {$supply / 2.0}]]
    puts "half_period_faults_$tag = $count"
    incr faults $count
}
puts "half_period_faults = $faults"
foreach tag {low high} supply [list $low_supply $high_supply] {
    set threshold [expr {$supply / 2.0}]
    dict set frequencies $tag [record::frequency $folder ${tag}_ $threshold]
    set bias [expr {max($bias, [record::junction_bias $folder ${tag}_ $threshold])}]
}
puts [format "junction_forward_mv = %.2f" [expr {$bias * 1e3}]]

# sensitivity
set low  [dict get $frequencies low]
set high [dict get $frequencies high]
set mean [expr {($low + $high) / 2.0}]
puts [format "freq_low_khz = %.4f"  [expr {$low / 1e3}]]
puts [format "freq_high_khz = %.4f" [expr {$high / 1e3}]]
puts [format "sens_pct_per_v = %.4f" [expr {100.0 * abs($high - $low) / $mean / ($high_supply - $low_supply)}]]

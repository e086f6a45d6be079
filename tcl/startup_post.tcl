#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# startup_post.tcl  Start-up times of the core and of I0
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] freq.tcl]

set folder    $::env(SIGNOFF_DIR)
set threshold [expr {$::env(SIGNOFF_VDD) / 2.0}]

# Each current is averaged over every period of CLK, and settles when those
# averages stay within 1 % of the mean of the last 20 us.
proc settled_after {name enable periods} {
    lassign [freq::read_wave [file join $::folder $name.txt]] times values
    lassign [freq::interval_means $times $values $periods] ends means
    return [freq::settle_series $name $ends $means $enable 0.01 20e-6]
}

if {[catch {
    lassign [freq::read_wave $folder/en.txt] times values
    set enable [lindex [freq::crossings $times $values $threshold] 0]
    if {$enable eq ""} {
        error "enable never rises in $folder/en.txt"
    }
    lassign [freq::read_wave $folder/clk.txt] times values
    set periods [freq::crossings $times $values $threshold]
    set core [settled_after core_current $enable $periods]
    set i0 [settled_after i0_current $enable $periods]
} message]} {
    puts stderr "startup_post.tcl: $message"
    exit 1
}
puts [format "core_us = %.3f" [expr {1e6 * $core}]]
puts [format "i0_us = %.3f"   [expr {1e6 * $i0}]]

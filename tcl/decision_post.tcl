#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# decision_post.tcl  Decisions, toggles and unclocked select edges of a run
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] freq.tcl]

set folder    $::env(SIGNOFF_DIR)
set threshold [expr {$::env(SIGNOFF_VDD) / 2.0}]

# A select edge must follow a toggle or precede it by the logic's own delay.
set window 5e-9

if {[catch {
    lassign [freq::read_wave $folder/cmp.txt] times cmp
    lassign [freq::read_wave $folder/toggle.txt] - toggle
    lassign [freq::read_wave $folder/clk.txt] - clk
    set decisions [freq::crossings $times $cmp $threshold]
    set toggles [freq::crossings $times $toggle $threshold]
    set edges [freq::edges $times $clk $threshold]
    set unclocked [freq::unclocked $edges $toggles $window]
} message]} {
    puts stderr "decision_post.tcl: $message"
    exit 1
}

# Select edges up to the first unclocked one, for the comparison of views
set clocked $edges
if {[llength $unclocked] > 0} {
    set first [lindex $unclocked 0]
    set clocked [lmap edge $edges {if {$edge < $first} {set edge} else continue}]
}
set channel [open $folder/sel_edges.txt w]
puts $channel [join [lmap edge $clocked {format %.12e $edge}] \n]
close $channel

puts "decisions = [llength $decisions]"
puts "toggles = [llength $toggles]"
puts "select_edges = [llength $edges]"
puts "unclocked_edges = [llength $unclocked]"
puts "clocked_select_edges = [llength $clocked]"
if {[llength $unclocked] > 0} {
    puts [format "first_unclocked_us = %.4f" [expr {[lindex $unclocked 0] * 1e6}]]
}

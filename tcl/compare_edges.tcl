#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# compare_edges.tcl  Select edges of two runs of the decision bench
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] freq.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: compare_edges.tcl FIRST_RUN_FOLDER SECOND_RUN_FOLDER"
    exit 2
}

proc read_edges {folder} {
    set path [file join $folder sel_edges.txt]
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set edges [lmap word [regexp -all -inline {\S+} [read $channel]] {expr {double($word)}}]
    close $channel
    return $edges
}

if {[catch {
    # Both runs are compared over the edges that both hold.
    set first [read_edges [lindex $argv 0]]
    set second [read_edges [lindex $argv 1]]
    set count [expr {min([llength $first], [llength $second])}]
    set first [lrange $first 0 $count-1]
    set second [lrange $second 0 $count-1]
    set halves_first [lmap start [lrange $first 0 end-1] stop [lrange $first 1 end] {expr {$stop - $start}}]
    set halves_second [lmap start [lrange $second 0 end-1] stop [lrange $second 1 end] {expr {$stop - $start}}]
    set edge_shift [freq::largest_shift $first $second]
    set half_shift [freq::largest_shift $halves_first $halves_second]
} message]} {
    puts stderr "compare_edges.tcl: $message"
    exit 1
}
puts "compared_edges = $count"
puts [format "largest_edge_shift_ns = %.3f" [expr {$edge_shift * 1e9}]]
puts [format "largest_half_period_shift_ns = %.3f" [expr {$half_shift * 1e9}]]

# -----------------------------------------------------------------------------
# mismatch.test  Tests of the block mismatch shares
# -----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file normalize [info script]]] .. tcl mismatch_shares.tcl]
set work [makeDirectory mismatch_work]

# One run folder of a bench, a sample a value of `name`.
proc write_run {folder bench name values {extra {}}} {
    set index 1
    foreach value $values {
        set run [file join $folder spec $bench tt_sample_$index]
        file mkdir $run
        set channel [open [file join $run run.log] w]
        puts $channel "measure from=1u to=2u"
        puts $channel "$name = $value"
        puts $channel $extra
        close $channel
        incr index
    }
}

proc shares {args} {
    return [exec tclsh $::script {*}$args]
}

write_run $work/ref  mm_reference ref_f_pct  {1.0 3.0}
write_run $work/core mm_core      core_f_pct {0.0 0.0 3.0 3.0}
write_run $work/cmp  mm_comparator cmp_f_pct {5.0 5.0}
write_run $work/cap  mm_ramp      cap_f_pct  {0.0 0.4}

# known spreads
test mismatch-rss {block sigmas add as a root sum square} -body {
    set output [shares $work/ref $work/core $work/cmp $work/cap]
    regexp {root_sum_square\s+(\S+)} $output -> total
    set expected [expr {sqrt(2.0 + 3.0 + 0.0 + 0.08)}]
    expr {abs($total - $expected) < 1e-3}
} -result 1

test mismatch-order {the folders may come in any order} -body {
    set output [shares $work/cap $work/cmp $work/core $work/ref]
    regexp {root_sum_square\s+(\S+)} $output -> total
    expr {abs($total - sqrt(5.08)) < 1e-3}
} -result 1

# bad inputs
test mismatch-missing-block {a missing block's total fails} -body {
    shares $work/ref $work/core $work/cmp
} -returnCodes error -match glob -result {*no run printed cap_f_pct*}

test mismatch-one-sample {a block of one sample fails} -body {
    write_run $work/single mm_ramp cap_f_pct {0.1}
    shares $work/ref $work/core $work/cmp $work/single
} -returnCodes error -match glob -result {*sample runs*}

test mismatch-garbled {a figure that is not a number fails} -body {
    write_run $work/garbled mm_ramp cap_f_pct {0.1 abc}
    shares $work/ref $work/core $work/cmp $work/garbled
} -returnCodes error -match glob -result {*not a number*}

removeDirectory mismatch_work
cleanupTests

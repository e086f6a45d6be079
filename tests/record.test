# -----------------------------------------------------------------------------
# record.test  Tests of the figures of one oscillator record
# -----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl record.tcl]

set work [makeDirectory record_work]

# synthetic records
# A level that changes at each of `changes` (times from 0, 2 ns edges)
# between 0 and 1.8 V, starting low, up to `stop`.
proc write_levels {path changes stop} {
    set channel [open $path w]
    set level 0.0
    puts $channel [format "%.12e %.6f" 0.0 $level]
    foreach time $changes {
        set next [expr {$level == 0.0 ? 1.8 : 0.0}]
        puts $channel [format "%.12e %.6f" $time $level]
        puts $channel [format "%.12e %.6f" [expr {$time + 2e-9}] $next]
        set level $next
    }
    puts $channel [format "%.12e %.6f" $stop $level]
    close $channel
}

# A clock whose halves, from 1 us, are `lead` and then `count` periods of
# 3.4 us high and 3.424 us low. Returns the end of the record.
proc write_clock {path lead count} {
    set time 1e-6
    set changes {}
    foreach length [concat $lead [lrepeat $count 3.4e-6 3.424e-6]] {
        lappend changes $time
        set time [expr {$time + $length}]
    }
    lappend changes $time
    set stop [expr {$time + 1e-6}]
    write_levels $path $changes $stop
    return $stop
}

# EN rises at 0.5 us. From 1 us the clock has four halves 5 % long (to
# 15.33 us), then `after` and twelve settled periods, and READY rises at
# 15 us. `after` holds an even number of halves, so that the settled
# periods start high.
proc write_run {folder prefix after {ready_changes {}}} {
    set lead [concat {3.57e-6 3.5952e-6 3.57e-6 3.5952e-6} $after]
    set stop [write_clock [file join $folder ${prefix}clk.txt] $lead 12]
    write_levels [file join $folder ${prefix}en.txt] {0.5e-6} $stop
    if {$ready_changes eq ""} {
        set ready_changes {15e-6}
    }
    write_levels [file join $folder ${prefix}ready.txt] $ready_changes $stop
    return $stop
}

# enable and measured periods
test record-enable {EN's first rising crossing} -body {
    write_run $work r_ {}
    expr {abs([record::enable $work r_ 0.9] - 0.501e-6) < 1e-15}
} -result 1

test record-measured-start {the last ten periods begin ten periods before the last edge} -body {
    set stop [write_run $work r_ {}]
    set last_edge [expr {$stop - 1e-6 + 1e-9}]
    expr {abs([record::measured_start $work r_ 0.9] - ($last_edge - 10 * 6.824e-6)) < 1e-12}
} -result 1

test record-measured-start-short {a record of nine periods fails} -body {
    write_clock $work/s_clk.txt {} 9
    record::measured_start $work s_ 0.9
} -returnCodes error -match glob -result {*fewer than ten periods}

test record-enable-missing {a run without an EN record fails} -body {
    write_clock $work/n_clk.txt {} 12
    record::enable $work n_ 0.9
} -returnCodes error -match glob -result {*n_en.txt is missing}

# settling
# Two long periods, one 0.05 % long, then settled ones. At 0.01 % the run
# settles at the end of the fourth period from 1 us, and at 1 % at the end
# of the third.
test record-settle {0.01 % settling from EN} -body {
    set lead {3.57e-6 3.5952e-6 3.5e-6 3.5e-6 3.4017e-6 3.42571e-6}
    write_clock $work/w_clk.txt $lead 12
    write_levels $work/w_en.txt {0.5e-6} 200e-6
    set expected [expr {1e-6 + 3.57e-6 + 3.5952e-6 + 3.5e-6 + 3.5e-6 + 3.4017e-6 + 3.42571e-6 + 6.824e-6 - 0.5e-6}]
    expr {abs([record::settle $work w_ 0.9 1e-4 1] - $expected) < 1e-12}
} -result 1

test record-settle-coarse {at 1 % the same run settles one period earlier} -body {
    set expected [expr {1e-6 + 3.57e-6 + 3.5952e-6 + 3.5e-6 + 3.5e-6 + 3.4017e-6 + 3.42571e-6 - 0.5e-6}]
    expr {abs([record::settle $work w_ 0.9 0.01 1] - $expected) < 1e-12}
} -result 1

# settling before the measured periods
# One period 5 % long, then `count` settled ones. The first settled period
# ends one period after it starts, so ten settled periods are one too few.
test record-settle-checked {eleven settled periods are enough} -body {
    write_clock $work/k_clk.txt {3.57e-6 3.5952e-6} 11
    write_levels $work/k_en.txt {0.5e-6} 200e-6
    set expected [expr {1e-6 + 3.57e-6 + 3.5952e-6 + 6.824e-6 - 0.5e-6}]
    expr {abs([record::settle_checked $work k_ 0.9 1e-4 1] - $expected) < 1e-12}
} -result 1

test record-settle-checked-short {ten settled periods make the record too short} -body {
    write_clock $work/j_clk.txt {3.57e-6 3.5952e-6} 10
    write_levels $work/j_en.txt {0.5e-6} 200e-6
    record::settle_checked $work j_ 0.9 1e-4 1
} -returnCodes error -match glob -result {*j_clk.txt is too short: its ten measured periods begin at 8.166 us, before it settles at 14.990 us}

test record-settle-checked-never {a last period 0.02 % long never settles to 0.01 %} -body {
    write_clock $work/i_clk.txt [concat [lrepeat 11 3.4e-6 3.424e-6] {3.4e-6 3.4255e-6}] 0
    write_levels $work/i_en.txt {0.5e-6} 200e-6
    record::settle_checked $work i_ 0.9 1e-4 1
} -returnCodes error -match glob -result {*i_clk.txt does not settle within 0.01 % of its settled value}

# settling over runs of five periods
# Three long lead periods, then every fourth period 0.06 % short to the end
# of the record, as the solver's time step makes some decisions early. A
# median of five passes over two stray periods, so the run settles at the
# end of the third period after the lead, though single periods never lie
# within 0.01 % of the settled one.
test record-settle-window-outliers {single short periods are passed over} -body {
    set outlying {}
    for {set index 0} {$index < 24} {incr index} {
        set scale [expr {$index % 4 == 3 ? 1.0 - 600e-6 : 1.0}]
        lappend outlying [expr {3.4e-6 * $scale}] [expr {3.424e-6 * $scale}]
    }
    write_clock $work/v_clk.txt [concat [lrepeat 3 3.57e-6 3.5952e-6] $outlying] 0
    write_levels $work/v_en.txt {0.5e-6} 200e-6
    set expected [expr {1e-6 + 3 * (3.57e-6 + 3.5952e-6) + 3 * 6.824e-6 - 0.5e-6}]
    expr {abs([record::settle $work v_ 0.9] - $expected) < 2e-12}
} -result 1

test record-settle-window-single {the same record fails on single periods} -body {
    record::settle $work v_ 0.9 1e-4 1
} -returnCodes error -match glob -result {*v_clk.txt does not settle within 0.01 % of its settled value}

# Eight periods 0.1 % long after the lead: a run of five holding three of
# them has its median out, so settling ends three periods after the last.
test record-settle-window-tail {a tail 0.1 % long is not passed over} -body {
    write_clock $work/u_clk.txt [concat {3.57e-6 3.5952e-6} [lrepeat 8 3.4034e-6 3.42742e-6]] 14
    write_levels $work/u_en.txt {0.5e-6} 200e-6
    set expected [expr {1e-6 + 3.57e-6 + 3.5952e-6 + 8 * (3.4034e-6 + 3.42742e-6) + 3 * 6.824e-6 - 0.5e-6}]
    expr {abs([record::settle $work u_ 0.9] - $expected) < 2e-12}
} -result 1

# READY
test record-ready-high {a long high half after READY outweighs a smaller short low one} -body {
    write_run $work r_ {3.417e-6 3.41544e-6}
    lassign [record::ready $work r_ 0.9] delay worst
    expr {abs($delay - 14.5e-6) < 1e-12 && abs($worst - 0.5) < 1e-6}
} -result 1

test record-ready-low {a short low half after READY outweighs a smaller long high one} -body {
    write_run $work r_ {3.4068e-6 3.40688e-6}
    lassign [record::ready $work r_ 0.9] delay worst
    expr {abs($delay - 14.5e-6) < 1e-12 && abs($worst - 0.5) < 1e-6}
} -result 1

test record-ready-level {each half is held to its own level, not to the other} -body {
    write_run $work r_ {3.424e-6 3.4e-6 3.4e-6 3.424e-6}
    lassign [record::ready $work r_ 0.9] delay worst
    expr {abs($worst - 100.0 * (3.424 / 3.4 - 1.0)) < 1e-6}
} -result 1

test record-ready-before {halves before READY are left out} -body {
    write_run $work r_ {}
    lassign [record::ready $work r_ 0.9] delay worst
    expr {$worst < 1e-6}
} -result 1

test record-ready-late {a later READY gives a longer delay} -body {
    write_run $work q_ {} {20e-6}
    lassign [record::ready $work q_ 0.9] delay worst
    expr {abs($delay - 19.5e-6) < 1e-12}
} -result 1

test record-ready-falls {READY that falls while EN is high fails} -body {
    write_run $work f_ {} {15e-6 60e-6}
    record::ready $work f_ 0.9
} -returnCodes error -match glob -result {*f_ready.txt: READY falls at 6.0001e-05 s while EN is high}

test record-ready-never {READY that never rises fails} -body {
    write_run $work v_ {} {}
    write_levels $work/v_ready.txt {} 100e-6
    record::ready $work v_ 0.9
} -returnCodes error -match glob -result {*READY never rises}

test record-ready-early {READY that rises before EN fails} -body {
    write_run $work e_ {}
    write_levels $work/e_ready.txt {0.2e-6} 100e-6
    record::ready $work e_ 0.9
} -returnCodes error -match glob -result {*READY is high at * before EN*}

test record-ready-few {fewer than ten periods after READY fail} -body {
    write_run $work p_ {}
    write_clock $work/p_clk.txt {} 12
    record::ready $work p_ 0.9
} -returnCodes error -match glob -result {*after READY: 19 half periods to judge, fewer than 20}

test record-ready-unprefixed {a record without a prefix names its own file} -body {
    set folder [file join $work plain]
    file mkdir $folder
    write_run $folder {} {}
    write_levels [file join $folder ready.txt] {} 100e-6
    record::ready $folder {} 0.9
} -returnCodes error -match glob -result {*/plain/ready.txt: READY never rises}

test record-ready-missing {a run without a READY record fails} -body {
    write_run $work m_ {}
    file delete $work/m_ready.txt
    record::ready $work m_ 0.9
} -returnCodes error -match glob -result {*m_ready.txt is missing}

test record-ready-garbled {a garbled READY record fails} -body {
    write_run $work g_ {}
    set channel [open $work/g_ready.txt a]
    puts $channel "2.0e-4 high"
    close $channel
    record::ready $work g_ 0.9
} -returnCodes error -match glob -result {*not a time and a value*}

# half-period error while READY is high
# READY is high from 14 us to 18.9 us and again from 25 us. The clock has
# four halves 5 % long from 1 us to 15.33 us, then `after`.
proc write_gapped_run {folder prefix after} {
    set lead [concat {3.57e-6 3.5952e-6 3.57e-6 3.5952e-6} $after]
    set stop [write_clock [file join $folder ${prefix}clk.txt] $lead 12]
    write_levels [file join $folder ${prefix}ready.txt] {14e-6 18.9e-6 25e-6} $stop
}

# A high half 1 % long ends at 18.76 us, inside the first span. A low half
# 2 % short and a high half 3 % long follow while READY is low.

test record-ready-after {only halves inside a span of READY high count} -body {
    write_gapped_run $work a_ {3.434e-6 3.35552e-6 3.502e-6 3.424e-6}
    expr {abs([record::ready_error_after $work a_ 0.9 10e-6] - 1.0) < 1e-6}
} -result 1

test record-ready-after-order {a larger error in the later span outweighs the earlier one} -body {
    write_gapped_run $work b_ {3.4034e-6 3.35552e-6 3.502e-6 3.49248e-6}
    expr {abs([record::ready_error_after $work b_ 0.9 10e-6] - 2.0) < 1e-6}
} -result 1

test record-ready-after-start {halves before the start are left out} -body {
    write_gapped_run $work c_ {3.434e-6 3.35552e-6 3.502e-6 3.424e-6}
    expr {[record::ready_error_after $work c_ 0.9 20e-6] < 1e-6}
} -result 1

test record-ready-after-never {READY never high after the start fails} -body {
    write_run $work d_ {} {15e-6 19e-6}
    record::ready_error_after $work d_ 0.9 50e-6
} -returnCodes error -match glob -result {*d_ready.txt is never high after 5e-05 s}

removeDirectory record_work
cleanupTests

# -----------------------------------------------------------------------------
# freq.test  Tests of the frequency extraction
# -----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl freq.tcl]

set work [makeDirectory freq_work]

# synthetic clock
# Writes a clock of `count` periods with 10 ns edges between 0 and 1.8 V. The
# high time starts at `duty_start` of a period and grows by `duty_step` each
# period, so that falling edges are spaced unlike rising ones.
proc write_clock {path period count {duty_start 0.5} {duty_step 0.0} {stretch 0.0}} {
    set channel [open $path w]
    set edge 10e-9
    set start 0.0
    puts $channel [format "%.12e %.6f" 0.0 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set this_period [expr {$period * (1.0 + $stretch * $index)}]
        set high [expr {$this_period * ($duty_start + $duty_step * $index)}]
        set rise [expr {$start + 0.1 * $this_period}]
        set fall [expr {$rise + $high}]
        foreach {time value} [list $rise 0.0 [expr {$rise + $edge}] 1.8 $fall 1.8 [expr {$fall + $edge}] 0.0] {
            puts $channel [format "%.12e %.6f" $time $value]
        }
        set start [expr {$start + $this_period}]
    }
    puts $channel [format "%.12e %.6f" $start 0.0]
    close $channel
}

# known period
test freq-known-period {150 kHz clock gives 150 kHz} -body {
    write_clock $work/clock.txt [expr {1.0 / 150e3}] 14
    expr {abs([freq::measure $work/clock.txt 0.9] / 150e3 - 1.0) < 1e-6}
} -result 1

test freq-other-period {a 75 kHz clock is not read as 150 kHz} -body {
    write_clock $work/slow.txt [expr {1.0 / 75e3}] 14
    expr {abs([freq::measure $work/slow.txt 0.9] / 75e3 - 1.0) < 1e-6}
} -result 1

# rising edges only
test freq-rising-edges {falling edges with a drifting duty cycle are not used} -body {
    write_clock $work/drift.txt [expr {1.0 / 150e3}] 14 0.3 0.03
    expr {abs([freq::measure $work/drift.txt 0.9] / 150e3 - 1.0) < 1e-6}
} -result 1

test freq-crossings-interpolated {a crossing is placed between samples} -body {
    set edges [freq::crossings {0.0 1.0 2.0 3.0} {0.0 0.0 1.0 0.0} 0.25]
    expr {abs([lindex $edges 0] - 1.25) < 1e-12 && [llength $edges] == 1}
} -result 1

# bad records
test freq-truncated {a record of five periods fails} -body {
    write_clock $work/short.txt [expr {1.0 / 150e3}] 5
    freq::measure $work/short.txt 0.9
} -returnCodes error -match glob -result {*fewer than 10}

test freq-unsettled {periods that still grow fail} -body {
    write_clock $work/growing.txt [expr {1.0 / 150e3}] 14 0.5 0.0 0.01
    freq::measure $work/growing.txt 0.9
} -returnCodes error -match glob -result {*not settled*}

test freq-garbled {a line that is not two numbers fails} -body {
    write_clock $work/garbled.txt [expr {1.0 / 150e3}] 14
    set channel [open $work/garbled.txt a]
    puts $channel "1.0e-3 abc"
    close $channel
    freq::measure $work/garbled.txt 0.9
} -returnCodes error -match glob -result {*not a time and a value*}

test freq-three-columns {a record with a second vector fails} -body {
    set channel [open $work/columns.txt w]
    puts $channel "0.0 0.0 0.0"
    puts $channel "1.0 1.0 1.0"
    close $channel
    freq::measure $work/columns.txt 0.5
} -returnCodes error -match glob -result {*not a time and a value*}

test freq-backwards {time that runs backwards fails} -body {
    set channel [open $work/backwards.txt w]
    puts $channel "0.0 0.0"
    puts $channel "2.0 1.0"
    puts $channel "1.0 0.0"
    close $channel
    freq::measure $work/backwards.txt 0.5
} -returnCodes error -match glob -result {*back in time*}

test freq-missing {a missing file fails} -body {
    freq::measure $work/none.txt 0.9
} -returnCodes error -match glob -result {*missing*}

test freq-empty {an empty file fails} -body {
    close [open $work/empty.txt w]
    freq::measure $work/empty.txt 0.9
} -returnCodes error -match glob -result {*no record*}

# wake-up
# Three long periods, then settled ones. The first settled period starts at
# the fourth rising edge and ends at the fifth.
proc write_waking_clock {path period} {
    set channel [open $path w]
    set edge 10e-9
    set start 1e-6
    puts $channel [format "%.12e %.6f" 0.0 0.0]
    foreach stretch {1.5 1.3 1.1 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0 1.0} {
        set this_period [expr {$period * $stretch}]
        set fall [expr {$start + 0.5 * $this_period}]
        foreach {time value} [list $start 0.0 [expr {$start + $edge}] 1.8 $fall 1.8 [expr {$fall + $edge}] 0.0] {
            puts $channel [format "%.12e %.6f" $time $value]
        }
        set start [expr {$start + $this_period}]
    }
    puts $channel [format "%.12e %.6f" $start 0.0]
    close $channel
}

test freq-wake {wake-up ends with the first settled period} -body {
    set period [expr {1.0 / 150e3}]
    write_waking_clock $work/waking.txt $period
    set expected [expr {1e-6 + (1.5 + 1.3 + 1.1 + 1.0) * $period + 5e-9 - 0.5e-6}]
    expr {abs([freq::wake $work/waking.txt 0.9 0.5e-6] - $expected) < 1e-12}
} -result 1

test freq-wake-before-enable {a clock that runs before enable fails} -body {
    write_waking_clock $work/early.txt [expr {1.0 / 150e3}]
    freq::wake $work/early.txt 0.9 200e-6
} -returnCodes error -match glob -result {*before enable*}

# settling to 0.01 %
# Three long periods, three within 1 % but not all within 0.01 %, then
# settled ones. At 1 % the clock settles at the end of the fourth period,
# and at 0.01 % at the end of the sixth.
proc write_settling_clock {path period} {
    set channel [open $path w]
    set edge 10e-9
    set start 1e-6
    puts $channel [format "%.12e %.6f" 0.0 0.0]
    foreach stretch [concat {1.5 1.3 1.1 1.003 1.0004 1.00005} [lrepeat 12 1.0]] {
        set this_period [expr {$period * $stretch}]
        set fall [expr {$start + 0.5 * $this_period}]
        foreach {time value} [list $start 0.0 [expr {$start + $edge}] 1.8 $fall 1.8 [expr {$fall + $edge}] 0.0] {
            puts $channel [format "%.12e %.6f" $time $value]
        }
        set start [expr {$start + $this_period}]
    }
    puts $channel [format "%.12e %.6f" $start 0.0]
    close $channel
}

test freq-settle-fine {0.01 % settles at the end of the sixth period} -body {
    set period [expr {1.0 / 150e3}]
    write_settling_clock $work/settling.txt $period
    set expected [expr {1e-6 + (1.5 + 1.3 + 1.1 + 1.003 + 1.0004 + 1.00005) * $period + 5e-9 - 0.5e-6}]
    expr {abs([freq::wake $work/settling.txt 0.9 0.5e-6 10 1e-4] - $expected) < 1e-12}
} -result 1

test freq-settle-coarse {1 % settles two periods earlier on the same clock} -body {
    set period [expr {1.0 / 150e3}]
    write_settling_clock $work/settling.txt $period
    set expected [expr {1e-6 + (1.5 + 1.3 + 1.1 + 1.003) * $period + 5e-9 - 0.5e-6}]
    expr {abs([freq::wake $work/settling.txt 0.9 0.5e-6 10 1e-2] - $expected) < 1e-12}
} -result 1

test freq-settle-noisy {a clock whose last period is 0.02 % off never settles to 0.01 %} -body {
    set channel [open $work/noisy.txt w]
    set time 0.0
    puts $channel "0.0 0.0"
    foreach period [concat [lrepeat 11 1.0] 1.0002] {
        puts $channel "[expr {$time + 0.001}] 1.0"
        puts $channel "[expr {$time + 0.5}] 1.0"
        puts $channel "[expr {$time + 0.501}] 0.0"
        set time [expr {$time + $period}]
        puts $channel "$time 0.0"
    }
    puts $channel "[expr {$time + 0.001}] 1.0"
    close $channel
    freq::wake $work/noisy.txt 0.5 0.0 10 1e-4
} -returnCodes error -match glob -result {*no period within 0.01 %*}

# period error
# Edges of the periods listed, from time 0. The last ten periods are 1.0.
proc edges_of {periods} {
    set edges {0.0}
    foreach period $periods {
        lappend edges [expr {[lindex $edges end] + $period}]
    }
    return $edges
}

test freq-period-error-negative {a short period outweighs a smaller long one} -body {
    set edges [edges_of [concat {1.0 1.02 0.97} [lrepeat 10 1.0]]]
    expr {abs([freq::period_error $edges 0.5] - 3.0) < 1e-9}
} -result 1

test freq-period-error-positive {a long period outweighs a smaller short one} -body {
    set edges [edges_of [concat {1.0 0.98 1.03} [lrepeat 10 1.0]]]
    expr {abs([freq::period_error $edges 0.5] - 3.0) < 1e-9}
} -result 1

test freq-period-error-end {a period that ends after the start of the window counts} -body {
    set edges [edges_of [concat {1.0 1.05 1.02} [lrepeat 10 1.0]]]
    expr {abs([freq::period_error $edges 1.5 end] - 5.0) < 1e-9}
} -result 1

test freq-period-error-start {with bound start, the period running at the start does not count} -body {
    set edges [edges_of [concat {1.0 1.05 1.02} [lrepeat 10 1.0]]]
    expr {abs([freq::period_error $edges 1.5 start] - 2.0) < 1e-9}
} -result 1

test freq-period-error-before {a period that ends at the start of the window is left out} -body {
    set edges [edges_of [concat {1.0 1.05 1.02} [lrepeat 10 1.0]]]
    expr {abs([freq::period_error $edges 2.05 end] - 2.0) < 1e-9}
} -result 1

test freq-period-error-settled {the settled period is the mean of the last ten} -body {
    set edges [edges_of [concat {1.1} [lrepeat 5 2.0] [lrepeat 5 2.2]]]
    expr {abs([freq::period_error $edges 0.0] - 100.0 * (1.0 - 1.1 / 2.1)) < 1e-9}
} -result 1

test freq-period-error-least {fewer periods than asked for fail} -body {
    set edges [edges_of [lrepeat 12 1.0]]
    freq::period_error $edges 3.0 start 10
} -returnCodes error -match glob -result {9 periods start at or after 3 s, fewer than 10}

test freq-period-error-short {a record of fewer than ten periods fails} -body {
    freq::period_error [edges_of [lrepeat 9 1.0]] 0.0
} -returnCodes error -match glob -result {9 periods, fewer than 10}

test freq-period-error-bound {an unknown bound fails} -body {
    freq::period_error [edges_of [lrepeat 12 1.0]] 0.0 middle
} -returnCodes error -match glob -result {bound is end or start*}

# half periods
test freq-half-periods {halves come with their start, length and level} -body {
    freq::half_periods {0 1 2 3 4 5 6} {0.0 1.0 1.0 0.0 0.0 1.0 0.0} 0.5
} -result {{0.5 2.0 high} {2.5 2.0 low} {4.5 1.0 high}}

test freq-half-periods-low-first {a record that starts high begins with a low half} -body {
    freq::half_periods {0 1 2 3 4} {1.0 0.0 0.0 1.0 0.0} 0.5
} -result {{0.5 2.0 low} {2.5 1.0 high}}

# Halves of `count` periods, high `high` and low `low` long, after the
# halves in `lead`.
proc halves_of {lead high low count} {
    set halves {}
    set time 0.0
    set level high
    foreach length [concat $lead [lrepeat $count $high $low]] {
        lappend halves [list $time $length $level]
        set time [expr {$time + $length}]
        set level [expr {$level eq "high" ? "low" : "high"}]
    }
    return $halves
}

test freq-settled-halves {each level takes its own mean over the last ten periods} -body {
    set settled [freq::settled_halves [halves_of {9.0 7.0} 2.0 3.0 10]]
    expr {abs([dict get $settled high] - 2.0) < 1e-12 && abs([dict get $settled low] - 3.0) < 1e-12}
} -result 1

test freq-settled-halves-short {fewer than twenty halves fail} -body {
    freq::settled_halves [halves_of {} 2.0 3.0 9]
} -returnCodes error -match glob -result {18 half periods, fewer than 20}

test freq-half-error-high {a long high half outweighs a smaller short low one} -body {
    set halves [halves_of {2.03 2.97} 2.0 3.0 10]
    expr {abs([freq::half_period_error $halves {high 2.0 low 3.0} {{0.0 100.0}}] - 1.5) < 1e-9}
} -result 1

test freq-half-error-low {a short low half outweighs a smaller long high one} -body {
    set halves [halves_of {2.02 2.955} 2.0 3.0 10]
    expr {abs([freq::half_period_error $halves {high 2.0 low 3.0} {{0.0 100.0}}] - 1.5) < 1e-9}
} -result 1

test freq-half-error-window {halves that start before a window or end after it are left out} -body {
    set halves [halves_of {2.4 3.0 2.0 3.3} 2.0 3.0 10]
    set windows {{1.0 7.3} {9.0 100.0}}
    expr {abs([freq::half_period_error $halves {high 2.0 low 3.0} $windows] - 0.0) < 1e-9}
} -result 1

test freq-half-error-inside {a half that lies inside the window counts} -body {
    set halves [halves_of {2.4 3.0 2.0 3.3} 2.0 3.0 10]
    expr {abs([freq::half_period_error $halves {high 2.0 low 3.0} {{7.4 10.7}}] - 10.0) < 1e-9}
} -result 1

test freq-half-error-least {fewer halves than asked for fail} -body {
    freq::half_period_error [halves_of {} 2.0 3.0 10] {high 2.0 low 3.0} {{46.0 100.0}} 2
} -returnCodes error -match glob -result {1 half periods to judge, fewer than 2}

# high windows
test freq-high-windows {spans above the threshold} -body {
    freq::high_windows {0 1 2 3 4 5 6} {0.0 1.0 1.0 0.0 0.0 1.0 1.0} 0.5
} -result {{0.5 2.5} {4.5 6}}

test freq-high-windows-from {spans are clipped to the start} -body {
    freq::high_windows {0 1 2 3 4 5 6} {0.0 1.0 1.0 0.0 0.0 1.0 1.0} 0.5 1.0
} -result {{1.0 2.5} {4.5 6}}

test freq-high-windows-later {a span that ends before the start is dropped} -body {
    freq::high_windows {0 1 2 3 4 5 6} {0.0 1.0 1.0 0.0 0.0 1.0 1.0} 0.5 3.0
} -result {{4.5 6}}

test freq-high-windows-high-start {a record that starts high opens a span at its start} -body {
    freq::high_windows {0 1 2 3} {1.0 1.0 0.0 0.0} 0.5
} -result {{0 1.5}}

# READY window
# EN rises at 2.0 and READY at 10.5, on one time axis of unit steps.
proc ready_pair {ready_rise {ready_fall {}} {enable_fall {}}} {
    set times {}
    set enable {}
    set ready {}
    for {set time 0} {$time <= 20} {incr time} {
        lappend times $time
        lappend enable [expr {$time >= 2 && ($enable_fall eq "" || $time < $enable_fall) ? 1.0 : 0.0}]
        lappend ready [expr {$time > $ready_rise && ($ready_fall eq "" || $time < $ready_fall) ? 1.0 : 0.0}]
    }
    return [list $times $enable $times $ready]
}

test freq-ready-window {EN, READY and the end of the record} -body {
    freq::ready_window {*}[ready_pair 10] 0.5
} -result {1.5 10.5 20}

test freq-ready-window-late {a later READY is placed later} -body {
    freq::ready_window {*}[ready_pair 14] 0.5
} -result {1.5 14.5 20}

test freq-ready-window-enable-falls {READY may fall once EN has fallen} -body {
    freq::ready_window {*}[ready_pair 10 17 16] 0.5
} -result {1.5 10.5 15.5}

test freq-ready-window-falls {READY that falls while EN is high fails} -body {
    freq::ready_window {*}[ready_pair 10 16] 0.5
} -returnCodes error -match glob -result {READY falls at 15.5 s while EN is high}

test freq-ready-window-never {READY that never rises fails} -body {
    freq::ready_window {*}[ready_pair 30] 0.5
} -returnCodes error -match glob -result {READY never rises}

test freq-ready-window-early {READY high before EN fails} -body {
    freq::ready_window {*}[ready_pair 0] 0.5
} -returnCodes error -match glob -result {READY is high at 1 s, before EN*}

test freq-ready-window-crossing {READY that crosses just before EN, between samples, fails} -body {
    freq::ready_window {0 1 2 3} {0.0 0.0 1.0 1.0} {0 1 2 3} {0.0 0.2 1.0 1.0} 0.5
} -returnCodes error -match glob -result {READY rises at 1.375 s, before EN at 1.5 s}

test freq-ready-window-no-enable {EN that never rises fails} -body {
    freq::ready_window {0 1 2} {0.0 0.0 0.0} {0 1 2} {0.0 1.0 1.0} 0.5
} -returnCodes error -match glob -result {EN never rises}

# settling
# A first-order step of time constant tau reaches 1 % at tau ln(100).
proc write_step {path tau final stop} {
    set channel [open $path w]
    for {set index 0} {$index <= 20000} {incr index} {
        set time [expr {$stop * $index / 20000.0}]
        set value [expr {$time < 1e-6 ? 0.0 : $final * (1.0 - exp(-($time - 1e-6) / $tau))}]
        puts $channel [format "%.12e %.9e" $time $value]
    }
    close $channel
}

test freq-settle {a first-order step settles at tau ln(100)} -body {
    write_step $work/step.txt 2e-6 -0.5e-6 100e-6
    set found [freq::settle_time $work/step.txt 1e-6]
    expr {abs($found / (2e-6 * log(100.0)) - 1.0) < 0.01}
} -result 1

test freq-settle-slower {a slower step takes longer} -body {
    write_step $work/slow_step.txt 8e-6 0.5e-6 200e-6
    set found [freq::settle_time $work/slow_step.txt 1e-6]
    expr {abs($found / (8e-6 * log(100.0)) - 1.0) < 0.01}
} -result 1

test freq-settle-moving {a signal still moving at the end fails} -body {
    write_step $work/moving.txt 50e-6 0.5e-6 100e-6
    freq::settle_time $work/moving.txt 1e-6
} -returnCodes error -match glob -result {*still moves*}

# interpolation
test freq-value-at {a value between samples is interpolated} -body {
    freq::value_at {0.0 1.0 3.0} {0.0 2.0 -2.0} 2.0
} -result 0.0

test freq-value-at-integers {integer times are not divided as integers} -body {
    freq::value_at {0 4} {0 4} 1
} -result 1.0

test freq-value-at-sample {a value at a sample is that sample} -body {
    freq::value_at {0.0 1.0 3.0} {0.0 2.0 -2.0} 1.0
} -result 2.0

test freq-value-at-outside {a time outside the record fails} -body {
    freq::value_at {0.0 1.0} {0.0 1.0} 2.0
} -returnCodes error -match glob -result {*outside the record}

# half-period faults
# Writes `count` periods whose high and low halves last `high` and `low`
# seconds, with the half periods listed in `changes` (index in the record,
# from 0, and its length) replaced.
proc write_halves {path high low count {changes {}}} {
    set lengths {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lengths $high $low
    }
    foreach {index length} $changes {
        lset lengths $index $length
    }
    set channel [open $path w]
    set time 1e-6
    set level 0.0
    puts $channel [format "%.12e %.6f" 0.0 0.0]
    foreach length $lengths {
        set next [expr {$level == 0.0 ? 1.8 : 0.0}]
        puts $channel [format "%.12e %.6f" $time $level]
        puts $channel [format "%.12e %.6f" [expr {$time + 2e-9}] $next]
        set level $next
        set time [expr {$time + $length}]
    }
    puts $channel [format "%.12e %.6f" $time $level]
    close $channel
}

test freq-halves-clean {unequal capacitors alone give no fault} -body {
    write_halves $work/halves.txt 3.40e-6 3.424e-6 14
    freq::half_period_faults $work/halves.txt 0.9
} -result 0

test freq-halves-short-low {a low half shortened by 0.6 % is one fault} -body {
    write_halves $work/short_low.txt 3.40e-6 3.424e-6 14 {19 3.4034e-6}
    freq::half_period_faults $work/short_low.txt 0.9
} -result 1

test freq-halves-short-high {a high half shortened by 0.6 %, with a lost toggle's long neighbour, is two faults} -body {
    write_halves $work/short_high.txt 3.40e-6 3.424e-6 14 {20 3.3796e-6 21 3.50e-6}
    freq::half_period_faults $work/short_high.txt 0.9
} -result 2

test freq-halves-early {a fault before the last ten periods is not counted} -body {
    write_halves $work/early_fault.txt 3.40e-6 3.424e-6 14 {2 1.0e-6}
    freq::half_period_faults $work/early_fault.txt 0.9
} -result 0

test freq-halves-small {a half period 0.1 % off is no fault} -body {
    write_halves $work/small.txt 3.40e-6 3.424e-6 14 {24 3.4034e-6}
    freq::half_period_faults $work/small.txt 0.9
} -result 0

test freq-halves-truncated {a record of eight periods fails} -body {
    write_halves $work/halves_short.txt 3.40e-6 3.424e-6 8
    freq::half_period_faults $work/halves_short.txt 0.9
} -returnCodes error -match glob -result {*fewer than 21}

test freq-halves-missing {a missing record fails} -body {
    freq::half_period_faults $work/no_halves.txt 0.9
} -returnCodes error -match glob -result {*missing*}

# largest difference
test freq-peak-difference {the largest a - b after the start} -body {
    freq::peak_difference {0 1 2 3} {5.0 0.2 0.9 0.1} {0.0 0.5 0.4 0.3} 1
} -result 0.5

test freq-peak-difference-order {the sign follows a - b} -body {
    freq::peak_difference {0 1 2 3} {0.0 0.5 0.4 0.6} {5.0 0.2 0.9 0.3} 1
} -result 0.3

test freq-peak-difference-late {a start after the record fails} -body {
    freq::peak_difference {0 1} {0 1} {1 0} 2
} -returnCodes error -match glob -result {no sample*}

test freq-peak-difference-lengths {vectors of unequal length fail} -body {
    freq::peak_difference {0 1 2} {0 1} {1 0 2} 0
} -returnCodes error -match glob -result {vectors of*}

# unclocked edges
test freq-edges-both {rising and falling edges come in time order} -body {
    freq::edges {0 1 2 3 4} {0.0 1.0 1.0 0.0 1.0} 0.5
} -result {0.5 2.5 3.5}

test freq-unclocked {an edge far from every clock is unclocked} -body {
    freq::unclocked {1.0 2.0 3.0} {0.9995 3.0004} 1e-3
} -result 2.0

test freq-unclocked-after {a clock just after the edge still clocks it} -body {
    freq::unclocked {5.0 1.0} {1.0008 4.9} 1e-3
} -result 5.0

# largest shift
test freq-shift {the largest difference of matching entries} -body {
    freq::largest_shift {1.0 2.0 3.0} {1.5 1.0 3.25}
} -result 1.0

test freq-shift-order {the runs may come in either order} -body {
    freq::largest_shift {1.5 1.0 3.25} {1.0 2.0 3.0}
} -result 1.0

test freq-shift-count {unequal counts fail} -body {
    freq::largest_shift {1.0 2.0} {1.0}
} -returnCodes error -match glob -result {2 entries against 1}

# interval means
test freq-interval-means {a square wave averages to its mean over each period} -body {
    lassign [freq::interval_means {0 1 1 2 2 3 3 4} {0 0 2 2 0 0 2 2} {0.5 2.5}] ends means
    list $ends $means
} -result {2.5 1.0}

test freq-interval-means-unequal {unequal intervals each take their own mean} -body {
    lassign [freq::interval_means {0 4} {0 4} {0 1 4}] ends means
    list $ends $means
} -result {{1 4} {0.5 2.5}}

test freq-interval-means-outside {an interval beyond the record fails} -body {
    freq::interval_means {0 1} {0 1} {0 2}
} -returnCodes error -match glob -result {*outside the record}

removeDirectory freq_work
cleanupTests

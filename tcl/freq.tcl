# -----------------------------------------------------------------------------
# freq.tcl  Frequency of a settled clock waveform
# -----------------------------------------------------------------------------

namespace eval freq {
    namespace export read_wave crossings measure half_period_faults
}

# waveform reading
# Reads the two columns (time, value) that ngspice's wrdata writes. Any line
# that is not two numbers fails, and so does time that runs backwards.
proc freq::read_wave {path} {
    if {![file readable $path]} {
        error "waveform $path is missing"
    }
    set channel [open $path r]
    set times {}
    set values {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set line_number 0
    while {[gets $channel line] >= 0} {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        if {[llength $words] != 2
                || ![regexp $number [lindex $words 0]]
                || ![regexp $number [lindex $words 1]]} {
            close $channel
            error "$path line $line_number is not a time and a value: $line"
        }
        lassign $words time value
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            close $channel
            error "$path line $line_number goes back in time"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    close $channel
    if {[llength $times] < 2} {
        error "waveform $path holds no record"
    }
    return [list $times $values]
}

# threshold crossings
# Rising crossings of the threshold, interpolated between samples.
proc freq::crossings {times values threshold} {
    set found {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous_value < $threshold && $value >= $threshold} {
            set share [expr {($threshold - $previous_value) / ($value - $previous_value)}]
            lappend found [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# frequency
# Averages the last `periods` whole periods between rising crossings. A record
# with fewer periods fails, and so does one whose periods still move by more
# than `settled` (a share of their mean), because its start is not settled.
proc freq::measure {path threshold {periods 10} {settled 0.005}} {
    lassign [read_wave $path] times values
    set edges [crossings $times $values $threshold]
    if {[llength $edges] < $periods + 1} {
        error "$path holds [expr {max([llength $edges] - 1, 0)}] periods, fewer than $periods"
    }
    set last [lrange $edges end-$periods end]
    set span [expr {[lindex $last end] - [lindex $last 0]}]
    if {$span <= 0} {
        error "$path has no time between its edges"
    }
    set mean [expr {$span / $periods}]
    foreach start [lrange $last 0 end-1] stop [lrange $last 1 end] {
        if {abs(($stop - $start) / $mean - 1.0) > $settled} {
            error "$path is not settled: a period of [format %.4g [expr {$stop - $start}]] s against a mean of [format %.4g $mean] s"
        }
    }
    return [expr {1.0 / $mean}]
}

# half-period faults
# Counts the half periods, among the last `periods` whole periods, that differ
# by more than `tolerance` (a share) from the median half period of the same
# level. High and low half periods belong to different capacitors, whose
# ramps differ by more than a lost toggle moves one, so each level keeps its
# own median.
proc freq::half_period_faults {path threshold {periods 10} {tolerance 0.002}} {
    lassign [read_wave $path] times values
    set rising [crossings $times $values $threshold]
    set falling [crossings $times [lmap value $values {expr {-$value}}] [expr {-$threshold}]]
    set edges [lsort -real -index 0 [concat \
        [lmap time $rising {list $time 1}] [lmap time $falling {list $time 0}]]]
    set needed [expr {2 * $periods + 1}]
    if {[llength $edges] < $needed} {
        error "$path holds [llength $edges] edges, fewer than $needed"
    }
    set halves {high {} low {}}
    foreach start [lrange $edges end-[expr {$needed - 1}] end-1] stop [lrange $edges end-[expr {$needed - 2}] end] {
        set level [expr {[lindex $start 1] ? "high" : "low"}]
        if {[lindex $stop 1] == [lindex $start 1]} {
            error "$path has two [expr {[lindex $start 1] ? "rising" : "falling"}] edges in a row"
        }
        dict lappend halves $level [expr {[lindex $stop 0] - [lindex $start 0]}]
    }
    set faults 0
    foreach level {high low} {
        set lengths [dict get $halves $level]
        set median [median $lengths]
        foreach half $lengths {
            if {abs($half / $median - 1.0) > $tolerance} {
                incr faults
            }
        }
    }
    return $faults
}

# wake-up time
# Time from enable to the end of the first period after which every period
# lies within `tolerance` of the settled period (the mean of the last ten).
proc freq::wake {path threshold enable_time {periods 10} {tolerance 0.01}} {
    lassign [read_wave $path] times values
    set edges [crossings $times $values $threshold]
    if {[llength $edges] < $periods + 1} {
        error "$path holds [expr {max([llength $edges] - 1, 0)}] periods, fewer than $periods"
    }
    set last [lrange $edges end-$periods end]
    set settled [expr {([lindex $last end] - [lindex $last 0]) / $periods}]

    set first [expr {[llength $edges] - 1}]
    for {set index [expr {[llength $edges] - 2}]} {$index >= 0} {incr index -1} {
        set period [expr {[lindex $edges $index+1] - [lindex $edges $index]}]
        if {abs($period / $settled - 1.0) > $tolerance} {
            break
        }
        set first $index
    }
    if {$first >= [llength $edges] - 1} {
        error "$path has no period within [expr {100 * $tolerance}] % of its settled value"
    }
    set end_of_first [lindex $edges $first+1]
    if {$end_of_first < $enable_time} {
        error "$path settles before enable"
    }
    return [expr {$end_of_first - $enable_time}]
}

# settling time
# Time from enable to the end of the first run of `window` periods after
# which the median of every such run lies within `tolerance` of the settled
# period, here the median of the last ten. Settled periods scatter by up to
# about 0.04 % with the solver's time step at the decisions, mostly as single
# short periods, which medians pass over.
proc freq::settle {path threshold enable_time {tolerance 1e-4} {window 5} {periods 10}} {
    lassign [read_wave $path] times values
    set edges [crossings $times $values $threshold]
    if {[llength $edges] < $periods + 1} {
        error "$path holds [expr {max([llength $edges] - 1, 0)}] periods, fewer than $periods"
    }
    set lengths [lmap start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {expr {$stop - $start}}]
    set settled [median [lrange $lengths end-[expr {$periods - 1}] end]]

    set first {}
    for {set index [expr {[llength $lengths] - $window}]} {$index >= 0} {incr index -1} {
        set run [median [lrange $lengths $index [expr {$index + $window - 1}]]]
        if {abs($run / $settled - 1.0) > $tolerance} {
            break
        }
        set first $index
    }
    if {$first eq ""} {
        error "$path does not settle within [expr {100 * $tolerance}] % of its settled value"
    }
    set end_of_first [lindex $edges $first+$window]
    if {$end_of_first < $enable_time} {
        error "$path settles before enable"
    }
    return [expr {$end_of_first - $enable_time}]
}

proc freq::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "no values"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# period error
# The largest error, in %, of the whole periods between rising crossings that
# end after `from` (bound end) or start at or after it (bound start), each
# against the settled period, the mean of the last `periods`. Fewer than
# `least` periods to judge fail.
proc freq::period_error {edges from {bound end} {least 1} {periods 10}} {
    if {$bound ni {end start}} {
        error "bound is end or start, not $bound"
    }
    if {[llength $edges] < $periods + 1} {
        error "[expr {max([llength $edges] - 1, 0)}] periods, fewer than $periods"
    }
    set last [lrange $edges end-$periods end]
    set settled [expr {([lindex $last end] - [lindex $last 0]) / $periods}]
    if {$settled <= 0} {
        error "no time between the edges"
    }

    set worst 0.0
    set count 0
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        if {$bound eq "end" ? $stop <= $from : $start < $from} {
            continue
        }
        set worst [expr {max($worst, abs(100.0 * (($stop - $start) / $settled - 1.0)))}]
        incr count
    }
    if {$count < $least} {
        error "$count periods [expr {$bound eq "end" ? "end after" : "start at or after"}] [format %.4g $from] s, fewer than $least"
    }
    return $worst
}

# falling crossings
proc freq::falling {times values threshold} {
    return [crossings $times [lmap value $values {expr {-$value}}] [expr {-$threshold}]]
}

# half periods
# Every half period between successive crossings, as {start length level},
# where a high half starts at a rising crossing.
proc freq::half_periods {times values threshold} {
    set edges [lsort -real -index 0 [concat \
        [lmap time [crossings $times $values $threshold] {list $time high}] \
        [lmap time [falling $times $values $threshold] {list $time low}]]]
    set halves {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        lassign $start start_time level
        if {[lindex $stop 1] eq $level} {
            error "two [expr {$level eq "high" ? "rising" : "falling"}] edges in a row at [format %.6g $start_time] s"
        }
        lappend halves [list $start_time [expr {[lindex $stop 0] - $start_time}] $level]
    }
    return $halves
}

# settled half periods
# The mean high and the mean low half period over the last `periods` whole
# periods, as a dict. High and low halves ramp on different capacitors, so
# each level keeps its own value.
proc freq::settled_halves {halves {periods 10}} {
    set needed [expr {2 * $periods}]
    if {[llength $halves] < $needed} {
        error "[llength $halves] half periods, fewer than $needed"
    }
    set sums {high 0.0 low 0.0}
    foreach half [lrange $halves end-[expr {$needed - 1}] end] {
        lassign $half start length level
        dict set sums $level [expr {[dict get $sums $level] + $length}]
    }
    return [dict map {level sum} $sums {expr {$sum / $periods}}]
}

# half-period error
# The largest error, in %, of the half periods that start and end inside one
# of `windows` ({start stop} pairs), each against the settled half period of
# its own level. Fewer than `least` half periods to judge fail.
proc freq::half_period_error {halves settled windows {least 1}} {
    set worst 0.0
    set count 0
    foreach half $halves {
        lassign $half start length level
        set stop [expr {$start + $length}]
        foreach window $windows {
            lassign $window from until
            if {$start >= $from && $stop <= $until} {
                set worst [expr {max($worst, abs(100.0 * ($length / [dict get $settled $level] - 1.0)))}]
                incr count
                break
            }
        }
    }
    if {$count < $least} {
        error "$count half periods to judge, fewer than $least"
    }
    return $worst
}

# high windows
# The spans in which a signal lies above the threshold, as {start stop}
# pairs, clipped to begin no earlier than `from`. A span still open at the
# end of the record closes there.
proc freq::high_windows {times values threshold {from -Inf}} {
    set rising [crossings $times $values $threshold]
    set falling [falling $times $values $threshold]
    if {[lindex $values 0] >= $threshold} {
        set rising [linsert $rising 0 [lindex $times 0]]
    }
    set windows {}
    foreach start $rising {
        set stop [lindex $times end]
        foreach time $falling {
            if {$time > $start} {
                set stop $time
                break
            }
        }
        if {$stop > $from} {
            lappend windows [list [expr {max($start, $from)}] $stop]
        }
    }
    return $windows
}

# READY window
# EN's first rising crossing, READY's first rising crossing, and the end of
# the span in which READY must then stay high (EN's next falling crossing, or
# the end of the record), as {enable ready stop}. READY must be low until EN
# rises and must not fall while EN is high.
proc freq::ready_window {enable_times enable_values ready_times ready_values threshold} {
    set enable [lindex [crossings $enable_times $enable_values $threshold] 0]
    if {$enable eq ""} {
        error "EN never rises"
    }
    foreach time $ready_times value $ready_values {
        if {$time >= $enable} {
            break
        }
        if {$value >= $threshold} {
            error "READY is high at [format %.6g $time] s, before EN rises at [format %.6g $enable] s"
        }
    }
    set ready [lindex [crossings $ready_times $ready_values $threshold] 0]
    if {$ready eq ""} {
        error "READY never rises"
    }
    if {$ready < $enable} {
        error "READY rises at [format %.6g $ready] s, before EN at [format %.6g $enable] s"
    }

    set stop [lindex $ready_times end]
    foreach time [falling $enable_times $enable_values $threshold] {
        if {$time > $enable} {
            set stop [expr {min($stop, $time)}]
            break
        }
    }
    foreach time [falling $ready_times $ready_values $threshold] {
        if {$time > $ready && $time < $stop} {
            error "READY falls at [format %.6g $time] s while EN is high"
        }
    }
    return [list $enable $ready $stop]
}

# settling time
# Time from `start` to the last moment at which the signal lies outside
# `tolerance` of its final value (the mean over the last `tail` seconds). A
# signal that still moves in that tail fails.
proc freq::settle_time {path start {tolerance 0.01} {tail 5e-6}} {
    lassign [read_wave $path] times values
    return [settle_series $path $times $values $start $tolerance $tail]
}

proc freq::settle_series {name times values start tolerance tail} {
    set end [lindex $times end]
    set sum 0.0
    set count 0
    set low Inf
    set high -Inf
    foreach time $times value $values {
        if {$time >= $end - $tail} {
            set sum [expr {$sum + $value}]
            incr count
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    if {$count < 2} {
        error "$name has too few samples in its last [expr {$tail * 1e6}] us"
    }
    set final [expr {$sum / $count}]
    if {$final == 0.0} {
        error "$name ends at zero"
    }
    if {($high - $low) > 0.25 * $tolerance * abs($final)} {
        error "$name still moves at its end"
    }
    set last_out $start
    foreach time $times value $values {
        if {$time >= $start && abs($value - $final) > $tolerance * abs($final)} {
            set last_out $time
        }
    }
    return [expr {$last_out - $start}]
}

# interval means
# The mean of a signal over each interval between successive edges, each
# stamped with the interval's end, as {ends means}. Used for currents that
# each toggle of the oscillator disturbs.
proc freq::interval_means {times values edges} {
    if {[llength $edges] < 2} {
        error "fewer than two edges"
    }
    set ends {}
    set means {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
            error "an interval lies outside the record"
        }
        set area 0.0
        set previous_time $start
        set previous_value [value_at $times $values $start]
        foreach time $times value $values {
            if {$time <= $start} {
                continue
            }
            if {$time >= $stop} {
                break
            }
            set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
            set previous_time $time
            set previous_value $value
        }
        set value [value_at $times $values $stop]
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($stop - $previous_time)}]
        lappend ends $stop
        lappend means [expr {$area / ($stop - $start)}]
    }
    return [list $ends $means]
}

# largest difference
# The largest value of a - b over the samples at or after `start`, for two
# vectors on the same time axis (a junction's forward bias, for example).
proc freq::peak_difference {times values_a values_b start} {
    if {[llength $values_a] != [llength $times] || [llength $values_b] != [llength $times]} {
        error "vectors of [llength $values_a] and [llength $values_b] samples on [llength $times] times"
    }
    set found -Inf
    foreach time $times a $values_a b $values_b {
        if {$time >= $start} {
            set found [expr {max($found, $a - $b)}]
        }
    }
    if {$found == -Inf} {
        error "no sample after $start"
    }
    return $found
}

# edges of both senses
# Rising and falling crossings of the threshold, in time order.
proc freq::edges {times values threshold} {
    set rising [crossings $times $values $threshold]
    set falling [crossings $times [lmap value $values {expr {-$value}}] [expr {-$threshold}]]
    return [lsort -real [concat $rising $falling]]
}

# unclocked edges
# The edges that have no clock edge within `window` seconds on either side.
proc freq::unclocked {edges clocks window} {
    set found {}
    foreach edge $edges {
        set clocked 0
        foreach clock $clocks {
            if {abs($clock - $edge) <= $window} {
                set clocked 1
                break
            }
        }
        if {!$clocked} {
            lappend found $edge
        }
    }
    return $found
}

# largest shift
# The largest difference between matching entries of two equal-length lists
# (edge times or intervals of two runs of one circuit).
proc freq::largest_shift {first second} {
    if {[llength $first] != [llength $second]} {
        error "[llength $first] entries against [llength $second]"
    }
    if {[llength $first] == 0} {
        error "no entries to compare"
    }
    set found 0.0
    foreach a $first b $second {
        set found [expr {max($found, abs($a - $b))}]
    }
    return $found
}

# value at a time
# Linear interpolation between the samples on either side of `time`.
proc freq::value_at {times values time} {
    set count [llength $times]
    if {$count == 0 || $time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time is outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set time_low [lindex $times $low]
    set time_high [lindex $times $high]
    if {$time_high == $time_low} {
        return [lindex $values $low]
    }
    set share [expr {double($time - $time_low) / ($time_high - $time_low)}]
    return [expr {[lindex $values $low] + $share * ([lindex $values $high] - [lindex $values $low])}]
}

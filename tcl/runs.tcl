# -----------------------------------------------------------------------------
# runs.tcl  Whole-oscillator runs in parallel, one ngspice process each
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] record.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval runs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable saved {clk ready en xdut.xramp.ca xdut.xramp.cb xdut.vc xdut.vr1b vdda}
    variable names {clk ready en ca cb vc vr1b vdda}
    variable period_27 {tt 6.88e-6 ss 8.03e-6 ff 5.87e-6}
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        error "runs.tcl runs under signoff: $name is not set"
    }
}

# deck of one run
# The oscillator bench is reused after the corner's head (deck::head). The
# co-simulated logic is written in with the project's path, because signoff
# does not read the decks that a command writes. A supply step, where given,
# is a dict of start, fall (both in seconds) and the final supply `to`. It
# takes the sources vdda, vddd and vdriver from vdd down to that value in a
# straight line.
proc runs::write_deck {tag temp vdd stop_time {step {}}} {
    variable root
    variable saved
    variable names
    set folder $::env(SIGNOFF_DIR)
    set channel [open [file join $root benches osc.sp] r]
    set bench [read $channel]
    close $channel

    # supply step
    set stepped {}
    if {[llength $step] > 0} {
        foreach key {start fall to} {
            if {![dict exists $step $key]} {
                error "a supply step needs start, fall and to: $step"
            }
        }
        set start [dict get $step start]
        set end [expr {$start + [dict get $step fall]}]
        if {$start <= 0 || $end <= $start} {
            error "a supply step must start after 0 s and take time: $step"
        }
        set wave [format "pwl(0 {vdd} %.9g {vdd} %.9g %s)" $start $end [dict get $step to]]
    }

    # The bench's supply, analysis, record length, saves and control block
    # are replaced.
    set body {}
    set control 0
    set save 0
    foreach line [lrange [split $bench \n] 1 end] {
        if {[llength $step] > 0
                && [regexp -nocase {^\s*(vdda|vddd|vdriver)\s+(\S+)\s+(\S+)\s+\{vdd\}\s*$} $line -> name plus minus]} {
            lappend stepped [string tolower $name]
            set line "$name $plus $minus $wave"
        }
        if {[regexp -nocase {^\s*\.control\M} $line]} {
            set control 1
        }
        if {$control} {
            set control [expr {![regexp -nocase {^\s*\.endc\M} $line]}]
            continue
        }
        if {$save && [regexp {^\s*\+} $line]} {
            continue
        }
        set save [regexp -nocase {^\s*\.save\M} $line]
        if {$save || [regexp -nocase {^\s*(\.(tran|meas\w*|end)\M|\.param\s+(vdd|record_\w+)\s*=|brecord\M)} $line]} {
            continue
        }
        if {[regexp {^\s*\.include\s+\.\./spice/logic_cosim\.spice} $line]} {
            set source [open [file join $root spice logic_cosim.spice] r]
            lappend body [string map [list {$ROOT} $root] [read $source]]
            close $source
            continue
        }
        regsub {^(\s*\.include\s+)\.\./} $line "\\1$root/" line
        lappend body $line
    }

    if {[llength $step] > 0 && [lsort $stepped] ne {vdda vddd vdriver}} {
        error "osc.sp holds the supplies [lsort $stepped] as {vdd} sources, not vdda, vddd and vdriver"
    }

    set deck [file join $folder $tag.sp]
    set channel [open $deck w]
    deck::head $channel "Germu whole-oscillator run $tag at $temp C, $vdd V" $temp $vdd
    puts $channel [join $body \n]
    puts $channel ".save [join [lmap node $saved {format v(%s) $node}] { }]"
    puts $channel ".tran 100n $stop_time"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "run"
    puts $channel "rusage all"
    foreach node $saved name $names {
        puts $channel "wrdata [file join $folder ${tag}_$name.txt] v($node)"
    }
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    return $deck
}

# settled period
# The period at 27 C is 6.88, 8.03 and 5.87 us at tt, ss and ff (trim sweeps
# at 1.8 V) and grows as T^1.5. The process is the first two letters of the
# corner's name.
proc runs::period {temp} {
    variable period_27
    if {![info exists ::env(SIGNOFF_CORNER)]} {
        error "runs.tcl runs under signoff: SIGNOFF_CORNER is not set"
    }
    set process [string range $::env(SIGNOFF_CORNER) 0 1]
    if {![dict exists $period_27 $process]} {
        error "no settled period for the corner $::env(SIGNOFF_CORNER)"
    }
    return [expr {[dict get $period_27 $process] * pow(($temp + 273.15) / 300.15, 1.5)}]
}

# record length
# Settling to 0.01 % (settle_us) plus eleven settled periods. In the trim
# sweeps settling takes up to 55 us at 0 C and below and 0.5 us more for each
# degree above 0 C (Germu design notes, section 4.15), to which 10 us of
# margin is added.
proc runs::stop_time {temp} {
    set settle [expr {55e-6 + 0.5e-6 * max($temp, 0.0) + 10e-6}]
    return [format %.0fu [expr {($settle + 11 * [period $temp]) * 1e6}]]
}

# parallel runs
# Each case is {tag temperature supply}. Up to `workers` ngspice processes
# run at once, one thread each. The longest records start first, so that the
# last to end is a short one.
proc runs::run_all {cases workers} {
    set jobs {}
    foreach case $cases {
        lassign $case tag temp vdd
        set stop [stop_time $temp]
        lappend jobs [list $tag [write_deck $tag $temp $vdd $stop] $temp [string trimright $stop u]]
    }
    run_decks [lmap job [lsort -real -decreasing -index 3 $jobs] {lrange $job 0 2}] $workers
}

# machine load
# Sign-off runs up to one bench a core, and a command bench starts its own
# ngspice processes beside them. With three runs a core, each took half as
# long again as its fair share of the machine (Germu design notes, section
# 4.14), so a bench starts a further process only while fewer ngspice
# processes than cores run on the machine.
# Its first process always starts. The count is read from /proc; where there
# is none it is zero, and `workers` alone sets how many run. The results are
# the same either way, since every run is a process of its own.
proc runs::ngspice_count {} {
    set count 0
    foreach path [glob -nocomplain -directory /proc -types d {[0-9]*}] {
        if {[catch {open [file join $path comm] r} channel]} {
            continue
        }
        set name [string trim [read $channel]]
        close $channel
        if {$name eq "ngspice"} {
            incr count
        }
    }
    return $count
}

# nproc takes OMP_NUM_THREADS as its answer where it is set, and sign-off sets
# it to 1 for every tool, so it is left out here.
proc runs::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
            || ![string is integer -strict $count] || $count < 1} {
        error "the number of cores can't be read (nproc: $count)"
    }
    return $count
}

# Whether one more process may start, with `running` of this bench's own and
# `busy` ngspice processes on the machine.
proc runs::may_start {running workers busy cores} {
    if {$running == 0} {
        return 1
    }
    return [expr {$running < $workers && $busy < $cores}]
}

# Each job is {tag deck temperature}, and writes TAG.log in the run folder.
# A job's temperature is checked in its log. While a job waits for a core,
# the machine is looked at again every two seconds.
proc runs::run_decks {jobs workers} {
    set queue $jobs
    set cores [cores]
    set ::runs::running 0
    set ::runs::failures {}
    while {[llength $queue] > 0 || $::runs::running > 0} {
        while {[llength $queue] > 0
                && [may_start $::runs::running $workers [ngspice_count] $cores]} {
            lassign [lindex $queue 0] tag deck
            set queue [lrange $queue 1 end]
            set log [file join $::env(SIGNOFF_DIR) $tag.log]
            set pipe [open |[list ngspice -b -o $log $deck 2>@1] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list runs::finish $pipe $tag]
            incr ::runs::running
        }
        set look [after 2000 {set ::runs::running $::runs::running}]
        vwait ::runs::running
        after cancel $look
    }
    if {[llength $::runs::failures] > 0} {
        error "ngspice failed in [join $::runs::failures {, }]"
    }
    foreach job $jobs {
        lassign $job tag deck temp
        check_log $tag $temp
    }
}

proc runs::finish {pipe tag} {
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}]} {
        lappend ::runs::failures $tag
    }
    incr ::runs::running -1
}

# A run counts only where its log holds no error and shows its temperature.
proc runs::check_log {tag temp} {
    set log [file join $::env(SIGNOFF_DIR) $tag.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\s*(Error|ERROR|Fatal)\M.*$|simulation\(s\) aborted|Timestep too small} $text found]} {
        error "ngspice in $tag: $found (see $log)"
    }
    set seen [regexp -all -inline {Doing analysis at TEMP = (\S+)} $text]
    if {[llength $seen] == 0} {
        error "ngspice in $tag ran no analysis (see $log)"
    }
    foreach {match value} $seen {
        if {abs($value - $temp) > 0.01} {
            error "the run $tag for $temp C ran at $value C (see $log)"
        }
    }
}

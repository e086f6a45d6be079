# -----------------------------------------------------------------------------
# runs.tcl  Whole-oscillator runs in parallel, one ngspice process each
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] record.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval runs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable saved {clk xdut.xramp.ca xdut.xramp.cb xdut.vc xdut.vr1b vdda}
    variable names {clk ca cb vc vr1b vdda}
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        error "runs.tcl runs under signoff: $name is not set"
    }
}

# deck of one run
# The oscillator bench is reused after the corner's head (deck::head). The
# co-simulated logic is written in with the project's path, because signoff
# does not read the decks that a command writes.
proc runs::write_deck {tag temp vdd stop_time} {
    variable root
    variable saved
    variable names
    set folder $::env(SIGNOFF_DIR)
    set channel [open [file join $root benches osc.sp] r]
    set bench [read $channel]
    close $channel

    # The bench's supply, analysis, saves and control block are replaced.
    set body {}
    set control 0
    set save 0
    foreach line [lrange [split $bench \n] 1 end] {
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
        if {$save || [regexp -nocase {^\s*(\.(tran|meas\w*|end)\M|\.param\s+vdd\s*=)} $line]} {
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

# record length
# Wake-up plus twelve periods of the slowest process at that temperature,
# taken as 120 kHz at 27 C falling as T^-1.5, so that every record holds the
# ten settled periods that are measured.
proc runs::stop_time {temp} {
    set slowest [expr {120e3 * pow(($temp + 273.15) / 300.15, -1.5)}]
    return [format %.0fu [expr {60.0 + 12e6 / $slowest}]]
}

# parallel runs
# Each case is {tag temperature supply}. Up to `workers` ngspice processes
# run at once, one thread each.
proc runs::run_all {cases workers} {
    set jobs {}
    foreach case $cases {
        lassign $case tag temp vdd
        lappend jobs [list $tag [write_deck $tag $temp $vdd [stop_time $temp]] $temp]
    }
    run_decks $jobs $workers
}

# Each job is {tag deck temperature}, and writes TAG.log in the run folder.
# A job's temperature is checked in its log.
proc runs::run_decks {jobs workers} {
    set queue $jobs
    set ::runs::running 0
    set ::runs::failures {}
    while {[llength $queue] > 0 || $::runs::running > 0} {
        while {$::runs::running < $workers && [llength $queue] > 0} {
            lassign [lindex $queue 0] tag deck
            set queue [lrange $queue 1 end]
            set log [file join $::env(SIGNOFF_DIR) $tag.log]
            set pipe [open |[list ngspice -b -o $log $deck 2>@1] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list runs::finish $pipe $tag]
            incr ::runs::running
        }
        vwait ::runs::running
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

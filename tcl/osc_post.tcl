#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# osc_post.tcl  Frequency, wake-up, READY and t_d of a run
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] record.tcl]
source [file join [file dirname [info script]] trim.tcl]

set folder    $::env(SIGNOFF_DIR)
set threshold [expr {$::env(SIGNOFF_VDD) / 2.0}]

proc wave {name} {
    return [freq::read_wave [file join $::folder $name.txt]]
}

# record figures
# The fault count comes first, so that a record that loses a toggle fails by
# name even where its frequency then never settles.
if {[catch {
    puts "half_period_faults = [record::faults $folder {} $threshold]"
    puts [format "freq_khz = %.4f" [expr {[record::frequency $folder {} $threshold] / 1e3}]]
    puts [format "junction_forward_mv = %.2f" [expr {[record::junction_bias $folder {} $threshold] * 1e3}]]
} message]} {
    puts stderr "osc_post.tcl: $message"
    exit 1
}

# wake-up
if {[catch {
    lassign [wave en] times values
    set enable [lindex [freq::crossings $times $values $threshold] 0]
    if {$enable eq ""} {
        error "enable never rises"
    }
    set wake [freq::wake $folder/clk.txt $threshold $enable]
} message]} {
    puts stderr "osc_post.tcl: $message"
    exit 1
}
puts [format "wake_us = %.3f" [expr {$wake * 1e6}]]

# settling and READY
# Each has its own row, so a figure that can't be taken is left out with its
# reason, and its row fails for the missing figure while the others are kept.
if {[catch {record::settle $folder {} $threshold} settle]} {
    puts stderr "osc_post.tcl: settle_us not taken: $settle"
} else {
    puts [format "settle_us = %.3f" [expr {$settle * 1e6}]]
}
if {[catch {record::ready $folder {} $threshold} ready]} {
    puts stderr "osc_post.tcl: ready_us and ready_error_pct not taken: $ready"
} else {
    lassign $ready delay worst
    puts [format "ready_us = %.3f" [expr {$delay * 1e6}]]
    puts [format "ready_error_pct = %.4f" $worst]
}

# t_d and precharge error
# Both are figures that no row names, so a run where they can't be taken
# still gives its frequency, and the reason is printed.
if {[catch {
    # both are taken over the ten measured periods
    set settled [record::measured_start $folder {} $threshold]
    lassign [wave vc] times vc
    lassign [wave vr2] - vr2
    lassign [wave cmp] - cmp
    lassign [wave sel] - sel
    lassign [wave ca] - ca
    lassign [wave cb] - cb
    lassign [wave vr1b] - vr1b

    # vc crossing vr2 downwards, then the next rising edge of cmp. The mux
    # also takes vc across vr2 for a moment at some toggles, so only a
    # crossing followed by a decision within 1 us counts.
    set difference [lmap a $vr2 b $vc {expr {$a - $b}}]
    set crossings [freq::crossings $times $difference 0.0]
    set cmp_edges [freq::crossings $times $cmp $threshold]
    set delays {}
    foreach crossing $crossings {
        if {$crossing < $settled} {
            continue
        }
        foreach edge $cmp_edges {
            if {$edge > $crossing} {
                if {$edge - $crossing < 1e-6} {
                    lappend delays [expr {$edge - $crossing}]
                }
                break
            }
        }
    }
    if {[llength $delays] == 0} {
        error "no comparator decision in the measured periods"
    }
    set t_d [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]

    # newly selected capacitor against vr1b at each toggle
    set inverted [lmap value $sel {expr {-$value}}]
    set errors {}
    foreach {edges capacitor} [list \
            [freq::crossings $times $inverted [expr {-$threshold}]] $ca \
            [freq::crossings $times $sel $threshold] $cb] {
        foreach edge $edges {
            if {$edge < $settled} {
                continue
            }
            set before [expr {$edge - 2e-9}]
            lappend errors [expr {[freq::value_at $times $capacitor $before] - [freq::value_at $times $vr1b $before]}]
        }
    }
    if {[llength $errors] == 0} {
        error "no toggle in the measured periods"
    }
    set worst [trim::worst $errors]
} message]} {
    puts stderr "osc_post.tcl: t_d and precharge error not taken: $message"
} else {
    puts [format "t_d_ns = %.2f" [expr {$t_d * 1e9}]]
    puts [format "precharge_error_mv = %.4f" [expr {$worst * 1e3}]]
}

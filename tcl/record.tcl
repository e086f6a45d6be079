# -----------------------------------------------------------------------------
# record.tcl  Figures of one whole-oscillator record
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] freq.tcl]

namespace eval record {}

# The waveforms are the files PREFIXNAME.txt that the deck writes with wrdata.
proc record::wave {folder prefix name} {
    return [freq::read_wave [file join $folder $prefix$name.txt]]
}

# half-period faults
proc record::faults {folder prefix threshold} {
    return [freq::half_period_faults [file join $folder ${prefix}clk.txt] $threshold]
}

# frequency
proc record::frequency {folder prefix threshold} {
    return [freq::measure [file join $folder ${prefix}clk.txt] $threshold]
}

# junction forward bias
# The precharge and mux pfets have their wells on VDDA, so a timing node above
# VDDA forward biases a p+ junction, and a node below VSS an n+ one. Taken over
# the last ten periods of the record.
proc record::junction_bias {folder prefix threshold} {
    set start [measured_start $folder $prefix $threshold]
    lassign [wave $folder $prefix vdda] times well
    set zeros [lrepeat [llength $times] 0.0]
    set bias -Inf
    foreach node {ca cb vc vr1b} {
        lassign [wave $folder $prefix $node] node_times values
        if {$node_times ne $times} {
            error "${prefix}$node.txt and ${prefix}vdda.txt are on different time axes"
        }
        set bias [expr {max($bias, [freq::peak_difference $times $values $well $start])}]
        set bias [expr {max($bias, [freq::peak_difference $times $zeros $values $start])}]
    }
    return $bias
}

# enable
# EN's first rising crossing.
proc record::enable {folder prefix threshold} {
    lassign [wave $folder $prefix en] times values
    set enable [lindex [freq::crossings $times $values $threshold] 0]
    if {$enable eq ""} {
        error "[file join $folder ${prefix}en.txt] never rises"
    }
    return $enable
}

# settling time
# Time from EN to the end of the first run of five periods after which the
# median of every such run lies within `tolerance` of the settled period.
proc record::settle {folder prefix threshold {tolerance 1e-4} {window 5}} {
    set enable [enable $folder $prefix $threshold]
    return [freq::settle [file join $folder ${prefix}clk.txt] $threshold $enable $tolerance $window]
}

# start of the measured periods
# The rising edge that opens the last ten periods of the record.
proc record::measured_start {folder prefix threshold} {
    lassign [wave $folder $prefix clk] times values
    set start [lindex [freq::crossings $times $values $threshold] end-10]
    if {$start eq ""} {
        error "[file join $folder ${prefix}clk.txt] holds fewer than ten periods"
    }
    return $start
}

# settling before the measured periods
# The settling time, where the last ten periods, which every figure of the
# record is taken from, begin no earlier than the end of settling. A record
# that ends sooner is too short.
proc record::settle_checked {folder prefix threshold {tolerance 1e-4} {window 5}} {
    set settle [settle $folder $prefix $threshold $tolerance $window]
    set settled [expr {[enable $folder $prefix $threshold] + $settle}]
    set start [measured_start $folder $prefix $threshold]
    if {$start < $settled} {
        error [format "%s is too short: its ten measured periods begin at %.3f us, before it settles at %.3f us" \
            [file join $folder ${prefix}clk.txt] [expr {$start * 1e6}] [expr {$settled * 1e6}]]
    }
    return $settle
}

# READY
# The time from EN to READY, and the largest error, in %, of the half periods
# of CLK from READY's rise on, as {delay error}. At least ten whole periods
# must follow READY.
proc record::ready {folder prefix threshold} {
    lassign [wave $folder $prefix en] enable_times enable_values
    lassign [wave $folder $prefix ready] ready_times ready_values
    lassign [wave $folder $prefix clk] clk_times clk_values
    if {[catch {freq::ready_window $enable_times $enable_values $ready_times $ready_values $threshold} window]} {
        error "[file join $folder ${prefix}ready.txt]: $window"
    }
    lassign $window enable ready stop

    # READY rises with the select edge that opens its first half period, so
    # the window opens a little before READY's crossing.
    set halves [freq::half_periods $clk_times $clk_values $threshold]
    set settled [freq::settled_halves $halves]
    set from [expr {$ready - 50e-9}]
    if {[catch {freq::half_period_error $halves $settled [list [list $from $stop]] 20} worst]} {
        error "[file join $folder ${prefix}clk.txt] after READY: $worst"
    }
    return [list [expr {$ready - $enable}] $worst]
}

# half-period error while READY is high
# The largest error, in %, of the half periods of CLK that start at or after
# `from` and lie inside a span in which READY is high.
proc record::ready_error_after {folder prefix threshold from} {
    lassign [wave $folder $prefix ready] ready_times ready_values
    lassign [wave $folder $prefix clk] clk_times clk_values
    set windows [freq::high_windows $ready_times $ready_values $threshold $from]
    if {[llength $windows] == 0} {
        error "[file join $folder ${prefix}ready.txt] is never high after [format %.4g $from] s"
    }
    set halves [freq::half_periods $clk_times $clk_values $threshold]
    return [freq::half_period_error $halves [freq::settled_halves $halves] $windows]
}

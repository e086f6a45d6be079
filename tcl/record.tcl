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
    lassign [wave $folder $prefix clk] clk_times clk_values
    set start [lindex [freq::crossings $clk_times $clk_values $threshold] end-10]
    if {$start eq ""} {
        error "[file join $folder ${prefix}clk.txt] holds fewer than ten periods"
    }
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

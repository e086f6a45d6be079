# -----------------------------------------------------------------------------
# model.tcl  Block runs and parameters of the real-number model
# -----------------------------------------------------------------------------

source [file join [file dirname [info script]] freq.tcl]
source [file join [file dirname [info script]] trim.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc model::temp_tag {name temp} {
    return ${name}_[string map {- m . p} $temp]
}

# ==============================================================================
# Block decks
# ==============================================================================

# The template follows the corner's head (deck::head) with its own
# parameters. Waveform files get the run's tag in front.
proc model::block_deck {tag template temp vdd parameters} {
    variable root
    set folder $::env(SIGNOFF_DIR)
    set channel [open [file join $root benches model $template] r]
    set text [read $channel]
    close $channel

    set body {}
    foreach line [lrange [split $text \n] 1 end] {
        regsub {^(\s*\.include\s+)\.\./\.\./} $line "\\1$root/" line
        regsub {^(\s*wrdata\s+)(\S+)} $line "\\1[file join $folder ${tag}_]\\2" line
        lappend body $line
    }

    set deck [file join $folder $tag.sp]
    set channel [open $deck w]
    deck::head $channel "Germu model bench $tag at $temp C, $vdd V" $temp $vdd $parameters
    puts $channel [join $body \n]
    close $channel
    return $deck
}

# ==============================================================================
# Figures of the block runs
# ==============================================================================

# Echoed values of one run's log, by name. A missing or doubled name fails.
proc model::logged {path names} {
    if {![file readable $path]} {
        error "log $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set found [dict create]
    foreach name $names {
        set matches [regexp -all -inline -line "^\\s*$name\\s*=\\s*($number)\\s*\$" $text]
        if {[llength $matches] != 2} {
            error "$path gives $name [expr {[llength $matches] / 2}] times, not once"
        }
        dict set found $name [expr {double([lindex $matches 1])}]
    }
    return $found
}

# bias run
# The ramp node's source delivers MD's current, so its current is negative.
# Start-up is taken from enable to the last moment at which MD's current
# lies outside 1 % of its level at Vr1, before the node moves to Vr2.
proc model::bias_figures {folder tag} {
    set names {bias_i_top bias_i_bottom bias_i_cmp bias_v1 bias_v2}
    set logged [logged [file join $folder $tag.log] $names]
    dict for {name value} $logged {
        dict set figures [string range $name 5 end] $value
    }
    foreach name {i_top i_bottom} {
        if {[dict get $figures $name] >= 0.0} {
            error "$tag: MD's current $name is [dict get $figures $name] A, not a sink"
        }
        dict set figures $name [expr {-[dict get $figures $name]}]
    }
    if {[dict get $figures i_cmp] <= 0.0} {
        error "$tag: the comparator's bias current is [dict get $figures i_cmp] A"
    }

    set path [file join $folder ${tag}_md_current.txt]
    lassign [freq::read_wave $path] times values
    set last [lsearch -real -sorted -bisect $times 69.9e-6]
    dict set figures start [freq::settle_series $path \
        [lrange $times 0 $last] [lrange $values 0 $last] 2.001e-6 0.01 5e-6]
    return $figures
}

# ramp run
# The select moves to A once; A's voltage just after the toggle is its early
# slope taken back to the toggle, so the charge shared with the comparator's
# input is a share of the step between the two capacitors. The capacitance is
# the sink's current over A's slope down to Vr2, and the comparator's delay
# runs from that crossing to its output's rising edge.
proc model::ramp_figures {folder prefix threshold current} {
    foreach name {sel ca cb vr2 cmp} {
        lassign [freq::read_wave [file join $folder $prefix$name.txt]] axis($name) $name
    }
    foreach name {ca cb vr2 cmp} {
        if {$axis($name) ne $axis(sel)} {
            error "$prefix$name.txt and ${prefix}sel.txt are on different time axes"
        }
    }
    set times $axis(sel)

    set falling [freq::crossings $times [lmap value $sel {expr {-$value}}] [expr {-$threshold}]]
    if {[llength $falling] != 1} {
        error "the select falls [llength $falling] times in ${prefix}sel.txt, not once"
    }
    set toggle [lindex $falling 0]

    set before [expr {$toggle - 2e-9}]
    set a_before [freq::value_at $times $ca $before]
    set b_before [freq::value_at $times $cb $before]
    set early [expr {$toggle + 0.2e-6}]
    set later [expr {$toggle + 0.6e-6}]
    set a_early [freq::value_at $times $ca $early]
    set slope [expr {($a_early - [freq::value_at $times $ca $later]) / ($later - $early)}]
    if {$slope <= 0.0} {
        error "A does not fall after the toggle in ${prefix}ca.txt"
    }
    set a_start [expr {$a_early + $slope * ($early - $toggle)}]
    set share [expr {($a_before - $a_start) / ($a_before - $b_before)}]

    set below [lmap a $ca v $vr2 {expr {$v - $a}}]
    set cross ""
    foreach time [freq::crossings $times $below 0.0] {
        if {$time > $early} {
            set cross $time
            break
        }
    }
    if {$cross eq ""} {
        error "A never reaches Vr2 after the toggle in ${prefix}ca.txt"
    }
    set capacitance [expr {$current * ($cross - $early)
        / ($a_early - [freq::value_at $times $vr2 $cross])}]

    set delay ""
    foreach time [freq::crossings $times $cmp $threshold] {
        if {$time > $cross} {
            set delay [expr {$time - $cross}]
            break
        }
    }
    if {$delay eq ""} {
        error "the comparator does not rise after A crosses Vr2 in ${prefix}cmp.txt"
    }
    set recovery ""
    foreach time [freq::crossings $times [lmap value $cmp {expr {-$value}}] [expr {-$threshold}]] {
        if {$time > $toggle} {
            set recovery [expr {$time - $toggle}]
            break
        }
    }
    if {$recovery eq "" || $recovery > $cross - $toggle} {
        error "the comparator does not fall after the toggle in ${prefix}cmp.txt"
    }
    return [dict create capacitance $capacitance share $share delay $delay recovery $recovery]
}

# The comparator's first rising edge after `after`, the decision that ends a
# ramp.
proc model::decision_time {folder prefix threshold after} {
    lassign [freq::read_wave [file join $folder ${prefix}cmp.txt]] times values
    foreach time [freq::crossings $times $values $threshold] {
        if {$time > $after} {
            return $time
        }
    }
    error "the comparator does not rise after [expr {$after * 1e6}] us in ${prefix}cmp.txt"
}

# ==============================================================================
# Laws
# ==============================================================================

# Fits ln(y/y0) = c1 x + c2 x^2 + ... + cn x^n with x = ln(T/T0), T in
# kelvin, by least squares through the temperatures other than T0, where y0 is
# the value at T0. Returns {c1 ... cn}.
proc model::log_poly {temp values degree} {
    if {![dict exists $values $temp]} {
        error "no value at the corner's temperature $temp C"
    }
    set reference [dict get $values $temp]
    set rows {}
    set targets {}
    dict for {other value} $values {
        if {$other == $temp} {
            continue
        }
        if {$value <= 0.0 || $reference <= 0.0} {
            error "a value of $value at $other C has no logarithm"
        }
        set x [expr {log(($other + 273.15) / ($temp + 273.15))}]
        set row {}
        for {set power 1} {$power <= $degree} {incr power} {
            lappend row [expr {pow($x, $power)}]
        }
        lappend rows $row
        lappend targets [expr {log($value / $reference)}]
    }
    if {[llength $rows] < $degree} {
        error "a law of degree $degree needs $degree temperatures besides $temp C"
    }
    return [trim::least_squares $rows $targets]
}

# The ramp rate follows the mean current over the tap difference.
proc model::supply_coefficient {bias other_bias vdd other_vdd} {
    foreach name {bias other_bias} {
        set figures [set $name]
        set rate($name) [expr {([dict get $figures i_top] + [dict get $figures i_bottom])
            / 2.0 / ([dict get $figures v1] - [dict get $figures v2])}]
    }
    return [expr {($rate(other_bias) / $rate(bias) - 1.0) / ($other_vdd - $vdd)}]
}

# ==============================================================================
# Model runs
# ==============================================================================

proc model::write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel [format "%-12s %.9e" $name $value]
    }
    close $channel
}

# Compiles the model with one corner's parameters and runs it from enable.
# Returns the CLK waveform that it writes.
proc model::run {folder parameters temp vdd stop_us {tag model}} {
    variable root
    set overrides {}
    dict for {name value} $parameters {
        lappend overrides -P germu_model_tb.$name=[format %.9e $value]
    }
    set binary [file join $folder $tag.vvp]
    set wave [file join $folder ${tag}_clk.txt]
    exec iverilog -g2012 -o $binary {*}$overrides \
        [file join $root rtl germu_model.sv] [file join $root rtl germu_seq.sv] \
        [file join $root benches model germu_model_tb.sv] 2>@1
    set output [exec vvp -n $binary +temp=$temp +vdd=$vdd +stop_us=$stop_us +wave=$wave 2>@1]
    if {![regexp {model run to} $output]} {
        error "the model run did not finish: $output"
    }
    return $wave
}

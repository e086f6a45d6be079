# -----------------------------------------------------------------------------
# model.test  Tests of the model's block figures and laws
# -----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl model.tcl]

set folder [makeDirectory model_cases]

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc write_wave {path times values} {
    write_lines $path [lmap time $times value $values {format "%.12e %.9e" $time $value}]
}

# ==============================================================================
# Laws in ln T
# ==============================================================================

proc value_at {temp coefficients} {
    set x [expr {log(($temp + 273.15) / 300.15)}]
    set exponent 0.0
    set power 1
    foreach coefficient $coefficients {
        set exponent [expr {$exponent + $coefficient * pow($x, $power)}]
        incr power
    }
    return [expr {2e-6 * exp($exponent)}]
}

proc known_values {temps coefficients} {
    set values [dict create]
    foreach temp $temps {
        dict set values $temp [value_at $temp $coefficients]
    }
    return $values
}

test model-law-known {a known law of degree 3 comes back from five temperatures} -body {
    set found [model::log_poly 27 [known_values {-40 -12.5 27 70 125} {-1.35 0.4 -0.8}] 3]
    expr {abs([lindex $found 0] + 1.35) < 1e-9 && abs([lindex $found 1] - 0.4) < 1e-9
          && abs([lindex $found 2] + 0.8) < 1e-9}
} -result 1

test model-law-exact {two other temperatures fix a law of degree 2} -body {
    set found [model::log_poly 27 [known_values {-40 27 125} {1.2 0.3}] 2]
    expr {abs([lindex $found 0] - 1.2) < 1e-9 && abs([lindex $found 1] - 0.3) < 1e-9}
} -result 1

test model-law-sign {a current that falls with temperature gives a negative exponent} -body {
    lassign [model::log_poly 27 [dict create -40 3e-6 27 2e-6 125 1.3e-6] 1] exponent
    expr {$exponent < 0}
} -result 1

test model-law-order {the temperatures may come in any order} -body {
    set forward [model::log_poly 27 [dict create -40 3e-6 27 2e-6 125 1.3e-6] 2]
    set backward [model::log_poly 27 [dict create 125 1.3e-6 27 2e-6 -40 3e-6] 2]
    expr {abs([lindex $forward 0] - [lindex $backward 0]) < 1e-12
          && abs([lindex $forward 1] - [lindex $backward 1]) < 1e-12}
} -result 1

test model-law-kelvin {a pure power law in kelvin has no curvature} -body {
    lassign [model::log_poly 27 [known_values {-40 27 125} {-1.5}] 2] exponent curvature
    expr {abs($exponent + 1.5) < 1e-9 && abs($curvature) < 1e-9}
} -result 1

test model-law-corner-reference {the corner's own value is the reference} -body {
    lassign [model::log_poly -40 [dict create -40 4e-6 27 2e-6] 1] exponent
    expr {abs($exponent - log(0.5) / log(300.15 / 233.15)) < 1e-9}
} -result 1

test model-law-no-corner {the corner's own temperature must be there} -body {
    model::log_poly 27 [dict create -40 3e-6 125 1.3e-6] 2
} -returnCodes error -match glob -result {*corner's temperature*}

test model-law-too-few {one other temperature does not fix curvature} -body {
    model::log_poly 27 [dict create 27 2e-6 125 1.3e-6] 2
} -returnCodes error -match glob -result {*needs 2 temperatures*}

test model-law-negative {a value that is not positive fails} -body {
    model::log_poly 27 [dict create -40 -3e-6 27 2e-6 125 1.3e-6] 2
} -returnCodes error -match glob -result {*logarithm*}

# ==============================================================================
# Supply coefficient
# ==============================================================================

test model-supply-known {a 1 % higher current at 0.18 V more gives 5.556 %/V} -body {
    set low  [dict create i_top 2.0e-6 i_bottom 2.0e-6 v1 0.95 v2 0.5]
    set high [dict create i_top 2.02e-6 i_bottom 2.02e-6 v1 0.95 v2 0.5]
    expr {abs([model::supply_coefficient $low $high 1.8 1.98] - 0.01 / 0.18) < 1e-12}
} -result 1

test model-supply-direction {the other supply may lie below} -body {
    set low  [dict create i_top 2.0e-6 i_bottom 2.0e-6 v1 0.95 v2 0.5]
    set high [dict create i_top 2.02e-6 i_bottom 2.02e-6 v1 0.95 v2 0.5]
    set up [model::supply_coefficient $low $high 1.8 1.98]
    set down [model::supply_coefficient $high $low 1.98 1.8]
    expr {$up > 0 && $down > 0 && abs($up / $down - 1.01) < 1e-9}
} -result 1

# ==============================================================================
# Logged values and the bias run
# ==============================================================================

test model-logged {echoed values are read by name} -body {
    set path [file join $folder known.log]
    write_lines $path {"Doing analysis" "bias_i_top = -2.0339E-06" "bias_v1 = 0.947614"}
    set found [model::logged $path {bias_i_top bias_v1}]
    expr {[dict get $found bias_i_top] == -2.0339e-6 && [dict get $found bias_v1] == 0.947614}
} -result 1

test model-logged-missing {a missing value fails} -body {
    set path [file join $folder missing.log]
    write_lines $path {"bias_i_top = -2.0339E-06"}
    model::logged $path {bias_i_top bias_v1}
} -returnCodes error -match glob -result {*bias_v1 0 times*}

test model-logged-doubled {a doubled value fails} -body {
    set path [file join $folder doubled.log]
    write_lines $path {"bias_v1 = 0.9" "bias_v1 = 0.95"}
    model::logged $path {bias_v1}
} -returnCodes error -match glob -result {*2 times*}

test model-logged-garbled {a value that is not a number fails} -body {
    set path [file join $folder garbled.log]
    write_lines $path {"bias_v1 = nan"}
    model::logged $path {bias_v1}
} -returnCodes error -match glob -result {*0 times*}

test model-logged-no-file {a missing log fails} -body {
    model::logged [file join $folder absent.log] {bias_v1}
} -returnCodes error -match glob -result {*missing*}

proc write_bias {tag top} {
    global folder
    write_lines [file join $folder $tag.log] [list \
        "bias_i_top = $top" "bias_i_bottom = -1.99e-6" "bias_i_cmp = 5e-7" \
        "bias_v1 = 0.95" "bias_v2 = 0.5"]
    # MD's current steps to its level at 20 us, and moves to Vr2 at 70 us.
    set times {}
    set values {}
    for {set step 0} {$step <= 900} {incr step} {
        set time [expr {$step * 1e-7}]
        lappend times $time
        if {$time < 70e-6} {
            lappend values [expr {$time < 19.95e-6 ? -1e-6 : -2e-6}]
        } else {
            lappend values -1.99e-6
        }
    }
    write_wave [file join $folder ${tag}_md_current.txt] $times $values
}

test model-bias {the bias run gives positive currents and its start-up} -body {
    write_bias known_bias -2e-6
    set figures [model::bias_figures $folder known_bias]
    expr {[dict get $figures i_top] == 2e-6 && [dict get $figures i_bottom] == 1.99e-6
          && abs([dict get $figures start] - (19.9e-6 - 2.001e-6)) < 1e-12}
} -result 1

test model-bias-sign {a ramp current of the wrong sign fails} -body {
    write_bias wrong_bias 2e-6
    model::bias_figures $folder wrong_bias
} -returnCodes error -match glob -result {*not a sink*}

# ==============================================================================
# Ramp run
# ==============================================================================

# A 14 pF capacitor ramps at 2 uA from 0.95 V less a 1 % share of the step to
# B, which sits at 0.49 V. The comparator rises 120 ns after the crossing of
# 0.5 V and falls 40 ns after the toggle at 5 us.
proc write_ramp {prefix {sel_falls 1} {comparator_rises 1}} {
    global folder
    set capacitance 14e-12
    set current 2e-6
    set toggle 5e-6
    set a_start [expr {0.95 - 0.01 * (0.95 - 0.49)}]
    set cross [expr {$toggle + ($a_start - 0.5) * $capacitance / $current}]
    set times {}
    foreach name {sel ca cb vr2 cmp} {
        set $name {}
    }
    for {set step 0} {$step <= 10000} {incr step} {
        set time [expr {$step * 1e-9}]
        lappend times $time
        if {!$sel_falls || $time <= $toggle - 1e-9} {
            lappend sel 1.8
        } elseif {$time >= $toggle + 1e-9} {
            lappend sel 0.0
        } else {
            lappend sel [expr {0.9 - 0.9e9 * ($time - $toggle)}]
        }
        if {$time < $toggle} {
            lappend ca 0.95
            lappend cb 0.49
        } else {
            lappend ca [expr {$a_start - $current * ($time - $toggle) / $capacitance}]
            lappend cb 0.49
        }
        lappend vr2 0.5
        set high [expr {($time < $toggle + 40e-9) || ($comparator_rises && $time >= $cross + 120e-9)}]
        lappend cmp [expr {$high ? 1.8 : 0.0}]
    }
    foreach name {sel ca cb vr2 cmp} {
        write_wave [file join $folder $prefix$name.txt] $times [set $name]
    }
}

test model-ramp-known {capacitance, share, delay and recovery come back} -body {
    write_ramp known_
    set figures [model::ramp_figures $folder known_ 0.9 2e-6]
    expr {abs([dict get $figures capacitance] / 14e-12 - 1.0) < 1e-6
          && abs([dict get $figures share] - 0.01) < 1e-6
          && abs([dict get $figures delay] - 120e-9) < 1.5e-9
          && abs([dict get $figures recovery] - 40e-9) < 1.5e-9}
} -result 1

test model-ramp-no-toggle {a select that never falls fails} -body {
    write_ramp still_ 0
    model::ramp_figures $folder still_ 0.9 2e-6
} -returnCodes error -match glob -result {*falls 0 times*}

test model-ramp-no-decision {a comparator that never rises fails} -body {
    write_ramp silent_ 1 0
    model::ramp_figures $folder silent_ 0.9 2e-6
} -returnCodes error -match glob -result {*does not rise*}

test model-ramp-missing {a missing waveform fails} -body {
    model::ramp_figures $folder absent_ 0.9 2e-6
} -returnCodes error -match glob -result {*missing*}

cleanupTests

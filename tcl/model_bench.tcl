#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# model_bench.tcl  Model parameters from block runs, model against transistors
# -----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here runs.tcl]
source [file join $here model.tcl]

foreach name {SIGNOFF_TEMP SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        puts stderr "model_bench.tcl runs under signoff: $name is not set"
        exit 2
    }
}
set folder      $::env(SIGNOFF_DIR)
set temp        $::env(SIGNOFF_TEMP)
set vdd         $::env(SIGNOFF_VDD)
set threshold   [expr {$vdd / 2.0}]
set law_temps   [lsort -real -unique [list -40 -12.5 27 70 125 $temp]]
set delay_temps [lsort -real -unique [list -40 27 125 $temp]]
set other_vdd   [expr {$vdd > 1.8 ? 1.62 : 1.98}]
set workers     3

# Records made outside CI over many samples can leave out the whole-circuit
# transient, and then print only the model's figures.
set reference   [expr {![info exists ::env(GERMU_MODEL_ONLY)]}]

# ==============================================================================
# Block runs and the whole circuit
# ==============================================================================

# The whole-circuit transient is queued first, because it is the longest.
set jobs {}
if {$reference} {
    lappend jobs [list whole [runs::write_deck whole $temp $vdd [runs::stop_time $temp]] $temp]
}
foreach law_temp $law_temps {
    set tag [model::temp_tag bias $law_temp]
    lappend jobs [list $tag [model::block_deck $tag bias.sp $law_temp $vdd {}] $law_temp]
}
lappend jobs [list bias_supply [model::block_deck bias_supply bias.sp $temp $other_vdd {}] $temp]
runs::run_decks $jobs $workers

set bias [dict create]
foreach law_temp $law_temps {
    dict set bias $law_temp [model::bias_figures $folder [model::temp_tag bias $law_temp]]
}
set corner_bias [dict get $bias $temp]
set supply_bias [model::bias_figures $folder bias_supply]

# ramp and comparator, fed with the bias run's currents and level
# The charge that the new capacitor shares with the comparator's input depends
# on how far the old one has fallen, so a first run finds B's decision and the
# second moves the select to A 2 ns after it, as the sequencer does.
proc ramp_current {figures} {
    return [expr {([dict get $figures i_top] + [dict get $figures i_bottom]) / 2.0}]
}
set toggles [dict create]
foreach delay_temp $delay_temps {
    set figures [dict get $bias $delay_temp]
    set half [expr {14.7e-12 * ([dict get $figures v1] - [dict get $figures v2]) / [ramp_current $figures]}]
    dict set toggles $delay_temp [expr {1.5e-6 + 1.4 * $half}]
}
foreach pass {first final} {
    set jobs {}
    foreach delay_temp $delay_temps {
        set figures [dict get $bias $delay_temp]
        set half [expr {14.7e-12 * ([dict get $figures v1] - [dict get $figures v2]) / [ramp_current $figures]}]
        set toggle [dict get $toggles $delay_temp]
        set tag [model::temp_tag ramp_$pass $delay_temp]
        set ramp_parameters [dict create \
            i_ramp [ramp_current $figures] i_cmp [dict get $figures i_cmp] v1 [dict get $figures v1] \
            t_toggle $toggle t_stop [expr {$toggle + 1.5 * $half + 0.5e-6}]]
        lappend jobs [list $tag [model::block_deck $tag ramp.sp $delay_temp $vdd $ramp_parameters] $delay_temp]
    }
    runs::run_decks $jobs $workers
    foreach delay_temp $delay_temps {
        set tag [model::temp_tag ramp_$pass $delay_temp]
        dict set toggles $delay_temp [expr {[model::decision_time $folder ${tag}_ $threshold 1.5e-6] + 2e-9}]
    }
}
set ramps [dict create]
foreach delay_temp $delay_temps {
    dict set ramps $delay_temp [model::ramp_figures $folder [model::temp_tag ramp_final $delay_temp]_ \
        $threshold [ramp_current [dict get $bias $delay_temp]]]
}
set ramp [dict get $ramps $temp]

# ==============================================================================
# Parameters
# ==============================================================================

lassign [model::log_poly $temp [dict map {law_temp figures} $bias {ramp_current $figures}] 3] \
    current_exponent current_curvature current_cube
lassign [model::log_poly $temp [dict map {delay_temp figures} $ramps {dict get $figures delay}] 2] \
    delay_exponent delay_curvature
set cold [dict get $bias [lindex $law_temps 0]]
set hot  [dict get $bias [lindex $law_temps end]]
set span [expr {[lindex $law_temps end] - [lindex $law_temps 0]}]
set share_cold [dict get $ramps [lindex $delay_temps 0] share]
set share_hot  [dict get $ramps [lindex $delay_temps end] share]
set share_span [expr {[lindex $delay_temps end] - [lindex $delay_temps 0]}]
set parameters [dict create \
    T_CORNER    $temp \
    VDD_CORNER  $vdd \
    V1          [dict get $corner_bias v1] \
    V2          [dict get $corner_bias v2] \
    V1_TC       [expr {([dict get $hot v1] - [dict get $cold v1]) / $span}] \
    V2_TC       [expr {([dict get $hot v2] - [dict get $cold v2]) / $span}] \
    I_TOP       [dict get $corner_bias i_top] \
    I_BOTTOM    [dict get $corner_bias i_bottom] \
    I_EXP       $current_exponent \
    I_CURV      $current_curvature \
    I_CUBE      $current_cube \
    SUPPLY_COEF [model::supply_coefficient $corner_bias $supply_bias $vdd $other_vdd] \
    C_RAMP      [dict get $ramp capacitance] \
    SHARE       [dict get $ramp share] \
    SHARE_TC    [expr {($share_hot - $share_cold) / $share_span / [dict get $ramp share]}] \
    T_D         [dict get $ramp delay] \
    TD_EXP      $delay_exponent \
    TD_CURV     $delay_curvature \
    T_RECOVER   [dict get $ramp recovery] \
    T_START     [dict get $corner_bias start]]
model::write_parameters [file join $folder model_parameters.txt] $parameters

# ==============================================================================
# Model and transistors
# ==============================================================================

set half    [expr {14.7e-12 * ([dict get $corner_bias v1] - [dict get $corner_bias v2])
    / [ramp_current $corner_bias]}]
set stop_us [expr {2.0 + 1e6 * [dict get $parameters T_START] + 30e6 * 2.0 * $half}]
set model_wave [model::run $folder $parameters $temp $vdd $stop_us]
set model_freq [freq::measure $model_wave $threshold]
set model_wake [freq::wake $model_wave $threshold 2e-6]

# figures
# Names that begin with transistor_ come from the whole-circuit transient, and
# every other frequency and time from the real-number model.
foreach {name scale unit} {
    V1 1 v  V2 1 v  I_TOP 1e6 ua  I_BOTTOM 1e6 ua  I_EXP 1 {}  I_CURV 1 {}
    I_CUBE 1 {}  SUPPLY_COEF 100 pct_per_v  C_RAMP 1e12 pf  SHARE 100 pct
    SHARE_TC 100 pct_per_k  T_D 1e9 ns  TD_EXP 1 {}  TD_CURV 1 {}
    T_RECOVER 1e9 ns  T_START 1e6 us
} {
    set label [string tolower $name]
    if {$unit ne ""} {
        append label _$unit
    }
    puts [format "param_%s = %.6g" $label [expr {$scale * [dict get $parameters $name]}]]
}
puts [format "freq_khz = %.4f" [expr {$model_freq / 1e3}]]
puts [format "wake_us = %.2f" [expr {$model_wake * 1e6}]]
if {$reference} {
    set faults [record::faults $folder whole_ $threshold]
    set transistor_freq [record::frequency $folder whole_ $threshold]
    puts "transistor_half_period_faults = $faults"
    puts [format "transistor_freq_khz = %.4f" [expr {$transistor_freq / 1e3}]]
    puts [format "freq_err_pct = %.4f" [expr {100.0 * abs($model_freq - $transistor_freq) / $transistor_freq}]]
}

#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# model_records.tcl  Residual and node-level accuracy from the model
# -----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]
source [file join $here trim.tcl]
source [file join $here batch_poly.tcl]

if {[llength $argv] ni {2 3} || [lindex $argv 0] ni {corners mismatch}} {
    puts stderr "usage: model_records.tcl corners|mismatch RUN_FOLDER ?TRIM_RUNS?"
    exit 2
}
lassign $argv mode run trim_runs

set corners      {tt ss_cold ff_hot}
set vdd          1.8
set trim_temps   {-27 105}
set sensor_slope {0.5 0.65}
set sensor_error {0.25 0.5 1.0 1.5}
set temps {}
for {set temp -40} {$temp <= 125} {incr temp 5} {
    lappend temps $temp
}

# parameters of each corner, as the model bench wrote them at 1.8 V
proc read_parameters {path} {
    if {![file readable $path]} {
        error "model parameters $path are missing"
    }
    set channel [open $path r]
    set parameters [dict create]
    while {[gets $channel line] >= 0} {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            close $channel
            error "$path holds a line that is not a name and a number: $line"
        }
        dict set parameters {*}$line
    }
    close $channel
    return $parameters
}

# ==============================================================================
# Model sweeps
# ==============================================================================

# Frequency at every temperature of the record and at the trim points.
proc sweep {folder tag parameters} {
    global temps trim_temps vdd
    if {abs([dict get $parameters VDD_CORNER] - $vdd) > 1e-9} {
        error "the parameters of $tag are for [dict get $parameters VDD_CORNER] V, not $vdd V"
    }
    set frequencies [dict create]
    foreach temp [lsort -real -unique [concat $temps $trim_temps]] {
        set slowest [expr {120e3 * pow(($temp + 273.15) / 300.15, -1.5) * 0.6}]
        set stop_us [expr {2.0 + 1e6 * [dict get $parameters T_START] + 30e6 / $slowest}]
        set wave [model::run $folder $parameters $temp $vdd $stop_us ${tag}_[string map {- m} $temp]]
        dict set frequencies $temp [freq::measure $wave [expr {$vdd / 2.0}]]
    }
    return $frequencies
}

# Power law through the trim points, and the residual at every temperature.
proc trimmed {frequencies} {
    global temps trim_temps
    set law [trim::fit {*}[concat {*}[lmap temp $trim_temps {list $temp [dict get $frequencies $temp]}]]]
    set residuals [trim::residuals $law $trim::batch_poly $temps [lmap temp $temps {dict get $frequencies $temp}]]
    return [list $law $residuals]
}

proc run_folders {run pattern} {
    set found [lsort -dictionary [glob -nocomplain -directory [file join $run spec model] -type d $pattern]]
    if {[llength $found] == 0} {
        error "no run of the model bench matches $pattern under $run"
    }
    return $found
}

# The model against the transistors of a trim run at the same corner, at the
# trim run's temperatures.
proc compare {corner frequencies trim_runs} {
    global vdd
    set path [file join $trim_runs ${corner}_vdd_$vdd trim_sweep.txt]
    if {![file readable $path]} {
        error "the trim sweep $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    puts "  Against the transistors of [file normalize $path]:"
    puts [format "  %7s %14s %12s %10s" "T (C)" "transistors" "model" "error (%)"]
    foreach line $lines {
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            error "$path holds a line that is not three numbers: $line"
        }
        lassign $line temp transistor_khz
        set wave_temp [expr {$temp == round($temp) ? int($temp) : $temp}]
        if {![dict exists $frequencies $wave_temp]} {
            set model_khz [model_at $corner $temp]
        } else {
            set model_khz [expr {[dict get $frequencies $wave_temp] / 1e3}]
        }
        puts [format "  %7.1f %14.4f %12.4f %10.4f" $temp $transistor_khz $model_khz \
            [expr {100.0 * ($model_khz / $transistor_khz - 1.0)}]]
    }
    puts ""
}

# The model at a temperature outside the record's grid, in kHz.
proc model_at {corner temp} {
    global folder parameters_of vdd
    set parameters [dict get $parameters_of $corner]
    set stop_us [expr {2.0 + 1e6 * [dict get $parameters T_START] + 600.0}]
    set wave [model::run $folder $parameters $temp $vdd $stop_us ${corner}_extra_[string map {- m . p} $temp]]
    return [expr {[freq::measure $wave [expr {$vdd / 2.0}]] / 1e3}]
}

set folder [file join $run records]
file mkdir $folder
set parameters_of [dict create]

# ==============================================================================
# Corners
# ==============================================================================

if {$mode eq "corners"} {
    set results [dict create]
    foreach corner $corners {
        set found [run_folders $run ${corner}_vdd_*]
        if {[llength $found] != 1} {
            error "[llength $found] runs of the model bench at $corner under $run, not one"
        }
        set parameters [read_parameters [file join [lindex $found 0] model_parameters.txt]]
        dict set parameters_of $corner $parameters
        dict set results $corner [sweep $folder $corner $parameters]
    }

    puts "Germu residual after trim and node-level accuracy, from the real-number model"
    puts "Generated by tcl/model_records.tcl (make model-records) from the model bench"
    puts "run at 1.8 V at tt, ss_cold and ff_hot. Do not edit."
    puts ""
    puts "Each corner's parameters come from its block runs at 1.8 V. The model is"
    puts "trimmed at [join $trim_temps { and }] C with the power law and the committed batch"
    puts "polynomial, and evaluated every 5 C from -40 to 125 C. Every figure below"
    puts "comes from the model."
    puts ""

    set worst_residual 0.0
    set worst_slope 0.0
    foreach corner $corners {
        set frequencies [dict get $results $corner]
        lassign [trimmed $frequencies] law residuals
        set worst [trim::worst $residuals]
        set worst_residual [expr {max($worst_residual, abs($worst))}]
        puts [format "Corner %s: A = %.6g, B = %.5f" $corner [dict get $law A] [dict get $law B]]
        puts [format "  %7s %12s %12s %14s" "T (C)" "f (kHz)" "residual (%)" "|B|/T (%/C)"]
        foreach temp $temps residual $residuals {
            set slope [expr {100.0 * abs([dict get $law B]) / ($temp + 273.15)}]
            set worst_slope [expr {max($worst_slope, $slope)}]
            puts [format "  %7.1f %12.4f %12.4f %14.3f" $temp \
                [expr {[dict get $frequencies $temp] / 1e3}] $residual $slope]
        }
        puts [format "  largest residual %.4f %%" $worst]
        puts ""
        if {$trim_runs ne ""} {
            compare $corner $frequencies $trim_runs
        }
    }

    puts "Node-level accuracy"
    puts [format "Largest residual over the three corners: %.4f %%." $worst_residual]
    puts [format "The law's own slope |B|/T reaches %.3f %%/C, at -40 C." $worst_slope]
    puts "A sensor error of e C adds slope x e to the residual."
    puts ""
    puts [format "  %18s %16s %16s" "sensor error (C)" "at 0.5 %/C (%)" "at 0.65 %/C (%)"]
    foreach error $sensor_error {
        set totals [lmap slope $sensor_slope {expr {$worst_residual + $slope * $error}}]
        puts [format "  %18.2f %16.3f %16.3f" $error {*}$totals]
    }
    puts ""
    puts [format "The frequency stays within 1 %% for a sensor error of at most %.2f C at 0.65 %%/C." \
        [expr {(1.0 - $worst_residual) / [lindex $sensor_slope end]}]]
    exit 0
}

# ==============================================================================
# Mismatch
# ==============================================================================

puts "Germu residual after trim over mismatch, from the real-number model"
puts "Generated by tcl/model_records.tcl (make model-mismatch) from the model bench"
puts "run at tt, 1.8 V over fixed seeds. Do not edit."
puts ""
puts "Each sample's parameters come from its own block runs, each of which draws"
puts "its own mismatch, and each sample is trimmed alone at [join $trim_temps { and }] C with the"
puts "committed batch polynomial. Every figure below comes from the model."
puts ""
puts [format "  %-22s %12s %10s %14s" sample "f25 C (kHz)" B "residual (%)"]
set worsts {}
foreach sample_folder [run_folders $run tt*sample_*] {
    set sample [file tail $sample_folder]
    set parameters [read_parameters [file join $sample_folder model_parameters.txt]]
    set frequencies [sweep $folder $sample $parameters]
    lassign [trimmed $frequencies] law residuals
    set worst [trim::worst $residuals]
    lappend worsts $worst
    puts [format "  %-22s %12.3f %10.5f %14.4f" $sample [expr {[dict get $frequencies 25] / 1e3}] \
        [dict get $law B] $worst]
}
set count [llength $worsts]
set largest [trim::worst $worsts]
set mean [expr {[tcl::mathop::+ {*}[lmap value $worsts {expr {abs($value)}}]] / $count}]
set square [expr {[tcl::mathop::+ {*}[lmap value $worsts {expr {$value * $value}}]] / $count}]
puts ""
puts [format "Over %d samples the largest residual has mean magnitude %.4f %%, rms %.4f %%," \
    $count $mean [expr {sqrt($square)}]]
puts [format "and reaches %.4f %% at worst." $largest]

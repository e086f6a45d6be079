#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# step_bench.tcl  Period error after a supply step from 1.8 V to 1.62 V
# -----------------------------------------------------------------------------

set step_start    90e-6
set step_fall     5e-6
set recovery      40e-6
set high_supply   1.8
set low_supply    1.62

set here [file dirname [file normalize [info script]]]
source [file join $here runs.tcl]

set folder    $::env(SIGNOFF_DIR)
set temp      $::env(SIGNOFF_TEMP)
set threshold [expr {$low_supply / 2.0}]

# run
# The bench sets its own supply at every corner. One threshold, half the
# final supply, serves the whole record, because at a steady supply it moves
# every edge by the same time and leaves the periods as they are.
# The step comes once the period is within 0.1 %, and the record then holds
# the recovery time and eleven settled periods.
set record_length [expr {$step_start + $recovery + 11 * [runs::period $temp]}]
set step [dict create start $step_start fall $step_fall to $low_supply]
set deck [runs::write_deck step $temp $high_supply [format %.9g $record_length] $step]
runs::run_decks [list [list step $deck $temp]] 1

# records
# A figure that can't be taken fails the bench, with its reason as the last
# line that signoff quotes.
if {[catch {
    puts "half_period_faults = [record::faults $folder step_ $threshold]"
    puts [format "junction_forward_mv = %.2f" [expr {[record::junction_bias $folder step_ $threshold] * 1e3}]]

    # period error
    lassign [record::wave $folder step_ clk] times values
    set edges [freq::crossings $times $values $threshold]
    puts [format "step_error_pct = %.4f" [freq::period_error $edges $step_start end]]
    puts [format "step_ready_error_pct = %.4f" [record::ready_error_after $folder step_ $threshold $step_start]]

    # recovery
    # Ten periods must start after the recovery time, so that the settled
    # period, the mean of the last ten, begins after it too.
    set recovered [expr {$step_start + $recovery}]
    if {[catch {freq::period_error $edges $recovered start 10} recovery_error]} {
        error "the record of [format %.0f [expr {$record_length * 1e6}]] us is too short for the recovery: $recovery_error"
    }
    puts [format "step_recovery_pct = %.4f" $recovery_error]
} message]} {
    puts stderr "step_bench.tcl: $message"
    exit 1
}

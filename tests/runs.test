# -----------------------------------------------------------------------------
# runs.test  Tests of the decks of whole-oscillator runs
# -----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set work [makeDirectory runs_work]
set env(SIGNOFF_DIR)     $work
set env(SIGNOFF_HEADER)  [file join $work header.spice]
set env(SIGNOFF_NETLIST) [file join $work cells.spice]
source [file join [file dirname [info script]] .. tcl runs.tcl]

proc deck_lines {path pattern} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [regexp -all -inline -line $pattern $text]
}

# supplies
test runs-steady {without a step the supplies stay at vdd} -body {
    set deck [runs::write_deck plain 27 1.8 180u]
    deck_lines $deck {^(vdda|vddd|vdriver)\s.*$}
} -match glob -result {{vdda * 0 {vdd}} vdda {vddd * 0 {vdd}} vddd {vdriver * 0 {vdd}} vdriver}

test runs-step {a step takes every supply from vdd to its end value} -body {
    set deck [runs::write_deck step 27 1.8 200u {start 100e-6 fall 5e-6 to 1.62}]
    lmap {line name} [deck_lines $deck {^(vdda|vddd|vdriver)\s.*$}] {set line}
} -result {{vdda vdda 0 pwl(0 {vdd} 0.0001 {vdd} 0.000105 1.62)} {vddd vddd 0 pwl(0 {vdd} 0.0001 {vdd} 0.000105 1.62)} {vdriver vdriver 0 pwl(0 {vdd} 0.0001 {vdd} 0.000105 1.62)}}

test runs-step-later {a later and slower step is placed as given} -body {
    set deck [runs::write_deck late 27 1.8 300u {start 150e-6 fall 10e-6 to 1.7}]
    lindex [deck_lines $deck {^vdda\s.*$}] 0
} -result {vdda vdda 0 pwl(0 {vdd} 0.00015 {vdd} 0.00016 1.7)}

test runs-step-record {the deck keeps its head, analysis and records} -body {
    set deck [runs::write_deck step 27 1.8 200u {start 100e-6 fall 5e-6 to 1.62}]
    list [deck_lines $deck {^\.param vdd=.*$}] [deck_lines $deck {^\.tran .*$}] \
        [llength [deck_lines $deck {^wrdata .*step_(clk|ready|en)\.txt v\((clk|ready|en)\)$}]]
} -result {{{.param vdd=1.8}} {{.tran 100n 200u}} 9}

test runs-step-incomplete {a step without its end value fails} -body {
    runs::write_deck bad 27 1.8 200u {start 100e-6 fall 5e-6}
} -returnCodes error -match glob -result {a supply step needs start, fall and to*}

test runs-step-backwards {a step that takes no time fails} -body {
    runs::write_deck bad 27 1.8 200u {start 100e-6 fall 0 to 1.62}
} -returnCodes error -match glob -result {a supply step must start after 0 s and take time*}

# record length
test runs-record-typical {settling and eleven periods at tt, 27 C} -body {
    set env(SIGNOFF_CORNER) tt
    runs::stop_time 27
} -result 154u

test runs-record-slow-hot {ss at 125 C holds a longer record than tt} -body {
    set env(SIGNOFF_CORNER) ss_cold
    list [runs::stop_time 125] [expr {abs([runs::period 125] / (8.03e-6 * pow(398.15 / 300.15, 1.5)) - 1.0) < 1e-9}]
} -result {262u 1}

test runs-record-cold {below 0 C the settling stays at 55 us} -body {
    set env(SIGNOFF_CORNER) ff_hot
    list [runs::stop_time -40] [runs::stop_time -12.5]
} -result {109u 117u}

test runs-record-unknown {a corner of no known process fails} -body {
    set env(SIGNOFF_CORNER) nokit_corner
    runs::stop_time 27
} -returnCodes error -result {no settled period for the corner nokit_corner}

test runs-record-dropped {the bench's own record length is left out} -body {
    set env(SIGNOFF_CORNER) tt
    set deck [runs::write_deck plain 27 1.8 [runs::stop_time 27]]
    list [llength [deck_lines $deck {^(brecord|\.param record_).*$}]] [deck_lines $deck {^\.tran .*$}]
} -result {0 {{.tran 100n 154u}}}

# scheduling
test runs-start-first {a bench's first run starts whatever the machine's load} -body {
    runs::may_start 0 3 40 8
} -result 1

test runs-start-free {a further run starts while a core is free} -body {
    list [runs::may_start 1 3 7 8] [runs::may_start 1 3 8 8] [runs::may_start 3 3 2 8]
} -result {1 0 0}

test runs-count {the machine's ngspice processes are counted} -body {
    set count [runs::ngspice_count]
    expr {[string is integer -strict $count] && $count >= 0}
} -result 1

test runs-cores {the machine's cores are read, whatever OMP_NUM_THREADS says} -setup {
    set saved [array get env OMP_NUM_THREADS]
    set env(OMP_NUM_THREADS) 1
} -body {
    expr {[runs::cores] == [exec env -u OMP_NUM_THREADS nproc]}
} -cleanup {
    unset env(OMP_NUM_THREADS)
    array set env $saved
} -result 1

test runs-longest-first {the longest records are queued first} -setup {
    set env(SIGNOFF_CORNER) tt
    rename runs::run_decks saved_run_decks
    proc runs::run_decks {jobs workers} {
        set ::queued [list [lmap job $jobs {lindex $job 0}] [llength [lindex $jobs 0]] $workers]
    }
} -body {
    runs::run_all {{cold -40 1.8} {hot 125 1.8} {warm 42.5 1.8} {mild 15 1.8}} 2
    set queued
} -cleanup {
    rename runs::run_decks {}
    rename saved_run_decks runs::run_decks
} -result {{hot warm mild cold} 3 2}

removeDirectory runs_work
cleanupTests

#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# flow_bench.tcl  Sequencer through the stock flow, slack and routing
# ------------------------------------------------------------------------------

namespace eval flow {
    variable here    [file dirname [file normalize [info script]]]
    variable root    [file dirname $here]
    variable design  germu_seq
    variable variant base
    variable lib_dir sky130A/libs.ref/sky130_fd_sc_hd/lib
    variable corners {
        slow     sky130_fd_sc_hd__ss_n40C_1v60.lib
        slow_hot sky130_fd_sc_hd__ss_100C_1v60.lib
        fast     sky130_fd_sc_hd__ff_n40C_1v95.lib
        fast_hot sky130_fd_sc_hd__ff_100C_1v95.lib
    }
}

# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

proc flow::number {text what} {
    if {![string is double -strict $text]} {
        error "$what is not a number: '$text'"
    }
    if {abs($text) >= 1e29} {
        error "$what is infinite ($text), so no path was timed"
    }
    return $text
}

# metric of a flow JSON file, which must appear exactly once
proc flow::metric {text key} {
    regsub -all {\W} $key {\\&} escaped
    set pattern "\"$escaped\"\\s*:\\s*(\[^,\\s\}\]+)"
    set found [regexp -all -inline -- $pattern $text]
    if {[llength $found] == 0} {
        error "metric $key is missing"
    }
    if {[llength $found] != 2} {
        error "metric $key appears more than once"
    }
    return [number [lindex $found 1] "metric $key"]
}

# "worst slack max 0.6567" from report_worst_slack
proc flow::worst_slack {text check} {
    set found [regexp -all -inline -line -- "^worst slack $check (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "no single 'worst slack $check' line in the timing log"
    }
    return [number [lindex $found 1] "worst $check slack"]
}

# violations listed in the detailed router's DRC report
proc flow::drc_count {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type:} $line]} {
            incr count
        } elseif {![regexp {^\s} $line]} {
            error "unexpected line in the DRC report: '$line'"
        }
    }
    return $count
}

# "key value" lines that the timing session prints after a marker
proc flow::session_value {text key} {
    set found [regexp -all -inline -line -- "^flow_bench $key (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "no single '$key' line in the timing log"
    }
    return [lindex $found 1]
}

proc flow::worst {values} {
    if {[llength $values] == 0} {
        error "no value to take the worst of"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$value < $worst} {
            set worst $value
        }
    }
    return $worst
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "[file tail $path] is missing ($path)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Folders
# ------------------------------------------------------------------------------

proc flow::inside {path folder} {
    set path   [file normalize $path]
    set folder [file normalize $folder]
    return [expr {$path eq $folder || [string first $folder/ $path/] == 0}]
}

# Outputs go to the sign-off run folder, or to build/flow when run by hand.
proc flow::work_home {} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file normalize $::env(SIGNOFF_DIR)]
    } else {
        set work [file join $root build flow]
    }
    if {[inside $work [flow_home]]} {
        error "the work folder $work lies inside the flow's own folder"
    }
    if {[inside $work $root] && ![inside $work [file join $root build]]} {
        error "the work folder $work lies in the source tree, outside build/"
    }
    return $work
}

proc flow::flow_home {} {
    if {[info exists ::env(FLOW_HOME)] && $::env(FLOW_HOME) ne ""} {
        return [file normalize $::env(FLOW_HOME)]
    }
    return /opt/orfs/flow
}

proc flow::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

proc flow::stage_dir {work kind} {
    variable design
    variable variant
    return [file join $work $kind sky130hd $design $variant]
}

# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------

# A stale run would let make skip every stage, so the variant starts empty.
proc flow::run_flow {work} {
    variable here
    variable variant
    foreach kind {logs objects reports results} {
        file delete -force [stage_dir $work $kind]
    }
    file mkdir $work

    set log [file join $work flow.log]
    set start [clock milliseconds]
    set command [list make -f [file join [flow_home] Makefile] \
        DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work FLOW_VARIANT=$variant]
    set failed [catch {exec {*}$command >& $log} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$failed} {
        set lines [split [string trimright [read_text $log]] \n]
        error "the flow failed after [format %.0f $seconds] s ($message):\n[join [lrange $lines end-20 end] \n]"
    }
    return $seconds
}

# ------------------------------------------------------------------------------
# Corner timing
# ------------------------------------------------------------------------------

# The flow times its slow and fast corners in one session and reports only the
# worse of them. Each corner, and the hot view of each process, is timed again
# here alone on the final database, SDC and SPEF, so that every figure names
# its corner. The SPEF is the flow's single extraction, and the SDC carries the
# 5 % derate.
proc flow::time_corner {work corner lib} {
    set results [stage_dir $work results]
    foreach file {6_final.odb 6_final.sdc 6_final.spef} {
        if {![file isfile [file join $results $file]]} {
            error "$file is missing from $results"
        }
    }

    set script [file join $work sta_$corner.tcl]
    set channel [open $script w]
    set files [list @LIB@ [list $lib]]
    foreach kind {odb sdc spef} {
        lappend files @[string toupper $kind]@ [list [file join $results 6_final.$kind]]
    }
    puts $channel [string map $files {
        read_liberty @LIB@
        read_db      @ODB@
        read_sdc     @SDC@
        read_spef    @SPEF@
        set_propagated_clock [all_clocks]
        report_parasitic_annotation

        set clean [check_setup -unconstrained_endpoints -no_clock -loops -generated_clocks]
        puts "flow_bench check_setup $clean"
        report_worst_slack -max -digits 4
        report_worst_slack -min -digits 4

        set unrouted 0
        foreach net [[ord::get_db_block] getNets] {
            if {[$net isSpecial]} {
                continue
            }
            set terms [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
            if {$terms > 1 && [$net getWire] eq "NULL"} {
                incr unrouted
            }
        }
        puts "flow_bench unrouted $unrouted"
    }]
    close $channel

    set log [file join $work sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script >& $log} message]} {
        error "timing at $corner failed ($message), see $log"
    }
    set text [read_text $log]

    # Multiple clocks on sel_q's clock pin are meant, so that check is left out.
    if {[session_value $text check_setup] ne "1"} {
        error "check_setup at $corner is not clean, see $log"
    }
    if {![regexp -line {^Found 0 unannotated drivers\.} $text]} {
        error "the SPEF leaves drivers unannotated at $corner, see $log"
    }
    set unrouted [session_value $text unrouted]
    if {![string is integer -strict $unrouted]} {
        error "unrouted net count at $corner is not a number: '$unrouted'"
    }
    return [dict create \
        setup    [worst_slack $text max] \
        hold     [worst_slack $text min] \
        unrouted $unrouted]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc flow::main {} {
    variable corners
    variable lib_dir

    set work [work_home]
    set seconds [run_flow $work]
    set logs    [stage_dir $work logs]
    set reports [stage_dir $work reports]

    # The flow's own worst slack over both corners, from its final report
    set final [read_text [file join $logs 6_report.json]]
    set setup_values [list [metric $final finish__timing__setup__ws]]
    set hold_values  [list [metric $final finish__timing__hold__ws]]

    set figures {}
    set unrouted_values {}
    foreach {corner lib_file} $corners {
        set lib [file join [pdk_root] $lib_dir $lib_file]
        set timing [time_corner $work $corner $lib]
        lappend setup_values [dict get $timing setup]
        lappend hold_values  [dict get $timing hold]
        lappend unrouted_values [dict get $timing unrouted]
        lappend figures setup_slack_${corner}_ns [dict get $timing setup]
        lappend figures hold_slack_${corner}_ns  [dict get $timing hold]
    }

    # Routing: the router's count and its report must agree.
    set route [read_text [file join $logs 5_2_route.json]]
    set drc_metric [metric $route detailedroute__route__drc_errors]
    set drc_report [drc_count [read_text [file join $reports 5_route_drc.rpt]]]
    if {$drc_metric != $drc_report} {
        error "the router counts $drc_metric violations and its report lists $drc_report"
    }
    set unrouted [lindex [lsort -integer $unrouted_values] end]

    puts [format "setup_slack_ns = %.4f" [worst $setup_values]]
    puts [format "hold_slack_ns = %.4f" [worst $hold_values]]
    puts [format "route_violations = %d" [expr {int($drc_metric) + $unrouted}]]
    foreach {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
    puts [format "drc_violations = %d" [expr {int($drc_metric)}]]
    puts [format "unrouted_nets = %d" $unrouted]
    puts [format "flow_seconds = %.0f" $seconds]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch flow::main message]} {
        puts stderr "flow_bench: $message"
        exit 1
    }
}

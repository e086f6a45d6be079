#!/usr/bin/env tclsh
# -----------------------------------------------------------------------------
# mismatch_shares.tcl  Block shares of the frequency's mismatch spread
# -----------------------------------------------------------------------------

# Each argument is the --out folder of one block run of
# benches/mismatch/mismatch.toml. A figure ending in _f_pct is that source's
# deviation of ln f in %, so its standard deviation over the samples is its
# share of sigma(f)/f in %. The block totals add as a root sum square.
set totals {ref_f_pct core_f_pct cmp_f_pct cap_f_pct}

if {$argc == 0} {
    puts stderr "usage: tclsh tcl/mismatch_shares.tcl RUN_FOLDER ..."
    exit 2
}

# printed figures of one run
# Only echo lines ("name = number" and nothing after) count, so the
# measure lines of ngspice, which carry from= and to=, are left out.
proc read_figures {path} {
    set channel [open $path r]
    set figures [dict create]
    while {[gets $channel line] >= 0} {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                close $channel
                error "$path: $name = $value is not a number"
            }
            dict set figures $name $value
        }
    }
    close $channel
    return $figures
}

proc sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# samples of each bench
set shares [dict create]
set report {}
if {[catch {
    foreach folder $argv {
        set logs [glob -nocomplain [file join $folder spec * *_sample_* run.log]]
        if {[llength $logs] < 2} {
            error "$folder holds [llength $logs] sample runs, and a spread needs two or more"
        }
        set bench [file tail [file dirname [file dirname [lindex $logs 0]]]]
        set samples {}
        foreach log [lsort -dictionary $logs] {
            lappend samples [read_figures $log]
        }
        set names [dict keys [lindex $samples 0]]
        if {[llength $names] == 0} {
            error "$folder: the first sample printed no figure"
        }
        lappend report "" "$bench, [llength $samples] samples ($folder)" \
            [format "    %-22s %14s %12s" figure mean sigma]
        foreach name $names {
            set values {}
            foreach sample $samples log [lsort -dictionary $logs] {
                if {![dict exists $sample $name]} {
                    error "$log does not print $name"
                }
                lappend values [dict get $sample $name]
            }
            lassign [sigma $values] mean spread
            lappend report [format "    %-22s %14.6g %12.4g" $name $mean $spread]
            if {[string match *_f_pct $name]} {
                dict set shares $name $spread
            }
        }
    }
    foreach name $totals {
        if {![dict exists $shares $name]} {
            error "no run printed $name, so the shares can't be added"
        }
    }
} message]} {
    puts stderr "mismatch_shares.tcl: $message"
    exit 1
}

# record
puts "# Block mismatch shares, written by: tclsh tcl/mismatch_shares.tcl $argv"
puts [join $report \n]
puts ""
puts "Shares of sigma(f)/f in %, each the sigma of its _f_pct figure"
set sum 0.0
foreach name $totals {
    set share [dict get $shares $name]
    set sum [expr {$sum + $share ** 2}]
    puts [format "    %-22s %8.3f" $name $share]
}
puts [format "    %-22s %8.3f" root_sum_square [expr {sqrt($sum)}]]

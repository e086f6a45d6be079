# ------------------------------------------------------------------------------
# ota1.tcl  OA1 layout: two-stage Miller OTA with R0
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib ota.tcl]

ota::start ota1

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# resistor array on the left, metal3 trunks beside it, then the nfet group,
# the pfet group in its well and the Miller capacitor above them
set res_ring  {0 0 39.1 116.4}
set nmos_ring {62 0 134 24.2}
set pmos_ring {62 25.5 151 52.9}
set mim_x0    64.0
set mim_y0    70.0
set top_y     116.0

set nets {rtop rbot z o1 dm tail tb inp inn nb pd pd_b eq boost vdd_o
    n_ml1_1 n_ml1_2 n_ml2_1 n_ml2_2 out}
set positions [dict create]
set x 41.0
foreach net $nets {
    dict set positions $net $x
    set x [expr {$x + 1.0}]
}
ota::trunks $positions

# ring sides that supply nets end on
set vss_right [expr {[lindex $nmos_ring 2] - 0.3}]
set vdd_right [expr {[lindex $pmos_ring 2] - 0.3}]

# ------------------------------------------------------------------------------
# R0 and the Miller resistor, interleaved unit strips with a dummy at each end
# ------------------------------------------------------------------------------

# R0 units take the odd places and Miller units the even ones. Both strings
# fold at alternate ends, so their four ends are all on the bottom pads.
set widths [list 1.41]
for {set k 1} {$k <= 8} {incr k} {
    lappend widths 1.41 0.69
}
lappend widths 0.69

set strips {}
set x 1.6
set previous 0
foreach w $widths {
    if {$previous > 0} {
        set x [expr {$x + $previous / 2.0 + 1.0 + $w / 2.0}]
    } else {
        set x [expr {$x + $w / 2.0}]
    }
    lappend strips [ota::res $w 110 $x 3.2]
    set previous $w
}

# pad heights: R0 joins, Miller joins, and the two ends that cross the array
set bottom_r0 1.45
set bottom_rz 1.95
set bottom_c  2.45
set bottom_d  2.95
set top_r0    113.45
set top_rz    113.95

proc strip_pad {index end} {
    global strips
    return [dict get [lindex $strips $index] $end]
}

foreach {first y_top y_bottom} [list 1 $top_r0 $bottom_r0 2 $top_rz $bottom_rz] {
    for {set k 1} {$k < 8} {incr k} {
        set a [expr {$first + 2 * ($k - 1)}]
        set b [expr {$a + 2}]
        if {$k % 2} {
            set end top
            set y $y_top
        } else {
            set end bottom
            set y $y_bottom
        }
        lassign [strip_pad $a $end] xa
        lassign [strip_pad $b $end] xb
        ota::via1 $xa $y
        ota::via1 $xb $y
        ota::hwire metal2 $y $xa $xb 0.3
    }
}

# string ends: rtop and o1 on the first units, rbot and z on the last
foreach {index net y} [list 1 rtop $bottom_c 2 o1 $bottom_d 15 rbot $bottom_r0 16 z $bottom_rz] {
    lassign [strip_pad $index bottom] x
    ota::via1 $x $y
    ota::exit_to $net $y $x $x
}

# dummies tied to the ring at both ends
foreach index {0 17} ring_x [list 0.3 [expr {[lindex $res_ring 2] - 0.3}]] {
    foreach end {bottom top} {
        lassign [strip_pad $index $end] x y
        ota::hwire metal1 $y $ring_x $x 0.5
    }
}

ota::ring p {*}$res_ring

# ------------------------------------------------------------------------------
# nfet group
# ------------------------------------------------------------------------------

set nx0 [expr {[lindex $nmos_ring 0] + 1.6}]

# bias row on nb: tail, boost sinks and output sinks between dummies
set bias [ota::mos_row [list \
    [list $nfet 6 dl] [list $nfet 9 mt] [list $nfet 6 mtb1] [list $nfet 6 mtb2] \
    [list $nfet 6 ms1] [list $nfet 6 ms2] [list $nfet 6 ms3] [list $nfet 6 ms4] \
    [list $nfet 6 dr]] 2.5 $nx0 3.6 up 0.6]
foreach name {dl dr} {
    ota::tie_dummy [dict get $bias $name]
}
ota::link tail 1.2 [list [dict get $bias mt] right]
ota::link tb   1.8 [list [dict get $bias mtb1] right [dict get $bias mtb2] right]
ota::link out  2.4 [list [dict get $bias ms1] right [dict get $bias ms2] right \
    [dict get $bias ms3] right [dict get $bias ms4] right]
set sources {}
foreach name {dl mt mtb1 mtb2 ms1 ms2 ms3 ms4} {
    lappend sources [dict get $bias $name] left
}
lappend sources [dict get $bias dr] right
ota::link $vss_right 3.0 $sources
ota::link_gates nb [lindex [ota::mid [dict get $bias mt] gate] 1] [list \
    [dict get $bias mt] [dict get $bias mtb1] [dict get $bias mtb2] \
    [dict get $bias ms1] [dict get $bias ms2] [dict get $bias ms3] [dict get $bias ms4]]

# switches: boost cascode, equaliser and output pull-down
set small [ota::mos_row [list \
    [list $nfet 0.6 mbs] [list $nfet 0.6 meq] [list $nfet 0.6 mpd]] 1.5 $nx0 10.8 up 1.2]
ota::link tail 7.2 [list [dict get $small mbs] left]
ota::link tb   7.8 [list [dict get $small mbs] right]
ota::link o1   8.4 [list [dict get $small meq] left]
ota::link dm   9.0 [list [dict get $small meq] right]
ota::link out  9.6 [list [dict get $small mpd] left]
ota::link $vss_right 10.2 [list [dict get $small mpd] right]
ota::link_gates boost 12.575 [list [dict get $small mbs]]
ota::link_gates eq    13.175 [list [dict get $small meq]]
ota::link_gates pd    13.775 [list [dict get $small mpd]]

# input pair, cross-coupled A B B A between dummies
set pair [ota::mos_row [list \
    [list $nfet 10 dl] [list $nfet 10 a1] [list $nfet 10 b1] \
    [list $nfet 10 b2] [list $nfet 10 a2] [list $nfet 10 dr]] 5 $nx0 17.0 up 0.6]
foreach name {dl dr} {
    ota::tie_dummy [dict get $pair $name]
}
ota::link o1   14.6 [list [dict get $pair a1] left [dict get $pair a2] right]
ota::link dm   15.2 [list [dict get $pair b1] right [dict get $pair b2] left]
ota::link tail 15.8 [list [dict get $pair a1] right [dict get $pair b1] left \
    [dict get $pair b2] right [dict get $pair a2] left]
ota::link $vss_right 16.4 [list [dict get $pair dl] left [dict get $pair dr] right]
ota::link_gates inp 22.275 [list [dict get $pair a1] [dict get $pair a2]]
ota::link_gates inn 22.875 [list [dict get $pair b1] [dict get $pair b2]]

ota::ring p {*}$nmos_ring

# ------------------------------------------------------------------------------
# pfet group
# ------------------------------------------------------------------------------

set px0 [expr {[lindex $pmos_ring 0] + 1.8}]

# diode loads: three-unit stacks ML1 (A) and ML2 (B), A B A over B A B
set lower [ota::mos_row [list \
    [list $plvt 15.6 dl] [list $plvt 15.6 ml1a] [list $plvt 15.6 ml2a] \
    [list $plvt 15.6 ml1b] [list $plvt 15.6 dr]] 2.5 $px0 29.7 up 0.6]
set upper [ota::mos_row [list \
    [list $plvt 15.6 dl] [list $plvt 15.6 ml2b] [list $plvt 15.6 ml1c] \
    [list $plvt 15.6 ml2c] [list $plvt 15.6 dr]] 2.5 $px0 36.9 up 0.6]
foreach row [list $lower $upper] {
    foreach name {dl dr} {
        ota::tie_dummy [dict get $row $name]
    }
}

ota::link vdd_o   26.7 [list [dict get $lower ml1a] left [dict get $lower ml2a] left]
ota::link n_ml1_1 27.3 [list [dict get $lower ml1a] right [dict get $lower ml1b] left]
ota::link n_ml2_1 27.9 [list [dict get $lower ml2a] right]
ota::link n_ml1_2 28.5 [list [dict get $lower ml1b] right]
ota::link $vdd_right 29.1 [list [dict get $lower dl] left [dict get $lower dr] right]
ota::link_gates dm [lindex [ota::mid [dict get $lower ml1a] gate] 1] [list \
    [dict get $lower ml1a] [dict get $lower ml2a] [dict get $lower ml1b]]

ota::link n_ml2_1 33.3 [list [dict get $upper ml2b] left]
ota::link n_ml2_2 33.9 [list [dict get $upper ml2b] right [dict get $upper ml2c] left]
ota::link n_ml1_2 34.5 [list [dict get $upper ml1c] left]
ota::link dm      35.1 [list [dict get $upper ml1c] right]
ota::link o1      35.7 [list [dict get $upper ml2c] right]
ota::link $vdd_right 36.3 [list [dict get $upper dl] left [dict get $upper dr] right]
ota::link_gates dm [lindex [ota::mid [dict get $upper ml2b] gate] 1] [list \
    [dict get $upper ml2b] [dict get $upper ml1c] [dict get $upper ml2c]]

# power switches and the second stage
set mh   [ota::mos $pfet 4 0.6 [expr {$px0 + 0.29}] 43.5 up]
set m6   [ota::mos $plvt 6 18.75 [expr {$px0 + 2.5}] 43.5 up]
set mpu1 [ota::mos $pfet 1.5 0.6 [expr {$px0 + 22.6}] 43.5 up]
set mpu2 [ota::mos $pfet 1.5 0.6 [expr {$px0 + 24.6}] 43.5 up]

ota::link $vdd_right 40.5 [list $mh left $mpu1 left $mpu2 left]
ota::link vdd_o 41.1 [list $mh right $m6 left]
ota::link out   41.7 [list $m6 right]
ota::link o1    42.3 [list $mpu1 right]
ota::link dm    42.9 [list $mpu2 right]
ota::link_gates pd   50.3 [list $mh]
ota::link_gates o1   50.9 [list $m6]
ota::link_gates pd_b 51.5 [list $mpu1 $mpu2]

ota::ring n {*}$pmos_ring

# ------------------------------------------------------------------------------
# Miller capacitor
# ------------------------------------------------------------------------------

# Bottom plate (out) on metal3 straight to the nearest trunk; top plate (z)
# on metal4 over the trunks to its own.
ota::mim 39 39 $mim_x0 $mim_y0
set out_x [dict get $positions out]
set z_x   [dict get $positions z]
set y_out [expr {$mim_y0 + 10}]
set y_z   [expr {$mim_y0 + 25}]
ota::rect metal3 [expr {$out_x - 0.2}] [expr {$y_out - 1}] [expr {$mim_x0 + 1}] [expr {$y_out + 1}]
dict lappend ota::taps out $y_out
ota::rect metal4 [expr {$z_x - 0.25}] [expr {$y_z - 1}] [expr {$mim_x0 + 5}] [expr {$y_z + 1}]
ota::via3 $z_x $y_z
dict lappend ota::taps z $y_z

# ------------------------------------------------------------------------------
# Trunks, ring straps and ports
# ------------------------------------------------------------------------------

foreach {net index} {pd 3 pd_b 4 inp 5 inn 6 out 7 nb 8 rtop 9 rbot 10 eq 11 boost 12} {
    dict lappend ota::taps $net $top_y
}
ota::draw_trunks
foreach {net index} {pd 3 pd_b 4 inp 5 inn 6 out 7 nb 8 rtop 9 rbot 10 eq 11 boost 12} {
    ota::pin $net metal3 [dict get $positions $net] [expr {$top_y - 0.25}] $index
}

# substrate rings joined on metal1, below the trunks' tracks
ota::rect metal1 [lindex $res_ring 2] 0 [lindex $nmos_ring 0] 0.6

ota::pin vdd metal1 [expr {[lindex $pmos_ring 2] - 0.3}] 40.0 1
ota::pin vss metal1 20.0 0.3 2

ota::finish ota1
quit -noprompt

# ------------------------------------------------------------------------------
# ota2.tcl  OA2 layout: degenerated nfet transconductor
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] lib ota.tcl]

ota::start ota2

set nfet sky130_fd_pr__nfet_01v8

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# resistor group on the left, MOS capacitors below the transistors on the
# right, the MIM over the capacitors and resistors, and the metal3 trunks
# beyond them with vdd nearest
set res_ring  {0 0 11.5 116.4}
set cap_ring  {13 16.4 49.6 67.1}
set mos_ring  {13 68.5 49.6 90}
set mim_x0    2.9
set mim_y0    19.25
set top_y     116.0

set positions [dict create]
set x 51.0
foreach net {vdd inp inn out s1 s2 nb pd} {
    dict set positions $net $x
    set x [expr {$x + 1.0}]
}
ota::trunks $positions

# ring sides that vss ends on
set vss_left  [expr {[lindex $mos_ring 0] + 0.3}]
set vss_right [expr {[lindex $mos_ring 2] - 0.3}]

# ------------------------------------------------------------------------------
# Degeneration resistor: four units with a dummy at each end
# ------------------------------------------------------------------------------

set units {}
foreach i {0 1 2 3 4 5} {
    lappend units [ota::res 0.69 110 [expr {2.0 + 1.5 * $i}] 3.2]
}

# dummies tied to the ring at both ends
foreach i {0 5} ring_x [list 0.3 [expr {[lindex $res_ring 2] - 0.3}]] {
    foreach end {bottom top} {
        lassign [dict get [lindex $units $i] $end] x y
        ota::hwire metal1 $y $ring_x $x 0.5
    }
}

# series string s1 - RD1 - RD2 - RD3 - RD4 - s2, folded at alternate ends
foreach {a b end} {1 2 bottom 2 3 top 3 4 bottom} {
    lassign [dict get [lindex $units $a] $end] x1 y
    lassign [dict get [lindex $units $b] $end] x2
    ota::hwire metal1 $y $x1 $x2 0.5
}

# string ends on two heights of the top pads
foreach {index net offset} {1 s1 0.5 4 s2 -0.5} {
    lassign [dict get [lindex $units $index] top] x y
    set y [expr {$y + $offset}]
    ota::via1 $x $y
    ota::exit_to $net $y $x $x
}

ota::ring p {*}$res_ring

# ------------------------------------------------------------------------------
# MOS capacitors on inp: a pair of rows with gates facing across one inp bus
# ------------------------------------------------------------------------------

set cap_x0 14.6
set cap_l  11.25
set cap_units [list [list $nfet $cap_l a] [list $nfet $cap_l b]]
set y0 [expr {[lindex $cap_ring 1] + 1.8}]
foreach facings {{up down}} {
    set rows {}
    set y $y0
    foreach facing $facings {
        lappend rows [ota::mos_row $cap_units 15 $cap_x0 $y $facing 2.2] $facing $y
        set y [expr {$y + 16.38}]
    }

    # vss buses on the strip side of each row, strips carried out to them
    foreach {row facing y} $rows {
        if {$facing eq "up"} {
            set bus [expr {$y - 0.45}]
        } else {
            set bus [expr {$y + 15 + 0.45}]
        }
        ota::hwire metal1 $bus [lindex $cap_ring 0] [lindex $cap_ring 2] 0.4
        foreach name {a b} {
            foreach side {left right} {
                lassign [dict get [dict get $row $name] $side] x1 y1 x2 y2
                ota::rect metal1 $x1 $bus $x2 [expr {$bus < $y1 ? $y1 : $y2}]
            }
        }
    }

    # inp bus over the gate pads of the rows
    set low_pad   [lindex [dict get [dict get [lindex $rows 0] a] gate] 1]
    set high_pad  [lindex [dict get [dict get [lindex $rows end-2] a] gate] 3]
    set bus_right [expr {[dict get [lindex $rows 0] _right] + 0.6}]
    ota::rect metal1 $cap_x0 $low_pad $bus_right $high_pad
    set y [expr {($low_pad + $high_pad) / 2.0}]
    set x [expr {$bus_right - 0.16}]
    ota::via1 $x $y
    ota::exit_to inp $y $x $x

    set y0 [expr {[lindex $rows end] + 15 + 0.9}]
}

ota::ring p {*}$cap_ring

# Substrate taps between the two columns, on local interconnect only so that
# the inp buses cross them. No point of the wide diffusions is then farther
# than 15 um from a tap (LU.2).
ota::tap_column [expr {$cap_x0 + $cap_l + 0.58 + 1.1}] [lindex $cap_ring 1] [lindex $cap_ring 3]

# ------------------------------------------------------------------------------
# Pull-down on inp
# ------------------------------------------------------------------------------

set pull [ota::mos $nfet 1.5 0.6 [expr {[lindex $mos_ring 2] - 2.49}] 70.0 up]
ota::link inp 70.4 [list $pull left]
ota::link_gates pd [lindex [ota::mid $pull gate] 1] [list $pull]
lassign [ota::mid $pull right] x y
ota::hwire metal1 $y $x $vss_right 0.3

# ------------------------------------------------------------------------------
# Tail sinks, matched pair between dummies
# ------------------------------------------------------------------------------

set tails [ota::mos_row [list \
    [list $nfet 6 dl] [list $nfet 6 mt1] [list $nfet 6 mt2] [list $nfet 6 dr]] 2.8 14.6 73.0 up 0.6]

foreach name {dl dr} side {left right} ring_x [list $vss_left $vss_right] {
    set geometry [dict get $tails $name]
    ota::tie_dummy $geometry
    lassign [ota::mid $geometry $side] x y
    ota::hwire metal1 $y $x $ring_x 0.3
}

ota::link s1 73.5 [list [dict get $tails mt1] right]
ota::link s2 74.3 [list [dict get $tails mt2] left]
ota::link $vss_right 75.1 [list [dict get $tails mt1] left [dict get $tails mt2] right]
ota::link_gates nb [lindex [ota::mid [dict get $tails mt1] gate] 1] \
    [list [dict get $tails mt1] [dict get $tails mt2]]

# ------------------------------------------------------------------------------
# Input pair, cross-coupled A B B A between dummies
# ------------------------------------------------------------------------------

set pair [ota::mos_row [list \
    [list $nfet 2.5 dl] [list $nfet 2.5 a1] [list $nfet 2.5 b1] \
    [list $nfet 2.5 b2] [list $nfet 2.5 a2] [list $nfet 2.5 dr]] 10 14.6 77.5 up 0.6]

foreach name {dl dr} side {left right} ring_x [list $vss_left $vss_right] {
    set geometry [dict get $pair $name]
    ota::tie_dummy $geometry
    lassign [ota::mid $geometry $side] x y
    ota::hwire metal1 $y $x $ring_x 0.3
}

ota::link s1  78.5 [list [dict get $pair a1] left [dict get $pair a2] right]
ota::link out 80.5 [list [dict get $pair a1] right [dict get $pair a2] left]
ota::link s2  82.5 [list [dict get $pair b1] left [dict get $pair b2] right]
ota::link vdd 84.5 [list [dict get $pair b1] right [dict get $pair b2] left]

# inp on metal2 at the pads, inn raised on metal1 to a higher track
set y_inp [lindex [ota::mid [dict get $pair a1] gate] 1]
ota::link_gates inp $y_inp [list [dict get $pair a1] [dict get $pair a2]]
ota::link_gates inn [expr {$y_inp + 1.125}] [list [dict get $pair b1] [dict get $pair b2]]

ota::ring p {*}$mos_ring

# ------------------------------------------------------------------------------
# Supply capacitor over the MOS capacitors
# ------------------------------------------------------------------------------

# Bottom plate (vdd) on metal3 straight to the vdd trunk. The top plate (inp)
# leaves over its upper edge on metal4 and crosses the vdd trunk to its own,
# because the bottom plate's metal4 contact strip lines the right side.
set mim_side 45
ota::mim $mim_side $mim_side $mim_x0 $mim_y0
set mim_right [expr {$mim_x0 + $mim_side}]
set mim_top   [expr {$mim_y0 + $mim_side}]
set vdd_x [dict get $positions vdd]
set inp_x [dict get $positions inp]
set y_bottom [expr {$mim_top - 2}]
set y_top    [expr {$mim_top + 1.2}]
ota::rect metal3 [expr {$mim_right + 1}] [expr {$y_bottom - 1}] [expr {$vdd_x + 0.2}] [expr {$y_bottom + 1}]
dict lappend ota::taps vdd $y_bottom
ota::rect metal4 [expr {$mim_right - 3.5}] [expr {$mim_top - 1}] [expr {$mim_right - 2.5}] [expr {$y_top + 0.5}]
ota::rect metal4 [expr {$mim_right - 3.5}] [expr {$y_top - 0.5}] [expr {$inp_x + 0.25}] [expr {$y_top + 0.5}]
ota::via3 $inp_x $y_top
dict lappend ota::taps inp $y_top

# ------------------------------------------------------------------------------
# Trunks, ring straps and ports
# ------------------------------------------------------------------------------

set ports {vdd 1 pd 3 inp 4 inn 5 out 6 nb 7}
foreach {net index} $ports {
    dict lappend ota::taps $net $top_y
}
ota::draw_trunks
foreach {net index} $ports {
    ota::pin $net metal3 [dict get $positions $net] [expr {$top_y - 0.25}] $index
}

# rings joined on metal1
ota::rect metal1 11.5 30 13 31
ota::rect metal1 11.5 80 13 81
ota::rect metal1 20 67.1 21 68.5
ota::rect metal1 40 67.1 41 68.5

ota::pin vss metal1 5.75 0.3 2

ota::finish ota2
quit -noprompt

# ------------------------------------------------------------------------------
# ota.tcl  Shared drawing procedures for the OA1 and OA2 layouts
# ------------------------------------------------------------------------------

namespace eval ota {
    variable cache [dict create]
    variable count 0
    variable top ""
    variable trunk_x [dict create]
    variable taps [dict create]
}

# New top cell, drawn afresh in the working folder.
proc ota::start {cell} {
    variable top $cell
    file delete -force $cell.mag
    load $cell -force
    catch {cellname delete (UNNAMED)}
}

# ------------------------------------------------------------------------------
# Units and painting
# ------------------------------------------------------------------------------

# Coordinates are in um and snapped to the 5 nm grid of the kit.
proc ota::snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc ota::um {value} {
    return "[format %.3f [ota::snap $value]]um"
}

proc ota::area {x1 y1 x2 y2} {
    box values [ota::um [expr {min($x1, $x2)}]] [ota::um [expr {min($y1, $y2)}]] \
        [ota::um [expr {max($x1, $x2)}]] [ota::um [expr {max($y1, $y2)}]]
}

proc ota::rect {layer x1 y1 x2 y2} {
    ota::area $x1 $y1 $x2 $y2
    paint $layer
}

# horizontal and vertical wires by centre line
proc ota::hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    ota::rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc ota::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    ota::rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# ------------------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------------------

proc ota::square {layer x y size} {
    set half [expr {$size / 2.0}]
    ota::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc ota::via1 {x y} {
    ota::square metal1 $x $y 0.32
    ota::square metal2 $x $y 0.32
    ota::square via1 $x $y 0.26
}

# Metal3 pad sized for its minimum area where a via2 ends a wire.
proc ota::via2 {x y} {
    ota::square metal2 $x $y 0.38
    ota::square metal3 $x $y 0.5
    ota::square via2 $x $y 0.28
}

proc ota::via3 {x y} {
    ota::square metal3 $x $y 0.5
    ota::square metal4 $x $y 0.5
    ota::square via3 $x $y 0.32
}

# ------------------------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------------------------

# One cell for each set of parameters, so equal devices share a definition.
# The generator leaves the box in the new cell, so the top cell is loaded
# again before anything else is drawn.
proc ota::device {type args} {
    variable cache
    variable top
    set key [list $type {*}$args]
    if {![dict exists $cache $key]} {
        dict set cache $key [magic::gencell_makecell sky130::$type {*}$args]
        load $top
        select top cell
    }
    return [dict get $cache $key]
}

# Places a cell with its origin at (x, y) in the edit cell.
proc ota::place {cell x y {orient 0}} {
    variable count
    box position [ota::um $x] [ota::um $y]
    getcell $cell $orient child 0 0
    incr count
    identify dev$count
    return dev$count
}

# MOSFET with its gate contact on the top side ("up") or the bottom side
# ("down"). Its channel spans y0 to y0 + w and x0 to x0 + l. Returns the
# metal1 strips on its left and right diffusion and its metal1 gate pad.
# The generator centres the whole cell, gate contact included, on its origin,
# so the channel sits offset from it by an amount that differs for pfets, as
# does the gap from the channel to the gate pad.
proc ota::mos {type w l x0 y0 {side up}} {
    if {[string match *pfet* $type]} {
        set offset 0.18
        set gap 0.205
    } else {
        set offset 0.155
        set gap 0.16
    }
    set cell [ota::device $type w $w l $l nf 1 guard 0 topc 1 botc 0 full_metal 1]
    set xc [expr {$x0 + $l / 2.0}]
    if {$side eq "up"} {
        ota::place $cell $xc [expr {$y0 + $w / 2.0 + $offset}] 0
        set pad [list [expr {$y0 + $w + $gap}] [expr {$y0 + $w + $gap + 0.23}]]
    } else {
        ota::place $cell $xc [expr {$y0 + $w / 2.0 - $offset}] v
        set pad [list [expr {$y0 - $gap - 0.23}] [expr {$y0 - $gap}]]
    }
    set y1 [expr {$y0 + $w}]
    return [dict create \
        left  [list [expr {$x0 - 0.26}] $y0 [expr {$x0 - 0.03}] $y1] \
        right [list [expr {$x0 + $l + 0.03}] $y0 [expr {$x0 + $l + 0.26}] $y1] \
        gate  [list [expr {$x0 + 0.02}] [lindex $pad 0] [expr {$x0 + $l - 0.02}] [lindex $pad 1]]]
}

# A row of MOSFETs of one width, placed left to right with gap um between
# diffusions. Each entry is {type l name}. Returns name -> geometry.
proc ota::mos_row {entries w x0 y0 side gap} {
    set row [dict create]
    set x [expr {$x0 + 0.29}]
    foreach entry $entries {
        lassign $entry type l name
        dict set row $name [ota::mos $type $w $l $x $y0 $side]
        set x [expr {$x + $l + 0.58 + $gap}]
    }
    dict set row _right [expr {$x - $gap - 0.29}]
    return $row
}

# Centre of a strip or pad of a placed device.
proc ota::mid {geometry part} {
    lassign [dict get $geometry $part] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Shorts a dummy: both strips and the gate pad joined on metal1.
proc ota::tie_dummy {geometry} {
    lassign [dict get $geometry left] lx1 ly1
    lassign [dict get $geometry right] rx1 ry1 rx2 ry2
    lassign [dict get $geometry gate] gx1 gy1 gx2 gy2
    if {$gy1 > $ry2} {
        ota::rect metal1 $lx1 [expr {$ry2 - 0.3}] $rx2 $gy2
    } else {
        ota::rect metal1 $lx1 $gy1 $rx2 [expr {$ly1 + 0.3}]
    }
}

# ------------------------------------------------------------------------------
# Tracks and trunks
# ------------------------------------------------------------------------------

# Every net that leaves a group runs on a horizontal metal2 track to its own
# vertical metal3 trunk. Supply nets end on their ring with a via1 instead.
proc ota::trunks {positions} {
    variable trunk_x $positions
}

proc ota::exit_to {net y x1 x2} {
    variable trunk_x
    variable taps
    if {[dict exists $trunk_x $net]} {
        set x [dict get $trunk_x $net]
        ota::via2 $x $y
        dict lappend taps $net $y
    } else {
        set x $net
        ota::via1 $x $y
    }
    ota::hwire metal2 $y [expr {min($x, $x1)}] [expr {max($x, $x2)}] 0.3
}

# Diffusion strips to a track at height y: each strip is carried on metal1 to
# the track where the track lies outside it. Parts are {geometry side} pairs.
# The track runs to exit, a trunk's net name or the x of a ring side.
proc ota::link {exit y parts} {
    set xs {}
    foreach {geometry side} $parts {
        lassign [dict get $geometry $side] x1 y1 x2 y2
        if {$y < $y1 + 0.16} {
            ota::rect metal1 $x1 [expr {$y - 0.1}] $x2 $y1
        } elseif {$y > $y2 - 0.16} {
            ota::rect metal1 $x1 $y2 $x2 [expr {$y + 0.1}]
        }
        set x [expr {($x1 + $x2) / 2.0}]
        ota::via1 $x $y
        lappend xs $x
    }
    ota::exit_to $exit $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Gate pads to a track at height y, raised on metal1 where the track lies
# above them.
proc ota::link_gates {exit y geometries} {
    set xs {}
    foreach geometry $geometries {
        lassign [dict get $geometry gate] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        if {$y > $y2 - 0.1} {
            ota::vwire metal1 $x $y1 [expr {$y + 0.1}] 0.3
        }
        ota::via1 $x $y
        lappend xs $x
    }
    ota::exit_to $exit $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Trunks from their lowest to their highest track.
proc ota::draw_trunks {} {
    variable trunk_x
    variable taps
    dict for {net ys} $taps {
        ota::vwire metal3 [dict get $trunk_x $net] \
            [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    }
}

# ------------------------------------------------------------------------------
# Resistors and capacitors from the kit's generators
# ------------------------------------------------------------------------------

# Vertical res_high_po strip whose body spans y0 to y0 + l, centred on x.
# Returns the centres of its bottom and top metal1 pads, which are 2.1 um
# long and start at the ends of the body.
proc ota::res {w l x y0} {
    set name [format sky130_fd_pr__res_high_po_%dp%02d [expr {int($w)}] [expr {round(fmod($w, 1.0) * 100)}]]
    set cell [ota::device $name w $w l $l guard 0]
    ota::place $cell $x [expr {$y0 + $l / 2.0}] 0
    return [dict create \
        bottom [list $x [expr {$y0 - 1.0}]] \
        top    [list $x [expr {$y0 + $l + 1.0}]]]
}

# MIM capacitor whose capm spans x0 to x0 + w and y0 to y0 + l. Its top plate
# is metal4 over the cap, its bottom plate metal3 reaching 0.2 um beyond it.
# The generator shifts the cap 0.73 um left of its origin to make room for
# the bottom plate's own contact strip on the right.
# The generator's own limit of 30 um is lifted, so the 39 um unit of the
# schematic is drawn as one device.
proc ota::mim {w l x0 y0} {
    set cell [ota::device sky130_fd_pr__cap_mim_m3_1 w $w l $l wmax 0 lmax 0]
    ota::place $cell [expr {$x0 + $w / 2.0 + 0.73}] [expr {$y0 + $l / 2.0}] 0
}

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

# Substrate (p) or well (n) tap ring of width 0.6 um inside the outline, with
# local interconnect and metal1 on it all round. An n ring also gets the
# well over the whole outline.
proc ota::ring {kind x1 y1 x2 y2} {
    if {$kind eq "p"} {
        set diff psubdiff
        set cont psubdiffcont
    } else {
        set diff nsubdiff
        set cont nsubdiffcont
    }
    set width 0.6
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        ota::rect $diff $a $b $c $d
        ota::rect metal1 $a $b $c $d
        ota::rect locali [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
    # contacts along the centre line, kept clear of the corners
    set inset [expr {$width / 2.0}]
    foreach {a b c d} [list \
        [expr {$x1 + 0.8}] [expr {$y1 + $inset}] [expr {$x2 - 0.8}] [expr {$y1 + $inset}] \
        [expr {$x1 + 0.8}] [expr {$y2 - $inset}] [expr {$x2 - 0.8}] [expr {$y2 - $inset}] \
        [expr {$x1 + $inset}] [expr {$y1 + 0.8}] [expr {$x1 + $inset}] [expr {$y2 - 0.8}] \
        [expr {$x2 - $inset}] [expr {$y1 + 0.8}] [expr {$x2 - $inset}] [expr {$y2 - 0.8}]] {
        ota::area [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        paint $cont
        paint viali
    }
    if {$kind eq "n"} {
        ota::rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
}

# Vertical substrate tap stripe from y1 to y2, centred on x, with local
# interconnect and no metal, joined to the rings that it ends on.
proc ota::tap_column {x y1 y2} {
    ota::rect psubdiff [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
    ota::rect locali [expr {$x - 0.3}] [expr {$y1 + 0.1}] [expr {$x + 0.3}] [expr {$y2 - 0.1}]
    ota::rect psubdiffcont [expr {$x - 0.085}] [expr {$y1 + 0.8}] [expr {$x + 0.085}] [expr {$y2 - 0.8}]
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Port label on a metal square at (x, y), numbered in the schematic's order.
proc ota::pin {name layer x y index} {
    ota::square $layer $x $y 0.3
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
    port class inout
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# Writes CELL.mag and CELL.gds into the working folder and reports DRC.
proc ota::finish {cell} {
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    puts "DRC $cell: $errors"
    writeall force
    gds write $cell
}

# ------------------------------------------------------------------------------
# draw.tcl  Shared Magic procedures for the drawn analog cells
# ------------------------------------------------------------------------------

namespace eval draw {
    variable cells [dict create]
    variable bus_bottom [dict create]
}

# ------------------------------------------------------------------------------
# Cell start and end
# ------------------------------------------------------------------------------

# Old views in the working folder are removed first, because Magic would load
# them in place of a new cell.
proc draw::start {cell} {
    file delete -force $cell.mag $cell.gds
    drc off
    load $cell
    cellname delete "(UNNAMED)"
    box values 0 0 0 0
}

proc draw::finish {cell} {
    select top cell
    select clear
    writeall force $cell {*}[cellname list children $cell]
    gds write $cell.gds
}

# ------------------------------------------------------------------------------
# Shapes, in microns
# ------------------------------------------------------------------------------

proc draw::rect {layer x1 y1 x2 y2} {
    set left   [expr {min($x1, $x2)}]
    set right  [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top    [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Horizontal or vertical strap of one width, centred on the line given.
proc draw::strap {layer x1 y1 x2 y2 width} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    }
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

# Places one unit of a kit device with its origin at x y. Units of equal
# parameters share one generated cell.
proc draw::device {name model x y args} {
    variable cells
    set key [list $model {*}$args]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sky130::$model {*}$args]
    }
    box values ${x}um ${y}um ${x}um ${y}um
    getcell [dict get $cells $key] child 0 0
    identify $name
    select clear
}

# ------------------------------------------------------------------------------
# Vias and contacts
# ------------------------------------------------------------------------------

# Via between two metals at x y, with square pads on both.
# One tap halfway across each of GAPS row gaps from the first row up, so
# that every unit has the same surroundings and every diffusion is within
# the latch-up distance of a tap.
proc draw::row_taps {type x1 x2 pitch_y gaps} {
    for {set gap 0} {$gap < $gaps} {incr gap} {
        set y [expr {($gap + 0.5) * $pitch_y}]
        tap $type $x1 $y $x2 $y
    }
}

# One row of a unit array: its units between two dummies, or only dummies
# where the row has no units, COLUMNS devices in all. The dummies at the ends
# are tied to the ring on metal 1, gate, source and drain together, and a row
# of dummies is tied across. Returns 1 for a row that holds units.
proc draw::unit_row {row units columns model y unit pitch_x ring_left ring_right
        contact_bottom contact_outer gate_top} {
    if {[llength $units] > 0 && [llength $units] != $columns - 2} {
        error "row $row holds [llength $units] units in $columns columns"
    }
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $pitch_x}]
        if {[llength $units] == 0 || $column == 0 || $column == $columns - 1} {
            set name dummy_${row}_$column
        } else {
            set name [lindex $units [expr {$column - 1}]]
        }
        device $name $model $x $y {*}$unit
    }
    if {[llength $units] == 0} {
        rect m1 $ring_left $contact_bottom $ring_right $gate_top
        return 0
    }
    rect m1 $ring_left $contact_bottom $contact_outer $gate_top
    set x [expr {($columns - 1) * $pitch_x}]
    rect m1 [expr {$x - $contact_outer}] $contact_bottom $ring_right $gate_top
    return 1
}

# The three units of a series stack, named after it: XM4u1 gives XM4u1a,
# XM4u1b and XM4u1c. An empty name gives none.
proc draw::stack_units {stack} {
    if {$stack eq ""} {
        return {}
    }
    return [lmap suffix {a b c} {string cat $stack $suffix}]
}

# Lowest point that each vertical bus must reach, and its reading.
proc draw::reach {net level} {
    variable bus_bottom
    if {![dict exists $bus_bottom $net] || $level < [dict get $bus_bottom $net]} {
        dict set bus_bottom $net $level
    }
}

proc draw::bus_bottom {net} {
    variable bus_bottom
    return [dict get $bus_bottom $net]
}

proc draw::via {lower x y} {
    switch $lower {
        m1 {set cut via1; set upper m2; set size 0.26; set pad 0.44}
        m2 {set cut via2; set upper m3; set size 0.28; set pad 0.48}
        default {error "no via above $lower"}
    }
    set half [expr {$pad / 2.0}]
    rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$size / 2.0}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Substrate or well tap along a straight centre line: diffusion, contact and
# local interconnect, without metal.
proc draw::tap {type x1 y1 x2 y2} {
    switch $type {
        psub {set diffusion psd; set contact psc}
        nsub {set diffusion nsd; set contact nsc}
        default {error "no tap of type $type"}
    }
    rect $diffusion [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] \
        [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect li [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] \
        [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]

    # contacts stop short of the ends to keep their spacing at corners
    set inset 0.6
    if {$y1 == $y2} {
        strap $contact [expr {$x1 + $inset}] $y1 [expr {$x2 - $inset}] $y2 0.17
    } else {
        strap $contact $x1 [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}] 0.17
    }
}

# Tap ring whose centre line is the rectangle given, with metal 1 over it.
proc draw::ring {type x1 y1 x2 y2} {
    set inset 0.6
    foreach side [list \
            [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2] \
            [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2]] {
        lassign $side left bottom right top
        tap $type $left $bottom $right $top
        rect m1 [expr {$left - 0.165}] [expr {$bottom - 0.165}] \
            [expr {$right + 0.165}] [expr {$top + 0.165}]
        if {$bottom == $top} {
            strap mcon [expr {$left + $inset}] $bottom [expr {$right - $inset}] $top 0.17
        } else {
            strap mcon $left [expr {$bottom + $inset}] $right [expr {$top - $inset}] 0.17
        }
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Labels a port on the metal under the rectangle given.
proc draw::pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    magic::label $name center $layer
    magic::port make
    select clear
}

# ------------------------------------------------------------------------------
# nmos_array.tcl  M1, M3, MD and MC array of the mobility core
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib draw.tcl]

draw::start nmos_array

# ------------------------------------------------------------------------------
# Unit and grid
# ------------------------------------------------------------------------------

set unit  {w 1.45 l 15.5 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1}
set pitch_x 17.0
set pitch_y 3.0

# unit geometry about its origin, as the kit's generator draws it
set diff_bottom  -0.88
set diff_top      0.57
set contact_outer 8.01
set contact_inner 7.78
set gate_bottom   0.73
set gate_top      0.96
set gate_inner    7.73
set contact_y    -0.155
set gate_y        0.95

# Every stack runs from its drain net on the left to vss on the right, with
# its three units at columns 1 to 3 and a dummy at each end. Rows of MD and M3
# alternate about the M1 row, so all three share one centroid. The dummy row
# below and the MC row above give the outer MD rows like neighbours.
set rows {
    {""     ""     ""}
    {MDu1   md     a}
    {M3u1   d3     g3}
    {MDu2   md     a}
    {M3u2   d3     g3}
    {M1     a      a}
    {M3u3   d3     g3}
    {MDu3   md     a}
    {M3u4   d3     g3}
    {MDu4   md     a}
    {MC     ib_cmp a}
}

# ------------------------------------------------------------------------------
# Buses over column 1, metal 2
# ------------------------------------------------------------------------------

set column_1 $pitch_x
set bus_x [dict create \
    a      [expr {$column_1 - 6.0}] \
    g3     [expr {$column_1 - 3.0}] \
    d3     $column_1 \
    md     [expr {$column_1 + 3.0}] \
    ib_cmp [expr {$column_1 + 6.0}]]
set bus_width 0.5

# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

set row_count [llength $rows]
set ring_left   [expr {-$contact_outer - 0.93}]
set ring_right  [expr {4 * $pitch_x + $contact_outer + 0.93}]
set ring_bottom -1.91
set ring_top    [expr {($row_count - 1) * $pitch_y + 1.91}]
draw::ring psub $ring_left $ring_bottom $ring_right $ring_top

# row taps
draw::row_taps psub $ring_left $ring_right $pitch_y [expr {$row_count - 1}]

# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

set row 0
foreach entry $rows {
    lassign $entry stack drain gate
    set y [expr {$row * $pitch_y}]
    set contact_bottom [expr {$y + $diff_bottom}]
    set contact_top    [expr {$y + $diff_top}]

    # units and dummies
    if {![draw::unit_row $row [draw::stack_units $stack] 5 sky130_fd_pr__nfet_01v8 \
            $y $unit $pitch_x $ring_left $ring_right \
            $contact_bottom $contact_outer [expr {$y + $gate_top}]]} {
        incr row
        continue
    }

    # series links, gate links and the vss end
    for {set column 1} {$column < 4} {incr column} {
        set x [expr {$column * $pitch_x}]
        set next [expr {$x + $pitch_x}]
        draw::rect m1 [expr {$x + $contact_inner}] $contact_bottom \
            [expr {$next - $contact_inner}] $contact_top
        if {$column < 3} {
            draw::rect m1 [expr {$x + $gate_inner}] [expr {$y + $gate_bottom}] \
                [expr {$next - $gate_inner}] [expr {$y + $gate_top}]
        }
    }

    # drain end and gate to their buses
    set drain_x [dict get $bus_x $drain]
    draw::rect m1 [expr {$column_1 - $contact_outer}] $contact_bottom \
        [expr {$drain_x + 0.22}] $contact_top
    draw::via m1 $drain_x [expr {$y + $contact_y}]
    draw::reach $drain [expr {$y + $contact_y}]
    draw::via m1 [dict get $bus_x $gate] [expr {$y + $gate_y}]
    draw::reach $gate [expr {$y + $gate_y}]
    incr row
}

# ------------------------------------------------------------------------------
# Buses and ports
# ------------------------------------------------------------------------------

set bus_top [expr {$ring_top + 1.2}]
dict for {net x} $bus_x {
    draw::strap m2 $x [expr {[draw::bus_bottom $net] - 0.22}] $x $bus_top $bus_width
    draw::pin $net m2 [expr {$x - 0.25}] [expr {$bus_top - 0.5}] [expr {$x + 0.25}] $bus_top
}
draw::pin vss m1 [expr {$ring_left + 2.0}] [expr {$ring_bottom - 0.16}] \
    [expr {$ring_left + 3.0}] [expr {$ring_bottom + 0.16}]

draw::finish nmos_array
quit -noprompt

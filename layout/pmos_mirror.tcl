# ------------------------------------------------------------------------------
# pmos_mirror.tcl  M2/M4 low-voltage mirror with MH, MPU and MP5
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib draw.tcl]

draw::start pmos_mirror

# ------------------------------------------------------------------------------
# Unit and grid
# ------------------------------------------------------------------------------

set unit  {w 4 l 15 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1}
set pitch_x 16.6
set pitch_y 5.6

# unit geometry about its origin, as the kit's generator draws it
set diff_bottom  -2.18
set diff_top      1.82
set contact_outer 7.76
set contact_inner 7.53
set gate_bottom   2.025
set gate_top      2.255
set gate_inner    7.48
set contact_y    -0.18
set gate_y        2.245

# Every stack runs from vdd_m on the left to its drain net on the right, with
# its three units at columns 1 to 3 and a dummy at each end. M2 and M4 rows
# are interdigitated ABBA between two dummy rows.
set rows {
    {""    ""}
    {M2u1  a}
    {M4u1  d3}
    {M4u2  d3}
    {M2u2  a}
    {""    ""}
}

# ------------------------------------------------------------------------------
# Buses, metal 2
# ------------------------------------------------------------------------------

set column_1 $pitch_x
set column_3 [expr {3 * $pitch_x}]
set header_x [expr {$column_1 - 7.5}]
set pullup_x [expr {$column_1 + 7.5}]
set bus_x [dict create \
    vdd_m [expr {$column_1 - 4.0}] \
    g24   [expr {$column_1 + 4.0}] \
    a     [expr {$column_3 - 4.0}] \
    d3    [expr {$column_3 + 4.0}] \
    pd    $header_x \
    pd_b  $pullup_x]
set bus_width 0.5

# ------------------------------------------------------------------------------
# Well, guard ring and row taps
# ------------------------------------------------------------------------------

set row_count [llength $rows]
set aux_y [expr {$row_count * $pitch_y}]
set ring_left   [expr {-$contact_outer - 0.95}]
set ring_right  [expr {4 * $pitch_x + $contact_outer + 0.95}]
set ring_bottom [expr {-2.31 - 0.9}]
set ring_top    [expr {$aux_y + 2.305 + 0.9}]
draw::rect nwell [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] \
    [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
draw::ring nsub $ring_left $ring_bottom $ring_right $ring_top

# row taps
draw::row_taps nsub $ring_left $ring_right $pitch_y $row_count

# ------------------------------------------------------------------------------
# Mirror rows
# ------------------------------------------------------------------------------

set row 0
foreach entry $rows {
    lassign $entry stack drain
    set y [expr {$row * $pitch_y}]
    set contact_bottom [expr {$y + $diff_bottom}]
    set contact_top    [expr {$y + $diff_top}]
    set stub_bottom    [expr {$y + $contact_y - 1.0}]
    set stub_top       [expr {$y + $contact_y + 1.0}]

    # units and dummies
    if {![draw::unit_row $row [draw::stack_units $stack] 5 sky130_fd_pr__pfet_01v8_lvt \
            $y $unit $pitch_x $ring_left $ring_right \
            $contact_bottom $contact_outer [expr {$y + $gate_top}]]} {
        incr row
        continue
    }

    # series links and gate links
    for {set column 1} {$column < 3} {incr column} {
        set x [expr {$column * $pitch_x}]
        set next [expr {$x + $pitch_x}]
        draw::rect m1 [expr {$x + $contact_inner}] $contact_bottom \
            [expr {$next - $contact_inner}] $contact_top
        draw::rect m1 [expr {$x + $gate_inner}] [expr {$y + $gate_bottom}] \
            [expr {$next - $gate_inner}] [expr {$y + $gate_top}]
    }

    # source, drain and gate to their buses; the stubs stay under 3 um high
    # to keep the narrow spacing of metal 1 to the gate links
    set x [dict get $bus_x vdd_m]
    draw::rect m1 [expr {$column_1 - $contact_outer}] $stub_bottom \
        [expr {$x + 0.22}] $stub_top
    draw::via m1 $x [expr {$y + $contact_y}]
    draw::reach vdd_m [expr {$y + $contact_y}]

    set x [dict get $bus_x $drain]
    draw::rect m1 [expr {$x - 0.22}] $stub_bottom \
        [expr {$column_3 + $contact_outer}] $stub_top
    draw::via m1 $x [expr {$y + $contact_y}]
    draw::reach $drain [expr {$y + $contact_y}]

    draw::via m1 [dict get $bus_x g24] [expr {$y + $gate_y}]
    draw::reach g24 [expr {$y + $gate_y}]
    incr row
}

# ------------------------------------------------------------------------------
# Header MH, diode MP5 and pull-up MPU above the mirror
# ------------------------------------------------------------------------------

draw::device MH  sky130_fd_pr__pfet_01v8     $header_x $aux_y \
    w 4 l 0.6 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1
draw::device MP5 sky130_fd_pr__pfet_01v8_lvt $column_1 $aux_y \
    w 2 l 11.25 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1
draw::device MPU sky130_fd_pr__pfet_01v8     $pullup_x $aux_y \
    w 1.5 l 0.6 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1

# contact rows common to all three: MPU's, the narrowest
set link_bottom [expr {$aux_y - 0.93}]
set link_top    [expr {$aux_y + 0.57}]

# MH source to the ring, MH drain to MP5 source (vdd_m)
draw::rect m1 $ring_left $link_bottom [expr {$header_x - 0.33}] $link_top
draw::rect m1 [expr {$header_x + 0.33}] $link_bottom \
    [expr {$column_1 - 5.655}] $link_top
set x [dict get $bus_x vdd_m]
draw::rect m1 [expr {$column_1 - 5.885}] [expr {$aux_y - 1.18}] \
    [expr {$x + 0.22}] [expr {$aux_y + 0.82}]
draw::via m1 $x [expr {$aux_y - 0.18}]

# MP5 drain and MPU drain (g24), MP5 gate
draw::rect m1 [expr {$column_1 + 5.655}] $link_bottom \
    [expr {$pullup_x - 0.33}] $link_top
set x [dict get $bus_x g24]
draw::rect m1 [expr {$x - 0.22}] [expr {$aux_y - 1.18}] \
    [expr {$column_1 + 5.885}] [expr {$aux_y + 0.82}]
draw::via m1 $x [expr {$aux_y - 0.18}]
draw::via m1 $x [expr {$aux_y + 1.245}]

# MPU source to the ring
draw::rect m1 [expr {$pullup_x + 0.33}] $link_bottom $ring_right $link_top

# MH and MPU gates
draw::via m1 $header_x [expr {$aux_y + 2.245}]
draw::reach pd [expr {$aux_y + 2.245}]
draw::via m1 $pullup_x [expr {$aux_y + 0.995}]
draw::reach pd_b [expr {$aux_y + 0.995}]

# ------------------------------------------------------------------------------
# Buses and ports
# ------------------------------------------------------------------------------

set bus_top [expr {$ring_top + 1.2}]
dict for {net x} $bus_x {
    if {$net eq "vdd_m"} {
        set top [expr {$aux_y - 0.18 + 0.22}]
    } else {
        set top $bus_top
    }
    draw::strap m2 $x [expr {[draw::bus_bottom $net] - 0.22}] $x $top $bus_width
    if {$net ne "vdd_m"} {
        draw::pin $net m2 [expr {$x - 0.25}] [expr {$bus_top - 0.5}] [expr {$x + 0.25}] $bus_top
    }
}
draw::pin vdd m1 [expr {$ring_left + 2.0}] [expr {$ring_bottom - 0.16}] \
    [expr {$ring_left + 3.0}] [expr {$ring_bottom + 0.16}]

draw::finish pmos_mirror
quit -noprompt

# ------------------------------------------------------------------------------
# i0_mirror.tcl  Matched I0 mirror with cascode and drain equaliser
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] lib draw.tcl]

draw::start i0_mirror

set lvt  sky130_fd_pr__pfet_01v8_lvt
set nfet sky130_fd_pr__nfet_01v8

# ------------------------------------------------------------------------------
# Unit and grid
# ------------------------------------------------------------------------------

set unit    {w 13 l 15 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1}
set pitch_x 16.6
set pitch_y 14.6

# unit geometry about its origin, as the kit's generator draws it
set diff_bottom  -6.68
set diff_top      6.32
set poly_bottom  -6.81
set contact_outer 7.76
set contact_inner 7.53
set gate_bottom   6.525
set gate_top      6.755
set gate_inner    7.48
set contact_y    -0.18
set gate_y        6.745

# Mvi takes rows 1 and 4 and Mi0 rows 2 and 3, two units a row between
# dummies at columns 0 and 3, so both stacks share one centroid. The upper
# row of each stack runs right to left: each stack then has one row in each
# direction, and its middle node (mvi_2, mi0_2) lies on the right.
set rows {
    {}
    {{XMvia XMvib} VDDA mvi_2}
    {{XMi0a XMi0b} VDDA mi0_2}
    {{XMi0d XMi0c} i0   mi0_2}
    {{XMvid XMvic} dvi  mvi_2}
    {}
}

set column_1 $pitch_x
set column_2 [expr {2 * $pitch_x}]
set column_3 [expr {3 * $pitch_x}]

# ------------------------------------------------------------------------------
# Buses, metal 2
# ------------------------------------------------------------------------------

set bus_x [dict create \
    dvi   10.25 \
    rvi   13.245 \
    i0    16.5 \
    fd    17.745 \
    g0    27.0 \
    nbias 33.0 \
    mi0_2 35.2 \
    mvi_2 37.2 \
    pd    37.6]
set bus_width 0.5
set bus_ends [dict create]

proc bus_via {net x y} {
    draw::via m1 $x $y
    dict lappend ::bus_ends $net $y
}

# ------------------------------------------------------------------------------
# Well, guard ring and row taps
# ------------------------------------------------------------------------------

set row_count [llength $rows]
set aux_y [expr {($row_count - 1) * $pitch_y + 8.6}]
set ring_left   [expr {-$contact_outer - 0.95}]
set ring_right  [expr {$column_3 + $contact_outer + 0.95}]
set ring_bottom [expr {$poly_bottom - 0.9}]
set ring_top    [expr {$aux_y + 1.6}]
set well_top    [expr {$ring_top + 0.6}]
draw::rect nwell [expr {$ring_left - 0.6}] [expr {$ring_bottom - 0.6}] \
    [expr {$ring_right + 0.6}] $well_top
draw::ring nsub $ring_left $ring_bottom $ring_right $ring_top

# row taps
draw::row_taps nsub $ring_left $ring_right $pitch_y $row_count

# ------------------------------------------------------------------------------
# Mirror rows
# ------------------------------------------------------------------------------

set row 0
foreach entry $rows {
    lassign $entry units left right
    set y [expr {$row * $pitch_y}]
    set contact_bottom [expr {$y + $diff_bottom}]
    set contact_top    [expr {$y + $diff_top}]
    set stub_bottom    [expr {$y + $contact_y - 1.0}]
    set stub_top       [expr {$y + $contact_y + 1.0}]

    # units and dummies
    if {![draw::unit_row $row $units 4 $lvt $y $unit $pitch_x $ring_left $ring_right \
            $contact_bottom $contact_outer [expr {$y + $gate_top}]]} {
        incr row
        continue
    }

    # series link and gate link
    draw::rect m1 [expr {$column_1 + $contact_inner}] $contact_bottom \
        [expr {$column_2 - $contact_inner}] $contact_top
    draw::rect m1 [expr {$column_1 + $gate_inner}] [expr {$y + $gate_bottom}] \
        [expr {$column_2 - $gate_inner}] [expr {$y + $gate_top}]

    # left end: VDDA through the dummy's tie, any other net to its bus
    if {$left eq "VDDA"} {
        draw::rect m1 $contact_outer $stub_bottom \
            [expr {$column_1 - $contact_inner}] $stub_top
    } else {
        set x [dict get $bus_x $left]
        draw::rect m1 [expr {$column_1 - $contact_outer}] $stub_bottom \
            [expr {$x + 0.22}] $stub_top
        bus_via $left $x [expr {$y + $contact_y}]
    }

    # right end and gate to their buses
    set x [dict get $bus_x $right]
    draw::rect m1 [expr {$x - 0.22}] $stub_bottom \
        [expr {$column_2 + $contact_outer}] $stub_top
    bus_via $right $x [expr {$y + $contact_y}]
    bus_via g0 [dict get $bus_x g0] [expr {$y + $gate_y}]
    incr row
}

# ------------------------------------------------------------------------------
# Follower enable Mfen, above the mirror in the same well
# ------------------------------------------------------------------------------

set enable_x [dict get $bus_x pd]
draw::device XMfen sky130_fd_pr__pfet_01v8 $enable_x $aux_y \
    w 0.7 l 0.6 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1

# drain to the fd bus, source to the ring, gate to pd
draw::rect m1 [expr {[dict get $bus_x fd] - 0.22}] [expr {$aux_y - 0.53}] \
    [expr {$enable_x - 0.33}] [expr {$aux_y + 0.17}]
bus_via fd [dict get $bus_x fd] [expr {$aux_y - 0.18}]
draw::rect m1 [expr {$enable_x + 0.33}] [expr {$aux_y - 0.53}] \
    $ring_right [expr {$aux_y + 0.17}]
bus_via pd $enable_x [expr {$aux_y + 0.595}]

# ------------------------------------------------------------------------------
# Cascode, follower and gc sinks above the ring
# ------------------------------------------------------------------------------

# The cascode's own well on dvi must keep 1.27 um from the VDDA well, which
# sets the height of the gc track. Every diffusion of the strip starts just
# above that track.
set track_y [expr {$well_top + 1.6}]
set base_y  [expr {$track_y + 0.32}]
set tap_y   [expr {$track_y - 0.6}]

# Mcas, gate contact at the bottom onto the gc track, with its dvi well tap
set cascode_x 12.0
set well_tap_x [expr {$cascode_x - 2.2}]
draw::device XMcas $lvt $cascode_x [expr {$track_y + 5.14}] \
    w 10 l 2.2 nf 1 m 1 guard 0 topc 0 botc 1 full_metal 1
draw::tap nsub $well_tap_x $base_y $well_tap_x [expr {$base_y + 10.0}]
draw::strap mcon $well_tap_x [expr {$base_y + 0.6}] $well_tap_x [expr {$base_y + 9.4}] 0.17
draw::rect m1 [expr {$well_tap_x - 0.165}] $base_y [expr {$cascode_x - 1.13}] [expr {$base_y + 10.0}]
draw::rect nwell [expr {$well_tap_x - 0.605}] [expr {$track_y - 0.18}] \
    [expr {$cascode_x + 1.57}] [expr {$base_y + 10.6}]
bus_via dvi [dict get $bus_x dvi] [expr {$base_y + 1.0}]
bus_via rvi [dict get $bus_x rvi] [expr {$base_y + 9.0}]

# Mfol: gc on the left, fd on the right, gate on i0
set follower_x 16.5
draw::device XMfol $nfet $follower_x [expr {$base_y + 5.155}] \
    w 10 l 2.2 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1
draw::rect m1 [expr {$follower_x - 1.36}] [expr {$track_y - 0.15}] \
    [expr {$follower_x - 1.13}] $base_y
bus_via fd [dict get $bus_x fd] [expr {$base_y + 5.0}]
bus_via i0 [dict get $bus_x i0] [expr {$base_y + 5.155 + 5.225}]

# Mfs: gc on the left, VSS on the right, gate on nbias
set sink_x 27.1
draw::device XMfs $nfet $sink_x [expr {$base_y + 1.255}] \
    w 2.2 l 16 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1
draw::rect m1 [expr {$sink_x - 8.26}] [expr {$track_y - 0.15}] \
    [expr {$sink_x - 8.03}] $base_y
bus_via nbias [dict get $bus_x nbias] [expr {$base_y + 1.255 + 1.325}]

# Mgc: VSS on the left, gc on the right, gate on pd
set clamp_x [dict get $bus_x pd]
draw::device XMgc $nfet $clamp_x [expr {$base_y + 0.405}] \
    w 0.5 l 0.6 nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1
draw::rect m1 [expr {$clamp_x + 0.33}] [expr {$track_y - 0.15}] \
    [expr {$clamp_x + 0.56}] $base_y
bus_via pd $clamp_x [expr {$base_y + 0.405 + 0.475}]

# gc track under the strip
draw::rect m1 [expr {$cascode_x - 1.08}] [expr {$track_y - 0.15}] \
    [expr {$clamp_x + 0.56}] [expr {$track_y + 0.15}]

# substrate taps: one row under the track, one column between Mfs and Mgc
set vss_x 36.2
draw::tap psub [expr {$follower_x - 2.2}] $tap_y [expr {$clamp_x + 1.9}] $tap_y
draw::tap psub $vss_x $tap_y $vss_x [expr {$base_y + 2.2}]

# VSS bridge from Mfs's source over the tap column to Mgc's source
draw::rect m1 [expr {$sink_x + 8.03}] $base_y [expr {$clamp_x - 0.33}] [expr {$base_y + 0.5}]
draw::rect mcon [expr {$vss_x - 0.085}] [expr {$base_y + 0.165}] \
    [expr {$vss_x + 0.085}] [expr {$base_y + 0.335}]

# ------------------------------------------------------------------------------
# Buses and ports
# ------------------------------------------------------------------------------

set bus_top [expr {$base_y + 11.8}]
set port_nets {pd g0 nbias rvi i0}
dict for {net ys} $bus_ends {
    set x [dict get $bus_x $net]
    set bottom [tcl::mathfunc::min {*}$ys]
    set top    [tcl::mathfunc::max {*}$ys]
    if {$net in $port_nets} {
        set top $bus_top
    } else {
        set top [expr {$top + 0.22}]
    }
    draw::strap m2 $x [expr {$bottom - 0.22}] $x $top $bus_width
}

# ports in the schematic's order
draw::pin VDDA m1 [expr {$ring_left + 2.0}] [expr {$ring_bottom - 0.16}] \
    [expr {$ring_left + 3.0}] [expr {$ring_bottom + 0.16}]
draw::pin VSS m1 [expr {$vss_x - 0.6}] [expr {$base_y + 0.1}] \
    [expr {$vss_x + 0.6}] [expr {$base_y + 0.4}]
foreach net $port_nets {
    set x [dict get $bus_x $net]
    draw::pin $net m2 [expr {$x - 0.25}] [expr {$bus_top - 0.5}] [expr {$x + 0.25}] $bus_top
}

draw::finish i0_mirror
quit -noprompt

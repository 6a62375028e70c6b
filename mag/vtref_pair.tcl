# SIZES
if {![info exists env(VTREF_SIZES)]} {
    error "VTREF_SIZES is not set; it names the sizes.tcl written by gurvtr netlist"
}
source $env(VTREF_SIZES)

# ARRAY
# N1 and N2 take pair_columns by pair_rows places inside a ring of dummies. The
# grid is centred on the origin, so the common centroid of N1 and N2 is at (0, 0).
set columns [expr {$pair_columns + 2}]
set rows [expr {$pair_rows + 2}]
set pitch_x [expr {$pair_l + 1.0}]
set pitch_y [expr {$pair_w + 1.5}]

# Drain, gate and source nets by role
array set role_nets {
    N1 {n1d g vss}
    N2 {n2d g src2}
    D  {vss vss vss}
}

# UNIT
# The gate column must keep 0.14 um from the kit's source and drain metal1,
# which starts 0.03 um outside the gate, and the source and drain columns
# 0.14 um from the kit's 0.29 um gate contact metal1. With the short unit
# below, both hold down to L 0.5 um and no further.
if {$pair_l < 0.5} {
    error "pair_l is $pair_l um, but the pair unit needs 0.5 um or more to fit its metal1 gate column"
}

# Offsets from the channel centre
set diffusion_half [expr {$pair_l / 2.0 + 0.29}]
set column_half 0.16
set column_top [expr {$pair_w / 2.0 + 0.2}]
set gate_top [expr {$pair_w / 2.0 + 0.39}]
set poly_top [expr {$pair_w / 2.0 + 0.44}]

# Below L 1 um the 0.5 um gate column no longer clears the source and drain
# columns. The short unit narrows the gate column and its via1 pad to 0.28 um
# and moves the source and drain columns 0.05 um out. Its metal2 via pads stay
# inside the track, because a dummy lands all three vias on the vss track and
# pads standing out of it 0.125 um apart break the metal2 spacing.
if {$pair_l < 1.0} {
    set column_offset 0.195
    set gate_half 0.14
    set gate_pad_half 0.14
    set track_pad_half 0.13
} else {
    set column_offset 0.145
    set gate_half 0.25
    set gate_pad_half 0.16
    set track_pad_half 0.16
}
set drain_x [expr {-$pair_l / 2.0 - $column_offset}]
set source_x [expr {$pair_l / 2.0 + $column_offset}]

# ROUTING
# Every row carries all five tracks, even where no unit lands on one, so each
# unit has the same metal2 above it.
set tracks {vss src2 g n2d n1d}   ;# bottom to top
set track_pitch 0.5
set track_half 0.13

set trunks {vss src2 g n2d n1d}   ;# from the guard ring outwards
set trunk_half 0.25
set trunk_pitch 1.0
set trunk_gap 0.8

set ports {g n1d n2d src2 vss}   ;# subckt order

# GUARD RING AND TAP STRIPS
set ring_clearance 1.0
set ring_half 0.205
set cut_half 0.085

# Magic's latch-up rule grows the substrate contacts by just under 15 um, so we
# keep every diffusion within 14.5 um of a contact.
set tap_reach 14.5
set strip_pitch [expr {2 * ($source_x + $column_half + $ring_clearance + $ring_half)}]

# HELPERS
proc um {value} {
    return [format %.3fum $value]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc paint_centred {layer x y half_x half_y} {
    paint_rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Via1 with metal1 and metal2 landing pads. Magic draws the via as the
# 0.26 um enclosure of the cut, so the pads add the extra 0.03 um per side.
# A narrower pad keeps that extra in one direction only, which the rule allows.
proc via1 {x y {m1_half_x 0.16} {m2_half_y 0.16}} {
    paint_centred m1 $x $y $m1_half_x 0.16
    paint_centred m2 $x $y 0.16 $m2_half_y
    paint_centred via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    paint_centred m2 $x $y 0.185 0.185
    paint_centred via2 $x $y 0.14 0.14
}

# COLUMNS
# A strip in gap g sits between columns g - 1 and g and widens that gap.
proc column_positions {strips} {
    set x 0.0
    set positions {}
    for {set column 0} {$column < $::columns} {incr column} {
        if {$column > 0} {
            set x [expr {$x + ($column in $strips ? $::strip_pitch : $::pitch_x)}]
        }
        lappend positions $x
    }
    set middle [expr {([lindex $positions 0] + [lindex $positions end]) / 2.0}]
    return [lmap x $positions {expr {$x - $middle}}]
}

proc strip_x {positions gap} {
    return [expr {([lindex $positions [expr {$gap - 1}]] + [lindex $positions $gap]) / 2.0}]
}

# count gaps spread evenly and mirrored about the centre, or none if they cannot be
proc strip_gaps {count} {
    if {$count % 2 && $::columns % 2} {
        return {}
    }
    set gaps {}
    for {set k 1} {$k <= $count / 2} {incr k} {
        set gap [expr {int(floor($k * $::columns / double($count + 1) + 0.5))}]
        lappend gaps $gap [expr {$::columns - $gap}]
    }
    if {$count % 2} {
        lappend gaps [expr {$::columns / 2}]
    }
    set gaps [lsort -integer -unique $gaps]
    if {[llength $gaps] != $count || [lindex $gaps 0] < 1} {
        return {}
    }
    return $gaps
}

# LATCH-UP REACH
# The farthest point of a span from a set of contact lines lies at an end of the
# span or halfway between two neighbouring lines.
proc span_reach {low high lines} {
    set lines [lsort -real $lines]
    set points [list $low $high]
    foreach left [lrange $lines 0 end-1] right [lrange $lines 1 end] {
        set middle [expr {($left + $right) / 2.0}]
        if {$middle > $low && $middle < $high} {
            lappend points $middle
        }
    }
    set farthest 0.0
    foreach point $points {
        set nearest Inf
        foreach line $lines {
            set nearest [expr {min($nearest, abs($point - $line) - $::cut_half)}]
        }
        set farthest [expr {max($farthest, $nearest)}]
    }
    return $farthest
}

# A unit is out of reach only where its column is out of reach of every
# vertical contact line and its row of both horizontal ones.
proc reached {positions strips} {
    lassign [ring_extent $positions] ring_x ring_y
    set lines_x [list [expr {-$ring_x}] $ring_x]
    foreach gap $strips {
        lappend lines_x [strip_x $positions $gap]
    }
    set far_columns 0
    foreach x $positions {
        set low [expr {$x - $::diffusion_half}]
        set high [expr {$x + $::diffusion_half}]
        if {[span_reach $low $high $lines_x] > $::tap_reach} {
            incr far_columns
        }
    }
    set far_rows 0
    for {set row 0} {$row < $::rows} {incr row} {
        set y [unit_y $row]
        set low [expr {$y - $::pair_w / 2.0}]
        set high [expr {$y + $::pair_w / 2.0}]
        if {[span_reach $low $high [list [expr {-$ring_y}] $ring_y]] > $::tap_reach} {
            incr far_rows
        }
    }
    return [expr {$far_columns == 0 || $far_rows == 0}]
}

proc choose_strips {} {
    for {set count 0} {$count < $::columns} {incr count} {
        set strips [strip_gaps $count]
        if {$count > 0 && $strips eq {}} {
            continue
        }
        if {[reached [column_positions $strips] $strips]} {
            return $strips
        }
    }
    error "no tap strips bring every unit of the pair within reach of a contact"
}

# N1 PLACES
# N1 takes a grid of across by down places, each axis spread evenly and
# mirrored about the centre, so N1's centroid and with it N2's fall on the
# centre. Of the grids that fit, the one with the most even spacing in um wins.
proc spread {count size} {
    set places {}
    for {set k 0} {$k < $count / 2} {incr k} {
        set target [expr {($k + 0.5) * $size / double($count) - 0.5}]
        set place [expr {int(floor($target + 0.5))}]
        lappend places $place [expr {$size - 1 - $place}]
    }
    if {$count % 2} {
        lappend places [expr {($size - 1) / 2}]
    }
    return [lsort -integer $places]
}

proc n1_grid {} {
    set best {}
    for {set across 1} {$across <= $::pair_columns} {incr across} {
        if {$::n1_units % $across} {
            continue
        }
        set down [expr {$::n1_units / $across}]
        if {$down > $::pair_rows} {
            continue
        }
        if {($across % 2 && $::pair_columns % 2 == 0) || ($down % 2 && $::pair_rows % 2 == 0)} {
            continue
        }
        set spacing_x [expr {$::pair_columns * $::pitch_x / $across}]
        set spacing_y [expr {$::pair_rows * $::pitch_y / $down}]
        set score [expr {abs(log($spacing_x / $spacing_y))}]
        if {$best eq {} || $score < [lindex $best 0] - 1e-9} {
            set best [list $score $across $down]
        }
    }
    if {$best eq {}} {
        error "$::n1_units N1 units cannot be mirrored about the centre of $::pair_columns by $::pair_rows places"
    }
    return [lrange $best 1 2]
}

proc n1_places {} {
    lassign [n1_grid] across down
    set places {}
    foreach row [spread $down $::pair_rows] {
        foreach column [spread $across $::pair_columns] {
            lappend places [list $row $column]
        }
    }
    return $places
}

# GEOMETRY
proc unit_x {column} {
    return [lindex $::positions $column]
}

proc unit_y {row} {
    return [expr {($row - ($::rows - 1) / 2.0) * $::pitch_y}]
}

proc track_y {row net} {
    set index [lsearch -exact $::tracks $net]
    set offset [expr {($index - ([llength $::tracks] - 1) / 2.0) * $::track_pitch}]
    return [expr {[unit_y $row] + $offset}]
}

proc unit_role {row column} {
    if {$row == 0 || $column == 0 || $row == $::rows - 1 || $column == $::columns - 1} {
        return D
    }
    if {[lsearch -exact $::n1_places [list [expr {$row - 1}] [expr {$column - 1}]]] >= 0} {
        return N1
    }
    return N2
}

# UNIT CELL
# The gate column runs over the channel to join the two poly contacts, so the
# gate can drop to any track like the drain and source.
proc build_unit {} {
    set device [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w $::pair_w l $::pair_l nf 1 m 1 guard 0 topc 1 botc 1 polycov 50 viagate 50 \
        viasrc 100 viadrn 100]

    load vtref_pair_unit -silent
    box values 0 0 0 0
    getcell $device child 0 0 parent 0 0
    identify M

    foreach x [list $::drain_x $::source_x] {
        paint_centred m1 $x 0 $::column_half $::column_top
    }
    paint_centred m1 0 0 $::gate_half $::gate_top
}

# PLACEMENT
proc place_unit {row column name} {
    box values 0 0 0 0
    getcell vtref_pair_unit child 0 0 parent [um [unit_x $column]] [um [unit_y $row]]
    identify $name
}

proc connect_unit {row column role} {
    lassign $::role_nets($role) drain gate source
    set x [unit_x $column]
    via1 [expr {$x + $::drain_x}] [track_y $row $drain] 0.16 $::track_pad_half
    via1 $x [track_y $row $gate] $::gate_pad_half $::track_pad_half
    via1 [expr {$x + $::source_x}] [track_y $row $source] 0.16 $::track_pad_half
}

proc place_array {} {
    array set count {N1 0 N2 0 D 0}
    array set prefix {N1 N1_ N2 N2_ D D}
    for {set row 0} {$row < $::rows} {incr row} {
        for {set column 0} {$column < $::columns} {incr column} {
            set role [unit_role $row $column]
            incr count($role)
            place_unit $row $column $prefix($role)$count($role)
            connect_unit $row $column $role
        }
    }
    if {$count(N1) != $::n1_units || $count(N2) != $::n2_units} {
        error "placed $count(N1) N1 and $count(N2) N2 units, not $::n1_units and $::n2_units"
    }
    puts "vtref_pair: $count(N1) N1, $count(N2) N2 and $count(D) dummy units"
}

# GUARD RING
proc ring_extent {positions} {
    set half_x [expr {[lindex $positions end] + $::source_x + $::column_half}]
    set half_y [expr {($::rows - 1) / 2.0 * $::pitch_y + $::poly_top}]
    set offset [expr {$::ring_clearance + $::ring_half}]
    return [list [expr {$half_x + $offset}] [expr {$half_y + $offset}]]
}

proc ring_layers {} {
    return [list psd $::ring_half psc $::cut_half li $::ring_half mcon $::cut_half m1 $::ring_half]
}

proc draw_ring {} {
    lassign [ring_extent $::positions] ring_x ring_y
    foreach {layer half} [ring_layers] {
        foreach y [list [expr {-$ring_y}] $ring_y] {
            paint_rect $layer [expr {-$ring_x - $half}] [expr {$y - $half}] \
                [expr {$ring_x + $half}] [expr {$y + $half}]
        }
        foreach x [list [expr {-$ring_x}] $ring_x] {
            paint_rect $layer [expr {$x - $half}] [expr {-$ring_y - $half}] \
                [expr {$x + $half}] [expr {$ring_y + $half}]
        }
    }

    # ring to vss tracks
    for {set row 0} {$row < $::rows} {incr row} {
        foreach x [list [expr {-$ring_x}] $ring_x] {
            via1 $x [track_y $row vss]
        }
    }
}

proc draw_strips {} {
    lassign [ring_extent $::positions] ring_x ring_y
    foreach gap $::strips {
        set x [strip_x $::positions $gap]
        foreach {layer half} [ring_layers] {
            paint_rect $layer [expr {$x - $half}] [expr {-$ring_y}] [expr {$x + $half}] $ring_y
        }
        for {set row 0} {$row < $::rows} {incr row} {
            via1 $x [track_y $row vss]
        }
    }
}

# TRACKS AND TRUNKS
proc trunk_x {net} {
    lassign [ring_extent $::positions] ring_x
    set index [lsearch -exact $::trunks $net]
    return [expr {$ring_x + $::ring_half + $::trunk_gap + $index * $::trunk_pitch}]
}

proc draw_tracks {} {
    foreach net $::tracks {
        set x [trunk_x $net]
        for {set row 0} {$row < $::rows} {incr row} {
            set y [track_y $row $net]
            paint_rect m2 [expr {-$x}] [expr {$y - $::track_half}] $x [expr {$y + $::track_half}]
        }
    }
}

proc draw_trunks {} {
    foreach net $::trunks {
        set x [trunk_x $net]
        set bottom [expr {[track_y 0 $net] - $::trunk_half}]
        set top [expr {[track_y [expr {$::rows - 1}] $net] + $::trunk_half}]
        foreach side {-1 1} {
            paint_rect m3 [expr {$side * $x - $::trunk_half}] $bottom \
                [expr {$side * $x + $::trunk_half}] $top
            for {set row 0} {$row < $::rows} {incr row} {
                via2 [expr {$side * $x}] [track_y $row $net]
            }
        }
    }
}

# PORTS
proc draw_ports {} {
    set index 0
    foreach net $::ports {
        incr index
        set x [expr {-[trunk_x $net]}]
        set y [track_y [expr {$::rows - 1}] $net]
        box values [um [expr {$x - $::trunk_half}]] [um [expr {$y - $::trunk_half}]] \
            [um [expr {$x + $::trunk_half}]] [um [expr {$y + $::trunk_half}]]
        label $net c m3
        port make $index
    }
}

# PLAN
set n1_places [n1_places]
set strips [choose_strips]
set positions [column_positions $strips]
puts "vtref_pair: N1 at [join [lmap place $n1_places {format (%d,%d) {*}$place}]] (row, column), tap strips in gaps {$strips}"

# BUILD
# The kit generator draws in internal units and shrinks its contacts below the
# rules when microns are set. A box must exist first, or Magic complains on
# stderr.
units internal
load vtref_pair_unit -silent
box values 0 0 0 0
build_unit

load vtref_pair -silent
place_array
draw_ring
draw_strips
draw_tracks
draw_trunks
draw_ports

select top cell
gds write $env(GDS_OUT)
quit -noprompt

# ARRAY
# The grid is centred on the origin, so the common centroid of N1 and N2 is
# at (0, 0).
set columns 8
set rows 8
set pitch_x 5.0
set pitch_y 3.5

set n1_places {{1 1} {1 4} {4 1} {4 4}}   ;# inner row and column, 0 to 5

# Drain, gate and source nets by role
array set role_nets {
    N1 {n1d g vss}
    N2 {n2d g src2}
    D  {vss vss vss}
}

# UNIT
# Offsets from the channel centre
set drain_x -2.145
set source_x 2.145
set column_half 0.16
set column_top 1.2
set gate_half 0.25
set gate_top 1.39
set poly_top 1.44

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

# GUARD RING
set ring_clearance 1.0
set ring_half 0.205
set cut_half 0.085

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
proc via1 {x y} {
    paint_centred m1 $x $y 0.16 0.16
    paint_centred m2 $x $y 0.16 0.16
    paint_centred via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    paint_centred m2 $x $y 0.185 0.185
    paint_centred via2 $x $y 0.14 0.14
}

proc unit_x {column} {
    return [expr {($column - ($::columns - 1) / 2.0) * $::pitch_x}]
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
        w 2 l 4 nf 1 m 1 guard 0 topc 1 botc 1 polycov 50 viagate 50 \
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
    via1 [expr {$x + $::drain_x}] [track_y $row $drain]
    via1 $x [track_y $row $gate]
    via1 [expr {$x + $::source_x}] [track_y $row $source]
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
}

# GUARD RING
proc ring_extent {} {
    set half_x [expr {($::columns - 1) / 2.0 * $::pitch_x + $::source_x + $::column_half}]
    set half_y [expr {($::rows - 1) / 2.0 * $::pitch_y + $::poly_top}]
    set offset [expr {$::ring_clearance + $::ring_half}]
    return [list [expr {$half_x + $offset}] [expr {$half_y + $offset}]]
}

proc draw_ring {} {
    lassign [ring_extent] ring_x ring_y
    foreach {layer half} [list psd $::ring_half psc $::cut_half li $::ring_half \
            mcon $::cut_half m1 $::ring_half] {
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

# TRACKS AND TRUNKS
proc trunk_x {net} {
    lassign [ring_extent] ring_x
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
draw_tracks
draw_trunks
draw_ports

select top cell
gds write $env(GDS_OUT)
quit -noprompt

# SIZES
if {![info exists env(VTREF_SIZES)]} {
    error "VTREF_SIZES is not set; it names the sizes.tcl written by gurvtr netlist"
}
source $env(VTREF_SIZES)

# P1 to P3 are placed as pairs mirrored through the array centre
if {$mirror_units % 2} {
    error "mirror_units is $mirror_units, but P1 to P3 are placed in mirrored pairs and need an even count"
}
foreach {name length} [list mirror_l $mirror_l cascode_l $cascode_l] {
    if {$length < 1.0} {
        error "$name is $length um, but the mirror units need 1 um or more for their metal1 gate column"
    }
}
set active_units [expr {3 * $mirror_units + 1}]

# UNITS
# Offsets from the channel centre, as in the long unit of the pair
proc unit_geometry {w l} {
    set column_offset 0.145
    return [dict create w $w l $l \
        diffusion_half [expr {$l / 2.0 + 0.29}] \
        drain_x [expr {-$l / 2.0 - $column_offset}] \
        source_x [expr {$l / 2.0 + $column_offset}] \
        column_top [expr {$w / 2.0 + 0.2}] \
        gate_top [expr {$w / 2.0 + 0.39}] \
        poly_top [expr {$w / 2.0 + 0.44}]]
}
set mirror [unit_geometry $mirror_w $mirror_l]
set cascode [unit_geometry $cascode_w $cascode_l]
set column_half 0.16
set gate_half 0.25

# TRACKS
# Every mirror row carries the same six metal2 tracks, which run on across the
# cascodes. The cascode drains g, t31 and vcn get bands of their own above and
# below the mirror array.
set row_tracks {vdd s1 s2 a s3 s7}   ;# bottom to top
set band_tracks {g t31 vcn}          ;# from the mirror array outwards
set track_pitch 0.5
set track_half 0.13
set pad_half 0.16

set ports {a g s1 s2 s3 s7 t31 vcn vdd}   ;# subckt order

# TAPS
set ring_clearance 1.0
set ring_half 0.205
set cut_half 0.085
set well_enclosure 0.3
set boundary_margin 0.5

# Magic's latch-up rule grows the n-tap contacts by just under 15 um inside the
# well, so we keep every diffusion within 14.5 um of a contact.
set tap_reach 14.5

# MIRROR ARRAY
set pitch_x [expr {$mirror_l + 1.0}]
set pitch_y [expr {max($mirror_w + 1.5, [llength $row_tracks] * $track_pitch + 0.5)}]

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

proc via1 {x y} {
    paint_centred m1 $x $y 0.16 0.16
    paint_centred m2 $x $y 0.16 0.16
    paint_centred via1 $x $y 0.13 0.13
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

# MIRROR GRID
# Places are mirrored in pairs through the array centre. With an odd count of
# places P7 takes the centre one; with an even count it takes one of the two
# places at the centre and a dummy the other.
proc mirror_half_y {rows} {
    return [expr {($rows - 1) / 2.0 * $::pitch_y + [dict get $::mirror poly_top]}]
}

proc inner_ring_y {rows} {
    return [expr {[mirror_half_y $rows] + $::ring_clearance + $::ring_half}]
}

proc rows_reached {rows} {
    set ring_y [inner_ring_y $rows]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {($row - ($rows - 1) / 2.0) * $::pitch_y}]
        set half [expr {$::mirror_w / 2.0}]
        if {[span_reach [expr {$y - $half}] [expr {$y + $half}] [list [expr {-$ring_y}] $ring_y]] > $::tap_reach} {
            return 0
        }
    }
    return 1
}

proc pairs_free {columns rows} {
    set places [expr {$columns * $rows}]
    return [expr {$places % 2 ? ($places - 1) / 2 : $places / 2 - 1}]
}

# Of the grids that fit, the one giving the smallest cell wins. The cell is as
# tall as the mirror array with its bands or as the cascodes, whichever is more.
proc choose_grid {} {
    set best {}
    set cascode_columns [expr {($::active_units + 1) / 2}]
    set cascode_width [expr {2 * $cascode_columns * ($::cascode_l + 1.0)}]
    set cascode_height [expr {$::cascode_w + 2 * ($::ring_clearance + $::ring_half)}]
    set bands [expr {2 * ([llength $::band_tracks] * $::track_pitch + 0.5)}]
    for {set columns 1} {$columns <= $::active_units} {incr columns} {
        for {set rows 1} {$rows <= $::active_units} {incr rows} {
            if {[pairs_free $columns $rows] >= 3 * $::mirror_units / 2} {
                break
            }
        }
        if {![rows_reached $rows]} {
            continue
        }
        set width [expr {($columns + 2) * $::pitch_x + $cascode_width}]
        set height [expr {max(2 * [inner_ring_y $rows] + $bands, $cascode_height)}]
        set area [expr {$width * $height}]
        if {$best eq {} || $area < [lindex $best 0] - 1e-9} {
            set best [list $area $columns $rows]
        }
    }
    if {$best eq {}} {
        error "no grid of rows within reach of the tap ring holds the $::active_units mirror units"
    }
    return [lrange $best 1 2]
}

# Pairs from the centre outwards, P1, P2 and P3 in turn, so the three branches
# interleave and each centroid falls on the centre.
proc mirror_roles {} {
    set places {}
    for {set row 0} {$row < $::rows} {incr row} {
        for {set column 0} {$column < $::active_columns} {incr column} {
            lappend places [list $row $column]
        }
    }
    set centre_row [expr {($::rows - 1) / 2.0}]
    set centre_column [expr {($::active_columns - 1) / 2.0}]
    set pairs {}
    foreach place $places {
        lassign $place row column
        set partner [list [expr {$::rows - 1 - $row}] [expr {$::active_columns - 1 - $column}]]
        if {[lsearch -exact $places $partner] < [lsearch -exact $places $place]} {
            continue
        }
        set distance [expr {hypot(($column - $centre_column) * $::pitch_x, ($row - $centre_row) * $::pitch_y)}]
        lappend pairs [list $distance $place $partner]
    }
    set pairs [lsort -real -index 0 $pairs]

    array set roles {}
    lassign [lindex $pairs 0] distance first second
    if {$first ne $second} {
        set roles($second) D
    }
    set roles($first) P7
    set branches {P1 P2 P3}
    set index 0
    foreach pair [lrange $pairs 1 end] {
        lassign $pair distance place partner
        set role [expr {$index < 3 * $::mirror_units / 2 ? [lindex $branches [expr {$index % 3}]] : "D"}]
        set roles($place) $role
        set roles($partner) $role
        incr index
    }
    return [array get roles]
}

# CASCODE COLUMNS
# The cascodes stand in two halves beside the mirror array, column k of one half
# mirrored in column k of the other. Pairs take P4, P5 and P6 in turn from the
# inside out, and the outermost pair holds P8 and a dummy.
proc cascode_roles {} {
    set roles {}
    set branches {P4 P5 P6}
    for {set k 0} {$k < $::cascode_columns - 1} {incr k} {
        set role [lindex $branches [expr {$k % 3}]]
        lappend roles $role $role
    }
    lappend roles P8 D
    return $roles
}

# x of every column of the right half, its tap strips and its ring side
proc cascode_layout {strips} {
    set pitch [expr {$::cascode_l + 1.0}]
    set edge [expr {[dict get $::cascode source_x] + $::column_half + $::ring_clearance + $::ring_half}]
    set x [expr {$::strip_x + $edge}]
    set positions {}
    set lines {}
    for {set k 0} {$k < $::cascode_columns} {incr k} {
        if {$k > 0} {
            if {$k in $strips} {
                set line [expr {[lindex $positions end] + $edge}]
                lappend lines $line
                set x [expr {$line + $edge}]
            } else {
                set x [expr {$x + $pitch}]
            }
        }
        lappend positions $x
    }
    return [list $positions $lines [expr {[lindex $positions end] + $edge}]]
}

proc cascode_reached {strips outer_y} {
    lassign [cascode_layout $strips] positions lines side
    set lines [concat [list $::strip_x $side] $lines]
    set half [dict get $::cascode diffusion_half]
    set far 0
    foreach x $positions {
        if {[span_reach [expr {$x - $half}] [expr {$x + $half}] $lines] > $::tap_reach} {
            incr far
        }
    }
    set half_w [expr {$::cascode_w / 2.0}]
    set rows_far [expr {[span_reach -$half_w $half_w [list -$outer_y $outer_y]] > $::tap_reach}]
    return [expr {$far == 0 || !$rows_far}]
}

# fewest strips, spread evenly over the gaps of a half
proc choose_cascode_strips {outer_y} {
    for {set count 0} {$count < $::cascode_columns} {incr count} {
        set strips {}
        for {set k 1} {$k <= $count} {incr k} {
            lappend strips [expr {int(floor($k * $::cascode_columns / double($count + 1) + 0.5))}]
        }
        set strips [lsort -integer -unique $strips]
        if {[llength $strips] != $count || ($count > 0 && [lindex $strips 0] < 1)} {
            continue
        }
        if {[cascode_reached $strips $outer_y]} {
            return $strips
        }
    }
    error "no tap strips bring every cascode within reach of a contact"
}

# PLAN
lassign [choose_grid] active_columns rows
set columns [expr {$active_columns + 2}]
set cascode_columns [expr {($active_units + 1) / 2}]
set mirror_role_of [mirror_roles]

set half_x [expr {($columns - 1) / 2.0 * $pitch_x + [dict get $mirror source_x] + $column_half}]
set strip_x [expr {$half_x + $ring_clearance + $ring_half}]
set inner_y [inner_ring_y $rows]

proc row_y {row} {
    return [expr {($row - ($::rows - 1) / 2.0) * $::pitch_y}]
}

proc track_y {row net} {
    set index [lsearch -exact $::row_tracks $net]
    return [expr {[row_y $row] + ($index - ([llength $::row_tracks] - 1) / 2.0) * $::track_pitch}]
}

# top band; the bottom one is its mirror image
proc band_y {net} {
    set index [lsearch -exact $::band_tracks $net]
    return [expr {$::inner_y + $::ring_half + 0.5 + $index * $::track_pitch}]
}

set band_top [expr {[band_y [lindex $band_tracks end]] + $pad_half}]
dict set cascode column_top [expr {max([dict get $cascode column_top], $band_top)}]
set row_top [expr {[track_y [expr {$rows - 1}] [lindex $row_tracks end]] + $pad_half}]
dict set cascode gate_top [expr {max([dict get $cascode gate_top], $row_top)}]
set outer_y [expr {max([dict get $cascode poly_top] + $ring_clearance + $ring_half,
                       [dict get $cascode column_top] + 0.3 + $ring_half)}]

set cascode_strips [choose_cascode_strips $outer_y]
lassign [cascode_layout $cascode_strips] cascode_x cascode_lines outer_x

puts "vtref_mirror: $active_columns by $rows mirror places, $cascode_columns cascode columns a side, cascode tap strips in gaps {$cascode_strips}"

# UNIT CELLS
# The gate column runs over the channel to join the two poly contacts, so the
# gate can drop to any track like the drain and source.
proc build_unit {name geometry} {
    set device [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt \
        w [dict get $geometry w] l [dict get $geometry l] nf 1 m 1 guard 0 topc 1 botc 1 \
        polycov 50 viagate 50 viasrc 100 viadrn 100]

    load $name -silent
    box values 0 0 0 0
    getcell $device child 0 0 parent 0 0
    identify M

    foreach x [list [dict get $geometry drain_x] [dict get $geometry source_x]] {
        paint_centred m1 $x 0 $::column_half [dict get $geometry column_top]
    }
    paint_centred m1 0 0 $::gate_half [dict get $geometry gate_top]
}

# PLACEMENT
array set nets {
    P1 {s1 a vdd}
    P2 {s2 a vdd}
    P3 {s3 a vdd}
    P7 {s7 a vdd}
    P4 {g a s1}
    P5 {a a s2}
    P6 {t31 a s3}
    P8 {vcn a s7}
    D  {vdd vdd vdd}
}
array set count {P1 0 P2 0 P3 0 P7 0 P4 0 P5 0 P6 0 P8 0 D 0}

proc instance_name {role} {
    incr ::count($role)
    if {$role eq "D"} {
        return D$::count(D)
    }
    if {$role in {P7 P8}} {
        return $role
    }
    return ${role}_$::count($role)
}

proc place {cell x y role} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify [instance_name $role]
}

# the y of every track a terminal on net lands on
proc landings {net} {
    set places {}
    if {$net in $::band_tracks} {
        set y [band_y $net]
        return [list $y [expr {-$y}]]
    }
    for {set row 0} {$row < $::rows} {incr row} {
        lappend places [track_y $row $net]
    }
    return $places
}

proc place_mirror {} {
    array set roles $::mirror_role_of
    for {set row 0} {$row < $::rows} {incr row} {
        set line {}
        for {set column 0} {$column < $::columns} {incr column} {
            set place [list $row [expr {$column - 1}]]
            set role [expr {[info exists roles($place)] ? $roles($place) : "D"}]
            lappend line $role
            set x [expr {($column - ($::columns - 1) / 2.0) * $::pitch_x}]
            set y [row_y $row]
            place vtref_mirror_unit $x $y $role
            lassign $::nets($role) drain gate source
            via1 [expr {$x + [dict get $::mirror drain_x]}] [track_y $row $drain]
            via1 $x [track_y $row $gate]
            via1 [expr {$x + [dict get $::mirror source_x]}] [track_y $row $source]
        }
        puts "vtref_mirror: row $row [join $line { }]"
    }
}

proc place_cascodes {} {
    set line {}
    foreach {left right} [cascode_roles] x $::cascode_x {
        foreach side {-1 1} role [list $left $right] {
            set centre [expr {$side * $x}]
            place vtref_mirror_cascode $centre 0 $role
            lassign $::nets($role) drain gate source
            foreach terminal [list $drain $gate $source] \
                    offset [list [dict get $::cascode drain_x] 0 [dict get $::cascode source_x]] {
                foreach y [landings $terminal] {
                    via1 [expr {$centre + $offset}] $y
                }
            }
        }
        lappend line $left/$right
    }
    puts "vtref_mirror: cascode pairs from the inside out [join $line { }]"
}

# TAP RING AND STRIPS
proc tap_layers {} {
    return [list nsd $::ring_half nsc $::cut_half li $::ring_half mcon $::cut_half m1 $::ring_half]
}

proc tap_line {x1 y1 x2 y2} {
    foreach {layer half} [tap_layers] {
        paint_rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

proc draw_taps {} {
    set x $::outer_x
    set y $::outer_y
    tap_line -$x -$y $x -$y
    tap_line -$x $y $x $y
    foreach side {-1 1} {
        tap_line [expr {$side * $x}] -$y [expr {$side * $x}] $y
        tap_line [expr {$side * $::strip_x}] -$y [expr {$side * $::strip_x}] $y
        foreach line $::cascode_lines {
            tap_line [expr {$side * $line}] -$y [expr {$side * $line}] $y
        }
    }

    # mirror array closed above and below
    foreach side {-1 1} {
        tap_line -$::strip_x [expr {$side * $::inner_y}] $::strip_x [expr {$side * $::inner_y}]
    }

    # every vertical tap line to every vdd track
    set lines [list $x $::strip_x {*}$::cascode_lines]
    foreach line $lines {
        foreach side {-1 1} {
            foreach track_y [landings vdd] {
                via1 [expr {$side * $line}] $track_y
            }
        }
    }

    set well_x [expr {$x + $::ring_half + $::well_enclosure}]
    set well_y [expr {$y + $::ring_half + $::well_enclosure}]
    paint_rect nwell -$well_x -$well_y $well_x $well_y
}

# TRACKS
proc track_end {} {
    return [expr {$::outer_x + $::ring_half}]
}

proc draw_tracks {} {
    set end [track_end]
    for {set row 0} {$row < $::rows} {incr row} {
        foreach net $::row_tracks {
            set y [track_y $row $net]
            paint_rect m2 -$end [expr {$y - $::track_half}] $end [expr {$y + $::track_half}]
        }
    }
    foreach net $::band_tracks {
        foreach y [landings $net] {
            paint_rect m2 -$end [expr {$y - $::track_half}] $end [expr {$y + $::track_half}]
        }
    }
}

# PORTS
# On metal2 at the left end of the top copy of each track
proc draw_ports {} {
    set x1 [expr {-[track_end]}]
    set x2 [expr {$x1 + 2 * $::ring_half}]
    set index 0
    foreach net $::ports {
        incr index
        set y [lindex [lsort -real [landings $net]] end]
        box values [um $x1] [um [expr {$y - $::track_half}]] [um $x2] [um [expr {$y + $::track_half}]]
        label $net c m2
        port make $index
    }
}

# BOUNDARY
# The abutment box stands clear of the well, because an abutted neighbour's
# implant reaches past its own ring.
proc draw_boundary {} {
    set x [expr {$::outer_x + $::ring_half + $::well_enclosure + $::boundary_margin}]
    set y [expr {$::outer_y + $::ring_half + $::well_enclosure + $::boundary_margin}]
    box values [um -$x] [um -$y] [um $x] [um $y]
    property FIXED_BBOX [box values]
}

# BUILD
# The kit generator draws in internal units and shrinks its contacts below the
# rules when microns are set. A box must exist first, or Magic complains on
# stderr.
units internal
load vtref_mirror_unit -silent
box values 0 0 0 0
build_unit vtref_mirror_unit $mirror
load vtref_mirror_cascode -silent
box values 0 0 0 0
build_unit vtref_mirror_cascode $cascode

load vtref_mirror -silent
place_mirror
place_cascodes
foreach role {P1 P2 P3 P4 P5 P6} {
    if {$count($role) != $mirror_units} {
        error "placed $count($role) $role units, not $mirror_units"
    }
}
puts "vtref_mirror: [join [lmap role {P1 P2 P3 P7 P4 P5 P6 P8 D} {format "%s %d" $role $count($role)}] {, }]"
draw_taps
draw_tracks
draw_ports
draw_boundary

select top cell
gds write $env(GDS_OUT)
quit -noprompt

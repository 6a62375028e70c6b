# SIZES
if {![info exists env(VTREF_SIZES)]} {
    error "VTREF_SIZES is not set; it names the sizes.tcl written by gurvtr netlist"
}
source $env(VTREF_SIZES)
if {$r2_step_units != 1 || $r1_units % 2 || $r2_base_units % 2 == 0} {
    error "the array takes an even r1_units, an odd r2_base_units and one unit between taps"
}

# GEOMETRY
set unit_l $res_l
set unit_w $res_w
set row_channel 1.0

set track_w 0.3
set track_pitch 0.56
set track_start 0.4   ;# unit outline to the first track centre
set track_space 0.75  ;# least centre distance between segment ends on one track
set jog_w 0.3
set m1_pad 0.32
set m3_w 0.3
set via1_size 0.26
set via2_size 0.28
set pad_size 0.38

set ring_gap 1.0
set ring_diff_w 0.57
set ring_metal_w 0.37
set contact_w 0.17
set edge_overhang 0.5

# TAP ORDER
source [file join [file dirname [info script]] vtref_taps.tcl]
puts "vtref_res: R1 in columns $chain(r1), R2 in $chain(r2) of 0 to [expr {$columns - 1}]"

# DRAWING HELPERS
# Coordinates are in um, rounded to the 5 nm grid.
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
}

proc rect {layer x1 y1 x2 y2} {
    set_box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc column_x {column} {
    return [expr {$column * $::pitch_x}]
}

# gap g lies between columns g - 1 and g
proc gap_x {gap} {
    return [expr {($gap - 0.5) * $::pitch_x}]
}

proc row_y {row} {
    return [expr {$row * $::pitch_y}]
}

proc via1_at {x y} {
    square metal1 $x $y $::m1_pad
    square via1 $x $y $::via1_size
    square metal2 $x $y $::pad_size
}

proc via2_at {x y} {
    square via2 $x $y $::via2_size
    square metal2 $x $y $::pad_size
    square metal3 $x $y $::pad_size
}

# UNIT CELL
# The kit generator draws in internal units and shrinks its contacts below the
# rules when microns are set, so the unit is made before the units change. A
# box must exist first, or Magic complains on stderr.
units internal
cellname create vtref_res
load vtref_res
box values 0 0 0 0

# The kit generator shortens the drawn body by 0.08 um at each end, and the
# extractor adds 0.16 um back, so the unit extracts at exactly l.
set unit_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p69 \
    w $unit_w l $unit_l nx 1 m 1 guard 0]
cellname rename $unit_cell vtref_res_unit

load vtref_res_unit
units microns
select top cell
lassign [box values] unit_x1 unit_y1 unit_x2 unit_y2
box values $unit_x1 0 $unit_x2 $unit_y2
select area metal1
lassign [select bbox] head_x1 head_inner head_x2 head_outer
select clear
set unit_half_w $unit_x2
set unit_half_h $unit_y2
set pitch_y [expr {2 * $unit_half_h + $row_channel}]
set head_w [expr {$head_x2 - $head_x1}]
set channel_y [expr {$unit_half_h + $row_channel / 2.0}]

# UNITS
load vtref_res

proc place_unit {name row column} {
    set x [column_x $column]
    set y [row_y $row]
    set_box [expr {$x - $::unit_half_w}] [expr {$y - $::unit_half_h}] \
        [expr {$x + $::unit_half_w}] [expr {$y + $::unit_half_h}]
    getcell vtref_res_unit
    identify $name
}

foreach net {r1 r2} {
    set unit 0
    set index 0
    foreach column $chain($net) {
        incr index
        foreach row [column_rows $index] {
            incr unit
            place_unit [string toupper $net]_$unit $row $column
        }
    }
}

set unit 0
foreach column [list 0 [expr {$columns - 1}]] {
    foreach row {0 1} {
        incr unit
        place_unit RD$unit $row $column
    }
}

# SEGMENTS
# segment: left, right, via1 places, via2 places
set segments(top) {}
set segments(bot) {}
foreach link $links {
    lassign $link net index region low high
    set via2_places {}
    if {[info exists link_signal($net,$index)]} {
        lappend via2_places [gap_x $signal_gap($link_signal($net,$index))]
    }
    lappend segments($region) [list [column_x $low] [column_x $high] \
        [list [column_x $low] [column_x $high]] $via2_places]
}

foreach signal $signals {
    lassign $place($signal) kind region column
    if {$kind ne "end"} {
        continue
    }
    set x [gap_x $signal_gap($signal)]
    set column_at [column_x $column]
    lappend segments($region) [list [expr {min($x, $column_at)}] \
        [expr {max($x, $column_at)}] [list $column_at] [list $x]]
}

# TRACKS
# Left-edge assignment, region by region. Both regions then take the larger
# count, so the stubs above and below the array are alike.
proc assign_tracks {region} {
    set ends {}
    set placed {}
    foreach segment [lsort -real -index 0 $::segments($region)] {
        set left [lindex $segment 0]
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $::track_space > $left + 1e-6} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends [lindex $segment 1]
        } else {
            lset ends $track [lindex $segment 1]
        }
        lappend placed [list {*}$segment $track]
    }
    set ::segments($region) $placed
    return [llength $ends]
}

set track_count [expr {max([assign_tracks top], [assign_tracks bot])}]

proc track_y {region track} {
    set offset [expr {$::unit_half_h + $::track_start + $track * $::track_pitch}]
    if {$region eq "top"} {
        return [expr {[row_y 1] + $offset}]
    }
    return [expr {-$offset}]
}

set stub_reach [expr {$unit_half_h + $track_start + ($track_count - 1) * $track_pitch \
    + $m1_pad / 2.0}]

# GUARD RING
set ring_x1 [expr {-$unit_half_w - $ring_gap - $ring_diff_w / 2.0}]
set ring_x2 [expr {[column_x [expr {$columns - 1}]] + $unit_half_w + $ring_gap \
    + $ring_diff_w / 2.0}]
set ring_y1 [expr {-$stub_reach - $ring_gap - $ring_diff_w / 2.0}]
set ring_y2 [expr {[row_y 1] + $stub_reach + $ring_gap + $ring_diff_w / 2.0}]
set cell_top [expr {$ring_y2 + $ring_diff_w / 2.0 + $edge_overhang}]

proc ring_layer {layer width} {
    set half [expr {$width / 2.0}]
    set x1 [expr {$::ring_x1 - $half}]
    set x2 [expr {$::ring_x2 + $half}]
    set y1 [expr {$::ring_y1 - $half}]
    set y2 [expr {$::ring_y2 + $half}]
    rect $layer $x1 $y1 $x2 [expr {$::ring_y1 + $half}]
    rect $layer $x1 [expr {$::ring_y2 - $half}] $x2 $y2
    rect $layer $x1 $y1 [expr {$::ring_x1 + $half}] $y2
    rect $layer [expr {$::ring_x2 - $half}] $y1 $x2 $y2
}

ring_layer psd $ring_diff_w
ring_layer li $ring_metal_w
ring_layer metal1 $ring_metal_w
ring_layer psc $contact_w
ring_layer mcon $contact_w

# STUBS AND BRIDGES
# Every column, dummies included, gets the same metal1: a stub out from each
# outer head across all tracks, and a bridge over the channel between its units.
set half_head [expr {$head_w / 2.0}]
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    set x1 [expr {$x - $half_head}]
    set x2 [expr {$x + $half_head}]
    rect metal1 $x1 [expr {-$stub_reach}] $x2 [expr {-$head_inner}]
    rect metal1 $x1 [expr {[row_y 1] + $head_inner}] $x2 [expr {[row_y 1] + $stub_reach}]
    rect metal1 $x1 $head_inner $x2 [expr {[row_y 1] - $head_inner}]
}

# LINKS
foreach region {top bot} {
    foreach segment $segments($region) {
        lassign $segment left right via1_places via2_places track
        set y [track_y $region $track]
        set half [expr {$track_w / 2.0}]
        rect metal2 $left [expr {$y - $half}] $right [expr {$y + $half}]
        foreach x $via1_places {
            via1_at $x $y
        }
        foreach x $via2_places {
            via2_at $x $y
        }
    }
}

# bridge taps along the channel to their gaps
foreach signal $signals {
    lassign $place($signal) kind region column
    if {$kind ne "bridge"} {
        continue
    }
    set x [gap_x $signal_gap($signal)]
    set half [expr {$jog_w / 2.0}]
    rect metal1 [column_x $column] [expr {$channel_y - $half}] $x [expr {$channel_y + $half}]
    via1_at $x $channel_y
    via2_at $x $channel_y
}

# VSS TIES
proc tie_to_ring_side {column y1 y2} {
    set x [column_x $column]
    if {$column == 0} {
        rect metal1 $::ring_x1 $y1 $x $y2
    } else {
        rect metal1 $x $y1 $::ring_x2 $y2
    }
}

set half [expr {$jog_w / 2.0}]
foreach column [list 0 [expr {$columns - 1}]] {
    tie_to_ring_side $column [expr {-$head_outer}] [expr {-$head_inner}]
    tie_to_ring_side $column [expr {[row_y 1] + $head_inner}] [expr {[row_y 1] + $head_outer}]
    tie_to_ring_side $column [expr {$channel_y - $half}] [expr {$channel_y + $half}]
}

set last [llength $chain(r1)]
set x [column_x [lindex $chain(r1) end]]
if {[exit_region $last] eq "top"} {
    rect metal1 [expr {$x - $half_head}] [expr {[row_y 1] + $head_inner}] \
        [expr {$x + $half_head}] $ring_y2
} else {
    rect metal1 [expr {$x - $half_head}] $ring_y1 [expr {$x + $half_head}] [expr {-$head_inner}]
}

# RISERS
# Every riser starts below the lowest track. Signal risers run up to the top
# edge, and the spare ones end on the top of the ring as vss.
proc port_label {name index layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

set riser_bottom [expr {[track_y bot [expr {$track_count - 1}]] - $pad_size / 2.0}]
set half [expr {$m3_w / 2.0}]
for {set gap 0} {$gap <= $columns} {incr gap} {
    set x [gap_x $gap]
    if {[info exists gap_owner($gap)]} {
        rect metal3 [expr {$x - $half}] $riser_bottom [expr {$x + $half}] $cell_top
    } else {
        rect metal3 [expr {$x - $half}] $riser_bottom [expr {$x + $half}] $ring_y2
        via1_at $x $ring_y2
        via2_at $x $ring_y2
    }
}

# PORTS
set port_index 0
foreach signal $signals {
    incr port_index
    set x [gap_x $signal_gap($signal)]
    port_label $signal $port_index metal3 [expr {$x - $half}] [expr {$cell_top - $m3_w}] \
        [expr {$x + $half}] $cell_top
}

set half [expr {$ring_metal_w / 2.0}]
port_label vss [incr port_index] metal1 [expr {$ring_x1 - $half}] [expr {$ring_y1 + 1.0}] \
    [expr {$ring_x1 + $half}] [expr {$ring_y1 + 2.0}]

# OUTPUT
select top cell
puts "vtref_res bounding box: [lmap value [box values] {grid $value}] um, $track_count tracks a side"
gds write $env(GDS_OUT)
quit -noprompt

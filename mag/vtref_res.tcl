# GEOMETRY
set unit_l 6.12
set unit_w 0.69
set pitch_x 1.5
set row_channel 1.0
set columns 51
set r1_slots {2 7 13 18 24 30 35 41 46}

set track_w 0.34
set m3_w 0.3
set via1_size 0.26
set via2_size 0.28
set pad_size 0.38

set ring_gap 1.0
set ring_diff_w 0.57
set ring_metal_w 0.37
set contact_w 0.17
set edge_overhang 0.5

# DRAWING HELPERS
# Coordinates are in um, rounded to the 5 nm grid.
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc set_box {x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
}

proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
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

proc row_y {row} {
    return [expr {$row * $::pitch_y}]
}

proc other {side} {
    return [expr {$side eq "top" ? "bot" : "top"}]
}

proc head_span {row side} {
    set y [row_y $row]
    if {$side eq "top"} {
        return [list [expr {$y + $::head_inner}] [expr {$y + $::head_outer}]]
    }
    return [list [expr {$y - $::head_outer}] [expr {$y - $::head_inner}]]
}

# R2 links use the m2 track nearer the body, R1 links the outer one
proc track_y {row side net} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    if {$net eq "r2"} {
        set offset [expr {$::head_inner + 0.5}]
    } else {
        set offset [expr {$::head_outer - 0.5}]
    }
    return [expr {[row_y $row] + $sign * $offset}]
}

# UNIT CELL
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

cellname create vtref_res
load vtref_res

proc place_unit {name row column} {
    set x [column_x $column]
    set y [row_y $row]
    set_box [expr {$x - $::unit_half_w}] [expr {$y - $::unit_half_h}] \
        [expr {$x + $::unit_half_w}] [expr {$y + $::unit_half_h}]
    getcell vtref_res_unit
    identify $name
}

# CHAIN ORDER
# Row 0 is at the bottom. R2 runs left to right in row 0 and back in row 1,
# so every tap lies in row 1 next to the top edge. R1 runs the other way.
set r1_columns {}
set r2_columns {}
for {set slot 0} {$slot < $columns - 2} {incr slot} {
    if {$slot in $r1_slots} {
        lappend r1_columns [expr {$slot + 1}]
    } else {
        lappend r2_columns [expr {$slot + 1}]
    }
}

set chain(r2) {}
foreach column $r2_columns { lappend chain(r2) [list 0 $column] }
foreach column [lreverse $r2_columns] { lappend chain(r2) [list 1 $column] }
set chain(r1) {}
foreach column $r1_columns { lappend chain(r1) [list 1 $column] }
foreach column [lreverse $r1_columns] { lappend chain(r1) [list 0 $column] }

# Entry and exit heads alternate along a chain. Both chains enter on a top
# head, which brings each row change onto the inner heads.
proc walk_chain {net} {
    set side top
    set last_row [lindex $::chain($net) 0 0]
    set heads {}
    foreach unit $::chain($net) {
        lassign $unit row column
        if {$row != $last_row} {
            set side [other $side]
        }
        lappend heads [list $row $column $side [other $side]]
        set side [other $side]
        set last_row $row
    }
    return $heads
}
set heads(r2) [walk_chain r2]
set heads(r1) [walk_chain r1]

# PLACEMENT
foreach net {r1 r2} {
    set index 0
    foreach unit $chain($net) {
        incr index
        place_unit [string toupper $net]_$index {*}$unit
    }
}

set index 0
foreach row {0 1} {
    foreach column [list 0 [expr {$columns - 1}]] {
        incr index
        place_unit RD$index $row $column
    }
}

# GUARD RING
set ring_x1 [expr {-$unit_half_w - $ring_gap - $ring_diff_w / 2.0}]
set ring_x2 [expr {[column_x [expr {$columns - 1}]] + $unit_half_w + $ring_gap \
    + $ring_diff_w / 2.0}]
set ring_y1 [expr {-$unit_half_h - $ring_gap - $ring_diff_w / 2.0}]
set ring_y2 [expr {[row_y 1] + $unit_half_h + $ring_gap + $ring_diff_w / 2.0}]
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

# ROUTING HELPERS
proc via_pad {row side net column} {
    set x [column_x $column]
    set y [track_y $row $side $net]
    square via1 $x $y $::via1_size
    square metal2 $x $y $::pad_size
}

proc link_m2 {row side net column_a column_b} {
    via_pad $row $side $net $column_a
    via_pad $row $side $net $column_b
    set y [track_y $row $side $net]
    set half [expr {$::track_w / 2.0}]
    rect metal2 [column_x $column_a] [expr {$y - $half}] \
        [column_x $column_b] [expr {$y + $half}]
}

# m1 strap across the channel between the rows
proc bridge {column} {
    set x [column_x $column]
    set half [expr {$::head_w / 2.0}]
    rect metal1 [expr {$x - $half}] [expr {[row_y 0] + $::head_inner}] \
        [expr {$x + $half}] [expr {[row_y 1] - $::head_inner}]
}

proc tie_to_ring_side {row side column} {
    lassign [head_span $row $side] y1 y2
    set x [column_x $column]
    if {$column == 0} {
        rect metal1 $::ring_x1 $y1 $x $y2
    } else {
        rect metal1 $x $y1 $::ring_x2 $y2
    }
}

proc tie_to_ring_bottom {column} {
    set x [column_x $column]
    set half [expr {$::head_w / 2.0}]
    lassign [head_span 0 bot] y1 y2
    rect metal1 [expr {$x - $half}] $::ring_y1 [expr {$x + $half}] $y2
}

proc port_label {name index layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# A node goes up on m3 in the gap beside its column, so no m3 lies over a body.
set used_gaps {}
proc port_up {name index row side net column direction} {
    set gap [expr {2 * $column + $direction}]
    if {$gap in $::used_gaps} {
        error "$name needs a gap that is already taken"
    }
    lappend ::used_gaps $gap

    via_pad $row $side $net $column
    set x [column_x $column]
    set y [track_y $row $side $net]
    set gap_x [expr {$x + $direction * $::pitch_x / 2.0}]
    set pad_half [expr {$::pad_size / 2.0}]
    set line_half [expr {$::m3_w / 2.0}]
    square via2 $x $y $::via2_size
    square metal3 $x $y $::pad_size
    rect metal3 [expr {min($x, $gap_x)}] [expr {$y - $pad_half}] \
        [expr {max($x, $gap_x)}] [expr {$y + $pad_half}]
    rect metal3 [expr {$gap_x - $line_half}] [expr {$y - $pad_half}] \
        [expr {$gap_x + $line_half}] $::cell_top
    port_label $name $index metal3 [expr {$gap_x - $line_half}] \
        [expr {$::cell_top - $::m3_w}] [expr {$gap_x + $line_half}] $::cell_top
}

# SERIES LINKS
foreach net {r1 r2} {
    set previous {}
    foreach head $heads($net) {
        lassign $head row column entry exit
        if {$previous ne {}} {
            lassign $previous last_row last_column last_exit
            if {$last_row == $row} {
                link_m2 $row $entry $net $last_column $column
            } else {
                set inner [expr {$last_row == 0 ? "top" : "bot"}]
                if {$column != $last_column || $last_exit ne $inner} {
                    error "$net cannot change rows at column $column"
                }
                bridge $column
            }
        }
        set previous [list $row $column $exit]
    }
}

lassign [lindex $heads(r1) end] row column entry exit
if {$row != 0 || $exit ne "bot"} {
    error "R1 does not end on an outer head"
}
tie_to_ring_bottom $column

# DUMMIES
foreach row {0 1} {
    foreach column [list 0 [expr {$columns - 1}]] {
        tie_to_ring_side $row top $column
        tie_to_ring_side $row bot $column
    }
}

# PORTS
lassign [lindex $heads(r1) 0] row column entry exit
port_up src2 1 $row $entry r1 $column 1

# n3 goes up the gap on its left, because t31 takes the one on its right
lassign [lindex $heads(r2) 0] row column entry exit
port_up n3 2 $row $entry r2 $column -1

# Tap k is the exit head of R2 unit 49 + k, so each tap has a column of its own.
for {set tap 0} {$tap < 32} {incr tap} {
    lassign [lindex $heads(r2) [expr {48 + $tap}]] row column entry exit
    port_up t$tap [expr {$tap + 3}] $row $exit r2 $column 1
}

set half [expr {$ring_metal_w / 2.0}]
port_label vss 35 metal1 [expr {$ring_x1 + 1.0}] [expr {$ring_y2 - $half}] \
    [expr {$ring_x1 + 2.0}] [expr {$ring_y2 + $half}]

# OUTPUT
select top cell
puts "vtref_res bounding box: [lmap value [box values] {grid $value}] um"
file mkdir ../build/gds
gds write ../build/gds/vtref_res.gds
quit -noprompt

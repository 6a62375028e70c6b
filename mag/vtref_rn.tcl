# SIZES
if {![info exists env(VTREF_SIZES)]} {
    error "VTREF_SIZES is not set; it names the sizes.tcl written by gurvtr netlist"
}
source $env(VTREF_SIZES)
if {$rn_units < 1} {
    error "rn_units is $rn_units, but the string needs at least one unit"
}

# The kit draws the body 0.16 um shorter than l, and a body under 0.35 um
# breaks the xhigh_po rules.
if {$rn_l < 0.51 - 1e-9} {
    error "rn_l is $rn_l um, but the string's unit needs 0.51 um or more"
}

# GEOMETRY
# One row of straight units, unit k of the string in column k and a dummy in
# column 0 and in the last column.
set columns [expr {$rn_units + 2}]
set pitch_x 1.5

set track_start 0.4   ;# unit outline to the track centre
set track_w 0.3
set m1_pad 0.32
set via1_size 0.26
set via2_size 0.28
set pad_size 0.38
set m3_w 0.3

set ring_gap 1.0
set ring_diff_w 0.57
set ring_metal_w 0.37
set contact_w 0.17
set edge_overhang 0.5

# HELPERS
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc column_x {column} {
    return [expr {$column * $::pitch_x}]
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
cellname create vtref_rn
load vtref_rn
box values 0 0 0 0

# The kit generator shortens the drawn body by 0.08 um at each end, and the
# extractor adds 0.16 um back, so the unit extracts at exactly l.
set unit_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p69 \
    w 0.69 l $rn_l nx 1 m 1 guard 0]
cellname rename $unit_cell vtref_rn_unit

load vtref_rn_unit
units microns
select top cell
lassign [box values] unit_x1 unit_y1 unit_x2 unit_y2
box values $unit_x1 0 $unit_x2 $unit_y2
select area metal1
lassign [select bbox] head_x1 head_inner head_x2 head_outer
select clear
set unit_half_w $unit_x2
set unit_half_h $unit_y2
set head_w [expr {$head_x2 - $head_x1}]

set track_y [expr {$unit_half_h + $track_start}]
set stub_reach [expr {$track_y + $m1_pad / 2.0}]

# UNITS
load vtref_rn

proc place_unit {name column} {
    set x [column_x $column]
    box values [grid [expr {$x - $::unit_half_w}]] [grid [expr {-$::unit_half_h}]] \
        [grid [expr {$x + $::unit_half_w}]] [grid $::unit_half_h]
    getcell vtref_rn_unit
    identify $name
}

place_unit RND1 0
for {set unit 1} {$unit <= $rn_units} {incr unit} {
    place_unit RN_$unit $unit
}
place_unit RND2 [expr {$columns - 1}]

# GUARD RING
set ring_x1 [expr {-$unit_half_w - $ring_gap - $ring_diff_w / 2.0}]
set ring_x2 [expr {[column_x [expr {$columns - 1}]] + $unit_half_w + $ring_gap + $ring_diff_w / 2.0}]
set ring_y1 [expr {-$stub_reach - $ring_gap - $ring_diff_w / 2.0}]
set ring_y2 [expr {$stub_reach + $ring_gap + $ring_diff_w / 2.0}]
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

# STUBS
# Every head, dummies included, gets the same metal1 stub out to its track and
# a via1 on it, so every unit has the same metal at both ends.
set half_head [expr {$head_w / 2.0}]
for {set column 0} {$column < $columns} {incr column} {
    set x [column_x $column]
    foreach side {-1 1} {
        rect metal1 [expr {$x - $half_head}] [expr {$side * $head_inner}] \
            [expr {$x + $half_head}] [expr {$side * $stub_reach}]
        via1_at $x [expr {$side * $track_y}]
    }
}

# LINKS
# Unit k runs down from its top head for odd k and up for even k, so the link
# to unit k + 1 lies below the row for odd k and above it for even k. The
# string starts at the top head of unit 1. Both dummies and the last head of
# the string tie to the ring on metal2.
proc segment {x1 x2 side} {
    set y [expr {$side * $::track_y}]
    set half [expr {$::track_w / 2.0}]
    rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

for {set unit 1} {$unit < $rn_units} {incr unit} {
    segment [column_x $unit] [column_x [expr {$unit + 1}]] [expr {$unit % 2 ? -1 : 1}]
}

set end_side [expr {$rn_units % 2 ? -1 : 1}]
foreach side {-1 1} {
    segment $ring_x1 [column_x 0] $side
    via1_at $ring_x1 [expr {$side * $track_y}]
    set from [expr {$side == $end_side ? $rn_units : $columns - 1}]
    segment [column_x $from] $ring_x2 $side
    via1_at $ring_x2 [expr {$side * $track_y}]
}

# rn0 goes left along the top track to the gap beside the dummy and up to the top edge
set rn0_x [expr {[column_x 1] - $pitch_x / 2.0}]
segment $rn0_x [column_x 1] 1
via2_at $rn0_x $track_y
set half [expr {$m3_w / 2.0}]
rect metal3 [expr {$rn0_x - $half}] $track_y [expr {$rn0_x + $half}] $cell_top

# PORTS
proc port_label {name index layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

port_label rn0 1 metal3 [expr {$rn0_x - $half}] [expr {$cell_top - $m3_w}] \
    [expr {$rn0_x + $half}] $cell_top
# outside the contacts, where the ring is metal1 alone
port_label vss 2 metal1 [expr {$ring_x1 - $ring_metal_w / 2.0}] [expr {$ring_y1 + 1.0}] \
    [expr {$ring_x1 - $contact_w / 2.0}] [expr {$ring_y1 + 2.0}]

# OUTPUT
select top cell
puts "vtref_rn: $rn_units units of l $rn_l um and two dummies, ends at the [expr {$end_side > 0 ? "top" : "bottom"}]"
puts "vtref_rn bounding box: [lmap value [box values] {grid $value}] um"
gds write $env(GDS_OUT)
quit -noprompt

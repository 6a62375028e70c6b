# SIZES
if {![info exists env(VTREF_SIZES)]} {
    error "VTREF_SIZES is not set; it names the sizes.tcl written by gurvtr netlist"
}
source $env(VTREF_SIZES)
if {$p10_stack < 1} {
    error "p10_stack is $p10_stack, but P10 needs at least one unit"
}

# The kit centres each device on its origin and rounds an edge between grid
# points outwards, so a size that is an odd count of 5 nm steps is drawn one
# step larger and no longer matches the schematic.
foreach name {p10_w p10_l n8_w n8_l n9_w n9_l} {
    set value [set $name]
    if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
        error "$name is $value um, but the start-up layout takes multiples of 0.01 um only"
    }
}

# The m1 gate spine of the P10 stack runs over the channel of every unit but the
# first, between the source and drain columns, which the kit draws 0.03 um
# outside the gate. Below 0.52 um it would come closer than 0.14 um to them.
if {$p10_stack > 1 && $p10_l < 0.52} {
    error "p10_l is $p10_l um, but the gate spine of a P10 stack needs 0.52 um or more"
}

# GEOMETRY
set ring_half 0.205      ;# tap diffusion, li and m1 of every ring
set cut_half 0.085
set content_gap 0.3      ;# device outline or own metal to a ring's diffusion
set well_margin 0.2      ;# n-well beyond the n-tap ring
set well_gap 0.3         ;# n-well to the p-tap ring
set device_gap 0.4       ;# N8 outline to N9 outline
set poly_gap 0.4         ;# between the poly of stacked P10 units
set spine_half 0.15
set jumper_in 0.1        ;# jumper bar overlap into a source or drain column
set jumper_out 0.2
set stub_reach 0.46      ;# su stub beyond its column, room for the via pad
set track_half 0.13

set ports {a vcn su vdd vss}   ;# subckt order

# HELPERS
# Coordinates are in um, rounded to the 5 nm grid.
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# The centre is snapped first, or a via centred between grid points comes out
# 5 nm narrow and Magic draws no cut in it.
proc centred {layer x y half_x half_y} {
    set x [grid $x]
    set y [grid $y]
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Magic draws via1 as the 0.26 um enclosure of the cut, so the pads add the
# extra 0.03 um per side.
proc via1 {x y} {
    centred m1 $x $y 0.16 0.16
    centred m2 $x $y 0.16 0.16
    centred via1 $x $y 0.13 0.13
}

proc m2_track {x1 x2 y} {
    rect m2 $x1 [expr {$y - $::track_half}] $x2 [expr {$y + $::track_half}]
}

proc m2_riser {x y1 y2} {
    rect m2 [expr {$x - $::track_half}] $y1 [expr {$x + $::track_half}] $y2
}

proc ring {layers x1 y1 x2 y2} {
    foreach {layer half} $layers {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

proc tap_layers {diffusion contact} {
    return [list $diffusion $::ring_half $contact $::cut_half li $::ring_half mcon $::cut_half m1 $::ring_half]
}

# bounding box of layers under the box, clipped to it, in the loaded cell
proc area_bbox {layers x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select area $layers
    set bbox [select bbox]
    select clear
    return $bbox
}

# DEVICES
# The kit generator draws in internal units and shrinks its contacts below the
# rules when microns are set. A box must exist first, or Magic complains on
# stderr. Every device has its gate contacts on top only, so units can stack.
units internal
cellname create vtref_startup
load vtref_startup
box values 0 0 0 0

set device_options {nf 1 m 1 guard 0 topc 1 botc 0 polycov 100 viagate 100 viasrc 100 viadrn 100}
set cell(P10) [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $p10_w l $p10_l {*}$device_options]
set cell(N8) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w $n8_w l $n8_l {*}$device_options]
set cell(N9) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $n9_w l $n9_l {*}$device_options]
units microns

# The outline, the gate contact strip and the right-hand source or drain column
# of each device are read back from the kit's cell rather than assumed. The
# columns span the diffusion in y, below the strip, and the left column mirrors
# the right one.
foreach name {P10 N8 N9} {
    load $cell($name)
    select top cell
    lassign [box values] x1 y1 x2 y2
    set outline($name) [list $x1 $y1 $x2 $y2]
    lassign [area_bbox m1 -0.01 $y1 0.01 $y2] -> strip_y1 -> strip_y2
    lassign [area_bbox m1 0 $strip_y1 $x2 $strip_y2] -> -> strip_x2
    lassign [area_bbox m1 0 $y1 $x2 [expr {$strip_y1 - 0.01}]] column_x1 column_y1 column_x2 column_y2
    lassign [area_bbox poly,pc,pfet,nfet,nfetlvt $x1 $y1 $x2 $y2] -> poly_y1 -> poly_y2
    set strip($name) [list $strip_x2 $strip_y1 $strip_y2]
    set column($name) [list $column_x1 $column_y1 $column_x2 $column_y2]
    set poly($name) [list $poly_y1 $poly_y2]
}

proc outline {name index} {
    return [lindex $::outline($name) $index]
}

proc column_centre {name} {
    lassign $::column($name) x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# A via pad on a gate strip sits on the strip's lower edge and stands above
# it, so it keeps clear of the source and drain columns at any length.
proc gate_via {name x y} {
    lassign $::strip($name) -> y1
    via1 $x [expr {$y + $y1 + 0.16}]
    return [expr {$y + $y1 + 0.16}]
}

proc place {name instance x y} {
    lassign $::outline($name) x1 y1 x2 y2
    box values [grid [expr {$x + $x1}]] [grid [expr {$y + $y1}]] \
        [grid [expr {$x + $x2}]] [grid [expr {$y + $y2}]]
    getcell $::cell($name)
    identify $instance
}

# P10 STACK
# The units stack upwards from vdd to su, all drawn alike. Unit k and unit k + 1
# join through their right columns for even k and their left columns for odd k,
# so the chain snakes up without crossing itself.
lassign $poly(P10) poly_y1 poly_y2
set p10_pitch [expr {$poly_y2 - $poly_y1 + $poly_gap}]
lassign $column(P10) p10_inner p10_column_y1 p10_outer p10_column_y2
lassign $strip(P10) p10_strip_x2 p10_strip_y1 p10_strip_y2
set top_unit [expr {$p10_stack - 1}]
set top_y [expr {$top_unit * $p10_pitch}]

load vtref_startup
for {set unit 0} {$unit < $p10_stack} {incr unit} {
    place P10 P10_[expr {$p10_stack - $unit}] 0 [expr {$unit * $p10_pitch}]
}

proc p10_side {unit} {
    return [expr {$unit % 2 ? -1 : 1}]
}

# series jumpers
for {set unit 0} {$unit < $top_unit} {incr unit} {
    set side [p10_side $unit]
    set y1 [expr {$unit * $p10_pitch + $p10_column_y1}]
    set y2 [expr {($unit + 1) * $p10_pitch + $p10_column_y2}]
    rect m1 [expr {$side * ($p10_outer - $jumper_in)}] $y1 [expr {$side * ($p10_outer + $jumper_out)}] $y2
}

# gate spine
if {$p10_stack > 1} {
    rect m1 [expr {-$spine_half}] $p10_strip_y1 $spine_half [expr {$top_y + $p10_strip_y2}]
}

# su leaves the top unit on the side its chain ends
set su_side [p10_side $top_unit]
set su_y [expr {$top_y + ($p10_column_y1 + $p10_column_y2) / 2.0}]
set su_x [expr {$su_side * ($p10_outer + $stub_reach - 0.16)}]
rect m1 [expr {$su_side * $p10_inner}] [expr {$top_y + $p10_column_y1}] \
    [expr {$su_side * ($p10_outer + $stub_reach)}] [expr {$top_y + $p10_column_y2}]
via1 $su_x $su_y

set vcn_x [expr {$p10_strip_x2 - 0.16}]
set vcn_y [gate_via P10 $vcn_x $top_y]

# N-TAP RING AND N-WELL
set p10_half [expr {max([outline P10 2], $p10_outer + max($jumper_out, $stub_reach))}]
set ntap_x [expr {$p10_half + $content_gap + $ring_half}]
set ntap_y1 [expr {[outline P10 1] - $content_gap - $ring_half}]
set ntap_y2 [expr {$top_y + [outline P10 3] + $content_gap + $ring_half}]
set well_x [expr {$ntap_x + $ring_half + $well_margin}]
set well_y1 [expr {$ntap_y1 - $ring_half - $well_margin}]
set well_y2 [expr {$ntap_y2 + $ring_half + $well_margin}]

rect nwell [expr {-$well_x}] $well_y1 $well_x $well_y2
ring [tap_layers nsd nsc] [expr {-$ntap_x}] $ntap_y1 $ntap_x $ntap_y2

# vdd end of the stack to the ring
rect m1 [expr {-$ntap_x}] $p10_column_y1 [expr {-$p10_inner}] $p10_column_y2

# NMOS
# N8's gate strip stands level with the lower edge of P10's top strip, so the
# vcn pads line up and vcn runs straight across. N9 stands below N8, and both
# share one centre line.
set strip_x [expr {$well_x + $well_gap + $ring_half}]
set nmos_half [expr {max([outline N8 2], [outline N9 2])}]
set nmos_x [expr {$strip_x + $ring_half + $content_gap + $nmos_half}]
set n8_y [expr {$top_y + [lindex $strip(P10) 1] - [lindex $strip(N8) 1]}]
set n9_y [expr {$n8_y + [outline N8 1] - $device_gap - [outline N9 3]}]
place N8 N8 $nmos_x $n8_y
place N9 N9 $nmos_x $n9_y

# vss sources to the outer ring on the right. The strap is at most 1 um tall,
# because a long strap as tall as a wide
# device's column would count as wide metal and need 0.28 um to the gate pad.
set ptap_x2 [expr {$nmos_x + $nmos_half + $content_gap + $ring_half}]
foreach {name y} [list N8 $n8_y N9 $n9_y] {
    lassign $column($name) inner y1 outer y2
    set half [expr {min($y2 - $y1, 1.0) / 2.0}]
    set middle [expr {$y + ($y1 + $y2) / 2.0}]
    rect m1 [expr {$nmos_x + $inner}] [expr {$middle - $half}] $ptap_x2 [expr {$middle + $half}]
}

# drains and gates
lassign [column_centre N8] n8_column_x n8_column_y
set n8_drain_x [expr {$nmos_x - $n8_column_x}]
set n8_drain_y [expr {$n8_y + $n8_column_y}]
via1 $n8_drain_x $n8_drain_y
gate_via N8 $nmos_x $n8_y
set n9_gate_y [gate_via N9 $nmos_x $n9_y]
lassign [column_centre N9] n9_column_x n9_column_y
set a_x [expr {$nmos_x - $n9_column_x}]
set a_y [expr {$n9_y + $n9_column_y}]
via1 $a_x $a_y

# P-TAP RING
# The outer ring holds both groups, and the strip between the n-well and the
# NMOS closes a ring of its own around N8 and N9.
set ptap_x1 [expr {-$well_x - $well_gap - $ring_half}]
set ptap_y1 [expr {min($well_y1 - $well_gap, $n9_y + [outline N9 1] - $content_gap) - $ring_half}]
set ptap_y2 [expr {max($well_y2 + $well_gap, $n8_y + [outline N8 3] + $content_gap) + $ring_half}]
ring [tap_layers psd psc] $ptap_x1 $ptap_y1 $ptap_x2 $ptap_y2
foreach {layer half} [tap_layers psd psc] {
    rect $layer [expr {$strip_x - $half}] $ptap_y1 [expr {$strip_x + $half}] $ptap_y2
}

# M2 ROUTES
# su, vcn and a run on m2 over the rings to the right edge of the cell. su
# changes level over the p-tap strip, where no other m2 runs, because the top
# P10 column and N8's drain stand at different heights.
set edge_x [expr {$ptap_x2 + $ring_half}]
m2_track $su_x $strip_x $su_y
m2_riser $strip_x [expr {min($su_y, $n8_drain_y) - $track_half}] [expr {max($su_y, $n8_drain_y) + $track_half}]
m2_track $strip_x $edge_x $n8_drain_y
m2_riser $n8_drain_x $n9_gate_y $n8_drain_y

# The run to N9's gate is as tall as the via pads, because at a short N8 the
# riser and N9's gate pad would otherwise leave a notch narrower than the rule.
rect m2 [expr {$n8_drain_x - $track_half}] [expr {$n9_gate_y - 0.16}] \
    [expr {$nmos_x + 0.16}] [expr {$n9_gate_y + 0.16}]
m2_track $vcn_x $edge_x $vcn_y
m2_track $a_x $edge_x $a_y

# PORTS
proc port_label {net index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
}

# a, vcn and su at the right edge on m2, vdd and vss on the top of their rings
array set port_at [list a [list m2 $edge_x $a_y] vcn [list m2 $edge_x $vcn_y] su [list m2 $edge_x $n8_drain_y] \
    vdd [list m1 $ring_half $ntap_y2] vss [list m1 $ring_half $ptap_y2]]
set index 0
foreach net $ports {
    lassign $port_at($net) layer x y
    port_label $net [incr index] $layer [expr {$x - 2 * $ring_half}] [expr {$y - $track_half}] $x [expr {$y + $track_half}]
}

puts "vtref_startup: $p10_stack P10 units at [grid $p10_pitch] um pitch, su leaves on the [expr {$su_side > 0 ? "right" : "left"}]"

select top cell
gds write $env(GDS_OUT)
quit -noprompt

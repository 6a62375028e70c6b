# SIZES
if {![info exists env(VTREF_SIZES)]} {
    error "VTREF_SIZES is not set; it names the sizes.tcl written by gurvtr netlist"
}
source $env(VTREF_SIZES)

# GROUPS
# group: count, w, l, drain, gate, source
array set group [list \
    N4a [list 1 $n4a_w $n4a_l g vcn n1d] \
    N4 [list $n4_units $n4_w $n4_l a vcn n2d] \
    N3 [list $n3_units $n3_w $n3_l n3 n3 vss] \
    N5 [list 1 $n5_w $n5_l vcn vcn rn0] \
    N10 [list 1 $n10_w $n10_l a g n2d]]

# The kit centres each device on its origin and draws an edge that falls
# between grid points one step out, so an odd count of 5 nm steps would be
# drawn 5 nm larger than the netlist.
foreach name [lsort [array names group]] {
    lassign $group($name) count w l
    foreach size [list $w $l] {
        if {abs($size * 100.0 - round($size * 100.0)) > 1e-6} {
            error "$name is drawn at w $w um, l $l um, but the group takes multiples of 0.01 um only"
        }
    }
}

# N3 sits in the middle of the row with N4 split on either side, so the two
# outer N3 units see mirrored neighbours. N4a and N5 close the row, and the
# start-up bypass N10 sits beyond N4a.
set n4_left [expr {$n4_units / 2}]
set row [list {N10 N10} {N4a N4a}]
for {set unit 1} {$unit <= $n4_left} {incr unit} {
    lappend row [list N4_$unit N4]
}
for {set unit 1} {$unit <= $n3_units} {incr unit} {
    lappend row [list N3_$unit N3]
}
for {set unit [expr {$n4_left + 1}]} {$unit <= $n4_units} {incr unit} {
    lappend row [list N4_$unit N4]
}
lappend row {N5 N5}

set ports {a g n1d n2d n3 vcn rn0 vss}   ;# subckt order

# GEOMETRY
set unit_margin 0.5   ;# channel edge to unit edge, so 0.42 um between diffusions
set column_offset 0.145   ;# kit source and drain metal1, centre outside the gate
set column_half 0.115
set gate_column_half 0.14
set gate_bottom 0.16   ;# kit gate contact metal1 above the diffusion top
set gate_top 0.39

set track_pitch 0.5
set track_half 0.13
set track_start 0.5   ;# device to the first track centre
set pad_half 0.16
set via1_half 0.13
set via2_half 0.14
set via2_pad_half 0.19

set trunk_half 0.15
set trunk_pitch 0.8
set trunk_gap 0.8

set ring_gap 1.0
set ring_half 0.205
set cut_half 0.085
set tap_reach 14.5   ;# Magic grows each substrate contact by just under 15 um

# Source and drain nets run on tracks below the row, gate nets on tracks above.
set bottom_nets {}
set top_nets {}
foreach unit $row {
    lassign $group([lindex $unit 1]) count w l drain gate source
    foreach net [list $drain $source] {
        if {$net ni $bottom_nets} {
            lappend bottom_nets $net
        }
    }
    if {$gate ni $top_nets} {
        lappend top_nets $gate
    }
}

set widest 0.0
foreach name [array names group] {
    set widest [expr {max($widest, [lindex $group($name) 1])}]
}

proc track_y {side index} {
    if {$side eq "bottom"} {
        return [expr {-$::track_start - $index * $::track_pitch}]
    }
    return [expr {$::widest + $::gate_top + $::track_start + $index * $::track_pitch}]
}

set bottom_end [expr {[track_y bottom [expr {[llength $bottom_nets] - 1}]] - $pad_half}]
set top_end [expr {[track_y top [expr {[llength $top_nets] - 1}]] + $pad_half}]

# Channel centres along the row, the first at x = 0
set positions {}
set x 0.0
set previous {}
foreach unit $row {
    set l [lindex $group([lindex $unit 1]) 2]
    if {$previous ne {}} {
        set x [expr {$x + $previous / 2.0 + $l / 2.0 + 2 * $unit_margin}]
    }
    lappend positions $x
    set previous $l
}

proc unit_edge {index side} {
    set l [lindex $::group([lindex $::row $index 1]) 2]
    set x [lindex $::positions $index]
    return [expr {$x + $side * ($l / 2.0 + $::unit_margin)}]
}

set row_x1 [unit_edge 0 -1]
set row_x2 [unit_edge [expr {[llength $row] - 1}] 1]
set ring_x1 [expr {$row_x1 - $ring_gap - $ring_half}]
set ring_x2 [expr {$row_x2 + $ring_gap + $ring_half}]
set ring_y1 [expr {$bottom_end - $ring_gap - $ring_half}]
set ring_y2 [expr {$top_end + $ring_gap + $ring_half}]
set cell_top [expr {$ring_y2 + $ring_half}]

# LATCH-UP REACH
# The ring alone must reach every diffusion, either across or down.
proc span_reach {low high line1 line2} {
    set farthest 0.0
    set middle [expr {($line1 + $line2) / 2.0}]
    foreach point [list $low $high [expr {min(max($middle, $low), $high)}]] {
        set nearest [expr {min(abs($point - $line1), abs($point - $line2)) - $::cut_half}]
        set farthest [expr {max($farthest, $nearest)}]
    }
    return $farthest
}

foreach unit $row x $positions {
    lassign $group([lindex $unit 1]) count w l
    set half [expr {$l / 2.0 + 0.29}]
    set down [span_reach 0.0 $w $ring_y1 $ring_y2]
    set across [span_reach [expr {$x - $half}] [expr {$x + $half}] $ring_x1 $ring_x2]
    if {$down > $tap_reach && $across > $tap_reach} {
        error "[lindex $unit 0] lies [format %.2f [expr {min($down, $across)}]] um from the ring's contacts, beyond the $tap_reach um latch-up reach"
    }
}

# HELPERS
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc via1_at {x y} {
    centred metal1 $x $y $::pad_half $::pad_half
    centred via1 $x $y $::via1_half $::via1_half
    centred metal2 $x $y $::pad_half $::pad_half
}

proc via2_at {x y} {
    centred metal2 $x $y $::via2_pad_half $::via2_pad_half
    centred via2 $x $y $::via2_half $::via2_half
    centred metal3 $x $y $::via2_pad_half $::via2_pad_half
}

# DEVICES
# The kit generator draws in internal units and shrinks its contacts below the
# rules when microns are set, so every device is made first. A box must exist
# first, or Magic complains on stderr. Only the top gate contact is drawn, which
# leaves the space below the diffusion free for the source and drain columns.
units internal
cellname create vtref_nmos
load vtref_nmos
box values 0 0 0 0
foreach name [array names group] {
    lassign $group($name) count w l
    set device($name) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
        w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 polycov 100 viagate 100 \
        viasrc 100 viadrn 100]
}
units microns

# UNIT CELLS
# One cell a group, with its diffusion from y = 0 to w and its channel centred
# on x = 0. Every column runs across all tracks on its side, whether or not a
# via lands on it, so every unit has the same metal1 beside it.
foreach name [array names group] {
    lassign $group($name) count w l
    load $device($name)
    select top cell
    select clear
    select area ndiff
    lassign [select bbox] diffusion_x1 diffusion_y1
    select clear

    cellname create vtref_nmos_[string tolower $name]
    load vtref_nmos_[string tolower $name]
    box values 0 0 0 0
    getcell $device($name) child 0 0 parent [grid [expr {-($diffusion_x1 + $l / 2.0 + 0.29)}]] \
        [grid [expr {-$diffusion_y1}]]
    identify M
    foreach side {-1 1} {
        set x [expr {$side * ($l / 2.0 + $column_offset)}]
        rect metal1 [expr {$x - $column_half}] $bottom_end [expr {$x + $column_half}] $w
    }
    rect metal1 [expr {-$gate_column_half}] [expr {$w + $gate_bottom}] $gate_column_half $top_end
}

# ROW
# Units right of N3's centre have drain and source swapped, so the metal about
# N3 is mirrored as well as the devices.
set n3_places [lsearch -index 1 -all $row N3]
set n3_centre [expr {([lindex $positions [lindex $n3_places 0]] + [lindex $positions [lindex $n3_places end]]) / 2.0}]

load vtref_nmos
foreach unit $row x $positions {
    lassign $unit instance name
    lassign $group($name) count w l drain gate source
    if {$x > $n3_centre + 1e-6} {
        lassign [list $source $drain] drain source
    }
    box values 0 0 0 0
    getcell vtref_nmos_[string tolower $name] child 0 0 parent [grid $x] 0
    identify $instance
    via1_at [expr {$x - $l / 2.0 - $column_offset}] [track_y bottom [lsearch -exact $bottom_nets $drain]]
    via1_at [expr {$x + $l / 2.0 + $column_offset}] [track_y bottom [lsearch -exact $bottom_nets $source]]
    via1_at $x [track_y top [lsearch -exact $top_nets $gate]]
}
puts "vtref_nmos: row [join [lmap unit $row {lindex $unit 0}]], tracks below {$bottom_nets}, above {$top_nets}"

# GUARD RING
proc ring_layer {layer half} {
    set x1 [expr {$::ring_x1 - $half}]
    set x2 [expr {$::ring_x2 + $half}]
    set y1 [expr {$::ring_y1 - $half}]
    set y2 [expr {$::ring_y2 + $half}]
    rect $layer $x1 $y1 $x2 [expr {$::ring_y1 + $half}]
    rect $layer $x1 [expr {$::ring_y2 - $half}] $x2 $y2
    rect $layer $x1 $y1 [expr {$::ring_x1 + $half}] $y2
    rect $layer [expr {$::ring_x2 - $half}] $y1 $x2 $y2
}

foreach {layer half} [list psd $ring_half li $ring_half metal1 $ring_half psc $cut_half mcon $cut_half] {
    ring_layer $layer $half
}

# TRACKS AND TRUNKS
# Every net but vss leaves on a metal3 trunk beyond the right side of the ring.
# vss ends on both sides of the ring.
set trunk_nets [lmap net $ports {expr {$net eq "vss" ? [continue] : $net}}]
proc trunk_x {net} {
    set index [lsearch -exact $::trunk_nets $net]
    return [expr {$::ring_x2 + $::ring_half + $::trunk_gap + $index * $::trunk_pitch}]
}

foreach side {bottom top} {
    set nets [expr {$side eq "bottom" ? $bottom_nets : $top_nets}]
    foreach net $nets {
        set y [track_y $side [lsearch -exact $nets $net]]
        if {$net eq "vss"} {
            rect metal2 $ring_x1 [expr {$y - $track_half}] $ring_x2 [expr {$y + $track_half}]
            via1_at $ring_x1 $y
            via1_at $ring_x2 $y
            continue
        }
        set x [trunk_x $net]
        rect metal2 $row_x1 [expr {$y - $track_half}] $x [expr {$y + $track_half}]
        via2_at $x $y
    }
}

foreach net $trunk_nets {
    set lowest {}
    foreach side {bottom top} {
        set nets [expr {$side eq "bottom" ? $bottom_nets : $top_nets}]
        set index [lsearch -exact $nets $net]
        if {$index >= 0} {
            set y [track_y $side $index]
            set lowest [expr {$lowest eq {} ? $y : min($lowest, $y)}]
        }
    }
    if {$lowest eq {}} {
        error "net $net reaches no track"
    }
    set x [trunk_x $net]
    rect metal3 [expr {$x - $trunk_half}] [expr {$lowest - $via2_pad_half}] [expr {$x + $trunk_half}] $cell_top
}

# PORTS
proc port_label {name index layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make $index
}

set index 0
foreach net $ports {
    incr index
    if {$net eq "vss"} {
        port_label vss $index metal1 [expr {$ring_x1 - $ring_half}] [expr {$ring_y1 + 1.0}] \
            [expr {$ring_x1 + $ring_half}] [expr {$ring_y1 + 2.0}]
        continue
    }
    set x [trunk_x $net]
    port_label $net $index metal3 [expr {$x - $trunk_half}] [expr {$cell_top - 2 * $trunk_half}] \
        [expr {$x + $trunk_half}] $cell_top
}

# OUTPUT
select top cell
puts "vtref_nmos bounding box: [lmap value [box values] {grid $value}] um"
gds write $env(GDS_OUT)
quit -noprompt

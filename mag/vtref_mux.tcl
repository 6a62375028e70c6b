# SIZES
if {![info exists env(VTREF_SIZES)]} {
    error "VTREF_SIZES is not set; it names the sizes.tcl written by gurvtr netlist"
}
source $env(VTREF_SIZES)
if {$taps != 32} {
    error "the mux is a tree of five levels and takes 32 taps, not $taps"
}

# TAP ORDER
# The inputs enter at the bottom edge in the order and at the spacing of the
# resistor array's ports, so the top cell joins them with straight metal3.
source [file join [file dirname [info script]] vtref_taps.tcl]
set levels 5
set input_gaps {}
for {set tap 0} {$tap < $taps} {incr tap} {
    lappend input_gaps $signal_gap(t$tap)
}
set first_gap [tcl::mathfunc::min {*}$input_gaps]
set input_x [lmap gap $input_gaps {expr {($gap - $first_gap) * $pitch_x}}]
set input_span [tcl::mathfunc::max {*}$input_x]

# GEOMETRY
set column_pitch $pitch_x
set strip_offset 0.4      ;# column centre to the source and drain metal2 strips
set strip_w 0.3
set m1_pad 0.32
set via1_size 0.26
set via2_size 0.28
set pad_size 0.38
set track_w 0.26          ;# metal1 select tracks
set track_pitch 0.5
set channel_w 0.3         ;# metal3 between levels
set channel_pitch 0.7
set route_pitch 0.52      ;# metal2 tracks of the input channel
set route_space 0.75      ;# least centre distance between segment ends on one track
set lead_w 0.17
set mcon_size 0.17

set ring_diff_w 0.57
set ring_metal_w 0.37
set contact_w 0.17
set ring_step 1.0         ;# p-tap ring to n-tap ring, centre to centre
set well_margin 0.465     ;# ring centre line to the well edge
set trunk_w 0.4
set trim_pitch 0.6

# DEVICES
# The kit generator draws in internal units and shrinks its contacts below the
# rules when microns are set, so the devices are made first. Each gate contact
# is on li only and faces the select tracks: below the NMOS, above the PMOS.
units internal
cellname create vtref_mux
load vtref_mux
box values 0 0 0 0

proc make_device {name type w l contact} {
    load vtref_mux
    box values 0 0 0 0
    set cell [magic::gencell_makecell sky130::$type w $w l $l nf 1 m 1 guard 0 \
        topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}] \
        viagate 0 viasrc 100 viadrn 100]
    cellname rename $cell $name
}

make_device vtref_mux_tgn sky130_fd_pr__nfet_01v8_lvt $mux_n_w $mux_n_l bottom
make_device vtref_mux_tgp sky130_fd_pr__pfet_01v8_lvt $mux_p_w $mux_p_l top
make_device vtref_mux_invn sky130_fd_pr__nfet_01v8 $inv_w $inv_l bottom
make_device vtref_mux_invp sky130_fd_pr__pfet_01v8 $inv_w $inv_l top

# Gate contact, diffusion, poly and source and drain metal1 of each device, in
# its own coordinates. A device must keep 0.27 um of diffusion and 0.14 um of
# metal1 spacing to its neighbours, and its 0.23 um source and drain metal1
# must reach the via pads of the strips.
units microns
proc layer_bbox {layer} {
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    return $bbox
}

set widest 0.0
foreach {name diffusion} {vtref_mux_tgn ndiffusion vtref_mux_tgp pdiffusion
        vtref_mux_invn ndiffusion vtref_mux_invp pdiffusion} {
    load $name
    select top cell
    lassign [layer_bbox pc] x1 y1 x2 y2
    set device($name,contact) [expr {($y1 + $y2) / 2.0}]
    lassign [layer_bbox $diffusion] x1 y1 x2 y2
    set device($name,diffusion) [list $y1 $y2]
    set diffusion_half $x2
    set widest [expr {max($widest, $diffusion_half)}]
    lassign [layer_bbox poly] x1 y1 x2 y2
    set device($name,poly) [list $y1 $y2]
    lassign [layer_bbox m1] x1 y1 x2 y2
    set device($name,middle) [expr {($y1 + $y2) / 2.0}]
    if {$diffusion_half > ($column_pitch - 0.27) / 2.0 || $x2 > ($column_pitch - 0.14) / 2.0
            || $x2 - 0.23 > $strip_offset + $m1_pad / 2.0 || $x2 < $strip_offset - $m1_pad / 2.0} {
        error "$name is too wide for the [format %.2f $column_pitch] um column"
    }
}

# DRAWING HELPERS
# Coordinates are in um, rounded to the 5 nm grid.
proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hline {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via1_at {x y} {
    square metal1 $x $y $::m1_pad
    square via1 $x $y $::via1_size
    square metal2 $x $y $::m1_pad
}

proc via2_at {x y} {
    square via2 $x $y $::via2_size
    square metal2 $x $y $::pad_size
    square metal3 $x $y $::pad_size
}

# li lead from a gate contact to an mcon on a metal1 track
proc gate_lead {x contact_y track_y} {
    set reach [expr {$::mcon_size / 2.0 + 0.08}]
    if {$track_y < $contact_y} {
        vline li $x [expr {$track_y - $reach}] $contact_y $::lead_w
    } else {
        vline li $x $contact_y [expr {$track_y + $reach}] $::lead_w
    }
    square mcon $x $track_y $::mcon_size
}

proc place_device {name instance x contact_y} {
    set y [expr {$contact_y - $::device($name,contact)}]
    box values 0 0 0 0
    getcell $name child 0 0 parent [grid $x]um [grid $y]um
    identify $instance
}

proc device_middle {name contact_y} {
    return [expr {$contact_y - $::device($name,contact) + $::device($name,middle)}]
}

# TREE
# Node (level, index) is the mux2 whose output is m<level>_<index>, or vref at
# the last level. Its children are the taps 2 index and 2 index + 1 at level 0,
# or the nodes (level - 1, 2 index) and (level - 1, 2 index + 1). Each node takes
# a block of columns with its children side by side, and its two gates stand on
# the columns either side of the boundary between them. Those columns differ
# from level to level, so levels 1 to 4 share one row.
proc subtree_x {level index} {
    set count [expr {1 << ($level + 1)}]
    set sum 0.0
    for {set tap [expr {$index * $count}]} {$tap < ($index + 1) * $count} {incr tap} {
        set sum [expr {$sum + [lindex $::input_x $tap]}]
    }
    return [expr {$sum / $count}]
}

proc child_x {level index child} {
    if {$level == 0} {
        return [lindex $::input_x [expr {2 * $index + $child}]]
    }
    return [subtree_x [expr {$level - 1}] [expr {2 * $index + $child}]]
}

proc node_net {level index} {
    if {$level == $::levels - 1} {
        return vref
    }
    return m${level}_$index
}

proc child_net {level index child} {
    if {$level == 0} {
        return t[expr {2 * $index + $child}]
    }
    return [node_net [expr {$level - 1}] [expr {2 * $index + $child}]]
}

# tg: level, column, child, input net, output net
proc place_node {level index start} {
    set left $::flip($level,$index)
    set half [expr {1 << $level}]
    foreach child [list $left [expr {1 - $left}]] column [list [expr {$start + $half - 1}] [expr {$start + $half}]] \
            block [list $start [expr {$start + $half}]] {
        lappend ::tgs [list $level $column $child [child_net $level $index $child] [node_net $level $index]]
        if {$level == 0} {
            set ::leaf_column([expr {2 * $index + $child}]) $column
        } else {
            place_node [expr {$level - 1}] [expr {2 * $index + $child}] $block
        }
    }
}

set column_count [expr {1 << $levels}]
proc column_x {column} {
    return [expr {$::tree_x0 + $column * $::column_pitch}]
}

# INPUT CHANNEL
# Tap k rises on metal3 from the bottom edge to its metal2 track and leaves it on
# metal1 up to the source strip of its level-0 gate. Tracks are taken left edge
# first, so their count is the greatest overlap of the spans.
proc route_inputs {} {
    set segments {}
    set length 0.0
    for {set tap 0} {$tap < $::taps} {incr tap} {
        set from [lindex $::input_x $tap]
        set to [expr {[column_x $::leaf_column($tap)] - $::strip_offset}]
        lappend segments [list [expr {min($from, $to)}] [expr {max($from, $to)}] $tap]
        set length [expr {$length + abs($to - $from)}]
    }
    set ends {}
    foreach segment [lsort -real -index 0 $segments] {
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $::route_space > [lindex $segment 0] + 1e-6} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends [lindex $segment 1]
        } else {
            lset ends $track [lindex $segment 1]
        }
        set ::route_track([lindex $segment 2]) $track
    }
    return [list [llength $ends] $length]
}

proc plan_tree {} {
    set ::tgs {}
    place_node [expr {$::levels - 1}] 0 0
    return [route_inputs]
}

proc better {cost best} {
    lassign $cost tracks length
    lassign $best best_tracks best_length
    return [expr {$tracks < $best_tracks || ($tracks == $best_tracks && $length < $best_length - 1e-6)}]
}

# The child whose taps enter further left starts on the left. Single flips that
# save a track, or wire at the same count, are then kept, for a few offsets of
# the tree about the centre of the inputs.
set centre_x0 [expr {round(($input_span - ($column_count - 1) * $column_pitch) / 2.0 / 0.75) * 0.75}]
set best_plan {}
foreach shift {0 -1 1 -2 2} {
    set tree_x0 [grid [expr {$centre_x0 + $shift * 0.75}]]
    for {set level 0} {$level < $levels} {incr level} {
        for {set index 0} {$index < (1 << ($levels - 1 - $level))} {incr index} {
            set flip($level,$index) [expr {[child_x $level $index 1] < [child_x $level $index 0] ? 1 : 0}]
        }
    }
    set cost [plan_tree]
    set improved 1
    while {$improved} {
        set improved 0
        foreach node [lsort [array names flip]] {
            set flip($node) [expr {1 - $flip($node)}]
            set trial [plan_tree]
            if {[better $trial $cost]} {
                set cost $trial
                set improved 1
            } else {
                set flip($node) [expr {1 - $flip($node)}]
            }
        }
    }
    if {$best_plan eq {} || [better $cost [lindex $best_plan 0]]} {
        set best_plan [list $cost $tree_x0 [array get flip]]
    }
}
lassign $best_plan cost tree_x0 flips
array set flip $flips
lassign [plan_tree] route_count

# ROWS
# Row 0 holds level 0 and row 1 levels 1 to 4. In each row the NMOS stand in a
# p-tap ring with their select tracks below them, and above them the PMOS in an
# n-well with an n-tap ring and their select tracks above. Nearest the devices
# come tb and then ts of the row's first level, then those of the next. The trim
# input of a level takes its ts track beside that level's first inverter.
set row_levels {{0} {1 2 3 4}}

# gate contact centre to the nearest edge a tap ring may take, past the
# diffusion (0.27 um) and the poly (0.055 um)
set n_clear -Inf
foreach name {vtref_mux_tgn vtref_mux_invn} {
    lassign $device($name,diffusion) low high
    lassign $device($name,poly) poly_low poly_high
    set n_clear [expr {max($n_clear, $high - $device($name,contact) + 0.27,
        $poly_high - $device($name,contact) + 0.055)}]
}
set p_clear -Inf
foreach name {vtref_mux_tgp vtref_mux_invp} {
    lassign $device($name,diffusion) low high
    lassign $device($name,poly) poly_low poly_high
    set p_clear [expr {max($p_clear, $device($name,contact) - $low + 0.3,
        $device($name,contact) - $poly_low + 0.055)}]
}
set ring_half [expr {$ring_diff_w / 2.0}]
set ring_side [expr {ceil(($widest + 0.27 + $ring_half) * 20.0) / 20.0}]   ;# outer column to the ring centre line

proc track_index {levels level kind} {
    return [expr {2 * [lsearch -exact $levels $level] + ($kind eq "ts" ? 1 : 0)}]
}

# The ring centre lines stand 0.55 um beyond the outer select track, and each
# gate contact 0.4 um beyond the inner one.
proc row_plan {y0 levels} {
    set count [expr {2 * [llength $levels]}]
    set plan [dict create y0 $y0 levels $levels]
    set p_ring_bottom [expr {$y0 + 0.5}]
    set n_contact [expr {$p_ring_bottom + 0.55 + ($count - 1) * $::track_pitch + 0.4}]
    for {set track 0} {$track < $count} {incr track} {
        dict set plan n_track$track [expr {$n_contact - 0.4 - $track * $::track_pitch}]
    }
    set p_ring_top [expr {$n_contact + $::n_clear + $::ring_half + 0.1}]
    set n_ring_bottom [expr {$p_ring_top + $::ring_step}]
    set p_contact [expr {$n_ring_bottom + $::ring_half + $::p_clear}]
    for {set track 0} {$track < $count} {incr track} {
        dict set plan p_track$track [expr {$p_contact + 0.4 + $track * $::track_pitch}]
    }
    set n_ring_top [expr {$p_contact + 0.4 + ($count - 1) * $::track_pitch + 0.55}]
    foreach level $levels {
        dict set plan channel$level [expr {$n_ring_top + 0.55 + ($level - [lindex $levels 0]) * $::channel_pitch}]
    }
    dict set plan next [expr {$n_ring_top + 0.55}]
    return [dict merge $plan [dict create p_ring_bottom $p_ring_bottom n_contact $n_contact \
        p_ring_top $p_ring_top n_ring_bottom $n_ring_bottom p_contact $p_contact n_ring_top $n_ring_top]]
}

set route_top -0.55
# the lowest input's metal3 must still meet the minimum area of 0.24 um2
set input_bottom [expr {$route_top - ($route_count - 1) * $route_pitch - 0.7}]
set y0 0.0
set row_count [llength $row_levels]
for {set index 0} {$index < $row_count} {incr index} {
    set row($index) [row_plan $y0 [lindex $row_levels $index]]
    foreach level [lindex $row_levels $index] {
        set row_of($level) $index
        set channel($level) [dict get $row($index) channel$level]
    }
    set y0 [dict get $row($index) next]
}
set vref_y $channel([expr {$levels - 1}])

proc route_y {track} {
    return [expr {$::route_top - $track * $::route_pitch}]
}

set inverter_count [expr {2 * [tcl::mathfunc::max {*}[lmap levels_here $row_levels {llength $levels_here}]]}]
set ring_x1 [expr {[column_x 0] - $inverter_count * $column_pitch - $ring_side}]
set ring_x2 [expr {[column_x [expr {$column_count - 1}]] + $ring_side}]
set right_edge [expr {max($ring_x2 + $ring_half, $input_span + $pad_size)}]
set vss_x [expr {$right_edge + 0.6}]
set vdd_x [expr {$vss_x + 0.8}]

# DEVICES AND STRIPS
# Each transmission gate stands in one column. Its sources join on the left
# metal2 strip, which runs to the gate's input, and its drains on the right
# strip, which runs up to the channel of its level.
load vtref_mux

# NMOS and PMOS select of the gate passing child 0 or 1
proc gate_tracks {child} {
    return [expr {$child == 0 ? {tb ts} : {ts tb}}]
}

set count 0
foreach tg $tgs {
    lassign $tg level column child input output
    set plan $row($row_of($level))
    set levels_here [dict get $plan levels]
    set x [column_x $column]
    incr count
    place_device vtref_mux_tgn TN$count $x [dict get $plan n_contact]
    place_device vtref_mux_tgp TP$count $x [dict get $plan p_contact]
    lassign [gate_tracks $child] n_kind p_kind
    gate_lead $x [dict get $plan n_contact] [dict get $plan n_track[track_index $levels_here $level $n_kind]]
    gate_lead $x [dict get $plan p_contact] [dict get $plan p_track[track_index $levels_here $level $p_kind]]

    set n_middle [device_middle vtref_mux_tgn [dict get $plan n_contact]]
    set p_middle [device_middle vtref_mux_tgp [dict get $plan p_contact]]
    set a_x [expr {$x - $strip_offset}]
    set b_x [expr {$x + $strip_offset}]
    foreach y [list $n_middle $p_middle] {
        via1_at $a_x $y
        via1_at $b_x $y
    }
    vline metal2 $b_x $n_middle $channel($level) $strip_w
    via2_at $b_x $channel($level)
    if {$level == 0} {
        # the input leaves its metal1 riser at the foot of the strip
        set tap [string range $input 1 end]
        set y [route_y $route_track($tap)]
        vline metal2 $a_x [dict get $plan y0] $p_middle $strip_w
        via1_at $a_x [dict get $plan y0]
        vline metal1 $a_x $y [dict get $plan y0] $m1_pad
        via1_at $a_x $y
    } elseif {$level == [lindex $levels_here 0]} {
        vline metal2 $a_x [dict get $plan y0] $p_middle $strip_w
        via2_at $a_x [dict get $plan y0]
    } else {
        set y $channel([expr {$level - 1}])
        vline metal2 $a_x $n_middle $y $strip_w
        via2_at $a_x $y
    }
}
puts "vtref_mux: [llength $tgs] transmission gates, $route_count input tracks"

# INVERTERS
# Each level has its own pair at the left end of its row: trim<level> to tb,
# then tb to ts, which drive the select tracks to the right.
proc inverter {plan level kind x gate_kind out_kind} {
    set levels [dict get $plan levels]
    set gate_track [track_index $levels $level $gate_kind]
    set out_track [track_index $levels $level $out_kind]
    place_device vtref_mux_invn IN${kind}$level $x [dict get $plan n_contact]
    place_device vtref_mux_invp IP${kind}$level $x [dict get $plan p_contact]
    gate_lead $x [dict get $plan n_contact] [dict get $plan n_track$gate_track]
    gate_lead $x [dict get $plan p_contact] [dict get $plan p_track$gate_track]
    set n_middle [device_middle vtref_mux_invn [dict get $plan n_contact]]
    set p_middle [device_middle vtref_mux_invp [dict get $plan p_contact]]
    set a_x [expr {$x - $::strip_offset}]
    set b_x [expr {$x + $::strip_offset}]
    foreach y [list $n_middle $p_middle] {
        via1_at $a_x $y
        via1_at $b_x $y
    }

    # sources to the rings, drains to their tracks
    vline metal2 $a_x [dict get $plan p_ring_bottom] $n_middle $::strip_w
    via1_at $a_x [dict get $plan p_ring_bottom]
    vline metal2 $a_x $p_middle [dict get $plan n_ring_top] $::strip_w
    via1_at $a_x [dict get $plan n_ring_top]
    vline metal2 $b_x [dict get $plan n_track$out_track] [dict get $plan p_track$out_track] $::strip_w
    via1_at $b_x [dict get $plan n_track$out_track]
    via1_at $b_x [dict get $plan p_track$out_track]
}

for {set index 0} {$index < $row_count} {incr index} {
    set plan $row($index)
    set levels_here [dict get $plan levels]
    set x [expr {[column_x 0] - 2 * [llength $levels_here] * $column_pitch}]
    set trim_x [expr {$ring_x1 - 0.6}]
    foreach level $levels_here {
        set b_x $x
        set s_x [expr {$x + $column_pitch}]
        set x [expr {$x + 2 * $column_pitch}]
        inverter $plan $level b $b_x ts tb
        inverter $plan $level s $s_x tb ts

        # select tracks
        set last -Inf
        foreach tg $tgs {
            if {[lindex $tg 0] == $level} {
                set last [expr {max($last, [column_x [lindex $tg 1]])}]
            }
        }
        set end [expr {$last + $mcon_size / 2.0 + 0.06}]
        set start(tb) [expr {$b_x + $strip_offset - $m1_pad / 2.0}]
        set start(ts) [expr {$s_x + $strip_offset - $m1_pad / 2.0}]
        foreach kind {tb ts} {
            set track [track_index $levels_here $level $kind]
            hline metal1 $start($kind) $end [dict get $plan n_track$track] $track_w
            hline metal1 $start($kind) $end [dict get $plan p_track$track] $track_w
        }

        # trim input, out through the left side of both rings
        set track [track_index $levels_here $level ts]
        set stub_end [expr {$b_x + $mcon_size / 2.0 + 0.06}]
        foreach side {n p} {
            set y [dict get $plan ${side}_track$track]
            hline metal1 $trim_x $stub_end $y $track_w
            via1_at $trim_x $y
        }
        set trim_at($level) [list $trim_x [dict get $plan n_track$track] [dict get $plan p_track$track]]
        vline metal2 $trim_x [dict get $plan n_track$track] [dict get $plan p_track$track] $strip_w
        set trim_x [expr {$trim_x - $trim_pitch}]
    }
}

# CHANNELS
# Above each row one metal3 track a level joins the outputs of each node to the
# gate of the level above that takes it. Sibling nodes hold separate blocks of
# columns, so one track serves a whole level.
foreach tg $tgs {
    lassign $tg level column child input output
    lappend reach($output) [expr {[column_x $column] + $strip_offset}]
    if {$level > 0} {
        lappend reach($input) [expr {[column_x $column] - $strip_offset}]
    }
}
foreach net [array names reach] {
    if {$net eq "vref"} {
        set level [expr {$levels - 1}]
    } else {
        scan $net m%d_%d level index
    }
    hline metal3 [tcl::mathfunc::min {*}$reach($net)] [tcl::mathfunc::max {*}$reach($net)] \
        $channel($level) $channel_w
}

# INPUT TRACKS
for {set tap 0} {$tap < $taps} {incr tap} {
    set y [route_y $route_track($tap)]
    set from [lindex $input_x $tap]
    set to [expr {[column_x $leaf_column($tap)] - $strip_offset}]
    # as wide as the via pads, which leave no notch however close they come
    hline metal2 $from $to $y $pad_size
    via2_at $from $y
    vline metal3 $from $input_bottom $y $channel_w
}

# RINGS
# The left sides carry no metal1, so the trim stubs pass over them on metal1.
proc ring {x1 y1 x2 y2 diffusion contact} {
    foreach {layer width} [list $diffusion $::ring_diff_w li $::ring_metal_w $contact $::contact_w] {
        set half [expr {$width / 2.0}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    foreach {layer width} [list metal1 $::ring_metal_w mcon $::contact_w] {
        set half [expr {$width / 2.0}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

for {set index 0} {$index < $row_count} {incr index} {
    set plan $row($index)
    set p_bottom [dict get $plan p_ring_bottom]
    set p_top [dict get $plan p_ring_top]
    set n_bottom [dict get $plan n_ring_bottom]
    set n_top [dict get $plan n_ring_top]
    ring $ring_x1 $p_bottom $ring_x2 $p_top psd psc
    ring $ring_x1 $n_bottom $ring_x2 $n_top nsd nsc
    rect nwell [expr {$ring_x1 - $well_margin}] [expr {$n_bottom - $well_margin}] \
        [expr {$ring_x2 + $well_margin}] [expr {$n_top + $well_margin}]

    # rings to the supply trunks
    set y [expr {($p_bottom + $p_top) / 2.0}]
    hline metal1 $ring_x2 $vss_x $y $ring_metal_w
    via1_at $vss_x $y
    set y [expr {($n_bottom + $n_top) / 2.0}]
    hline metal1 $ring_x2 $vdd_x $y $ring_metal_w
    via1_at $vdd_x $y
}

set trunk_bottom [expr {[dict get $row(0) p_ring_bottom] - $ring_metal_w / 2.0}]
set trunk_top [dict get $row([expr {$row_count - 1}]) n_ring_top]
vline metal2 $vss_x $trunk_bottom $trunk_top $trunk_w
vline metal2 $vdd_x $trunk_bottom $trunk_top $trunk_w

# PORTS
proc port_label {name index layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make $index
}

set half [expr {$channel_w / 2.0}]
for {set tap 0} {$tap < $taps} {incr tap} {
    set x [lindex $input_x $tap]
    port_label t$tap [expr {$tap + 1}] metal3 [expr {$x - $half}] $input_bottom \
        [expr {$x + $half}] [expr {$input_bottom + $channel_w}]
}
set index $taps
for {set level 0} {$level < $levels} {incr level} {
    lassign $trim_at($level) x low high
    set y [expr {($low + $high) / 2.0}]
    port_label trim$level [incr index] metal2 [expr {$x - $strip_w / 2.0}] [expr {$y - 0.5}] \
        [expr {$x + $strip_w / 2.0}] [expr {$y + 0.5}]
}
set x [expr {([tcl::mathfunc::min {*}$reach(vref)] + [tcl::mathfunc::max {*}$reach(vref)]) / 2.0}]
port_label vref [incr index] metal3 [expr {$x - 0.5}] [expr {$vref_y - $half}] \
    [expr {$x + 0.5}] [expr {$vref_y + $half}]
set half [expr {$trunk_w / 2.0}]
set y [expr {($trunk_bottom + $trunk_top) / 2.0}]
port_label vdd [incr index] metal2 [expr {$vdd_x - $half}] [expr {$y - 0.5}] [expr {$vdd_x + $half}] [expr {$y + 0.5}]
port_label vss [incr index] metal2 [expr {$vss_x - $half}] [expr {$y - 0.5}] [expr {$vss_x + $half}] [expr {$y + 0.5}]

# OUTPUT
select top cell
puts "vtref_mux bounding box: [lmap value [box values] {grid $value}] um"
gds write $env(GDS_OUT)
quit -noprompt

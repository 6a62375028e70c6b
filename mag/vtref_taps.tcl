# PLACEMENT
# Each column holds two units of one chain in series, one in each row, so every
# full column is centred on the channel between the rows. R2 runs from n3 up
# through its lower columns to t0, which falls on the bridge of the first tap
# column, and on through the tap columns to t31.
set r1_columns [expr {$r1_units / 2}]
set lower_columns [expr {($r2_base_units - 1) / 2}]
set tap_count [expr {$taps / 2}]
set active [expr {$r1_columns + $lower_columns + $tap_count}]
set columns [expr {$active + 2}]
set below_t0 $r2_base_units
set pitch_x 1.5   ;# um between columns, and so between the ports at the top edge

# Places are kept as doubled offsets from the centre of the array, so they stay
# whole numbers when the centre falls in a gap (an even count of columns).
proc column_of {offset} {
    return [expr {($offset + $::columns - 1) / 2}]
}

set places {}
for {set column 1} {$column < $columns - 1} {incr column} {
    lappend places [expr {2 * $column - ($columns - 1)}]
}

# Tap columns take every other place from the centre outwards, first one left
# of the centre and then two at a time on alternate sides, so the section is
# back on the centre after every even number of them. They alternate with other
# columns because each of their 32 taps needs a riser gap close by. With an even
# count of columns the two places at the centre are left to R1 and R2, because
# tap columns there would leave the 32 taps only 31 gaps to rise in.
set first [expr {$columns % 2 ? 2 : 3}]
set tap_places {}
for {set step 0} {$step < $tap_count / 2} {incr step} {
    set offset [expr {$first + 4 * $step}]
    if {$step % 2} {
        lappend tap_places $offset [expr {-$offset}]
    } else {
        lappend tap_places [expr {-$offset}] $offset
    }
}
set free [lmap offset $places {expr {$offset in $tap_places ? [continue] : $offset}}]

# R1 and the lower columns of R2 take mirror places about the centre. With an
# odd count of columns the chain with an odd count of columns holds the centre
# one. With an even count and both chains odd, each holds one of the two places
# at the centre, which leaves R1's centroid a fraction of a pitch off it.
set r1_places {}
set lower_places {}
set odd_r1 [expr {$r1_columns % 2}]
set odd_lower [expr {$lower_columns % 2}]
if {$columns % 2} {
    if {$odd_r1} {
        lappend r1_places 0
    } else {
        lappend lower_places 0
    }
} elseif {$odd_r1 && $odd_lower} {
    lappend r1_places 1
    lappend lower_places -1
}

# R1 spreads evenly over the width of the array: each place on the right goes to
# the free place nearest its share of the width, nearer the centre on a tie.
# The outermost pair must lie beyond the tap columns, because the taps use every
# riser gap among them and src2 rises beside R1's first column.
set taken [concat $r1_places $lower_places]
set right [lsort -integer [lmap offset $free {expr {$offset > 0 && $offset ni $taken ? $offset : [continue]}}]]
set tap_edge [tcl::mathfunc::max {*}$tap_places]
set shares [expr {$r1_columns / 2}]
for {set share 1} {$share <= $shares} {incr share} {
    set target [expr {($share - ($r1_columns % 2 ? 0.0 : 0.5)) * 2.0 * $active / $r1_columns}]
    set best {}
    foreach offset $right {
        if {$share == $shares && $offset < $tap_edge} {
            continue
        }
        if {$best eq {} || abs($offset - $target) < abs($best - $target) - 1e-9} {
            set best $offset
        }
    }
    if {$best eq {}} {
        error "no place is left for R1 beyond the tap columns"
    }
    lappend r1_places $best [expr {-$best}]
    set index [lsearch -exact $right $best]
    set right [lreplace $right $index $index]
}
set lower_places [concat $lower_places [lmap offset $free {
    expr {$offset in $r1_places || $offset in $lower_places ? [continue] : $offset}
}]]

if {[llength $r1_places] != $r1_columns || [llength $lower_places] != $lower_columns} {
    error "R1 and R2 below t0 hold [llength $r1_places] and [llength $lower_places] columns, not $r1_columns and $lower_columns"
}

# CHAIN ORDER
# R1 runs from left to right. R2 runs through the left half of its lower columns
# inwards from n3, then the right half outwards, then the tap columns.
set chain(r1) [lsort -integer [lmap offset $r1_places {column_of $offset}]]
set tap_columns [lmap offset $tap_places {column_of $offset}]
set left [lsort -integer [lmap offset $lower_places {expr {$offset < 0 ? [column_of $offset] : [continue]}}]]
set right [lsort -integer [lmap offset $lower_places {expr {$offset >= 0 ? [column_of $offset] : [continue]}}]]
set chain(r2) [concat $left $right $tap_columns]

if {$below_t0 != 2 * [llength $left] + 2 * [llength $right] + 1} {
    error "t0 does not fall in the first tap column"
}

# An odd chain column runs up from row 0 and an even one down from row 1, so
# links alternate between the two outer regions.
proc entry_region {index} {
    return [expr {$index % 2 ? "bot" : "top"}]
}

proc exit_region {index} {
    return [expr {$index % 2 ? "top" : "bot"}]
}

proc column_rows {index} {
    return [expr {$index % 2 ? {0 1} : {1 0}}]
}

# NODES
# A link joins the exit head of one chain column to the entry head of the next.
# Tap k follows R2 unit below_t0 + k, which is either the bridge in the middle
# of a column or the exit of a column.
set links {}
foreach net {r1 r2} {
    set count [llength $chain($net)]
    for {set index 1} {$index < $count} {incr index} {
        set from [lindex $chain($net) [expr {$index - 1}]]
        set to [lindex $chain($net) $index]
        lappend links [list $net $index [exit_region $index] \
            [expr {min($from, $to)}] [expr {max($from, $to)}]]
    }
}

proc link_of {net index} {
    foreach link $::links {
        if {[lindex $link 0] eq $net && [lindex $link 1] == $index} {
            return $link
        }
    }
    return {}
}

# signal: kind, region and columns
set signals {}
set place(src2) [list end [entry_region 1] [lindex $chain(r1) 0]]
set place(n3) [list end [entry_region 1] [lindex $chain(r2) 0]]
lappend signals src2 n3
for {set tap 0} {$tap < $taps} {incr tap} {
    set unit [expr {$below_t0 + $tap}]
    set index [expr {($unit + 1) / 2}]
    set column [lindex $chain(r2) [expr {$index - 1}]]
    if {$unit % 2} {
        set place(t$tap) [list bridge channel $column]
    } elseif {$index == [llength $chain(r2)]} {
        set place(t$tap) [list end [exit_region $index] $column]
    } else {
        lassign [link_of r2 $index] link_net link_index region low high
        set place(t$tap) [list link $region $low $high]
        set link_signal(r2,$index) t$tap
    }
    lappend signals t$tap
}

# RISER GAPS
# Every gap carries one metal3 riser, so each unit has the same metal3 on both
# sides along its body. A signal's riser must sit in a gap its node reaches.
foreach signal $signals {
    lassign $place($signal) kind region low high
    if {$kind eq "link"} {
        set candidates($signal) {}
        for {set gap [expr {$low + 1}]} {$gap <= $high} {incr gap} {
            lappend candidates($signal) $gap
        }
    } else {
        set candidates($signal) [list $low [expr {$low + 1}]]
    }
}

proc claim_gap {signal} {
    foreach gap $::candidates($signal) {
        if {[info exists ::gap_seen($gap)]} {
            continue
        }
        set ::gap_seen($gap) 1
        if {![info exists ::gap_owner($gap)] || [claim_gap $::gap_owner($gap)]} {
            set ::gap_owner($gap) $signal
            set ::signal_gap($signal) $gap
            return 1
        }
    }
    return 0
}

foreach signal $signals {
    array unset gap_seen
    if {![claim_gap $signal]} {
        error "no riser gap is left for $signal"
    }
}

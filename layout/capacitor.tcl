# FRINGE COMB CAPACITOR
#
# Vertical fingers alternate between a spine at the bottom of the box and a
# spine at the top. Each spine is Metal1 and Metal2 joined by a Via1 strip,
# which Magic cuts into single vias on output. Both layers share the Metal2
# pitch so that every Metal2 finger sits over a Metal1 finger. Metal1 keeps
# its minimum space and takes the rest of that pitch as width, because the
# coupling is set by the space.
#
# With stacking "other" each Metal2 finger belongs to the net opposite to
# the Metal1 finger under it, which adds the Metal1 to Metal2 overlap to the
# sidewall coupling. With "same" the two fingers of a position are one net.
# "other" is the default because Magic extracts about 3% more coupling per
# um2 with it (UNSTAK_COMB_PROBE: 11.38 fF against 11.02 fF on 14.22 um2).

proc unstak::comb_pitch {} {
    return [snap [expr {[rule metal2_width] + [rule metal2_space]}]]
}

proc unstak::comb_spine_height {} {
    return [snap [expr {[rule via1_size] + 2 * [rule metal1_via1_enc]}]]
}

# Geometry of the comb that fits in the box, in um, without painting.
proc unstak::comb_plan {x1 y1 x2 y2 {stacking other}} {
    if {$stacking ni {same other}} {
        error "comb stacking must be same or other, not '$stacking'"
    }
    set pitch [comb_pitch]
    set space1 [rule metal1_space]
    set width1 [snap [expr {$pitch - $space1}]]
    set width2 [rule metal2_width]
    set space2 [rule metal2_space]
    set spine [comb_spine_height]
    set end_gap [snap [expr {max($space1, $space2)}]]

    set fingers [expr {int(floor(($x2 - $x1 + $space1) / $pitch + 1e-6))}]
    if {$fingers < 2} {
        error "comb box $x1 $y1 $x2 $y2 is too narrow for two fingers"
    }
    set finger_length [snap [expr {$y2 - $y1 - 2 * $spine - $end_gap}]]
    set run [snap [expr {$finger_length - $end_gap}]]
    if {$run <= 0} {
        error "comb box $x1 $y1 $x2 $y2 is too low for fingers"
    }
    set right [snap [expr {$x1 + $fingers * $pitch - $space1}]]
    set overlap 0.0
    if {$stacking eq "other"} {
        set overlap [expr {$fingers * $width2 * $run}]
    }

    dict create \
        bbox [list [snap $x1] [snap $y1] $right [snap $y2]] \
        stacking $stacking \
        fingers $fingers \
        pitch $pitch \
        spine $spine \
        finger_length $finger_length \
        run $run \
        end_gap $end_gap \
        metal1 [dict create width $width1 space $space1 gaps [expr {$fingers - 1}] tips $fingers] \
        metal2 [dict create width $width2 space $space2 gaps [expr {$fingers - 1}] tips $fingers] \
        overlap_area [format %.4f $overlap]
}

# Draws the comb between bottom_net (bottom spine and the even Metal1
# fingers) and top_net. Returns the plan with the spine of each net.
proc unstak::comb {x1 y1 x2 y2 bottom_net top_net {stacking other}} {
    set plan [comb_plan $x1 $y1 $x2 $y2 $stacking]
    lassign [dict get $plan bbox] left bottom right top
    set pitch [dict get $plan pitch]
    set spine [dict get $plan spine]
    set end_gap [dict get $plan end_gap]
    set width1 [dict get $plan metal1 width]
    set width2 [dict get $plan metal2 width]
    set inset2 [expr {($width1 - $width2) / 2.0}]

    # spines
    set spines [dict create \
        $bottom_net [list $left $bottom $right [snap [expr {$bottom + $spine}]]] \
        $top_net [list $left [snap [expr {$top - $spine}]] $right $top]]
    set via_inset [expr {[rule metal1_via1_enc] - [rule metal2_via1_side_enc]}]
    foreach net [list $bottom_net $top_net] {
        lassign [dict get $spines $net] sx1 sy1 sx2 sy2
        paint_rect m1 $sx1 $sy1 $sx2 $sy2
        paint_rect m2 $sx1 $sy1 $sx2 $sy2
        paint_rect v1 [expr {$sx1 + $via_inset}] [expr {$sy1 + $via_inset}] \
            [expr {$sx2 - $via_inset}] [expr {$sy2 - $via_inset}]
    }

    # fingers
    set low [expr {$bottom + $spine}]
    set high [expr {$top - $spine}]
    for {set index 0} {$index < [dict get $plan fingers]} {incr index} {
        set finger_left [expr {$left + $index * $pitch}]
        set from_bottom [expr {$index % 2 == 0}]
        if {$from_bottom} {
            paint_rect m1 $finger_left $low [expr {$finger_left + $width1}] [expr {$high - $end_gap}]
        } else {
            paint_rect m1 $finger_left [expr {$low + $end_gap}] [expr {$finger_left + $width1}] $high
        }
        if {[dict get $plan stacking] eq "other"} {
            set from_bottom [expr {!$from_bottom}]
        }
        set metal2_left [expr {$finger_left + $inset2}]
        if {$from_bottom} {
            paint_rect m2 $metal2_left $low [expr {$metal2_left + $width2}] [expr {$high - $end_gap}]
        } else {
            paint_rect m2 $metal2_left [expr {$low + $end_gap}] [expr {$metal2_left + $width2}] $high
        }
    }

    dict set plan nets $spines
    return $plan
}

# HORIZONTAL FRINGE COMB
#
# Fingers run along x between a spine at the left of the box (left_net) and
# one at the right. Metal1 rows alternate, the top one from the left spine,
# and each Metal2 finger sits on the Metal1 finger of the other net, so the
# top Metal2 finger belongs to the right net. Metal2 fingers lie flush with
# the lower edge of their Metal1 finger, so that a comb of n rows ends in
# Metal2 0.03 um below its Metal1 top.

proc unstak::comb_rows_height {rows} {
    snap [expr {$rows * [comb_pitch] - [rule metal1_space]}]
}

proc unstak::hcomb_plan {x1 y1 x2 rows} {
    if {$rows < 2} {
        error "a horizontal comb needs two rows or more, not $rows"
    }
    set pitch [comb_pitch]
    set space1 [rule metal1_space]
    set width1 [snap [expr {$pitch - $space1}]]
    set width2 [rule metal2_width]
    set space2 [rule metal2_space]
    set spine [comb_spine_height]
    set end_gap [snap [expr {max($space1, $space2)}]]
    set finger_length [snap [expr {$x2 - $x1 - 2 * $spine - $end_gap}]]
    set run [snap [expr {$finger_length - $end_gap}]]
    if {$run <= 0} {
        error "comb box from $x1 to $x2 is too narrow for fingers"
    }
    set y2 [snap [expr {$y1 + [comb_rows_height $rows]}]]
    dict create \
        bbox [list [snap $x1] [snap $y1] [snap $x2] $y2] \
        stacking other \
        orientation horizontal \
        fingers $rows \
        pitch $pitch \
        spine $spine \
        finger_length $finger_length \
        run $run \
        end_gap $end_gap \
        metal1 [dict create width $width1 space $space1 gaps [expr {$rows - 1}] tips $rows] \
        metal2 [dict create width $width2 space $space2 gaps [expr {$rows - 1}] tips $rows] \
        overlap_area [format %.4f [expr {$rows * $width2 * $run}]]
}

# Draws the comb and returns its plan with the spine of each net.
proc unstak::hcomb {x1 y1 x2 rows left_net right_net {left_spine short}} {
    set plan [hcomb_plan $x1 $y1 $x2 $rows]
    lassign [dict get $plan bbox] left bottom right top
    set pitch [dict get $plan pitch]
    set spine [dict get $plan spine]
    set end_gap [dict get $plan end_gap]
    set width1 [dict get $plan metal1 width]
    set width2 [dict get $plan metal2 width]

    # spines
    set spines [dict create \
        $left_net [list $left $bottom [snap [expr {$left + $spine}]] $top] \
        $right_net [list [snap [expr {$right - $spine}]] $bottom $right $top]]
    # Metal2 of the left spine ends with its own highest Metal2 finger,
    # below the top finger of the right net, so that a trunk above the comb
    # meets the right net first, but no lower than its Via1 needs. The right
    # spine's Metal2 runs to the top Metal2 finger, and so does the left
    # one's where no trunk passes above (left_spine full).
    set via_inset [expr {[rule metal1_via1_enc] - [rule metal2_via1_side_enc]}]
    set least [expr {$bottom + 0.20 + 2 * $via_inset}]
    set lengths {}
    set left_highest [expr {$left_spine eq "full" ? $rows - 1 : $rows - 2}]
    foreach net [list $left_net $right_net] highest [list $left_highest [expr {$rows - 1}]] {
        set top2 [snap [expr {max($least, $bottom + $highest * $pitch + $width2)}]]
        lappend lengths [snap [expr {$top2 - $bottom}]]
        lassign [dict get $spines $net] sx1 sy1 sx2 sy2
        paint_rect m1 $sx1 $sy1 $sx2 $sy2
        paint_rect m2 $sx1 $sy1 $sx2 $top2
        paint_rect v1 [expr {$sx1 + $via_inset}] [expr {$sy1 + $via_inset}] \
            [expr {$sx2 - $via_inset}] [expr {$top2 - $via_inset}]
    }

    # fingers
    set inner_left [expr {$left + $spine}]
    set inner_right [expr {$right - $spine}]
    for {set row 0} {$row < $rows} {incr row} {
        set low [expr {$bottom + $row * $pitch}]
        set from_left [expr {($rows - 1 - $row) % 2 == 0}]
        foreach layer {m1 m2} height [list $width1 $width2] {
            if {$from_left} {
                paint_rect $layer $inner_left $low [expr {$inner_right - $end_gap}] [expr {$low + $height}]
            } else {
                paint_rect $layer [expr {$inner_left + $end_gap}] $low $inner_right [expr {$low + $height}]
            }
            set from_left [expr {!$from_left}]
        }
    }

    dict set plan nets $spines
    dict set plan spine_metal2 $lengths
    return $plan
}

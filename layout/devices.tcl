# DEVICE ROWS
#
# A plan is a dict with
#   regions   list of {net x}: source and drain regions, one contact each
#   gates     list of {input x}
#   segments  list of {x_first x_last}: region centres at the ends of each
#             continuous diffusion
# Plans are computed first and painted afterwards, so that a cell script
# can place contacts and wires from the same numbers.

# Series stack with breaks. The sequence alternates region nets and gate
# inputs; "|" between two regions breaks the diffusion.
proc unstak::plan_stack {x_first sequence} {
    set gate_pitch [contacted_pitch]
    set break_pitch [expr {max($gate_pitch, \
        [rule cont_size] + 2 * [rule diff_cont_enc] + [rule diff_space])}]

    set regions {}
    set gates {}
    set segments {}
    set x $x_first
    set segment_start $x
    set expect region
    set pending_gate {}
    foreach token $sequence {
        if {$token eq "|"} {
            if {$expect ne "gate"} {
                error "break must follow a region in '$sequence'"
            }
            lappend segments [list $segment_start $x]
            set x [expr {$x + $break_pitch}]
            set segment_start $x
            set expect region
            continue
        }
        if {$expect eq "region"} {
            if {$pending_gate ne ""} {
                lappend gates [list $pending_gate [expr {$x - $gate_pitch / 2.0}]]
                set pending_gate {}
            }
            lappend regions [list $token $x]
            set expect gate
        } else {
            set pending_gate $token
            set x [expr {$x + $gate_pitch}]
            set expect region
        }
    }
    if {$expect ne "gate"} {
        error "sequence must end with a region: '$sequence'"
    }
    lappend segments [list $segment_start $x]
    return [dict create regions $regions gates $gates segments $segments]
}

# Parallel devices on gates placed by another row. Regions lie halfway
# between neighbouring gates, and half a contacted pitch outside the ends.
proc unstak::plan_between {gates nets} {
    if {[llength $nets] != [llength $gates] + 1} {
        error "[llength $gates] gates need [expr {[llength $gates] + 1}] region nets"
    }
    set half [expr {[contacted_pitch] / 2.0}]
    set xs [lmap gate $gates {lindex $gate 1}]
    set centres [list [expr {[lindex $xs 0] - $half}]]
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        lappend centres [expr {($left + $right) / 2.0}]
    }
    lappend centres [expr {[lindex $xs end] + $half}]
    set regions [lmap net $nets x $centres {list $net $x}]
    set segments [list [list [lindex $centres 0] [lindex $centres end]]]
    return [dict create regions $regions gates $gates segments $segments]
}

# X positions of the regions of one net, or of the gates of one input.
proc unstak::plan_find {plan kind name} {
    set found {}
    foreach item [dict get $plan $kind] {
        lassign $item item_name x
        if {$item_name eq $name} {lappend found $x}
    }
    if {$found eq ""} {error "no $kind named $name"}
    return $found
}

proc unstak::plan_regions {plan net} {
    return [plan_find $plan regions $net]
}

proc unstak::plan_gates {plan input} {
    return [plan_find $plan gates $input]
}

proc unstak::draw_diffusion {type y_bottom y_top plan} {
    set reach [expr {[rule cont_size] / 2.0 + [rule diff_cont_enc]}]
    foreach segment [dict get $plan segments] {
        lassign $segment first last
        paint_rect $type [expr {$first - $reach}] $y_bottom [expr {$last + $reach}] $y_top
    }
}

# Poly columns from below the lowest row to above the highest one.
proc unstak::draw_gates {plan y_bottom y_top} {
    set half [expr {[rule gate_length] / 2.0}]
    set endcap [rule poly_endcap]
    foreach gate [dict get $plan gates] {
        set x [lindex $gate 1]
        paint_rect poly [expr {$x - $half}] [expr {$y_bottom - $endcap}] \
            [expr {$x + $half}] [expr {$y_top + $endcap}]
    }
}

# Joins the gates of one input with a poly bar and puts a contact on it.
# Returns the contact centre.
proc unstak::gate_contact {plan input y} {
    set xs [plan_gates $plan $input]
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    set centre [expr {($left + $right) / 2.0}]
    set half_gate [expr {[rule gate_length] / 2.0}]
    set reach [expr {[rule cont_size] / 2.0 + [rule poly_cont_enc]}]
    paint_rect poly [expr {min($left - $half_gate, $centre - $reach)}] [expr {$y - $reach}] \
        [expr {max($right + $half_gate, $centre + $reach)}] [expr {$y + $reach}]
    contact pc $centre $y
    return $centre
}

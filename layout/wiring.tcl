# CONTACTS

proc unstak::contact {type x y} {
    set half [expr {[rule cont_size] / 2.0}]
    paint_centred $type $x $y $half $half
}

proc unstak::region_contacts {type plan net y} {
    foreach x [plan_regions $plan $net] {
        contact $type $x $y
    }
}

# METAL1 ROUTING
#
# Wires are drawn on contact centres. A horizontal wire reaches past its end
# contacts by the Metal1 enclosure, so that every contact on it is enclosed
# in x; a vertical wire does the same in y.

proc unstak::hwire {x_first x_last y {width {}}} {
    if {$width eq ""} {set width [rule metal1_width]}
    set reach [expr {[rule cont_size] / 2.0 + [rule metal1_cont_enc]}]
    set left [expr {min($x_first, $x_last) - $reach}]
    set right [expr {max($x_first, $x_last) + $reach}]
    paint_rect m1 $left [expr {$y - $width / 2.0}] $right [expr {$y + $width / 2.0}]
}

# Vertical wires end exactly where they are told, because they usually
# land on a horizontal wire or a rail rather than on a contact.
proc unstak::vwire {x y_bottom y_top {width {}}} {
    if {$width eq ""} {set width [rule metal1_width]}
    paint_rect m1 [expr {$x - $width / 2.0}] $y_bottom [expr {$x + $width / 2.0}] $y_top
}

proc unstak::contact_reach {} {
    return [expr {[rule cont_size] / 2.0 + [rule metal1_cont_enc]}]
}

# Vertical strap from a contact to a rail, enclosing the contact in x so
# that it can stop at the contact's lower or upper edge.
proc unstak::strap_to_rail {x y rail} {
    set half_cont [expr {[rule cont_size] / 2.0}]
    set half [expr {$half_cont + [rule metal1_cont_enc]}]
    set centre [row ${rail}_rail_y]
    if {$centre > $y} {
        paint_rect m1 [expr {$x - $half}] [expr {$y - $half_cont}] [expr {$x + $half}] $centre
    } else {
        paint_rect m1 [expr {$x - $half}] $centre [expr {$x + $half}] [expr {$y + $half_cont}]
    }
}

# PINS
#
# An input pin is a Metal1 pad over its gate contact. It is as tall as the
# long side of a Via1 landing, so that a landing fits in either direction,
# and as wide as two landings one Metal2 pitch apart, so that the router
# finds access on two tracks. A pad that cannot get that wide inside its
# neighbours stops the layout.

proc unstak::pin_height {} {
    expr {[rule via1_size] + 2 * [rule metal1_via1_enc]}
}

proc unstak::pin_width {} {
    expr {[rule metal2_pitch] + [pin_height]}
}

# Pad from bottom up, centred on the contact at x as far as the limits
# allow. Returns its left and right edges.
proc unstak::pin_pad {x bottom left_limit right_limit} {
    set reach [contact_reach]
    set grid [rule grid]
    set half [expr {[pin_width] / 2.0}]
    set left [expr {ceil(($x - $half) / $grid - 1e-6) * $grid}]
    set right [expr {$left + ceil([pin_width] / $grid - 1e-6) * $grid}]
    if {$left < $left_limit} {
        set right [expr {$right + $left_limit - $left}]
        set left $left_limit
    }
    if {$right > $right_limit} {
        set left [expr {$left - ($right - $right_limit)}]
        set right $right_limit
    }
    if {$left < $left_limit - 1e-6 || $left > $x - $reach + 1e-6 || $right < $x + $reach - 1e-6} {
        error "pin pad at $x cannot cover its contact and two Metal2 tracks inside $left_limit .. $right_limit"
    }
    paint_rect m1 $left $bottom $right [expr {$bottom + [pin_height]}]
    return [list $left $right]
}

# Magic's port command fails without a message when it runs inside a
# namespace, so it is sent to the global one.
proc unstak::pin_label {name index x y class use} {
    box_um $x $y $x $y
    label $name c m1
    set commands [list "port make $index" "port class $class" "port use $use"]
    if {$use in {power ground}} {
        lappend commands "port shape abutment"
    }
    foreach command $commands {
        namespace eval :: $command
    }
}

proc unstak::rail_ports {first_index} {
    variable width
    # on a site edge, between two tap contacts
    set site [row site]
    set centre [expr {round($width / 2.0 / $site) * $site}]
    pin_label VDD $first_index $centre [row vdd_rail_y] inout power
    pin_label VSS [expr {$first_index + 1}] $centre [row vss_rail_y] inout ground
}

# Input and replica branches alternate along the row in identical columns,
# so that every comb sees the same neighbours: a VDD strap close to its
# CL or CR spine and another one further off on its plate side. The pulse
# generator and the latch sit between the two arrays. CL and CR run on two
# trunks above the combs, the lower in Metal2 and the upper in Metal3, and
# change tracks at the latch's axis and at four more crossings, so that
# each net spends half its length on each track. Two Metal2 trunks side by
# side at the minimum space would couple CL to CR by about 0.23 fF/um,
# which shrinks CL - CR four times over the row.

namespace eval unstak::ca {
    namespace path ::unstak

    variable cell UNSTAK_NAND8_CA_X1
    variable left_columns {A R1 B R2 C R3 D R4}
    variable right_columns {R5 E R6 F R7 G HH H HL}
    variable centre_sites 0
    variable column_pitch 2.92
    variable plans {}

    # ROWS (um)
    variable ev_bar {0.22 0.35}
    variable pad_y 0.68
    variable diff_bottom 0.90
    variable low_y 1.05
    variable high_y 1.25
    variable via_y 1.205
    variable rst_bar {1.76 1.89}
    variable comb_bottom 1.53
    variable comb_rows 3
    variable lower_trunk {2.905 3.105}
    variable upper_trunk {3.315 3.515}
    variable strap_bottom 1.40

    # BRANCH COLUMN, x from the contact of the outer switch drain
    variable regions {DRL 0.0 IN 0.51 DR 1.02 PL 1.53 VSS 2.10}
    variable gates {EVA 0.255 EVB 0.765 F 1.275 RST 1.815}
    variable strap_x 0.51
    variable strap_gap 0.30

    # HALF COMBS OF THE REPLICA: rows, and how much shorter than a full
    # comb they are drawn (um), set by the trim of the extracted cell
    variable half_combs {high {rows 2 cut 0.115} low {rows 3 cut 0.37}}
}

# HELPERS

proc unstak::ca::half {value} {
    expr {$value / 2.0}
}

proc unstak::ca::contact_box {type x y} {
    contact $type $x $y
}

# Metal1 landing with a Via1 over a contact at (x, y_contact): the via
# sits at y_via, and the Metal1 covers both.
# The landing is 0.32 um wide to meet the Metal1 area rule on its own.
proc unstak::ca::via_on_contact {x y_contact y_via} {
    set half_width 0.16
    set half_cont [expr {[rule cont_size] / 2.0}]
    set half_via [expr {[rule via1_size] / 2.0}]
    set enc [rule metal1_via1_enc]
    set bottom [expr {min($y_contact - $half_cont, $y_via - $half_via - $enc)}]
    set top [expr {max($y_contact + $half_cont, $y_via + $half_via + $enc)}]
    paint_rect m1 [expr {$x - $half_width}] $bottom [expr {$x + $half_width}] $top
    via1 $x $y_via
}

# Magic cuts a Via1 only from a v1 area of 0.20 um, a cut with its
# 0.005 um border.
proc unstak::ca::via1 {x y} {
    set half 0.10
    paint_rect v1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc unstak::ca::via2 {x y} {
    set half 0.10
    paint_rect v2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal2 wire of the minimum width between two points on one axis
proc unstak::ca::m2_h {x1 x2 y {extend 0.145}} {
    set half [expr {[rule metal2_width] / 2.0}]
    paint_rect m2 [expr {min($x1, $x2) - $extend}] [expr {$y - $half}] [expr {max($x1, $x2) + $extend}] [expr {$y + $half}]
}

proc unstak::ca::m2_v {x y1 y2 {extend 0.05}} {
    set half [expr {[rule metal2_width] / 2.0}]
    paint_rect m2 [expr {$x - $half}] [expr {min($y1, $y2) - $extend}] [expr {$x + $half}] [expr {max($y1, $y2) + $extend}]
}

# Metal3 from a Via2 at (x, y) up to top
proc unstak::ca::m3_v {x y top} {
    set half [expr {[rule metal3_width] / 2.0}]
    set end [expr {[rule via2_size] / 2.0 + [rule metal3_via2_enc]}]
    paint_rect m3 [expr {$x - $half}] [expr {$y - $end}] [expr {$x + $half}] $top
}

# DIFFUSION CHAINS
#
# A chain is a list of regions and gates in turn. A region is
# {NET contact_ys ?height?}; a gate is {NET width ?length?}. Regions are
# contacted where contact_ys lists a y, are at least one contact tall, and
# are as tall as the taller neighbouring channel unless a height is given.
# Where a region is taller than the channel beside it, its contact keeps
# 0.14 um from the gate, so that the step in the diffusion clears the poly
# by the GatPoly to Activ space.

proc unstak::ca::chain {type x0 bottom items} {
    set half_cont [expr {[rule cont_size] / 2.0}]
    set enc [rule diff_cont_enc]
    set reach [expr {$half_cont + $enc}]
    set gap_flat [rule cont_gate_space]
    set gap_step [expr {$enc + [rule poly_diff_space]}]
    set least_region [expr {[rule cont_size] + 2 * $enc}]

    # heights
    set count [llength $items]
    set heights {}
    for {set index 0} {$index < $count} {incr index 2} {
        lassign [lindex $items $index] net ys height
        if {$height eq ""} {
            set height 0.0
            foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
                if {$neighbour >= 0 && $neighbour < $count} {
                    set height [expr {max($height, [lindex [lindex $items $neighbour] 1])}]
                }
            }
            if {[llength $ys]} {
                set height [expr {max($height, $least_region)}]
            }
        }
        lappend heights $height
    }

    # x positions
    set x $x0
    set regions {}
    set gates {}
    for {set index 0} {$index < $count} {incr index} {
        set item [lindex $items $index]
        if {$index % 2 == 0} {
            lappend regions [list [lindex $item 0] $x [lindex $heights [expr {$index / 2}]] [lindex $item 1]]
            continue
        }
        lassign $item net width length
        if {$length eq ""} {set length [rule gate_length]}
        set left_height [lindex $heights [expr {($index - 1) / 2}]]
        set right_height [lindex $heights [expr {($index + 1) / 2}]]
        set left_gap [expr {$left_height > $width + 1e-6 ? $gap_step : $gap_flat}]
        set right_gap [expr {$right_height > $width + 1e-6 ? $gap_step : $gap_flat}]
        set gate_x [expr {$x + $half_cont + $left_gap + $length / 2.0}]
        lappend gates [list $net $gate_x $width $length]
        set x [expr {$gate_x + $length / 2.0 + $right_gap + $half_cont}]
    }

    # paint: regions, then channels between them
    foreach region $regions {
        lassign $region net rx height ys
        paint_rect $type [expr {$rx - $reach}] $bottom [expr {$rx + $reach}] [expr {$bottom + $height}]
        foreach y $ys {
            contact [expr {$type eq "ndiff" ? "ndc" : "pdc"}] $rx $y
        }
    }
    foreach gate $gates left [lrange $regions 0 end-1] right [lrange $regions 1 end] {
        lassign $gate net gx width length
        paint_rect $type [expr {[lindex $left 1] + $reach}] $bottom [expr {[lindex $right 1] - $reach}] [expr {$bottom + $width}]
    }
    dict create type $type bottom $bottom regions $regions gates $gates
}

proc unstak::ca::region_x {chain net {which 0}} {
    set found {}
    foreach region [dict get $chain regions] {
        if {[lindex $region 0] eq $net} {lappend found [lindex $region 1]}
    }
    if {![llength $found]} {error "chain has no region $net"}
    lindex $found $which
}

proc unstak::ca::gate_of {chain net {which 0}} {
    set found {}
    foreach gate [dict get $chain gates] {
        if {[lindex $gate 0] eq $net} {lappend found $gate}
    }
    if {![llength $found]} {error "chain has no gate $net"}
    lindex $found $which
}

# Poly of a gate from its channel to y_to (a contact centre, or the channel
# with its endcap), with a contact when asked.
proc unstak::ca::gate_poly {chain gate y_to {contact 1}} {
    lassign $gate net x width length
    set bottom [dict get $chain bottom]
    set top [expr {$bottom + $width}]
    set endcap [rule poly_endcap]
    set half [expr {$length / 2.0}]
    set reach [expr {[rule cont_size] / 2.0 + [rule poly_cont_enc]}]
    set low [expr {$bottom - $endcap}]
    set high [expr {$top + $endcap}]
    if {$y_to ne ""} {
        if {$y_to > $top} {
            set high [expr {max($high, $y_to + ($contact ? $reach : 0))}]
        } else {
            set low [expr {min($low, $y_to - ($contact ? $reach : 0))}]
        }
    }
    paint_rect poly [expr {$x - $half}] $low [expr {$x + $half}] $high
    if {$contact && $y_to ne ""} {
        paint_rect poly [expr {$x - max($half, $reach)}] [expr {$y_to - $reach}] \
            [expr {$x + max($half, $reach)}] [expr {$y_to + $reach}]
        contact pc $x $y_to
    }
}

# BRANCH COLUMNS

proc unstak::ca::column_kind {name} {
    switch -glob -- $name {
        R* {return replica}
        HH {return high}
        HL {return low}
        default {return input}
    }
}

# Schematic instance of a column, for the nets of the extracted netlist
proc unstak::ca::column_instance {name} {
    switch -glob -- $name {
        R* {return xreplica_[string range $name 1 end]}
        HH {return high}
        HL {return low}
        default {return xbranch_[string tolower $name]}
    }
}

proc unstak::ca::plate_net {name} {
    set instance [column_instance $name]
    if {$instance in {high low}} {
        return xcore_[string toupper $instance]_PLATE
    }
    return xcore_${instance}_PLATE
}

proc unstak::ca::branch_chain {kind origin} {
    variable diff_bottom
    variable low_y
    variable high_y
    if {$kind eq "low"} {
        return [chain ndiff [expr {$origin + 0.51}] $diff_bottom [list \
            [list IN $low_y] {EVA 0.5} {DR {}} {F 0.25} [list PL $high_y 0.5] {RST 0.15} [list VSS $low_y]]]
    }
    chain ndiff $origin $diff_bottom [list \
        [list DRL $high_y] {EVA 0.5} [list IN $low_y] {EVB 0.5} [list DR $high_y] {F 0.5} \
        [list PL $high_y] {RST 0.15} [list VSS $low_y]]
}

proc unstak::ca::column {name origin side} {
    variable half_combs
    variable ev_bar
    variable pad_y
    variable low_y
    variable high_y
    variable via_y
    variable rst_bar
    variable comb_bottom
    variable comb_rows
    variable column_pitch
    variable strap_x
    variable strap_gap
    variable strap_bottom
    variable lower_trunk
    variable upper_trunk
    variable plans

    set kind [column_kind $name]
    set chain [branch_chain $kind $origin]
    set half_wire [expr {[rule metal1_width] / 2.0}]
    set space [rule metal1_space]

    # GATES
    foreach gate [dict get $chain gates] {
        switch -glob -- [lindex $gate 0] {
            EV* {gate_poly $chain $gate [lindex $ev_bar 1] 0}
            F {gate_poly $chain $gate $pad_y}
            RST {gate_poly $chain $gate [lindex $rst_bar 0] 0}
        }
    }

    # VSS AND THE DRAIN JUMPER
    set vss_x [region_x $chain VSS]
    strap_to_rail $vss_x $low_y vss
    set dr_x [region_x $chain DR]
    if {$kind ne "low"} {
        via_on_contact $dr_x $high_y $via_y
        set drl_x [region_x $chain DRL]
        via_on_contact $drl_x $high_y $via_y
        m2_h $drl_x $dr_x $via_y [expr {[rule via1_size] / 2.0 + [rule metal2_via1_enc]}]
    }

    # INPUT NODE
    set in_x [region_x $chain IN]
    set f_x [lindex [gate_of $chain F] 1]
    set reach [contact_reach]
    set pin_half [expr {[pin_height] / 2.0}]
    switch -- $kind {
        low {
            strap_to_rail $in_x $low_y vss
            strap_to_rail $f_x $pad_y vss
        }
        input {
            vwire $in_x [expr {$pad_y - $pin_half}] [expr {$low_y + [rule cont_size] / 2.0 + [rule metal1_cont_enc]}] [expr {2 * $reach}]
            set pad_left [expr {$origin - 0.45}]
            paint_rect m1 $pad_left [expr {$pad_y - $pin_half}] [expr {$f_x + $reach}] [expr {$pad_y + $pin_half}]
            pin_label $name [pin_index $name] [expr {$pad_left + 2 * [rule grid]}] $pad_y input signal
        }
        default {
            vwire $in_x [expr {$pad_y - $pin_half}] [expr {$low_y + [rule cont_size] / 2.0 + [rule metal1_cont_enc]}] [expr {2 * $reach}]
            paint_rect m1 [expr {$in_x - $reach}] [expr {$pad_y - $pin_half}] [expr {$f_x + $reach}] [expr {$pad_y + $pin_half}]
        }
    }

    # VDD STRAP
    set strap [expr {$origin + $strap_x}]
    set strap_end [expr {$kind in {replica high} ? $pad_y : $strap_bottom}]
    vwire $strap $strap_end [row vdd_rail_y]

    # PLATE AND COMB
    set pl_x [region_x $chain PL]
    via_on_contact $pl_x $high_y $via_y
    set spine [comb_spine_height]
    set comb_left [expr {$pl_x - $spine / 2.0}]
    set comb_right [expr {$origin + $column_pitch + $strap_x - $half_wire - $strap_gap}]
    m2_v $pl_x [expr {$via_y - [rule via1_size] / 2.0}] $comb_bottom [rule metal2_via1_enc]
    set plate [plate_net $name]
    set node [expr {$kind eq "input" ? "xcore_CL" : "xcore_CR"}]
    set instance [column_instance $name]
    switch -- $kind {
        high {
            set comb_right [expr {$comb_right - [dict get $half_combs high cut]}]
            set plan [hcomb $comb_left $comb_bottom $comb_right [dict get $half_combs high rows] $plate $node]
            dict set plans xcore.Chigh [list $plate $node 0.6 $plan]
            set dummy_left [expr {$strap - $half_wire}]
            set dummy [hcomb $dummy_left $comb_bottom [expr {$comb_left + $spine}] 2 VDD $plate full]
            dict set plans xcore.Chigh_dummy [list $plate VDD 0.3 $dummy]
        }
        low {
            set comb_right [expr {$comb_right - [dict get $half_combs low cut]}]
            set plan [hcomb $comb_left $comb_bottom $comb_right [dict get $half_combs low rows] $plate $node]
            dict set plans xcore.Clow [list $plate $node 0.3 $plan]
        }
        default {
            set plan [hcomb $comb_left $comb_bottom $comb_right $comb_rows $plate $node]
            dict set plans xcore.$instance.Ccomb [list $plate $node 0.9 $plan]
        }
    }

    # RISER TO ITS TRUNK
    set spine_left [expr {$comb_right - $spine}]
    set spine_x [expr {$comb_right - $spine / 2.0}]
    set top [lindex [dict get $plan bbox] 3]
    set top2 [expr {[lindex [dict get $plan bbox] 1] + ([dict get $plan fingers] - 1) * [dict get $plan pitch] + [rule metal2_width]}]
    set net [expr {$kind eq "input" ? "CL" : "CR"}]
    if {[trunk_of $net $side] eq "lower"} {
        paint_rect m2 $spine_left $top2 $comb_right [lindex $lower_trunk 1]
    } else {
        set drop_y [expr {$top2 - [rule metal2_via2_enc] - [rule via2_size] / 2.0}]
        via2 $spine_x $drop_y
        m3_v $spine_x $drop_y [lindex $upper_trunk 1]
    }
    return [dict create chain $chain comb_right $comb_right strap $strap]
}

# CL runs on the lower trunk over the middle of the row and on the upper
# one over both ends, CR the other way round, so that each net spends half
# its length on each track. side is inner or outer.
proc unstak::ca::trunk_of {net side} {
    if {($net eq "CL") == ($side eq "inner")} {
        return lower
    }
    return upper
}

# Each column's riser takes the trunk of the segment it stands in.
proc unstak::ca::branch_array {names first crossings axis} {
    variable column_pitch
    variable strap_x
    variable strap_gap
    set origin $first
    set columns {}
    foreach name $names {
        set riser [expr {$origin + $column_pitch + $strap_x - 0.08 - $strap_gap - [comb_spine_height] / 2.0}]
        lappend columns $name [column $name $origin [segment_at $riser $crossings $axis]]
        set origin [expr {$origin + $column_pitch}]
    }
    return $columns
}

# Crossing inside a column, leaving the lower trunk between the strap and
# the comb
proc unstak::ca::column_crossing {origin} {
    list [expr {$origin + 1.0}] [expr {$origin + 1.46}] [expr {$origin + 1.92}] low
}

proc unstak::ca::load_crossing {load} {
    set middle [expr {([dict get $load left] + [dict get $load right]) / 2.0}]
    list [expr {$middle - 0.46}] $middle [expr {$middle + 0.46}]
}

proc unstak::ca::pin_index {name} {
    set order {Y CLK A B C D E F G H VDD VSS}
    set index [lsearch -exact $order $name]
    if {$index < 0} {error "no port $name"}
    expr {$index + 1}
}

# Left and right ends of the EV and RST gates of one array
proc unstak::ca::gate_span {columns net} {
    set xs {}
    foreach {name column} $columns {
        foreach gate [dict get $column chain gates] {
            lassign $gate gate_net x width length
            if {[string match $net $gate_net]} {
                lappend xs [expr {$x - $length / 2.0}] [expr {$x + $length / 2.0}]
            }
        }
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Crossing of the two trunks. In the default kind, the net on the upper
# trunk turns down in Metal3 at x1, runs above the lower trunk to x3 and
# drops onto it, while the net on the lower trunk rises in Metal2 at x2 onto
# the upper one. In kind low the lower net goes up first, at x1, and the
# upper one drops at x2, so that nothing of the crossing passes over the
# comb beside x1.
proc unstak::ca::crossover {x1 x2 x3 {kind {}}} {
    variable lower_trunk
    variable upper_trunk
    set lower_y [expr {([lindex $lower_trunk 0] + [lindex $lower_trunk 1]) / 2.0}]
    set upper_y [expr {([lindex $upper_trunk 0] + [lindex $upper_trunk 1]) / 2.0}]
    set half [expr {[rule metal3_width] / 2.0}]
    set end [expr {[rule via2_size] / 2.0 + [rule metal3_via2_enc]}]
    set bar_top [expr {$upper_y + [rule via2_size] / 2.0 + [rule metal2_via2_enc]}]
    if {$kind eq "low"} {
        lassign [list $x1 $x3] via_x turn_x
        paint_rect m3 [expr {$x1 - $end}] [expr {$lower_y - $half}] [expr {$x3 + $half}] [expr {$lower_y + $half}]
    } else {
        lassign [list $x3 $x1] via_x turn_x
        paint_rect m3 [expr {$x1 - $half}] [expr {$lower_y - $half}] [expr {$x3 + $end}] [expr {$lower_y + $half}]
    }
    paint_rect m3 [expr {$turn_x - $half}] [expr {$lower_y - $half}] [expr {$turn_x + $half}] [expr {$upper_y + $half}]
    via2 $via_x $lower_y
    paint_rect m2 [expr {$x2 - [rule metal2_width] / 2.0}] [lindex $lower_trunk 0] \
        [expr {$x2 + [rule metal2_width] / 2.0}] $bar_top
    via2 $x2 $upper_y
}

# Pieces of both trunks from first to last, {x_from x_to} each, between
# the crossings {x1 x2 x3 ?kind?}
proc unstak::ca::trunk_pieces {first last crossings} {
    set end [expr {[rule via2_size] / 2.0 + [rule metal2_via2_enc]}]
    set half2 [expr {[rule metal2_width] / 2.0}]
    set half3 [expr {[rule metal3_width] / 2.0}]
    set upper_from $first
    set lower_from $first
    set pieces [dict create upper {} lower {}]
    foreach crossing [lsort -real -index 0 $crossings] {
        lassign $crossing x1 x2 x3 kind
        if {$kind eq "low"} {
            set upper_to [expr {$x2 + $end}]
            set lower_to [expr {$x1 + $end}]
            set next_upper [expr {$x3 - $half3}]
            set next_lower [expr {$x2 - $half2}]
        } else {
            set upper_to [expr {$x1 + $half3}]
            set lower_to [expr {$x2 + $half2}]
            set next_upper [expr {$x2 - $end}]
            set next_lower [expr {$x3 - $end}]
        }
        dict lappend pieces upper [list $upper_from $upper_to]
        dict lappend pieces lower [list $lower_from $lower_to]
        set upper_from $next_upper
        set lower_from $next_lower
    }
    dict lappend pieces upper [list $upper_from $last]
    dict lappend pieces lower [list $lower_from $last]
    return $pieces
}

# Trunks from first to last, the lower in Metal2 and the upper in Metal3
proc unstak::ca::trunks {first last crossings} {
    variable lower_trunk
    variable upper_trunk
    set pieces [trunk_pieces $first $last $crossings]
    foreach piece [dict get $pieces upper] {
        paint_rect m3 [lindex $piece 0] [lindex $upper_trunk 0] [lindex $piece 1] [lindex $upper_trunk 1]
    }
    foreach piece [dict get $pieces lower] {
        paint_rect m2 [lindex $piece 0] [lindex $lower_trunk 0] [lindex $piece 1] [lindex $lower_trunk 1]
    }
    foreach crossing $crossings {
        crossover {*}$crossing
    }
}

# Pieces of the lower trunk over x_from to x_to, {NET x_from x_to} each
proc unstak::ca::lower_trunk_over {x_from x_to first last crossings axis} {
    set over {}
    foreach piece [dict get [trunk_pieces $first $last $crossings] lower] {
        lassign $piece from to
        set from [expr {max($from, $x_from)}]
        set to [expr {min($to, $x_to)}]
        if {$to <= $from} {
            continue
        }
        set side [segment_at [expr {($from + $to) / 2.0}] $crossings $axis]
        set net [expr {[trunk_of CL $side] eq "lower" ? "xcore_CL" : "xcore_CR"}]
        lappend over [list $net [format %.3f $from] [format %.3f $to]]
    }
    return $over
}

# inner where CL runs on the lower trunk, as it does over the latch
proc unstak::ca::segment_at {x crossings axis} {
    set reference [expr {$axis - 1.0}]
    set count 0
    foreach crossing $crossings {
        set x2 [lindex $crossing 1]
        if {($x2 < $x) != ($x2 < $reference)} {incr count}
    }
    expr {$count % 2 ? "outer" : "inner"}
}

# LATCH
#
# Both halves mirror each other about the axis; u is the distance from the
# axis. The PMOS row holds, from the axis outward, the cross-coupled pair
# (two fingers, sharing OUTL), the input pair (three fingers of 0.26 um)
# and the tail, one finger a side. Below it the NMOS cross-coupled pair
# shares the PMOS pair's gate columns, followed by the resets and the
# clear of CL or CR. The input gates are contacted above the PMOS row, so
# that CL and CR drop straight from their trunks.

namespace eval unstak::ca {
    variable latch_pmos_bottom 2.06
    variable latch_nmos_bottom 0.71
    variable nmos_gate_row 1.38
    variable pmos_gate_row 1.84
    # METAL2 TRACKS OF THE CENTRE BLOCK (centre y)
    variable track_tail 2.21
    variable track_enb 1.80
    variable track_rst 1.39
    variable track_out 0.98
    variable track_clkd 0.57
    variable xl_bar {2.81 2.97}
    variable tap_u 3.20
    variable latch_half 4.96
}

proc unstak::ca::ux {axis side u} {
    expr {$side eq "left" ? $axis - $u : $axis + $u}
}

proc unstak::ca::urect {layer axis side u1 y1 u2 y2} {
    set x1 [ux $axis $side $u1]
    set x2 [ux $axis $side $u2]
    paint_rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

# Net names of one half: the left half holds CL, XL, OUTL, and its cross
# gates are OUTR.
proc unstak::ca::half_nets {side} {
    if {$side eq "left"} {
        return {node CL x XL out OUTL other OUTR}
    }
    return {node CR x XR out OUTR other OUTL}
}

proc unstak::ca::latch_half {axis side} {
    variable latch_pmos_bottom
    variable latch_nmos_bottom
    variable nmos_gate_row
    variable pmos_gate_row
    variable track_tail
    variable track_enb
    variable track_rst
    variable track_out
    variable xl_bar
    variable tap_u
    variable upper_trunk
    variable lower_trunk

    set pb $latch_pmos_bottom
    set nb $latch_nmos_bottom
    set half_cont [expr {[rule cont_size] / 2.0}]
    set reach [contact_reach]
    set poly_reach [expr {$half_cont + [rule poly_cont_enc]}]
    set wire [rule metal1_width]

    # PMOS DIFFUSION: u ranges and heights
    set pmos {
        0.105 0.405 1.0   0.405 0.645 0.9   0.645 0.945 0.9   0.945 1.185 0.9
        1.185 1.485 1.0   1.485 1.825 1.0   1.825 2.125 1.0   2.125 2.465 1.0
        2.465 2.765 1.0   2.765 3.105 1.0   3.105 3.405 1.0   3.405 3.645 0.5
        3.645 3.945 0.5
    }
    foreach {u1 u2 height} $pmos {
        urect pdiff $axis $side $u1 $pb $u2 [expr {$pb + $height}]
    }

    # NMOS DIFFUSION
    set nmos {
        0.135 0.435 0.45   0.435 0.645 0.45   0.645 0.945 0.45   0.945 1.155 0.45
        1.155 1.455 0.45   1.455 1.695 0.3    1.695 1.995 0.3
        2.465 2.765 0.3    2.765 2.975 0.3    2.975 3.275 0.3
        4.15 4.45 0.3      4.45 4.66 0.3      4.66 4.96 0.3
    }
    foreach {u1 u2 height} $nmos {
        urect ndiff $axis $side $u1 $nb $u2 [expr {$nb + $height}]
    }

    # GATES
    set endcap [rule poly_endcap]
    # cross-coupled pair, NMOS and PMOS on one column, joined above the PMOS
    foreach u {0.54 1.05} {
        urect poly $axis $side [expr {$u - 0.065}] [expr {$nb - $endcap}] [expr {$u + 0.065}] 3.16
    }
    urect poly $axis $side 0.475 3.03 1.115 3.16
    # input pair, joined above the PMOS and contacted at the tap
    foreach u {1.655 2.295 2.935} {
        urect poly $axis $side [expr {$u - 0.13}] [expr {$pb - $endcap}] [expr {$u + 0.13}] 3.43
    }
    urect poly $axis $side 1.525 3.13 3.35 3.43
    set tap_y 3.28
    contact pc [ux $axis $side $tap_u] $tap_y
    # tail, contacted below the PMOS
    urect poly $axis $side 3.475 [expr {$pmos_gate_row - $poly_reach}] 3.605 [expr {$pb + 0.5 + $endcap}]
    urect poly $axis $side 3.39 [expr {$pmos_gate_row - $poly_reach}] 3.69 [expr {$pmos_gate_row + $poly_reach}]
    contact pc [ux $axis $side 3.54] $pmos_gate_row
    # resets and clear, contacted above the NMOS on stubs that clear the
    # straps beside them
    foreach {u stub} {1.59 1.59 2.87 3.05 4.555 4.75} {
        urect poly $axis $side [expr {$u - 0.065}] [expr {$nb - $endcap}] [expr {$u + 0.065}] [expr {$nmos_gate_row + $poly_reach}]
        urect poly $axis $side [expr {min($u, $stub) - $poly_reach}] [expr {$nmos_gate_row - $poly_reach}] \
            [expr {max($u, $stub) + $poly_reach}] [expr {$nmos_gate_row + $poly_reach}]
        contact pc [ux $axis $side $stub] $nmos_gate_row
    }
    # cross-coupling contact on a stub toward the axis: the left half's
    # OUTR gates on the NMOS gate row, the right half's OUTL gates on the
    # PMOS gate row
    set cross_y [expr {$side eq "left" ? $nmos_gate_row : $pmos_gate_row}]
    urect poly $axis $side 0.205 [expr {$cross_y - $poly_reach}] 0.605 [expr {$cross_y + $poly_reach}]
    contact pc [ux $axis $side 0.355] $cross_y

    # PMOS CONTACTS AND STRAPS
    set low [expr {$pb + 0.15}]
    foreach u {0.255 1.335 2.615} {
        foreach y {2.55 2.89} {
            contact pdc [ux $axis $side $u] $y
        }
        urect m1 $axis $side [expr {$u - $reach}] [expr {2.55 - $half_cont}] [expr {$u + $reach}] [lindex $xl_bar 1]
    }
    urect m1 $axis $side 0.125 [lindex $xl_bar 0] 2.745 [lindex $xl_bar 1]
    foreach u {0.795} {
        contact pdc [ux $axis $side $u] $low
        contact pdc [ux $axis $side $u] 2.55
        urect m1 $axis $side [expr {$u - $reach}] [expr {$low - $half_cont}] [expr {$u + $reach}] [expr {2.55 + $half_cont}]
    }
    # Landings keep the Metal1 area rule (0.09 um2).
    set tail_half [expr {[rule via1_size] / 2.0 + [rule metal1_via1_side_enc]}]
    foreach u {1.975 3.255} {
        contact pdc [ux $axis $side $u] $low
        urect m1 $axis $side [expr {$u - 0.215}] [expr {$track_tail - $tail_half}] [expr {$u + 0.215}] [expr {$track_tail + $tail_half}]
        via1 [ux $axis $side $u] $track_tail
    }
    contact pdc [ux $axis $side 3.795] $low
    strap_to_rail [ux $axis $side 3.795] $low vdd

    # NMOS CONTACTS
    set nlow [expr {$nb + 0.15}]
    foreach u {0.285 0.795 1.305 1.845 2.615 3.125 4.3 4.81} {
        contact ndc [ux $axis $side $u] $nlow
    }
    foreach u {0.285 1.305 3.125 4.81} {
        strap_to_rail [ux $axis $side $u] $nlow vss
    }

    # OUTL: PMOS and NMOS drains, the reset's drain, and the Metal2 track
    # to the dummy or output inverter
    set out_bottom [expr {$nlow - $half_cont}]
    urect m1 $axis $side [expr {0.795 - $wire / 2.0}] $out_bottom [expr {0.795 + $wire / 2.0}] $low
    foreach u {0.795 1.845} {
        set landing [expr {[rule via1_size] / 2.0 + [rule metal1_via1_side_enc]}]
        urect m1 $axis $side [expr {$u - 0.16}] [expr {$nlow - $half_cont}] [expr {$u + 0.16}] [expr {$track_out + $landing}]
        via1 [ux $axis $side $u] $track_out
    }

    # CROSS-COUPLING LINE to the other half's gate contact, on that half's
    # gate row
    set line_y [expr {$side eq "left" ? $pmos_gate_row : $nmos_gate_row}]
    urect m1 $axis $side [expr {0.795 + $wire / 2.0}] [expr {$line_y - $wire / 2.0}] \
        [expr {-0.355 - $reach}] [expr {$line_y + $wire / 2.0}]

    # XL: descends from the outer drain to the NMOS reset
    urect m1 $axis $side [expr {2.615 - $wire / 2.0}] [expr {$nlow - $half_cont}] [expr {2.615 + $wire / 2.0}] [expr {2.55 - $half_cont}]
    urect m1 $axis $side [expr {2.615 - $reach}] [expr {$nlow - $half_cont}] [expr {2.615 + $reach}] [expr {$nlow + $half_cont}]

    # ENB: tail and reset contacts up to their Metal2 track
    set landing [expr {[rule via1_size] / 2.0 + [rule metal1_via1_side_enc]}]
    foreach u {1.59 3.05} {
        urect m1 $axis $side [expr {$u - $reach}] [expr {$nmos_gate_row - $half_cont}] [expr {$u + $reach}] [expr {$track_enb - $landing}]
        urect m1 $axis $side [expr {$u - 0.145}] [expr {$track_enb - $landing}] [expr {$u + 0.145}] [expr {$track_enb + $landing}]
        via1 [ux $axis $side $u] $track_enb
    }
    urect m1 $axis $side [expr {3.54 - 0.145}] 1.60 [expr {3.54 + 0.145}] [expr {$pmos_gate_row + $half_cont}]
    via1 [ux $axis $side 3.54] $track_enb

    # RST to the clear
    urect m1 $axis $side [expr {4.75 - 0.16}] [expr {$track_rst - 0.145}] [expr {4.75 + 0.16}] [expr {$track_rst + 0.145}]
    via1 [ux $axis $side 4.75] $track_rst

    # CL OR CR: clear drain up to the trunk
    # The trunks cross at the axis, so each half's own net runs on the lower
    # trunk above it.
    set trunk_y [expr {([lindex $lower_trunk 0] + [lindex $lower_trunk 1]) / 2.0}]
    set via_half [expr {[rule via1_size] / 2.0 + [rule metal1_via1_side_enc]}]
    urect m1 $axis $side [expr {4.3 - $wire / 2.0}] [expr {$nlow - $half_cont}] [expr {4.3 + $wire / 2.0}] [expr {$trunk_y + $via_half}]
    urect m1 $axis $side [expr {4.3 - $reach}] [expr {$nlow - $half_cont}] [expr {4.3 + $reach}] [expr {$nlow + $half_cont}]
    urect m1 $axis $side [expr {4.3 - 0.145}] [expr {$trunk_y - $via_half}] [expr {4.3 + 0.145}] [expr {$trunk_y + $via_half}]
    via1 [ux $axis $side 4.3] $trunk_y

    # INPUT TAP: the input gate contact down to this half's trunk
    # The Metal1 encloses the contact by the end cap sideways and only just
    # above, to keep its space to the VDD rail.
    urect m1 $axis $side [expr {$tap_u - 0.145}] [expr {$trunk_y - $via_half}] \
        [expr {$tap_u + 0.145}] [expr {$tap_y + $half_cont + 0.02}]
    via1 [ux $axis $side $tap_u] $trunk_y
}

proc unstak::ca::latch {axis} {
    variable track_tail
    variable track_enb
    variable latch_half
    foreach side {left right} {
        latch_half $axis $side
    }
    m2_h [ux $axis left 3.255] [ux $axis right 3.255] $track_tail
}

# PULSE GENERATOR AND OUTPUT STAGES
#
# Every stage is an inverter whose NMOS and PMOS share one gate column
# (narrow where the two lengths differ), with its input contact on a stub
# over its supply regions and its output on a Metal1 column beside it.
# Stages follow each other on one gate row, so that the output column of a
# stage runs straight into the input contact of the next. Over the whole
# centre block a Metal1 VDD plate shields the two trunks from the stages.

namespace eval unstak::ca {
    variable wing_nmos_bottom 0.71
    variable shield_bottom 2.80
    variable notch_bottom 1.79
}

proc unstak::ca::gap_for {region width} {
    expr {$region > $width + 1e-6 ? [rule diff_cont_enc] + [rule poly_diff_space] : [rule cont_gate_space]}
}

# n and p are {width length}; heights {nsupply nout psupply pout} override
# the region heights. Returns the gate and output x.
proc unstak::ca::inverter {xs side in_row n p args} {
    variable wing_nmos_bottom
    variable latch_pmos_bottom
    array set option [list pbottom $latch_pmos_bottom heights {} psupply_ys {} pout_ys {} out_extra 0.0 pc_shift 0.0]
    array set option $args
    set nb $wing_nmos_bottom
    set pb $option(pbottom)
    lassign $n nw nl
    lassign $p pw pl
    set least [expr {[rule cont_size] + 2 * [rule diff_cont_enc]}]
    set heights [list [expr {max($least, $nw)}] [expr {max($least, $nw)}] [expr {max($least, $pw)}] [expr {max($least, $pw)}]]
    foreach index {0 1 2 3} height $option(heights) {
        if {$height ne ""} {lset heights $index $height}
    }
    lassign $heights hns hno hps hpo
    set half_cont [expr {[rule cont_size] / 2.0}]
    set enc [rule diff_cont_enc]
    set reach [expr {$half_cont + $enc}]
    set to_gate [expr {max($half_cont + [gap_for $hns $nw] + $nl / 2.0, $half_cont + [gap_for $hps $pw] + $pl / 2.0)}]
    set to_out [expr {max($nl / 2.0 + [gap_for $hno $nw] + $half_cont, $pl / 2.0 + [gap_for $hpo $pw] + $half_cont)}]
    set sign [expr {$side eq "right" ? 1 : -1}]
    set gate_x [expr {$xs + $sign * $to_gate}]
    set out_x [expr {$gate_x + $sign * ($to_out + $option(out_extra))}]

    # diffusion
    foreach {type bottom width hs ho} [list ndiff $nb $nw $hns $hno pdiff $pb $pw $hps $hpo] {
        paint_rect $type [expr {$xs - $reach}] $bottom [expr {$xs + $reach}] [expr {$bottom + $hs}]
        paint_rect $type [expr {$out_x - $reach}] $bottom [expr {$out_x + $reach}] [expr {$bottom + $ho}]
        paint_rect $type [expr {min($xs, $out_x) + $reach}] $bottom [expr {max($xs, $out_x) - $reach}] [expr {$bottom + $width}]
    }

    # gate
    set endcap [rule poly_endcap]
    set poly_reach [expr {$half_cont + [rule poly_cont_enc]}]
    paint_rect poly [expr {$gate_x - $nl / 2.0}] [expr {$nb - $endcap}] [expr {$gate_x + $nl / 2.0}] $in_row
    paint_rect poly [expr {$gate_x - $pl / 2.0}] $in_row [expr {$gate_x + $pl / 2.0}] [expr {$pb + $pw + $endcap}]
    set pc_x [expr {$xs + $sign * $option(pc_shift)}]
    paint_rect poly [expr {min($pc_x, $gate_x) - $poly_reach}] [expr {$in_row - $poly_reach}] \
        [expr {max($pc_x, $gate_x) + $poly_reach}] [expr {$in_row + $poly_reach}]
    contact pc $pc_x $in_row
    hwire $pc_x $pc_x $in_row

    # supplies
    set nlow [expr {$nb + 0.15}]
    contact ndc $xs $nlow
    strap_to_rail $xs $nlow vss
    set ys $option(psupply_ys)
    if {$ys eq ""} {set ys [list [expr {$pb + 0.15}]]}
    foreach y $ys {contact pdc $xs $y}
    strap_to_rail $xs [lindex $ys 0] vdd

    # output column
    set ys $option(pout_ys)
    if {$ys eq ""} {set ys [list [expr {$pb + 0.15}]]}
    contact ndc $out_x $nlow
    foreach y $ys {contact pdc $out_x $y}
    set top [expr {[lindex $ys end] + $half_cont}]
    vwire $out_x [expr {$nlow - $half_cont}] $top
    paint_rect m1 [expr {$out_x - [contact_reach]}] [expr {$nlow - $half_cont}] [expr {$out_x + [contact_reach]}] [expr {$nlow + $half_cont}]
    foreach y $ys {
        paint_rect m1 [expr {$out_x - [contact_reach]}] [expr {$y - $half_cont}] [expr {$out_x + [contact_reach]}] [expr {$y + $half_cont}]
    }
    dict create gate $gate_x out $out_x supply $xs pc $pc_x \
        left [expr {min($xs, $out_x) - $reach}] right [expr {max($xs, $out_x) + $reach}]
}

# Gate capacitor of equal L = 1 um fingers between supply regions; the
# gates are contacted on the given row, clear of any device above or below.
# Three NMOS fingers of 0.665 um stand for the schematic's 2 um, 0.25%
# short, because a 1 um finger does not fit under the NWell.
proc unstak::ca::load {type x0 width count row} {
    variable wing_nmos_bottom
    variable latch_pmos_bottom
    set length 1.0
    set half_cont [expr {[rule cont_size] / 2.0}]
    set reach [expr {$half_cont + [rule diff_cont_enc]}]
    set pitch [expr {2 * $half_cont + 2 * [rule cont_gate_space] + $length}]
    set height $width
    set bottom [expr {$type eq "ndiff" ? $wing_nmos_bottom : $latch_pmos_bottom}]
    set supply [expr {$type eq "ndiff" ? "vss" : "vdd"}]
    set contact_type [expr {$type eq "ndiff" ? "ndc" : "pdc"}]
    set last [expr {$x0 + $count * $pitch}]
    paint_rect $type [expr {$x0 - $reach}] $bottom [expr {$last + $reach}] [expr {$bottom + $height}]
    set endcap [rule poly_endcap]
    set poly_reach [expr {$half_cont + [rule poly_cont_enc]}]
    set gates {}
    for {set index 0} {$index <= $count} {incr index} {
        set x [expr {$x0 + $index * $pitch}]
        set ys {}
        for {set y [expr {$bottom + 0.15}]} {$y + 0.15 <= $bottom + $height + 1e-6} {set y [expr {$y + 0.34}]} {
            lappend ys $y
        }
        foreach y $ys {contact $contact_type $x $y}
        if {$type eq "ndiff"} {
            strap_to_rail $x [lindex $ys end] vss
        } else {
            strap_to_rail $x [lindex $ys 0] vdd
        }
        if {$index == $count} break
        set gx [expr {$x + $pitch / 2.0}]
        lappend gates $gx
        if {$type eq "ndiff"} {
            paint_rect poly [expr {$gx - $length / 2.0}] [expr {$bottom - $endcap}] [expr {$gx + $length / 2.0}] [expr {$row + $poly_reach}]
        } else {
            paint_rect poly [expr {$gx - $length / 2.0}] [expr {$row - $poly_reach}] [expr {$gx + $length / 2.0}] [expr {$bottom + $height + $endcap}]
        }
        contact pc $gx $row
    }
    dict create gates $gates left [expr {$x0 - $reach}] right [expr {$last + $reach}] last $last
}

# Via1 on a Metal1 landing that keeps the Metal1 area rule
proc unstak::ca::landing_via {x y {half_x 0.145} {half_y 0.155}} {
    paint_rect m1 [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    via1 $x $y
}

# Raises the NWell's lower edge over a stage whose NMOS is taller than the
# row allows, keeping the NWell space to its diffusion.
proc unstak::ca::notch {left right} {
    variable notch_bottom
    set space [rule nwell_ndiff_space]
    box_um [expr {$left - $space}] [row nwell_bottom] [expr {$right + $space}] $notch_bottom
    erase nwell
}

# Output stage of one latch side: one finger each, under a notch in the
# NWell. Its input comes from the OUT track through a riser beside the
# supply.
proc unstak::ca::output_stage {xs side} {
    variable notch_bottom
    variable pmos_gate_row
    variable track_out
    set pb [expr {$notch_bottom + [rule nwell_pdiff_enc]}]
    set stage [inverter $xs $side $pmos_gate_row {0.74 0.13} {1.12 0.13} pbottom $pb]
    notch [dict get $stage left] [dict get $stage right]
    set toward [expr {$side eq "right" ? -1 : 1}]
    set riser [expr {$xs + $toward * 0.44}]
    landing_via $riser $track_out 0.13 0.155
    vwire $riser $track_out [expr {$pmos_gate_row + [rule cont_size] / 2.0}] [expr {2 * [contact_reach]}]
    hwire $riser $xs $pmos_gate_row
    dict set stage riser $riser
    return $stage
}

proc unstak::ca::left_wing {start} {
    variable pmos_gate_row
    variable rst_bar
    variable track_rst
    variable track_out
    variable track_clkd
    variable latch_pmos_bottom
    set wires {}

    # RST AND D1 share their supply regions and the CLK input
    set xs [expr {$start + 0.66}]
    set rst [inverter $xs left $pmos_gate_row {0.3 0.13} {0.6 0.13} heights {0.3 0.3 1.0 0.6} \
        psupply_ys {2.55 2.89} out_extra 0.12]
    set d1 [inverter $xs right $pmos_gate_row {0.15 0.26} {1.0 0.13} heights {0.3 0.3 1.0 1.0} \
        psupply_ys {2.55 2.89}]
    set pin_half [expr {[pin_height] / 2.0}]
    set pin_y [expr {$pmos_gate_row + 0.025}]
    set pin_left [expr {$xs - [pin_width] / 2.0}]
    paint_rect m1 $pin_left [expr {$pin_y - $pin_half}] [expr {$xs + [pin_width] / 2.0}] [expr {$pin_y + $pin_half}]
    pin_label CLK [pin_index CLK] [expr {$pin_left + 2 * [rule grid]}] $pin_y input signal

    # RST: onto the array's bar and the RST track
    set rst_x [dict get $rst out]
    set bar_pc [expr {$rst_x - 0.25}]
    set bar_y [expr {([lindex $rst_bar 0] + [lindex $rst_bar 1]) / 2.0}]
    set poly_reach [expr {[rule cont_size] / 2.0 + [rule poly_cont_enc]}]
    paint_rect poly [expr {$bar_pc - $poly_reach}] [expr {$bar_y - $poly_reach}] [expr {$bar_pc + $poly_reach}] [expr {$bar_y + $poly_reach}]
    contact pc $bar_pc $bar_y
    set half_wire [expr {[rule metal1_width] / 2.0}]
    paint_rect m1 [expr {$bar_pc - [contact_reach]}] [expr {$bar_y - $half_wire}] [expr {$rst_x + $half_wire}] [expr {$bar_y + $half_wire}]
    landing_via $rst_x $track_rst 0.13 0.155
    dict set wires rst_left $rst_x
    dict set wires bar_end $bar_pc

    # D1 LOAD, D2, D2 LOAD, D3, D3 LOAD
    set load1 [load ndiff [expr {[dict get $d1 out] + 0.51}] 0.665 3 $pmos_gate_row]
    # A stage on a load's last region takes its input contact off that
    # region, clear of the load's last gate.
    set d2 [inverter [dict get $load1 last] right $pmos_gate_row {0.5 0.13} {0.15 0.26} heights {0.665 0.5 0.3 0.3} \
        pc_shift 0.14]
    hwire [dict get $d1 out] [dict get $d2 pc] $pmos_gate_row
    set load2 [load pdiff [expr {[dict get $d2 out] + 0.51}] 1.0 2 $pmos_gate_row]
    set d3 [inverter [dict get $load2 last] right $pmos_gate_row {0.15 0.26} {1.0 0.13} heights {0.3 0.3 1.0 1.0} \
        psupply_ys {2.21 2.55 2.89} pc_shift 0.14]
    hwire [dict get $d2 out] [dict get $d3 pc] $pmos_gate_row
    set load3 [load ndiff [expr {[dict get $d3 out] + 0.51}] 0.665 3 $pmos_gate_row]
    set d3_via [expr {[dict get $load3 last] + 0.45}]
    hwire [dict get $d3 out] $d3_via $pmos_gate_row
    landing_via $d3_via $track_clkd 0.13 0.155
    vwire $d3_via $track_clkd $pmos_gate_row [expr {2 * [contact_reach]}]
    dict set wires d3_left $d3_via

    dict set wires right $d3_via
    variable crossing_loads
    set crossings {}
    foreach name {load1 load3} {
        if {$name in $crossing_loads} {lappend crossings [load_crossing [set $name]]}
    }
    dict set wires crossings $crossings
    return $wires
}

proc unstak::ca::right_wing {start axis} {
    variable pmos_gate_row
    variable nmos_gate_row
    variable rst_bar
    variable track_rst
    variable track_out
    variable track_clkd
    variable track_enb
    variable track_tail
    variable wing_nmos_bottom
    variable ev_bar
    set wires {}
    set half_cont [expr {[rule cont_size] / 2.0}]
    set poly_reach [expr {$half_cont + [rule poly_cont_enc]}]

    # D4: D3 from its track, CLKD over to the ENB and D5 inputs
    set xs4 [expr {$start + 0.35}]
    set d4 [inverter $xs4 right $pmos_gate_row {0.5 0.13} {0.15 0.26}]
    set riser [expr {$xs4 - 0.44}]
    landing_via $riser $track_clkd 0.13 0.155
    vwire $riser $track_clkd $pmos_gate_row [expr {2 * [contact_reach]}]
    hwire $riser $xs4 $pmos_gate_row
    landing_via [dict get $d4 out] $track_tail 0.145 0.155
    dict set wires d3_right $riser
    dict set wires clkd_right [dict get $d4 out]

    # ENB AND D5 share their supply regions and the CLKD input
    set xs [expr {[dict get $d4 out] + 1.2}]
    set enb [inverter $xs left $pmos_gate_row {0.3 0.13} {0.6 0.13} heights {0.3 0.3 1.0 0.6} \
        psupply_ys {2.89} out_extra 0.12]
    set d5 [inverter $xs right $pmos_gate_row {0.15 0.26} {1.0 0.13} heights {0.3 0.3 1.0 1.0} \
        psupply_ys {2.89}]
    landing_via $xs $track_tail 0.145 0.155
    vwire $xs $pmos_gate_row $track_tail [expr {2 * [contact_reach]}]
    landing_via [dict get $enb out] $track_enb 0.145 0.105
    dict set wires enb_right [dict get $enb out]
    dict set wires clkd_left $xs

    # D5 LOAD AND D6
    set load5 [load ndiff [expr {[dict get $d5 out] + 0.51}] 0.665 3 $pmos_gate_row]
    set d6 [inverter [dict get $load5 last] right $pmos_gate_row {0.5 0.13} {0.15 0.26} heights {0.665 0.5 0.3 0.3} \
        pc_shift 0.14]
    hwire [dict get $d5 out] [dict get $d6 pc] $pmos_gate_row

    # EV = NOR(RST, CLKE): PMOS EV [CLKE] NOR [RST] VDD in series, NMOS
    # VSS [CLKE] EV [RST] VSS in parallel
    set xn [expr {[dict get $d6 out] + 1.10}]
    set nb $wing_nmos_bottom
    set pb 2.06
    paint_rect ndiff [expr {$xn - 0.15}] $nb [expr {$xn + 1.17}] [expr {$nb + 0.3}]
    paint_rect pdiff [expr {$xn - 0.15}] $pb [expr {$xn + 1.17}] [expr {$pb + 1.0}]
    set endcap [rule poly_endcap]
    foreach gx [list [expr {$xn + 0.255}] [expr {$xn + 0.765}]] {
        paint_rect poly [expr {$gx - 0.065}] [expr {$nb - $endcap}] [expr {$gx + 0.065}] [expr {$pb + 1.0 + $endcap}]
    }
    set nlow [expr {$nb + 0.15}]
    foreach x [list $xn [expr {$xn + 0.51}] [expr {$xn + 1.02}]] {
        contact ndc $x $nlow
    }
    strap_to_rail $xn $nlow vss
    strap_to_rail [expr {$xn + 1.02}] $nlow vss
    contact pdc $xn 2.21
    foreach y {2.21 2.55 2.89} {
        contact pdc [expr {$xn + 1.02}] $y
    }
    strap_to_rail [expr {$xn + 1.02}] 2.21 vdd
    # EV: PMOS drain down to the NMOS drain, and onto the evaluate bar
    vwire $xn [expr {$nmos_gate_row - [rule metal1_width] / 2.0}] 2.29
    paint_rect m1 [expr {$xn - [contact_reach]}] 2.13 [expr {$xn + [contact_reach]}] 2.29
    hwire $xn [expr {$xn + 0.51}] $nmos_gate_row
    vwire [expr {$xn + 0.51}] [expr {$nlow - $half_cont}] $nmos_gate_row [expr {2 * [contact_reach]}]
    set ev_x [expr {$xn - 0.70}]
    set ev_y 0.48
    paint_rect poly [expr {$ev_x - $poly_reach}] [lindex $ev_bar 0] [expr {$ev_x + $poly_reach}] [expr {$ev_y + $poly_reach}]
    contact pc $ev_x $ev_y
    paint_rect m1 [expr {$ev_x - [contact_reach]}] [expr {$ev_y - $half_cont}] [expr {$ev_x + [contact_reach]}] [expr {$ev_y + $half_cont}]
    vwire $ev_x [expr {$ev_y - $half_cont}] [expr {$nmos_gate_row + $half_cont}]
    paint_rect m1 [expr {$ev_x - 0.08}] [expr {$nmos_gate_row - 0.08}] $xn [expr {$nmos_gate_row + 0.08}]
    # CLKE from D6 on a stub left of the NOR
    set clke_pc [expr {$xn - 0.40}]
    paint_rect poly [expr {$clke_pc - $poly_reach}] [expr {$pmos_gate_row - $poly_reach}] \
        [expr {$xn + 0.32}] [expr {$pmos_gate_row + $poly_reach}]
    contact pc $clke_pc $pmos_gate_row
    hwire [dict get $d6 out] $clke_pc $pmos_gate_row
    # RST on a stub right of the NOR
    set rst_pc [expr {$xn + 1.30}]
    paint_rect poly [expr {$xn + 0.70}] [expr {$nmos_gate_row - $poly_reach}] \
        [expr {$rst_pc + $poly_reach}] [expr {$nmos_gate_row + $poly_reach}]
    contact pc $rst_pc $nmos_gate_row
    landing_via $rst_pc $track_rst 0.155 0.155
    dict set wires ev_pc $ev_x

    # OUTPUT AND THE Y PIN
    set out [output_stage [expr {$rst_pc + 0.155 + 0.18 + 0.13 + 0.44}] right]
    set y_x [dict get $out out]
    set pin_half [expr {[pin_height] / 2.0}]
    set pin_y [expr {$pmos_gate_row + 0.025}]
    paint_rect m1 [expr {$y_x - [contact_reach]}] [expr {$pin_y - $pin_half}] \
        [expr {$y_x - [contact_reach] + [pin_width]}] [expr {$pin_y + $pin_half}]
    paint_rect m1 [expr {$y_x - [contact_reach]}] [expr {$pin_y + $pin_half}] [expr {$y_x + [contact_reach]}] 2.33
    pin_label Y [pin_index Y] [expr {$y_x + 2 * [rule grid]}] $pin_y output signal
    dict set wires out_right [dict get $out riser]

    # RST onto the right array's bar
    set hook [expr {$y_x - [contact_reach] + [pin_width] + [rule metal1_space] + 0.145}]
    set bar_y [expr {([lindex $rst_bar 0] + [lindex $rst_bar 1]) / 2.0}]
    paint_rect poly [expr {$hook - $poly_reach}] [expr {$bar_y - $poly_reach}] [expr {$hook + $poly_reach}] [expr {$bar_y + $poly_reach}]
    contact pc $hook $bar_y
    landing_via $hook $track_rst 0.145 0.155
    paint_rect m1 [expr {$hook - 0.145}] $track_rst [expr {$hook + 0.145}] [expr {$bar_y + [rule cont_size] / 2.0}]
    dict set wires rst_right $hook
    dict set wires bar_end $hook
    dict set wires right $hook
    variable crossing_loads
    dict set wires crossings [expr {"load5" in $crossing_loads ? [list [load_crossing $load5]] : {}}]
    return $wires
}

# CELL

# known holds the crossings and the axis of an earlier pass; the columns
# need them before the centre block that fixes them is drawn.
proc unstak::ca::draw {name sites known} {
    variable cell
    variable left_columns
    variable right_columns
    variable column_pitch
    variable strap_x
    variable strap_bottom
    variable first_origin
    variable ev_bar
    variable rst_bar
    variable shield_bottom
    variable track_rst
    variable track_out
    variable track_clkd
    variable track_enb
    variable track_tail
    variable plans
    variable left_crossing_column
    variable right_crossing_column
    set plans {}
    cell_begin $name $sites
    set crossings [dict get $known crossings]
    set known_axis [dict get $known axis]

    # LEFT ARRAY AND THE STRAP THAT CLOSES IT
    set left [branch_array $left_columns $first_origin $crossings $known_axis]
    set centre_left [expr {$first_origin + [llength $left_columns] * $column_pitch}]
    set centre_strap [expr {$centre_left + $strap_x}]
    vwire $centre_strap $strap_bottom [row vdd_rail_y]

    # CENTRE BLOCK
    set left_wires [left_wing [expr {$centre_left + 1.19}]]
    set axis [snap [expr {[dict get $left_wires right] + 6.75}]]
    set dummy [output_stage [expr {$axis - 5.8}] left]
    latch $axis
    set right_wires [right_wing [expr {$axis + 5.35}] $axis]
    set right_origin [snap [expr {[dict get $right_wires right] + 0.5}]]

    # RIGHT ARRAY
    set right [branch_array $right_columns $right_origin $crossings $known_axis]
    set end_strap [expr {$right_origin + [llength $right_columns] * $column_pitch + $strap_x}]
    vwire $end_strap $strap_bottom [row vdd_rail_y]

    # EV RUNS ON ONE POLY BAR UNDER THE WHOLE ROW
    lassign [gate_span $left EV*] ev_left
    lassign [gate_span $right EV*] - ev_right
    paint_rect poly $ev_left [lindex $ev_bar 0] $ev_right [lindex $ev_bar 1]
    lassign [gate_span $left RST] rst_left
    lassign [gate_span $right RST] - rst_right
    paint_rect poly $rst_left [lindex $rst_bar 0] [dict get $left_wires bar_end] [lindex $rst_bar 1]
    paint_rect poly [dict get $right_wires bar_end] [lindex $rst_bar 0] $rst_right [lindex $rst_bar 1]

    # METAL2 TRACKS OF THE CENTRE BLOCK
    m2_h [dict get $left_wires rst_left] [dict get $right_wires rst_right] $track_rst
    m2_h [dict get $left_wires d3_left] [dict get $right_wires d3_right] $track_clkd
    # OUTL runs as far left as OUTR runs right to Y's inverter, so that the
    # latch's outputs carry the same wiring.
    set out_reach [expr {[dict get $right_wires out_right] - $axis}]
    m2_h [expr {min([ux $axis left $out_reach], [dict get $dummy riser])}] [ux $axis left 0.795] $track_out
    m2_h [ux $axis right 0.795] [dict get $right_wires out_right] $track_out
    # ENB runs as far left of the axis as right of it, so that the two
    # trunks above it see it alike.
    set enb_reach [expr {[dict get $right_wires enb_right] - $axis}]
    m2_h [ux $axis left $enb_reach] [dict get $right_wires enb_right] $track_enb
    m2_h [dict get $right_wires clkd_left] [dict get $right_wires clkd_right] $track_tail

    # CROSSINGS: one in each array and one over each load of the pulse
    # generator
    set crossings [concat \
        [list [column_crossing [expr {$first_origin + $left_crossing_column * $column_pitch}]]] \
        [dict get $left_wires crossings] \
        [list [list [expr {$axis - 0.46}] $axis [expr {$axis + 0.46}]]] \
        [dict get $right_wires crossings] \
        [list [column_crossing [expr {$right_origin + $right_crossing_column * $column_pitch}]]]]

    # SHIELD OVER THE CENTRE BLOCK, merged with the straps at its ends
    set vdd_top [row vdd_rail_y]
    set spans [list [list [expr {$centre_strap - 0.08}] [expr {$axis - 4.665}]] \
        [list [expr {$axis + 4.665}] [expr {$right_origin + $strap_x + 0.08}]]]
    foreach span $spans {
        lassign $span from to
        paint_rect m1 $from $shield_bottom $to $vdd_top
    }

    # TRUNKS
    set spine [comb_spine_height]
    set first [expr {[dict get [lindex $left 1] comb_right] - $spine}]
    set last [dict get [lindex $right end] comb_right]
    trunks $first $last [expr {[dict get $known axis] == 0 ? {} : $crossings}]

    rail_ports [pin_index VDD]
    return [dict create end [expr {$end_strap + 0.5}] axis $axis crossings $crossings first $first last $last]
}

namespace eval unstak::ca {
    variable first_origin 0.60
    # Crossing places chosen for the least difference of CL and CR to the
    # supplies and RST in the extracted netlist
    variable left_crossing_column 4
    variable right_crossing_column 4
    variable crossing_loads {load1 load3 load5}
    set trial [draw ca_trial 400 {crossings {} axis 0}]
    set sites [expr {int(ceil([dict get $trial end] / [row site] - 1e-6))}]
    set final [draw $cell $sites $trial]
    if {[dict get $final crossings] ne [dict get $trial crossings] || [dict get $final axis] != [dict get $trial axis]} {
        error "the drawn crossings or axis moved between the two passes"
    }
    cellname delete ca_trial

    # COMB PLAN, for the checks on the extracted netlist
    set directory [file join $::root build comb]
    file mkdir $directory
    set stream [open [file join $directory $cell.plan] w]
    puts $stream "# Generated by cells/$cell/$cell.tcl: one comb per schematic capacitor, with its extracted nets"
    # The lower trunk above each comb is given with its nets, because where
    # it is the comb's own sense node it joins plate and node as well.
    dict for {capacitor entry} $plans {
        lassign $entry bottom top designed plan
        lassign [dict get $plan bbox] x_from - x_to
        dict set plan trunk [dict create y $lower_trunk pieces \
            [lower_trunk_over $x_from $x_to [dict get $final first] [dict get $final last] \
                [dict get $final crossings] [dict get $final axis]]]
        puts $stream [list comb $capacitor $bottom $top $designed $plan]
    }
    close $stream
}

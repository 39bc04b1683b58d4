# Each series NMOS has two fingers that share their middle region. Pairs of
# devices share a region too, so the stack folds into five strips. Nets on
# the low track and the high track alternate, so that every internal node is
# joined in Metal1 without a crossing.

namespace eval unstak {
    set sites 23
    set inputs {A B C D E F G H}
    cell_begin UNSTAK_NAND8_STK_X1 $sites

    # ROWS
    set nmos_bottom [expr {[row vss_tap_top] + [rule nfet_ptap_space]}]
    set nmos_top [expr {[row nwell_bottom] - [rule nwell_ndiff_space]}]
    set enclosed [expr {[rule diff_cont_enc] + [rule cont_size] / 2.0}]
    set low_y [expr {$nmos_bottom + $enclosed}]
    set high_y [expr {$nmos_top - $enclosed}]
    set gate_y [expr {$nmos_top + [rule polycont_diff_space] + [rule cont_size] / 2.0}]
    set pin_bottom [expr {$high_y + [rule metal1_width] / 2.0 + [rule metal1_space]}]
    set pin_top [expr {$pin_bottom + [pin_height]}]
    # The output bus keeps 0.2 um more than Metal1 space from the input pads.
    # Their coupling to Y slows the falling edge, which must stay within the
    # kit path's at the slow corner.
    set bus_y [expr {$pin_top + [rule metal1_space] + 0.2 + [rule metal1_width] / 2.0}]
    set pmos_y [expr {$bus_y + [rule metal1_width] / 2.0 + [rule metal1_space] + [rule cont_size] / 2.0}]
    set pmos_bottom [expr {$pmos_y - $enclosed}]
    set pmos_top [expr {$pmos_y + $enclosed}]

    # The output region sits on the first vertical routing track.
    set nmos [plan_stack [rule track_x] {
        Y A n1 A Y | n2 B n1 B n2 C n3 C n2 | n4 D n3 D n4 E n5 E n4 |
        n6 F n5 F n6 G n7 G n6 | VSS H n7 H VSS
    }]
    set pmos_nets {VDD}
    foreach input $inputs {lappend pmos_nets Y VDD}
    set pmos [plan_between [dict get $nmos gates] $pmos_nets]

    draw_diffusion ndiff $nmos_bottom $nmos_top $nmos
    draw_diffusion pdiff $pmos_bottom $pmos_top $pmos
    draw_gates $nmos $nmos_bottom $pmos_top

    # NMOS NODES
    foreach net {Y n2 n4 n6} {
        region_contacts ndc $nmos $net $low_y
        set xs [plan_regions $nmos $net]
        hwire [lindex $xs 0] [lindex $xs end] $low_y
    }
    foreach net {n1 n3 n5 n7} {
        region_contacts ndc $nmos $net $high_y
        set xs [plan_regions $nmos $net]
        hwire [lindex $xs 0] [lindex $xs end] $high_y
    }
    region_contacts ndc $nmos VSS $low_y
    foreach x [plan_regions $nmos VSS] {
        strap_to_rail $x $low_y vss
    }

    # PMOS NODES AND OUTPUT
    region_contacts pdc $pmos VDD $pmos_y
    foreach x [plan_regions $pmos VDD] {
        strap_to_rail $x $pmos_y vdd
    }
    region_contacts pdc $pmos Y $pmos_y
    set half_wire [expr {[rule metal1_width] / 2.0}]
    set output_x [lindex [plan_regions $nmos Y] 0]
    set pmos_drains [plan_regions $pmos Y]
    foreach x $pmos_drains {
        vwire $x [expr {$bus_y - $half_wire}] [expr {$pmos_y + [contact_reach]}]
    }
    hwire $output_x [lindex $pmos_drains end] $bus_y
    vwire $output_x [expr {$low_y - [contact_reach]}] [expr {$bus_y + $half_wire}]

    # INPUT PINS
    set left_limit [expr {$output_x + $half_wire + [rule metal1_space]}]
    set index 2
    foreach input $inputs {
        set x [gate_contact $nmos $input $gate_y]
        lassign [pin_pad $x $pin_bottom $left_limit [expr {$width - [rule metal1_space] / 2.0}]] left right
        set left_limit [expr {$right + [rule metal1_space]}]
        # Magic makes no port of a label on a contact, so the label sits at the
        # pad's edge.
        pin_label $input $index [expr {$left + 2 * [rule grid]}] $gate_y input signal
        incr index
    }
    pin_label Y 1 $output_x [expr {($high_y + $gate_y) / 2.0}] output signal
    rail_ports $index
}

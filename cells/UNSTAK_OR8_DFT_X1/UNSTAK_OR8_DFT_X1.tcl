# The output inverter and the keeper sit at the left, the eight inputs in the
# middle with their pads in two staggered rows, and the footer with the
# precharge device on the right. The dynamic node runs on the inputs' upper
# track and on a Metal1 line above the pads, the foot node on the inputs'
# lower track. Between the rows, a lower line joins the inverter gate to the
# dynamic node and an upper line takes Y to the keeper gate.

namespace eval unstak {
    set sites 19
    set inputs {A B C D E F G H}
    cell_begin UNSTAK_OR8_DFT_X1 $sites

    set grid [rule grid]
    set half_wire [expr {[rule metal1_width] / 2.0}]
    set half_cont [expr {[rule cont_size] / 2.0}]
    set space [rule metal1_space]
    set enclosed [expr {[rule diff_cont_enc] + $half_cont}]
    set poly_reach [expr {$half_cont + [rule poly_cont_enc]}]

    # ROWS
    set nmos_bottom [expr {[row vss_tap_top] + [rule nfet_ptap_space]}]
    set input_top [expr {$nmos_bottom + 0.64}]
    set footer_top [expr {$nmos_bottom + 0.90}]
    set low_y [expr {$nmos_bottom + $enclosed}]
    set high_y [expr {$input_top - $enclosed}]
    set footer_high_y [expr {$footer_top - $enclosed}]

    set clock_bottom [expr {$footer_high_y + $half_wire + $space}]
    set clock_y [expr {$clock_bottom + [pin_height] / 2.0}]

    # Pads in two rows above the inputs; the PMOS row starts where the
    # upper pads' poly contacts end.
    set lower_pin [expr {$high_y + $half_wire + $space}]
    set lower_gate_y [expr {$lower_pin + [pin_height] / 2.0}]
    set upper_pin [expr {$lower_pin + [pin_height] + $space}]
    set upper_gate_y [expr {$upper_pin + [pin_height] / 2.0}]
    set pmos_bottom [expr {max([row nwell_bottom] + [rule nwell_pdiff_enc], \
        $upper_gate_y + $poly_reach + [rule poly_diff_space])}]
    set pmos_bottom [expr {ceil($pmos_bottom / $grid - 1e-6) * $grid}]
    set inverter_top [expr {$pmos_bottom + 1.0}]
    set precharge_top [expr {$pmos_bottom + 0.6}]
    set keeper_top [expr {$pmos_bottom + 0.3}]
    set pmos_y [expr {$pmos_bottom + $enclosed}]
    set dynamic_y [expr {$precharge_top - $enclosed}]

    # COLUMNS
    set left 0.33
    set inverter_n [plan_stack $left {VSS dyn Y}]
    set inverter_p [plan_stack $left {VDD dyn Y dyn VDD}]
    set output_x [lindex [plan_regions $inverter_p Y] 0]
    set keeper_length 0.5
    set keeper_source [expr {[lindex [plan_regions $inverter_p VDD] end] + [contacted_pitch]}]
    set keeper_gate [expr {$keeper_source + [rule cont_size] / 2.0 + [rule cont_gate_space] + $keeper_length / 2.0}]
    set keeper_drain [expr {2 * $keeper_gate - $keeper_source}]
    set keeper [dict create regions [list [list VDD $keeper_source] [list dyn $keeper_drain]] \
        gates [list [list Y $keeper_gate]] segments [list [list $keeper_source $keeper_drain]]]
    set inputs_x [expr {$keeper_drain + 0.15}]
    set evaluate [plan_stack $inputs_x {dyn A foot B dyn C foot D dyn E foot F dyn G foot H dyn}]
    set footer_x [expr {[lindex [plan_regions $evaluate dyn] end] + [contacted_pitch]}]
    set footer [plan_stack $footer_x {foot CLK VSS CLK foot}]
    set precharge [plan_stack [lindex [plan_regions $footer VSS] 0] {dyn CLK VDD}]

    # DIFFUSION
    draw_diffusion ndiff $nmos_bottom $input_top $inverter_n
    draw_diffusion ndiff $nmos_bottom $input_top $evaluate
    draw_diffusion ndiff $nmos_bottom $footer_top $footer
    draw_diffusion pdiff $pmos_bottom $inverter_top $inverter_p
    draw_diffusion pdiff $pmos_bottom $keeper_top $keeper
    draw_diffusion pdiff $pmos_bottom $precharge_top $precharge

    # POLY
    set endcap [rule poly_endcap]
    set half_gate [expr {[rule gate_length] / 2.0}]
    set inverter_gates [plan_gates $inverter_p dyn]
    lassign $inverter_gates first_gate second_gate
    paint_rect poly [expr {$first_gate - $half_gate}] [expr {$nmos_bottom - $endcap}] \
        [expr {$first_gate + $half_gate}] [expr {$inverter_top + $endcap}]
    set inverter_gate_y [expr {$input_top + [rule polycont_diff_space] + $half_cont + 0.015}]
    paint_rect poly [expr {$second_gate - $half_gate}] [expr {$inverter_gate_y - $poly_reach}] \
        [expr {$second_gate + $half_gate}] [expr {$inverter_top + $endcap}]
    # The inverter gate contact sits to the right of the second finger, clear
    # of the output line between the fingers.
    set inverter_contact [expr {$output_x + $half_wire + $space + [contact_reach]}]
    paint_rect poly [expr {$first_gate - $half_gate}] [expr {$inverter_gate_y - $poly_reach}] \
        [expr {$inverter_contact + $poly_reach}] [expr {$inverter_gate_y + $poly_reach}]
    contact pc $inverter_contact $inverter_gate_y

    set keeper_contact_y $upper_gate_y
    paint_rect poly [expr {$keeper_gate - $keeper_length / 2.0}] [expr {$keeper_contact_y - $poly_reach}] \
        [expr {$keeper_gate + $keeper_length / 2.0}] [expr {$keeper_top + $endcap}]
    contact pc $keeper_gate $keeper_contact_y

    draw_gates $evaluate $nmos_bottom $input_top
    set clock_gates [plan_gates $footer CLK]
    paint_rect poly [expr {[lindex $clock_gates 0] - $half_gate}] [expr {$nmos_bottom - $endcap}] \
        [expr {[lindex $clock_gates 0] + $half_gate}] [expr {$footer_top + $endcap}]
    paint_rect poly [expr {[lindex $clock_gates 1] - $half_gate}] [expr {$nmos_bottom - $endcap}] \
        [expr {[lindex $clock_gates 1] + $half_gate}] [expr {$precharge_top + $endcap}]

    # INVERTER AND KEEPER NODES
    region_contacts ndc $inverter_n VSS $low_y
    strap_to_rail [lindex [plan_regions $inverter_n VSS] 0] $low_y vss
    region_contacts ndc $inverter_n Y $high_y
    set column_ys {}
    for {set y $pmos_y} {$y + $enclosed <= $inverter_top + 1e-6} {set y [expr {$y + [rule cont_size] + [rule cont_space]}]} {
        lappend column_ys $y
    }
    foreach region [dict get $inverter_p regions] {
        lassign $region net x
        foreach y $column_ys {
            contact pdc $x $y
        }
        if {$net eq "VDD"} {
            strap_to_rail $x $pmos_y vdd
        }
    }
    vwire $output_x [expr {$high_y - [contact_reach]}] [expr {[lindex $column_ys end] + [contact_reach]}]
    region_contacts pdc $keeper VDD $pmos_y
    strap_to_rail $keeper_source $pmos_y vdd
    region_contacts pdc $keeper dyn $pmos_y

    # OUTPUT
    # Y runs on the upper line to the keeper gate and widens at the cell's
    # left edge into a pad for a Via1 landing.
    hwire $output_x $keeper_gate $keeper_contact_y
    set edge [expr {$space / 2.0}]
    paint_rect m1 $edge [expr {$keeper_contact_y + $half_wire - [pin_height]}] \
        [expr {$output_x + $half_wire}] [expr {$keeper_contact_y + $half_wire}]

    # DYNAMIC NODE
    set dynamic_x $keeper_drain
    hwire $inverter_contact $inverter_contact $inverter_gate_y
    paint_rect m1 [expr {$inverter_contact - [contact_reach]}] [expr {$inverter_gate_y - $half_wire}] \
        [expr {$dynamic_x + $half_wire}] [expr {$inverter_gate_y + $half_wire}]
    vwire $dynamic_x [expr {$high_y - $half_wire}] [expr {$dynamic_y + $half_wire}]
    region_contacts ndc $evaluate dyn $high_y
    hwire $dynamic_x [lindex [plan_regions $evaluate dyn] end] $high_y
    region_contacts pdc $precharge dyn $dynamic_y
    hwire $dynamic_x [lindex [plan_regions $precharge dyn] 0] $dynamic_y

    # FOOT NODE
    region_contacts ndc $evaluate foot $low_y
    set foot_left [lindex [plan_regions $footer foot] 0]
    set foot_right [lindex [plan_regions $footer foot] end]
    hwire [lindex [plan_regions $evaluate foot] 0] $foot_left $low_y
    contact ndc $foot_left $low_y
    region_contacts ndc $footer foot $footer_high_y
    vwire $foot_left [expr {$low_y - $half_cont}] [expr {$footer_high_y + $half_cont}] [expr {2 * [contact_reach]}]
    hwire $foot_left $foot_right $footer_high_y
    region_contacts ndc $footer VSS $low_y
    strap_to_rail [lindex [plan_regions $footer VSS] 0] $low_y vss

    # PRECHARGE SUPPLY
    region_contacts pdc $precharge VDD $dynamic_y
    strap_to_rail [lindex [plan_regions $precharge VDD] 0] $dynamic_y vdd

    # INPUT PINS
    # Inputs alternate between the lower and the upper pad row, so that
    # neighbouring pads keep Metal1 space at the gate pitch.
    set index 3
    set limits [dict create lower [expr {$dynamic_x + $half_wire + $space}] \
        upper [expr {$dynamic_x + $half_wire + $space}]]
    set last_right 0.0
    foreach input $inputs {
        set row [expr {$index % 2 ? "lower" : "upper"}]
        set y [expr {$row eq "lower" ? $lower_gate_y : $upper_gate_y}]
        set bottom [expr {$row eq "lower" ? $lower_pin : $upper_pin}]
        set x [lindex [plan_gates $evaluate $input] 0]
        paint_rect poly [expr {$x - $poly_reach}] [expr {$y - $poly_reach}] \
            [expr {$x + $poly_reach}] [expr {$y + $poly_reach}]
        paint_rect poly [expr {$x - $half_gate}] $input_top \
            [expr {$x + $half_gate}] [expr {$y + $poly_reach}]
        contact pc $x $y
        lassign [pin_pad $x $bottom [dict get $limits $row] [expr {$width - $edge}]] pad_left pad_right
        dict set limits $row [expr {$pad_right + $space}]
        set last_right [expr {max($last_right, $pad_right)}]
        pin_label $input $index [expr {$pad_left + 2 * $grid}] $y input signal
        incr index
    }

    # CLOCK PIN
    set clock_x [expr {([lindex $clock_gates 0] + [lindex $clock_gates 1]) / 2.0}]
    paint_rect poly [expr {[lindex $clock_gates 0] - $half_gate}] [expr {$clock_y - $poly_reach}] \
        [expr {[lindex $clock_gates 1] + $half_gate}] [expr {$clock_y + $poly_reach}]
    contact pc $clock_x $clock_y
    lassign [pin_pad $clock_x $clock_bottom [expr {$last_right + $space}] [expr {$width - $edge}]] pad_left pad_right
    pin_label CLK 2 [expr {$pad_left + 2 * $grid}] $clock_y input signal

    pin_label Y 1 [expr {$edge + 2 * $grid}] [expr {$keeper_contact_y - $half_wire}] output signal
    rail_ports 11
}

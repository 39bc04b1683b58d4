namespace eval unstak {
    variable template {}
    variable cell {}
    variable width 0.0

    # DESIGN RULES (um), by the kit's rule names
    variable rules [dict create \
        grid               0.005 \
        gate_length        0.130 \
        cont_size          0.160 \
        cont_space         0.180 \
        diff_cont_enc      0.070 \
        poly_cont_enc      0.070 \
        metal1_cont_enc    0.050 \
        cont_gate_space    0.110 \
        polycont_diff_space 0.140 \
        poly_diff_space    0.070 \
        poly_endcap        0.180 \
        poly_space         0.180 \
        diff_space         0.210 \
        metal1_width       0.160 \
        metal1_space       0.180 \
        metal1_area        0.090 \
        via1_size          0.190 \
        metal1_via1_enc    0.050 \
        metal1_via1_side_enc 0.010 \
        via1_space         0.220 \
        metal2_width       0.200 \
        metal2_pitch       0.480 \
        metal2_space       0.210 \
        metal2_area        0.144 \
        metal2_via1_enc    0.050 \
        metal2_via1_side_enc 0.005 \
        via2_size          0.190 \
        metal2_via2_enc    0.050 \
        metal3_width       0.200 \
        metal3_space       0.210 \
        metal3_area        0.144 \
        metal3_via2_enc    0.050 \
        nwell_pdiff_enc    0.310 \
        nwell_ndiff_space  0.310 \
        nfet_ptap_space    0.330 \
        pfet_ntap_space    0.330 \
        track_x            0.480 \
        track_y            0.420 \
    ]
}

# TEMPLATE AND RULES

proc unstak::load_template {path} {
    variable template
    if {![file readable $path]} {
        error "row template $path is missing: run make template"
    }
    set template {}
    source $path
    set template $template
    return $template
}

proc unstak::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc unstak::row {name} {
    variable template
    if {![dict exists $template $name]} {
        error "row template has no number '$name'"
    }
    return [dict get $template $name]
}

# Width of the contacted pitch: one contact between two gates.
proc unstak::contacted_pitch {} {
    return [expr {[rule cont_size] + 2 * [rule cont_gate_space] + [rule gate_length]}]
}

proc unstak::snap {value} {
    set grid [rule grid]
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# PAINTING

proc unstak::box_um {x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
}

proc unstak::paint_rect {type x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $type
}

proc unstak::paint_centred {type x y half_width half_height} {
    paint_rect $type [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

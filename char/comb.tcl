package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval comb {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell UNSTAK_COMB_PROBE
    variable netlist [file join $root build extracted $cell.spice]
    variable plan [file join $root build comb $cell.plan]
    variable nets {BRANCH CL}
    variable tolerance 0.20

    # Magic's tech file gives no permittivity. 4.1 is the ER of the oxide
    # around Metal1 and Metal2 (ox1, ox2) in the kit's
    # libs.tech/parasitics/itf/sg13g2_typ.itf.
    variable relativePermittivity 4.1
    variable vacuumPermittivity 8.8541878e-18 ;# F/um

    # Magic layer name and the CIF layer whose render line holds its height
    variable layers {metal1 MET1 metal2 MET2}

    # Magic layer name, the types and the plane that the extract section's
    # default rules name for it
    variable magicLayers {metal1 {allm1 metal1} metal2 {allm2 metal2}}

    # Magic's own constants, not in the tech file: the fringe halo multiplier
    # is 0.02 times the overlap coefficient per um, and the share of an edge's
    # fringe that falls between distances a and b is 0.6366 (atan(m b) - atan(m a)).
    variable fringeMultiplier 0.02
    variable fringeScale 0.6366

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# FILES


proc comb::read_plan {path} {
    set plan [ngspice::read_file $path "comb plan"]
    if {[catch {dict size $plan}]} {
        error "comb plan $path is not a dict"
    }
    foreach key {bbox fingers run end_gap metal1 metal2 overlap_area} {
        if {![dict exists $plan $key]} {
            error "comb plan $path has no $key"
        }
    }
    return $plan
}

# NETLIST



# Total capacitance in F of every pair of nets that a capacitor joins, keyed
# by the two names in lower case and sorted. SPICE names are case blind.
proc comb::capacitor_table {text} {
    set table {}
    foreach line [ngspice::logical_lines $text] {
        if {[string tolower [string index $line 0]] ne "c"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "cannot parse capacitor line: $line"
        }
        lassign $fields - plus minus valueText
        if {[catch {ngspice::value $valueText} value]} {
            error "cannot parse capacitor line: $line"
        }
        set key [pair $plus $minus]
        if {[dict exists $table $key]} {
            set value [expr {[dict get $table $key] + $value}]
        }
        dict set table $key $value
    }
    return $table
}

proc comb::pair {first second} {
    lsort [list [string tolower $first] [string tolower $second]]
}

# Sum of every capacitor between the two nets, in F, either net first.
proc comb::coupling {text first second} {
    set table [capacitor_table $text]
    set key [pair $first $second]
    if {![dict exists $table $key]} {
        error "no capacitor between $first and $second in the extracted netlist"
    }
    set total [dict get $table $key]
    if {$total <= 0} {
        error "capacitance between $first and $second is not positive: $total"
    }
    return $total
}

# The table's capacitance between two nets, zero when no capacitor joins them
proc comb::table_coupling {table first second} {
    set key [pair $first $second]
    if {![dict exists $table $key]} {
        return 0.0
    }
    dict get $table $key
}

# TECH FILE

# Text of a Magic tech file with its include lines replaced by the files
# they name, looked up next to the including file.
proc comb::tech_text {path {depth 0}} {
    if {$depth > 8} {
        error "tech file includes nest too deep at $path"
    }
    set text [ngspice::read_file $path "tech file"]
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*include\s+(\S+)\s*$} $line -> name]} {
            set included [file join [file dirname $path] $name]
            if {![file isfile $included] && [file isfile $included.tech]} {
                set included $included.tech
            }
            lappend out [tech_text $included [expr {$depth + 1}]]
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}

# Lines of the first style in the cifoutput section, the style that Magic
# writes GDS with.
proc comb::output_style {text} {
    set inside 0
    set styles 0
    set lines {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {!$inside} {
            if {$trimmed eq "cifoutput"} {
                set inside 1
            }
            continue
        }
        if {$trimmed eq "end"} {
            break
        }
        if {[regexp {^style\s} $trimmed]} {
            incr styles
            continue
        }
        if {$styles == 1} {
            lappend lines $trimmed
        }
    }
    if {!$inside} {
        error "tech file has no cifoutput section"
    }
    if {$styles == 0} {
        error "cifoutput section of the tech file has no style"
    }
    return $lines
}

# Height of the bottom face and thickness of each metal, in um, from the
# render lines of the output style.
proc comb::layer_stack {text} {
    variable layers
    variable number
    set style [output_style $text]
    set stack {}
    foreach {layer cifLayer} $layers {
        set found 0
        foreach line $style {
            set fields [regexp -all -inline {\S+} $line]
            if {[lindex $fields 0] ne "render" || [lindex $fields 1] ne $cifLayer} {
                continue
            }
            lassign $fields - - - height thickness
            if {[llength $fields] != 5
                || ![regexp "^$number\$" $height] || ![regexp "^$number\$" $thickness]} {
                error "cannot parse render line: $line"
            }
            if {$thickness <= 0} {
                error "render line gives $cifLayer no thickness: $line"
            }
            dict set stack $layer [dict create height [expr {double($height)}] thickness [expr {double($thickness)}]]
            set found 1
            break
        }
        if {!$found} {
            error "cifoutput section of the tech file has no render line for $cifLayer"
        }
    }
    return $stack
}

# Size of Magic's lambda in um, from the scalefactor of the output style.
# A scalefactor without a unit is in centimicrons.
proc comb::output_lambda {text} {
    variable number
    set units {nanometers 0.001 angstroms 0.0001}
    foreach line [output_style $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "scalefactor"} {
            continue
        }
        set scale 0.01
        if {[dict exists $units [lindex $fields end]]} {
            set scale [dict get $units [lindex $fields end]]
            set fields [lrange $fields 0 end-1]
        }
        set size [lindex $fields 1]
        if {[llength $fields] ni {2 3} || ![regexp "^$number\$" $size] || $size <= 0} {
            error "cannot parse scalefactor line: $line"
        }
        return [expr {$size * $scale}]
    }
    error "output style of the tech file has no scalefactor"
}

# Name and lines of the extract style that Magic loads by default, the first
# style in its first variant. A variants line switches the lines after it on
# for the variants that it names, or for all with *.
proc comb::extract_style {text} {
    set inside 0
    set style {}
    set variant {}
    set active 1
    set lines {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        if {!$inside} {
            set inside [expr {$fields eq "extract"}]
            continue
        }
        if {$fields eq "end"} {
            break
        }
        switch -- [lindex $fields 0] {
            style {
                if {$style ne ""} {
                    break
                }
                if {[llength $fields] != 2 && ([llength $fields] != 4 || [lindex $fields 2] ne "variants")} {
                    error "cannot parse extract style line: [join $fields]"
                }
                set style [lindex $fields 1]
                set variant [lindex [split [lindex $fields 3] ,] 0]
            }
            variants {
                set names [split [join [lrange $fields 1 end] ""] ,]
                set active [expr {$variant in $names || "*" in $names}]
            }
            default {
                if {$style ne "" && $active} {
                    lappend lines [join $fields]
                }
            }
        }
    }
    if {!$inside} {
        error "tech file has no extract section"
    }
    if {$style eq ""} {
        error "extract section of the tech file has no style"
    }
    list $style$variant $lines
}

# Numbers after the words in the one line of the style that starts with
# them. counts lists how many numbers the line may hold.
proc comb::style_numbers {lines where words counts} {
    variable number
    set found {}
    foreach line $lines {
        if {[lrange $line 0 [llength $words]-1] eq $words} {
            lappend found $line
        }
    }
    if {[llength $found] == 0} {
        error "$where has no '[join $words]' line"
    }
    if {[llength $found] > 1} {
        error "$where has [llength $found] '[join $words]' lines"
    }
    set line [lindex $found 0]
    set values [lrange $line [llength $words] end]
    if {[llength $values] ni $counts} {
        error "cannot parse tech file line: $line"
    }
    foreach value $values {
        if {![regexp "^$number\$" $value]} {
            error "cannot parse tech file line: $line"
        }
    }
    lmap value $values {expr {double($value)}}
}

# Magic keeps a sidewall offset in whole lambda of the output style, cut
# toward zero, so -0.057 um acts as -0.05 um.
proc comb::magic_offset {offset lambda} {
    set thousandths [expr {int(0.5 + $offset * 1000.0)}]
    expr {int($thousandths / ($lambda * 1000.0)) * $lambda}
}

# Coefficients of Magic's default extract style between Metal1 and Metal2,
# in aF, um and 1/um.
proc comb::magic_coefficients {text} {
    variable magicLayers
    variable fringeMultiplier
    lassign [extract_style $text] style lines
    set where "extract style $style of the tech file"
    if {"units microns" ni $lines} {
        error "$where does not give its values in microns"
    }
    set lambda [output_lambda $text]

    set coefficients [dict create style $style lambda $lambda]
    dict set coefficients halo [lindex [style_numbers $lines $where sidehalo 1] 0]
    foreach {layer names} $magicLayers {
        lassign [style_numbers $lines $where [list defaultsidewall {*}$names] {1 2}] capacitance offset
        if {$offset eq ""} {
            set offset 0.0
        }
        dict set coefficients $layer [dict create sidewall $capacitance \
            offset [magic_offset $offset $lambda] written_offset $offset]
    }

    set lower [dict get $magicLayers metal1]
    set upper [dict get $magicLayers metal2]
    set overlap [lindex [style_numbers $lines $where [list defaultoverlap {*}$upper {*}$lower] 1] 0]
    dict set coefficients overlap $overlap
    dict set coefficients fringe_down [lindex [style_numbers $lines $where \
        [list defaultsideoverlap {*}$upper {*}$lower] 1] 0]
    dict set coefficients fringe_up [lindex [style_numbers $lines $where \
        [list defaultsideoverlap {*}$lower {*}$upper] 1] 0]
    dict set coefficients multiplier [expr {$fringeMultiplier * $overlap}]
    return $coefficients
}

# HAND VALUE

# Parallel plates only, in F: the sidewalls across every finger gap and
# between every finger tip and the opposite spine on each layer, and the
# Metal1 to Metal2 overlap when the plan has one.
proc comb::hand_value {plan stack} {
    variable relativePermittivity
    variable vacuumPermittivity
    set permittivity [expr {$relativePermittivity * $vacuumPermittivity}]
    set run [dict get $plan run]
    set endGap [dict get $plan end_gap]

    set total 0.0
    foreach layer {metal1 metal2} {
        set fingers [dict get $plan $layer]
        set thickness [dict get $stack $layer thickness]
        set sides [expr {[dict get $fingers gaps] * $run / [dict get $fingers space]}]
        set tips [expr {[dict get $fingers tips] * [dict get $fingers width] / $endGap}]
        set total [expr {$total + $permittivity * $thickness * ($sides + $tips)}]
    }

    set area [dict get $plan overlap_area]
    if {$area > 0} {
        set top1 [expr {[dict get $stack metal1 height] + [dict get $stack metal1 thickness]}]
        set distance [expr {[dict get $stack metal2 height] - $top1}]
        if {$distance <= 0} {
            error "Metal2 does not sit above Metal1 in the tech file: distance $distance um"
        }
        set total [expr {$total + $permittivity * $area / $distance}]
    }
    return $total
}

# MAGIC HAND SUM

proc comb::plan_number {plan args} {
    variable number
    if {![dict exists $plan {*}$args]} {
        error "comb plan has no [join $args { }]"
    }
    set value [dict get $plan {*}$args]
    if {![regexp "^$number\$" $value]} {
        error "comb plan gives [join $args { }] as '$value'"
    }
    expr {double($value)}
}

# aF across a gap, by Magic's sidewall formula
proc comb::sidewall {capacitance offset length separation} {
    if {$separation + $offset <= 0} {
        error "sidewall gap of $separation um is not larger than the offset $offset um"
    }
    expr {$capacitance * $length / ($separation + $offset)}
}

# Share of an edge's fringe that reaches a shape from near to far um away,
# none when the shape lies beyond far
proc comb::fringe_share {multiplier near far} {
    variable fringeScale
    if {$far <= $near} {
        return 0.0
    }
    expr {$fringeScale * (atan($multiplier * $far) - atan($multiplier * $near))}
}

# Length of the span low to high that lies below limit
proc comb::below {low high limit} {
    expr {max(0.0, min($high, $limit) - $low)}
}

# Magic's coupling between the two nets of a comb, term by term in F, on the
# geometry that unstak::comb or unstak::hcomb draws from the plan. Magic's
# search from an edge stops at the first shape on the same plane, for the
# sidewall partner and the fringe alike, so only these terms join the two
# nets: sidewalls across the finger gaps, from each tip to the opposite spine
# and from spine to spine between the fingers (within the side halo), Metal2
# over Metal1 of the other net, and the fringe from Metal2 edges onto the
# Metal1 of the other net that shows beside them and from Metal1 tips onto
# the Metal2 above. Where a spine has no Metal2, the edges that face it see
# no sidewall partner and their fringe runs on over its Metal1. A horizontal
# comb adds the terms of the Metal2 trunk above it (trunk_terms). Magic 8.3.629
# extracted ten vertical combs of both stackings, 2 to 22 fingers, fifteen
# horizontal ones of 2 to 6 rows and 1.1 to 20 um, and ten horizontal ones
# under a trunk on either net within 0.01% of it.
proc comb::magic_terms {plan coefficients} {
    variable number
    if {![dict exists $plan stacking] || [dict get $plan stacking] ni {same other}} {
        error "comb plan has no stacking of same or other"
    }
    if {![dict exists $plan bbox] || [llength [dict get $plan bbox]] != 4
        || [lsearch -not -regexp [dict get $plan bbox] "^$number\$"] >= 0} {
        error "comb plan has no bbox of four numbers"
    }
    lassign [dict get $plan bbox] left bottom right top
    foreach key {fingers finger_length run end_gap overlap_area} {
        set $key [plan_number $plan $key]
    }
    foreach layer {metal1 metal2} {
        foreach key {width space gaps tips} {
            dict set size $layer $key [plan_number $plan $layer $key]
        }
    }
    set width1 [dict get $size metal1 width]
    set width2 [dict get $size metal2 width]
    set margin [expr {$width1 - $width2}]
    if {$margin < 0} {
        error "comb plan has Metal2 fingers wider than its Metal1 fingers"
    }
    set orientation vertical
    if {[dict exists $plan orientation]} {
        set orientation [dict get $plan orientation]
    }
    if {$orientation ni {vertical horizontal}} {
        error "comb plan has orientation '$orientation', not vertical or horizontal"
    }
    if {$orientation eq "vertical" && [dict exists $plan trunk]} {
        error "a vertical comb plan carries no trunk"
    }
    set across [expr {$orientation eq "vertical" ? $right - $left : $top - $bottom}]
    set reach [expr {$finger_length + $end_gap}]
    set halo [dict get $coefficients halo]
    set down [dict get $coefficients fringe_down]
    set up [dict get $coefficients fringe_up]
    set multiplier [dict get $coefficients multiplier]
    set tipShare [fringe_share $multiplier 0 $end_gap]
    foreach layer {metal1 metal2} {
        set capacitance($layer) [dict get $coefficients $layer sidewall]
        set offset($layer) [dict get $coefficients $layer offset]
    }

    # Metal1 sidewalls
    dict set terms metal1_fingers [sidewall $capacitance(metal1) $offset(metal1) \
        [expr {[dict get $size metal1 gaps] * $run}] [dict get $size metal1 space]]
    dict set terms metal1_tips [sidewall $capacitance(metal1) $offset(metal1) \
        [expr {[dict get $size metal1 tips] * $width1}] $end_gap]
    set open1 [expr {$across - $fingers * $width1}]
    dict set terms metal1_spines [expr {$reach < $halo
        ? [sidewall $capacitance(metal1) $offset(metal1) $open1 $reach] : 0.0}]

    # Metal2 sidewalls and fringe by the spines
    if {$orientation eq "vertical"} {
        set edges [vertical_edges $plan $size $across $open1 $reach $halo $multiplier]
    } else {
        set edges [horizontal_edges $plan $size $reach $halo $multiplier]
    }
    dict set terms metal2_fingers [sidewall $capacitance(metal2) $offset(metal2) \
        [expr {[dict get $size metal2 gaps] * $run}] [dict get $size metal2 space]]
    dict set terms metal2_tips [sidewall $capacitance(metal2) $offset(metal2) [dict get $edges tips] $end_gap]
    dict set terms metal2_spines [expr {$reach < $halo
        ? [sidewall $capacitance(metal2) $offset(metal2) [dict get $edges facing] $reach] : 0.0}]

    dict set terms overlap [expr {$overlap_area * [dict get $coefficients overlap]}]

    # fringe of the fingers
    set space2 [dict get $size metal2 space]
    set fingerShare 0.0
    foreach side [dict get $edges margins] {
        if {[dict get $plan stacking] eq "other"} {
            set share [expr {$fingers * [fringe_share $multiplier 0 $side]}]
        } else {
            set share [expr {[dict get $size metal2 gaps] * [fringe_share $multiplier [expr {$space2 - $side}] $space2]}]
        }
        set fingerShare [expr {$fingerShare + $share}]
    }
    dict set terms fringe_fingers [expr {$down * $run * $fingerShare}]
    if {[dict get $plan stacking] eq "other"} {
        dict set terms fringe_tips [expr {$down * [dict get $edges tip_fringe]
            + $up * [dict get $size metal1 tips] * $width2 * $tipShare}]
    } else {
        dict set terms fringe_tips 0.0
    }
    dict set terms fringe_spines [expr {$down * [dict get $edges spine_fringe]}]

    if {$orientation eq "horizontal"} {
        set terms [dict merge $terms [trunk_terms $plan $size [dict get $edges spine_metal2] $coefficients]]
    }

    dict map {name value} $terms {expr {$value * 1e-18}}
}

# unstak::comb centres Metal2 on its Metal1 finger and runs the Metal2 of
# both spines across the whole comb. Between the spines, the Metal1 that
# shows in the openings of Metal2 is half on each net and takes the fringe
# of the opposite spine.
proc comb::vertical_edges {plan size across open1 reach halo multiplier} {
    set fingers [plan_number $plan fingers]
    set width2 [dict get $size metal2 width]
    set margin [expr {[dict get $size metal1 width] - $width2}]
    set tips [expr {[dict get $size metal2 tips] * $width2}]
    set facing [expr {$across - $fingers * $width2}]
    set endGap [plan_number $plan end_gap]
    dict create \
        margins [list [expr {$margin / 2.0}] [expr {$margin / 2.0}]] \
        tips $tips \
        tip_fringe [expr {$tips * [fringe_share $multiplier 0 $endGap]}] \
        facing $facing \
        spine_fringe [expr {($facing - $open1) * [fringe_share $multiplier $endGap [expr {min($reach, $halo)}]]}]
}

# unstak::hcomb sets Metal2 flush with the lower edge of its Metal1 finger,
# gives the top row's Metal1 to the left spine and alternates below it, and
# ends the Metal2 of each spine at its own height (spine_metal2, from the
# comb's bottom). Lengths are weighted by the share of the fringe, so
# tip_fringe and spine_fringe are in um.
proc comb::horizontal_edges {plan size reach halo multiplier} {
    variable number
    if {[dict get $plan stacking] ne "other"} {
        error "a horizontal comb plan must have stacking other"
    }
    set rows [expr {int([plan_number $plan fingers])}]
    set pitch [plan_number $plan pitch]
    set spine [plan_number $plan spine]
    set endGap [plan_number $plan end_gap]
    set width1 [dict get $size metal1 width]
    set width2 [dict get $size metal2 width]
    if {![dict exists $plan spine_metal2]} {
        error "comb plan has no spine_metal2"
    }
    set lengths [dict get $plan spine_metal2]
    if {[llength $lengths] != 2 || [lsearch -not -regexp $lengths "^$number\$"] >= 0} {
        error "comb plan gives spine_metal2 as '$lengths', not two numbers"
    }
    set highest [expr {($rows - 1) * $pitch + $width2}]
    foreach side {left right} length $lengths own [list [expr {$rows - 2}] [expr {$rows - 1}]] {
        set least [expr {$own * $pitch + $width2}]
        if {$length < $least - 1e-6 || $length > $highest + 1e-6} {
            error "comb plan gives the $side spine $length um of Metal2, outside [format %.3f $least] to [format %.3f $highest] um"
        }
        set metal2($side) $length
    }

    # tips, against the Metal2 of the spine that owns the Metal1 of the row
    set tips 0.0
    set tipFringe 0.0
    set farShare [fringe_share $multiplier 0 [expr {min($endGap + $spine, $halo)}]]
    for {set row 0} {$row < $rows} {incr row} {
        set facing [expr {($rows - 1 - $row) % 2 == 0 ? "left" : "right"}]
        set low [expr {$row * $pitch}]
        set covered [below $low [expr {$low + $width2}] $metal2($facing)]
        set tips [expr {$tips + $covered}]
        set tipFringe [expr {$tipFringe + $covered * [fringe_share $multiplier 0 $endGap]
            + ($width2 - $covered) * $farShare}]
    }

    # Spine edges in the gaps between the Metal2 fingers. An edge that faces
    # the other spine's Metal2 couples to it and its fringe stops there. One
    # that does not sees the other spine's Metal1, and the Metal1 finger of
    # that spine before it.
    set facingLength 0.0
    set spineFringe 0.0
    for {set row 0} {$row < $rows - 1} {incr row} {
        set owner [expr {($rows - 1 - $row) % 2 == 0 ? "left" : "right"}]
        set low [expr {$row * $pitch + $width2}]
        set shown [expr {$row * $pitch + $width1}]
        set high [expr {($row + 1) * $pitch}]
        set cuts [list $low $high]
        foreach cut [list $shown $metal2(left) $metal2(right)] {
            if {$cut > $low && $cut < $high} {
                lappend cuts $cut
            }
        }
        set cuts [lsort -real -unique $cuts]
        foreach from [lrange $cuts 0 end-1] to [lrange $cuts 1 end] {
            set length [expr {$to - $from}]
            set middle [expr {($from + $to) / 2.0}]
            if {$middle < $metal2(left) && $middle < $metal2(right)} {
                set facingLength [expr {$facingLength + $length}]
            }
            foreach side {left right} other {right left} {
                if {$middle > $metal2($side)} {
                    continue
                }
                set far [expr {$middle < $metal2($other) ? min($reach, $halo) : $halo}]
                set near [expr {$middle < $shown && $owner eq $other ? $endGap : $reach}]
                set share [fringe_share $multiplier $near [expr {min($far, $reach + $spine)}]]
                set spineFringe [expr {$spineFringe + $length * $share}]
            }
        }
    }
    dict create margins [list 0.0 [expr {$width1 - $width2}]] tips $tips tip_fringe $tipFringe \
        facing $facingLength spine_fringe $spineFringe spine_metal2 [list $metal2(left) $metal2(right)]
}

# TRUNK ABOVE A HORIZONTAL COMB

# Trunk of a horizontal plan: the y span of its Metal2 and its pieces
# {net from to} over the comb, in x order
proc comb::trunk {plan} {
    variable number
    if {![dict exists $plan trunk]} {
        error "comb plan has no trunk"
    }
    set trunk [dict get $plan trunk]
    if {[catch {dict size $trunk}] || ![dict exists $trunk y] || ![dict exists $trunk pieces]} {
        error "comb plan gives its trunk as '$trunk', not a dict of y and pieces"
    }
    lassign [dict get $plan bbox] left - right top
    set span [dict get $trunk y]
    if {[catch {llength $span} count] || $count != 2 || [lsearch -not -regexp $span "^$number\$"] >= 0
        || [lindex $span 0] >= [lindex $span 1]} {
        error "comb plan gives the trunk's y as '$span', not a bottom and a top"
    }
    if {[lindex $span 0] < $top - 1e-6} {
        error "comb plan puts the trunk's bottom at [lindex $span 0] um, below the comb's top at $top um"
    }
    if {[catch {llength [dict get $trunk pieces]}]} {
        error "comb plan gives the trunk's pieces as '[dict get $trunk pieces]'"
    }
    set pieces {}
    foreach piece [dict get $trunk pieces] {
        if {[catch {llength $piece} count] || $count != 3
            || [lsearch -not -regexp [lrange $piece 1 2] "^$number\$"] >= 0
            || [lindex $piece 1] >= [lindex $piece 2]} {
            error "comb plan gives the trunk piece '$piece', not a net and its x from and to"
        }
        lassign $piece net from to
        if {$from < $left - 1e-6 || $to > $right + 1e-6} {
            error "comb plan puts the trunk piece '$piece' outside the comb's x range $left to $right um"
        }
        lappend pieces [list $net $from $to]
    }
    set pieces [lsort -real -index 1 $pieces]
    foreach previous [lrange $pieces 0 end-1] piece [lrange $pieces 1 end] {
        if {[lindex $piece 1] < [lindex $previous 2] - 1e-6} {
            error "comb plan has the trunk pieces '$previous' and '$piece', which overlap"
        }
    }
    dict create bottom [expr {double([lindex $span 0])}] top [expr {double([lindex $span 1])}] pieces $pieces
}

# Names of the left and right spine's nets, from the plan's spine boxes
proc comb::spine_nets {plan} {
    variable number
    set boxes {}
    if {[dict exists $plan nets] && ![catch {dict size [dict get $plan nets]} count] && $count == 2} {
        dict for {net box} [dict get $plan nets] {
            if {[llength $box] == 4 && [lsearch -not -regexp $box "^$number\$"] < 0} {
                lappend boxes [list $net [lindex $box 0]]
            }
        }
    }
    if {[llength $boxes] != 2} {
        error "comb plan gives no box for each of its two spines"
    }
    lmap box [lsort -real -index 1 $boxes] {lindex $box 0}
}

# Shapes that unstak::hcomb draws, each {net layer x1 y1 x2 y2} with net
# left or right
proc comb::horizontal_shapes {plan size lengths} {
    lassign [dict get $plan bbox] left bottom right top
    set rows [expr {int([plan_number $plan fingers])}]
    set pitch [plan_number $plan pitch]
    set spine [plan_number $plan spine]
    set endGap [plan_number $plan end_gap]
    lassign $lengths metal2(left) metal2(right)
    set inner(left) [expr {$left + $spine}]
    set inner(right) [expr {$right - $spine}]
    set shapes [list \
        [list left metal1 $left $bottom $inner(left) $top] \
        [list left metal2 $left $bottom $inner(left) [expr {$bottom + $metal2(left)}]] \
        [list right metal1 $inner(right) $bottom $right $top] \
        [list right metal2 $inner(right) $bottom $right [expr {$bottom + $metal2(right)}]]]
    for {set row 0} {$row < $rows} {incr row} {
        set low [expr {$bottom + $row * $pitch}]
        set side [expr {($rows - 1 - $row) % 2 == 0 ? "left" : "right"}]
        foreach layer {metal1 metal2} {
            set height [dict get $size $layer width]
            if {$side eq "left"} {
                lappend shapes [list left $layer $inner(left) $low [expr {$inner(right) - $endGap}] [expr {$low + $height}]]
                set side right
            } else {
                lappend shapes [list right $layer [expr {$inner(left) + $endGap}] $low $inner(right) [expr {$low + $height}]]
                set side left
            }
        }
    }
    return $shapes
}

# A shape seen from the side that faces direction, turned so that the
# direction points up
proc comb::turn {shape direction} {
    lassign $shape net layer x1 y1 x2 y2
    switch -- $direction {
        up {list $net $layer $x1 $y1 $x2 $y2}
        down {list $net $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]}
        right {list $net $layer $y1 $x1 $y2 $x2}
        left {list $net $layer $y1 [expr {-$x2}] $y2 [expr {-$x1}]}
    }
}

# Sidewall and fringe coupling in aF between the left net and the right one
# among the shapes, edge by edge as Magic finds it. From each stretch of an
# edge, Magic searches outward up to the side halo for the first shape on
# the same layer, of any net. That shape is the sidewall partner and ends
# the area in which the edge's fringe reaches the other layer. Each edge of
# a facing pair counts half of their sidewall. Shapes of any other net only
# stop the searches.
proc comb::edge_couplings {shapes coefficients} {
    set halo [dict get $coefficients halo]
    set multiplier [dict get $coefficients multiplier]
    set fringe(metal1) [dict get $coefficients fringe_up]
    set fringe(metal2) [dict get $coefficients fringe_down]
    set sidewall 0.0
    set fringeTotal 0.0
    foreach direction {up down right left} {
        set turned [lmap shape $shapes {turn $shape $direction}]
        foreach shape $turned {
            lassign $shape net layer x1 - x2 edge
            if {$net ni {left right}} {
                continue
            }
            set other [expr {$net eq "left" ? "right" : "left"}]
            set cuts [list $x1 $x2]
            foreach neighbour $turned {
                foreach x [list [lindex $neighbour 2] [lindex $neighbour 4]] {
                    if {$x > $x1 + 1e-9 && $x < $x2 - 1e-9} {
                        lappend cuts $x
                    }
                }
            }
            set cuts [lsort -real -unique $cuts]
            foreach from [lrange $cuts 0 end-1] to [lrange $cuts 1 end] {
                set length [expr {$to - $from}]
                set middle [expr {($from + $to) / 2.0}]
                if {$length < 1e-9} {
                    continue
                }

                # first shape on the same layer
                set reach $halo
                set partner {}
                set exposed 1
                foreach neighbour $turned {
                    lassign $neighbour neighbourNet neighbourLayer nx1 ny1 nx2 ny2
                    if {$neighbourLayer ne $layer || $nx1 >= $middle || $nx2 <= $middle} {
                        continue
                    }
                    if {$ny1 <= $edge + 1e-9 && $ny2 > $edge + 1e-9} {
                        set exposed 0
                        break
                    }
                    if {$ny1 >= $edge - 1e-9 && $ny1 - $edge < $reach} {
                        set reach [expr {$ny1 - $edge}]
                        set partner $neighbourNet
                    }
                }
                if {!$exposed} {
                    continue
                }
                if {$partner eq $other} {
                    set sidewall [expr {$sidewall + 0.5 * [sidewall [dict get $coefficients $layer sidewall] \
                        [dict get $coefficients $layer offset] $length $reach]}]
                }

                # fringe onto the other layer of the other net
                foreach neighbour $turned {
                    lassign $neighbour neighbourNet neighbourLayer nx1 ny1 nx2 ny2
                    if {$neighbourLayer eq $layer || $neighbourNet ne $other || $nx1 >= $middle || $nx2 <= $middle} {
                        continue
                    }
                    set near [expr {max($ny1, $edge) - $edge}]
                    set far [expr {min($ny2, $edge + $reach) - $edge}]
                    set fringeTotal [expr {$fringeTotal + $fringe($layer) * $length * [fringe_share $multiplier $near $far]}]
                }
            }
        }
    }
    list $sidewall $fringeTotal
}

# Terms in aF that the trunk adds between the comb's nets. A trunk piece on
# the right net joins it through the right spine's Metal2, which rises into
# the trunk, and couples to the left net's shapes below. A piece on another
# net adds nothing between the two, but stops Magic's searches like any
# other shape.
proc comb::trunk_terms {plan size lengths coefficients} {
    set trunk [trunk $plan]
    if {[llength [dict get $trunk pieces]] == 0} {
        return [dict create trunk_sidewall 0.0 trunk_fringe 0.0]
    }
    set shapes [horizontal_shapes $plan $size $lengths]
    lassign [spine_nets $plan] leftNet rightNet
    lassign [dict get $plan bbox] left bottom right top
    set spineLeft [expr {$right - [plan_number $plan spine]}]
    set low [dict get $trunk bottom]
    set high [dict get $trunk top]
    set added {}
    foreach piece [dict get $trunk pieces] {
        lassign $piece net from to
        if {[string equal -nocase $net $leftNet]} {
            error "comb plan runs the trunk piece '$piece' on the comb's left net"
        }
        if {![string equal -nocase $net $rightNet]} {
            lappend added [list other metal2 $from $low $to $high]
            continue
        }
        lappend added [list right metal2 $from $low $to $high]
        set riserLeft [expr {max($from, $spineLeft)}]
        set riserRight [expr {min($to, $right)}]
        if {$riserRight > $riserLeft} {
            lappend added [list right metal2 $riserLeft [expr {$bottom + [lindex $lengths 1]}] $riserRight $low]
        }
    }
    lassign [edge_couplings $shapes $coefficients] sidewall fringe
    lassign [edge_couplings [concat $shapes $added] $coefficients] trunkSidewall trunkFringe
    dict create trunk_sidewall [expr {$trunkSidewall - $sidewall}] trunk_fringe [expr {$trunkFringe - $fringe}]
}

proc comb::magic_value {plan coefficients} {
    set total 0.0
    foreach value [dict values [magic_terms $plan $coefficients]] {
        set total [expr {$total + $value}]
    }
    return $total
}

# VERDICT

proc comb::ratio {extracted hand} {
    expr {$extracted / $hand}
}

proc comb::verdict {extracted hand tolerance} {
    set ratio [ratio $extracted $hand]
    expr {abs($ratio - 1.0) <= $tolerance + 1e-12 ? "PASS" : "FAIL"}
}

proc comb::area {plan} {
    lassign [dict get $plan bbox] x1 y1 x2 y2
    expr {($x2 - $x1) * ($y2 - $y1)}
}

# fF per um2 of the bounding box
proc comb::density {capacitance plan} {
    expr {$capacitance * 1e15 / [area $plan]}
}

proc comb::femtofarads {farads} {
    format %.3f [expr {$farads * 1e15}]
}

# MAIN

proc comb::main {} {
    variable cell
    variable netlist
    variable plan
    variable nets
    variable tolerance

    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]

    set comb [read_plan $plan]
    set extracted [coupling [ngspice::read_file $netlist "extracted netlist (make it with: make comb)"] {*}$nets]
    set stack [layer_stack [tech_text $tech]]
    set hand [hand_value $comb $stack]
    set result [verdict $extracted $hand $tolerance]

    puts "comb: $cell, [dict get $comb fingers] fingers, stacking [dict get $comb stacking],\
        [format %.2f [area $comb]] um2"
    puts "comb: extracted [femtofarads $extracted] fF, hand [femtofarads $hand] fF,\
        ratio [format %.3f [ratio $extracted $hand]]"
    puts "comb: density [format %.3f [density $extracted $comb]] fF/um2 extracted,\
        [format %.3f [density $hand $comb]] fF/um2 by the parallel plates"
    if {$result ne "PASS"} {
        puts "comb: FAIL, the extracted value is not within [expr {round($tolerance * 100)}]% of the hand value"
        return 1
    }
    puts "comb: PASS"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {comb::main} status]} {
        puts stderr "comb: $status"
        exit 2
    }
    exit $status
}

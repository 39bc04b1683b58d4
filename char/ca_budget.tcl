package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] corners.tcl]
source [file join [file dirname [file normalize [info script]]] ca_window.tcl]
source [file join [file dirname [file normalize [info script]]] comb.tcl]

namespace eval cabudget {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]
    variable cell UNSTAK_NAND8_CA_X1
    variable netlist [file join $root build sch $cell.spice]
    variable levelsDeck [file join $root benches ca_levels.sp]
    variable mcDeck [file join $root benches ca_mc.sp]
    variable run [file join $root build ca_budget]
    variable summary [file join $root build ca_budget result.tcl]
    variable report [file join $root reports ca_sizing.md]
    variable template [file join $root tech template.tcl]
    variable windowRun [file join $root build ca_window]
    variable mismatchName sg13g2_moslv_mismatch.lib

    variable corner typ_1p20V_25C
    variable infoCorner slow_1p08V_125C
    variable inputs {a b c d e f g h}

    # devices as the schematic names them
    variable follower Xfollower
    variable switch Xswitch
    variable senseN Xsense_n
    variable senseP Xsense_p
    variable comb Ccomb
    variable listed {Xswitch Xfollower Xclear Xclear_cl Xsense_n Xsense_p Xrestore_n Xrestore_p}

    # hand budget
    variable thresholdStep 0.01 ;# V, gate offset of the sensitivity copies
    variable betaStep 0.01 ;# relative m change of the sensitivity copies
    variable copyTolerance 0.5e-3 ;# V, copy against the drawn sense stage
    variable integrationSpan 10.0 ;# sigmas of the Vsw offset either side
    variable integrationIntervals 2000

    # levels deck
    variable levelsStart 1e-9
    variable levelsStep 10e-12 ;# s, maximum step of the levels deck's transient
    variable levelsReltol 1e-4 ;# reltol of the levels deck
    variable sweepLow 0.1 ;# share of vdd
    variable sweepHigh 0.9
    variable sweepStep 1e-3 ;# V

    # whole cell and Monte Carlo
    variable samples 100
    variable seed 1861
    variable mcReset 1.2e-9 ;# CLK low
    variable mcSettle 1e-9 ;# CLK high after the pulse
    variable mcEdge 20e-12
    variable mcStep 200e-12
    variable mcSpan 0.04 ;# V either side of the nominal switching point
    variable nominalTolerance 1e-3 ;# V, Monte Carlo deck against the levels deck
    variable ratioLimits {0.7 1.4}
    variable low 0.1 ;# share of vdd below which Y reads 0
    variable high 0.9 ;# share of vdd above which Y reads 1

    # sweep
    variable sweepScales {0.5 1 1.5 2 3}
    variable scaled {Xsense_n Xsense_p Xswitch}
    variable bracket {0.25 4.0} ;# times the drawn comb value and the scale
    variable bisections 12
    variable targetMargin 2.0
    variable fingerLimit 1.0e-6 ;# m, widest finger of the scaled devices as drawn
    variable minimumWidth 0.15e-6 ;# m, kit wmin of sg13_lv_nmos and pmos
    variable minimumLength 0.13e-6 ;# m, the gate length that the poly pitch holds

    variable parallel 6
}

# FILES



# NUMBERS


# MISMATCH PARAMETERS

proc cabudget::mismatch_file {} {
    variable mismatchName
    file join [ngspice::model_folder] $mismatchName
}

# delvto_mm and factuo_mm of both types
proc cabudget::read_mismatch {path} {
    set text [ngspice::read_file $path "mismatch parameters"]
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.param\s+(\w+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set mismatch {}
    foreach type {nmos pmos} {
        foreach kind {delvto factuo} {
            set name sg13g2_lv_${type}_${kind}_mm
            if {![dict exists $found $name]} {
                error "mismatch parameter $name is missing from $path"
            }
            set text [dict get $found $name]
            if {[catch {ngspice::value $text} value] || $value <= 0} {
                error "cannot parse mismatch parameter $name: $text"
            }
            dict set mismatch $type $kind $value
        }
    }
    return $mismatch
}

proc cabudget::device_type {model} {
    if {[regexp {^sg13_lv_(nmos|pmos)$} [string tolower $model] -> type]} {
        return $type
    }
    error "no mismatch parameters for model $model"
}

# area in um2, sigmas in V and as a fraction
proc cabudget::device_sigma {mismatch size} {
    set type [device_type [dict get $size model]]
    set area [expr {[dict get $size m] * [dict get $size w] * [dict get $size l] * 1e12}]
    dict create area $area \
        vt [expr {[dict get $mismatch $type delvto] / sqrt($area)}] \
        beta [expr {[dict get $mismatch $type factuo] / sqrt($area)}]
}

# NETLIST

# Sizes of a kit transistor for which the mismatch parameters are known.
proc cabudget::mos_size {line} {
    set size [netlist::mos_size $line]
    device_type [dict get $size model]
    return $size
}

proc cabudget::flat_devices {text top} {
    set devices [netlist::flat_devices $text $top]
    foreach device $devices {
        device_type [dict get [lindex $device 1] model]
    }
    return $devices
}






# value times m
proc cabudget::capacitor_value {line} {
    set fields [regexp -all -inline {\S+} $line]
    set name [lindex $fields 0]
    if {[llength $fields] < 4 || [string match *=* [lindex $fields 3]]} {
        error "capacitor $name has no value"
    }
    set text [lindex $fields 3]
    if {[catch {ngspice::value $text} value] || $value <= 0} {
        error "cannot parse the value of capacitor $name: $text"
    }
    set multiplier 1.0
    foreach field [lrange $fields 4 end] {
        if {[regexp -nocase {^m=(.*)$} $field -> text]} {
            if {[catch {ngspice::value $text} multiplier] || $multiplier <= 0} {
                error "cannot parse m of capacitor $name: $text"
            }
        }
    }
    expr {$value * $multiplier}
}

proc cabudget::read_sizes {text names comb} {
    set sizes {}
    foreach name $names {
        dict set sizes $name [mos_size [netlist::element_line $text $name]]
    }
    dict set sizes $comb [capacitor_value [netlist::element_line $text $comb]]
    return $sizes
}



# NETLIST COPIES



# The comb value becomes the deck parameter ccomb, so that one copy serves
# every value of C; m is set to 1 because ccomb is the value per branch.
proc cabudget::comb_parameter {text name} {
    set lines [split $text \n]
    set index [netlist::raw_line_index $lines $name]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    capacitor_value [lindex $lines $index]
    lset fields 3 "{ccomb}"
    set position [lsearch -regexp -nocase $fields {^m=}]
    if {$position < 0} {
        lappend fields m=1
    } else {
        lset fields $position m=1
    }
    lset lines $index [join $fields]
    join $lines \n
}

# The new gate node sits offset below the old one, so a positive offset
# raises the threshold of an NMOS.
proc cabudget::add_gate_step {text name source offset} {
    set lines [split $text \n]
    set index [netlist::raw_line_index $lines $name]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    set gate [lindex $fields 2]
    set stepped ${gate}_[string tolower $source]
    lset fields 2 $stepped
    lset lines $index [join $fields]
    set lines [linsert $lines [expr {$index + 1}] "V$source $gate $stepped $offset"]
    join $lines \n
}

# width scaled, fingers no wider than the limit
proc cabudget::scaled_size {size scale} {
    variable fingerLimit
    variable minimumWidth
    set width [expr {[dict get $size w] * $scale}]
    set fingers [expr {max(1, int(ceil($width / $fingerLimit - 1e-9)))}]
    if {$width / $fingers < $minimumWidth - 1e-12} {
        error "scale $scale makes [format %.3g [expr {$width * 1e6}]] um, below the minimum width"
    }
    dict set size w $width
    dict set size ng $fingers
    return $size
}

# SENSE STAGE COPY

# sense and restore inverters from the parsed sizes
proc cabudget::sense_copy {sizes} {
    set lines [list ".subckt sense_copy cl restore vdd vss nstep=0 pstep=0 nscale=1 pscale=1" \
        "Vstep_n cl gate_n {nstep}" \
        "Vstep_p gate_p cl {pstep}"]
    foreach {name drain gate source scale} {
        Xsense_n sense gate_n vss nscale
        Xsense_p sense gate_p vdd pscale
        Xrestore_n restore sense vss {}
        Xrestore_p restore sense vdd {}
    } {
        set size [dict get $sizes $name]
        set multiplier [format %.6g [dict get $size m]]
        if {$scale ne ""} {
            set multiplier "{$multiplier*$scale}"
        }
        lappend lines [format "%s %s %s %s %s %s w=%.6g l=%.6g ng=%d m=%s" $name $drain $gate $source $source \
            [dict get $size model] [dict get $size w] [dict get $size l] [expr {int([dict get $size ng])}] $multiplier]
    }
    lappend lines .ends
    return [join $lines \n]\n
}

# A netlist copy from comb_parameter needs ccomb, which the drawn value
# gives until a case alters it.
proc cabudget::corner_include {corner netlistPath sizes {mismatch 0} {extra {}}} {
    variable comb
    set text [corners::header $corner [list $netlistPath] $mismatch]
    append text ".param ccomb=[format %.6g [dict get $sizes $comb]]\n"
    append text [sense_copy $sizes]
    if {$extra ne ""} {
        append text $extra\n
    }
    return $text
}

# LEVELS

proc cabudget::levels_times {tp} {
    variable levelsStart
    expr {$levelsStart + $tp}
}

# cases is a list of labels and deck parameters; sweep 0 leaves out the
# switching point.
proc cabudget::levels_session {folder corner netlistPath sizes tp sweep {cases {nominal {}}} {extra {}}} {
    variable levelsDeck
    variable levelsStart
    variable thresholdStep
    variable betaStep
    variable sweepLow
    variable sweepHigh
    variable sweepStep

    set vdd [dict get [corners::get $corner] vdd]
    set half [format %.6g [expr {$vdd / 2.0}]]
    set at [format %.6g [levels_times $tp]]
    set lines [list {set num_threads=1} "source [file normalize $levelsDeck]" \
        "alterparam tp=[format %.6g $tp]" "alterparam start=[format %.6g $levelsStart]" \
        "alterparam step=[format %.6g $thresholdStep]" "alterparam beta=[format %.6g $betaStep]" \
        "alterparam sweep=[expr {$sweep ? 1 : 0}]" \
        "alterparam sweep_start=[format %.6g [expr {$sweepLow * $vdd}]]" \
        "alterparam sweep_stop=[format %.6g [expr {$sweepHigh * $vdd}]]" \
        "alterparam sweep_step=[format %.6g $sweepStep]"]
    foreach {label parameters} $cases {
        dict for {name value} $parameters {
            lappend lines "alterparam $name=$value"
        }
        lappend lines reset run "echo levels case $label" "setplot tran1" \
            "meas tran v8 find v(xall.cl) at=$at" \
            "meas tran v7 find v(xone.cl) at=$at" \
            "meas tran plate find v(xall.xbranch_a.plate) at=$at"
        if {$sweep} {
            lappend lines "setplot dc1" \
                "meas dc vsw when v(xsw.restore)=$half" \
                "meas dc vsw_copy when v(restore_copy)=$half" \
                "meas dc vsw_step_n when v(restore_step_n)=$half" \
                "meas dc vsw_step_p when v(restore_step_p)=$half" \
                "meas dc vsw_beta_n when v(restore_beta_n)=$half" \
                "meas dc vsw_beta_p when v(restore_beta_p)=$half"
        }
        lappend lines "destroy all"
    }
    lappend lines "echo levels end" quit

    set include [corner_include $corner $netlistPath $sizes 0 $extra]
    set log [ngspice::run $folder [join $lines \n]\n [list corner.inc $include]]
    list [levels_results $log [dict keys $cases] $sweep] [ngspice::version $log]
}

proc cabudget::levels_results {log labels sweep} {
    check_plots $log
    set results [ngspice::parse_log levels $log]
    set names {v8 v7 plate}
    if {$sweep} {
        lappend names vsw vsw_copy vsw_step_n vsw_step_p vsw_beta_n vsw_beta_p
    }
    ngspice::require $results $labels $names
    return $results
}

# A setplot that missed would leave the measurements on the wrong plot.
proc cabudget::check_plots {log} {
    foreach line [split $log \n] {
        if {[string match "*no such plot*" $line]} {
            error "ngspice: [string trim $line]"
        }
    }
}

# V per V of threshold, V per unit of beta
proc cabudget::sensitivities {levels step beta} {
    set base [dict get $levels vsw_copy]
    dict create \
        n_vt [expr {([dict get $levels vsw_step_n] - $base) / $step}] \
        p_vt [expr {([dict get $levels vsw_step_p] - $base) / $step}] \
        n_beta [expr {([dict get $levels vsw_beta_n] - $base) / $beta}] \
        p_beta [expr {([dict get $levels vsw_beta_p] - $base) / $beta}]
}

proc cabudget::check_copy {levels} {
    variable copyTolerance
    set difference [expr {[dict get $levels vsw_copy] - [dict get $levels vsw]}]
    if {abs($difference) > $copyTolerance} {
        error "the sense copy switches [format %.2f [expr {$difference * 1e3}]] mV away from the drawn sense stage"
    }
}

# HAND BUDGET

proc cabudget::rss {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum)}
}

# Margins against the closed-loop thresholds. sigmaVsw moves both
# thresholds one for one.
proc cabudget::margins {v8 v7 veff8 veff7 sigma8 sigma7 sigmaVsw} {
    set m8 [expr {($v8 - $veff8) / hypot($sigma8, $sigmaVsw)}]
    set m7 [expr {($veff7 - $v7) / hypot($sigma7, $sigmaVsw)}]
    if {$m8 <= $m7} {
        dict create m8 $m8 m7 $m7 margin $m8 limit all_high
    } else {
        dict create m8 $m8 m7 $m7 margin $m7 limit one_low
    }
}

# erfc with a fractional error below 1.2e-7 (Numerical Recipes, erfcc)
proc cabudget::erfc {x} {
    set z [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.5 * $z)}]
    set r [expr {$t * exp(-$z * $z - 1.26551223 + $t * (1.00002368 + $t * (0.37409196
        + $t * (0.09678418 + $t * (-0.18628806 + $t * (0.27886807 + $t * (-1.13520398
        + $t * (1.48851587 + $t * (-0.82215223 + $t * 0.17087277)))))))))}]
    expr {$x >= 0 ? $r : 2.0 - $r}
}

# normal tail, a step at zero sigma
proc cabudget::tail {distance sigma} {
    if {$sigma <= 0} {
        return [expr {$distance > 0 ? 0.0 : ($distance < 0 ? 1.0 : 0.5)}]
    }
    expr {0.5 * [erfc [expr {$distance / ($sigma * sqrt(2.0))}]]}
}

# Miss probability of one cell for a common offset of both thresholds: all
# high reads 1, or any of the one-low vectors reads 0. The one-low vectors
# are taken as independent given the offset; they share six of seven
# branches, so this overstates their union slightly.
proc cabudget::miss_given {offset v8 v7 veff8 veff7 sigma8 sigma7 vectors} {
    set allHigh [tail [expr {$v8 - $veff8 - $offset}] $sigma8]
    set oneLow [tail [expr {$veff7 + $offset - $v7}] $sigma7]
    expr {1.0 - (1.0 - $allHigh) * pow(1.0 - $oneLow, $vectors)}
}

# Simpson's rule over the common offset
proc cabudget::miss_rate {v8 v7 veff8 veff7 sigma8 sigma7 sigmaVsw vectors} {
    variable integrationSpan
    variable integrationIntervals
    if {$sigmaVsw <= 0} {
        return [miss_given 0.0 $v8 $v7 $veff8 $veff7 $sigma8 $sigma7 $vectors]
    }
    set count $integrationIntervals
    set width [expr {2.0 * $integrationSpan * $sigmaVsw / $count}]
    set total 0.0
    for {set index 0} {$index <= $count} {incr index} {
        set offset [expr {-$integrationSpan * $sigmaVsw + $index * $width}]
        set density [expr {exp(-0.5 * ($offset / $sigmaVsw) ** 2) / ($sigmaVsw * sqrt(2.0 * acos(-1.0)))}]
        set weight [expr {$index == 0 || $index == $count ? 1 : ($index % 2 ? 4 : 2)}]
        set total [expr {$total + $weight * $density \
            * [miss_given $offset $v8 $v7 $veff8 $veff7 $sigma8 $sigma7 $vectors]}]
    }
    expr {$total * $width / 3.0}
}

# Charge sharing (A Charge-Accumulation Based High-Performance CMOS Circuit,
# Section 4.1, Eq. (7) to (9)) gives V(CL) = n C Vp / (n C + CL) with every
# plate at Vp, so one plate moves V(CL) by C / (n C + CL) = (V8 / Vp) / n per
# volt. The switch and the follower pass the input level in series with both
# gates high, so the plate moves by -1 V per volt of threshold, shared between
# them in proportion to L / W: the narrower device takes most of the drop.
proc cabudget::budget {levels thresholds sensitivities sigmas count} {
    set v8 [dict get $levels v8]
    set v7 [dict get $levels v7]
    set veff8 [dict get $thresholds veff8]
    set veff7 [dict get $thresholds veff7]
    set gain [expr {$v8 / [dict get $levels plate] / $count}]
    set branch [expr {$gain * [rss [list \
        [expr {[dict get $sigmas switch share] * [dict get $sigmas switch vt]}] \
        [expr {[dict get $sigmas follower share] * [dict get $sigmas follower vt]}]]]}]
    set sigma8 [expr {sqrt($count) * $branch}]
    set sigma7 [expr {sqrt($count - 1) * $branch}]

    set terms [dict create \
        sense_n_vt [expr {abs([dict get $sensitivities n_vt]) * [dict get $sigmas sense_n vt]}] \
        sense_p_vt [expr {abs([dict get $sensitivities p_vt]) * [dict get $sigmas sense_p vt]}] \
        sense_n_beta [expr {abs([dict get $sensitivities n_beta]) * [dict get $sigmas sense_n beta]}] \
        sense_p_beta [expr {abs([dict get $sensitivities p_beta]) * [dict get $sigmas sense_p beta]}]]
    set sigmaVsw [rss [dict values $terms]]

    set result [margins $v8 $v7 $veff8 $veff7 $sigma8 $sigma7 $sigmaVsw]
    dict set result gain $gain
    dict set result branch $branch
    dict set result sigma_cl8 $sigma8
    dict set result sigma_cl7 $sigma7
    dict set result terms $terms
    dict set result sigma_vsw $sigmaVsw
    dict set result miss [miss_rate $v8 $v7 $veff8 $veff7 $sigma8 $sigma7 $sigmaVsw $count]
    return $result
}

# Shares of the series pair in the plate's threshold sensitivity
proc cabudget::series_shares {first second} {
    set first [expr {[dict get $first l] / ([dict get $first w] * [dict get $first m])}]
    set second [expr {[dict get $second l] / ([dict get $second w] * [dict get $second m])}]
    list [expr {$first / ($first + $second)}] [expr {$second / ($first + $second)}]
}

proc cabudget::budget_sigmas {mismatch sizes} {
    variable switch
    variable follower
    variable senseN
    variable senseP
    lassign [series_shares [dict get $sizes $switch] [dict get $sizes $follower]] switchShare followerShare
    dict create \
        switch [dict merge [device_sigma $mismatch [dict get $sizes $switch]] [dict create share $switchShare]] \
        follower [dict merge [device_sigma $mismatch [dict get $sizes $follower]] [dict create share $followerShare]] \
        sense_n [device_sigma $mismatch [dict get $sizes $senseN]] \
        sense_p [device_sigma $mismatch [dict get $sizes $senseP]]
}

# V(CL) per volt of one branch device's threshold in the budget
proc cabudget::branch_formula {budget sigmas key} {
    expr {[dict get $budget gain] * [dict get $sigmas $key share]}
}

# WHOLE CELL

# CLK high holds the pulse and then lets Y settle.
proc cabudget::mc_clock {tp} {
    variable mcReset
    variable mcSettle
    set high [expr {$tp + $mcSettle}]
    dict create low $mcReset high $high period [expr {$mcReset + $high}]
}

# V(CL) at the pulse ends, Y one edge before CLK falls
proc cabudget::mc_times {tp} {
    variable mcEdge
    variable inputs
    set clock [mc_clock $tp]
    dict with clock {}
    set reads {}
    for {set cycle 1} {$cycle <= [llength $inputs] + 1} {incr cycle} {
        lappend reads [expr {($cycle - 1) * $period + $low + $high - $mcEdge}]
    }
    dict create v8 [expr {$low + $tp}] v7 [expr {$period + $low + $tp}] y $reads
}

proc cabudget::vector_names {} {
    variable inputs
    set names all_high
    foreach input $inputs {
        lappend names ${input}_low
    }
    return $names
}

proc cabudget::deck_lines {tp {vsw0 {}}} {
    variable mcDeck
    variable mcEdge
    variable mcSpan
    set clock [mc_clock $tp]
    set values [list tp $tp period [dict get $clock period] high [dict get $clock high] edge $mcEdge]
    if {$vsw0 ne ""} {
        lappend values vsw0 $vsw0 span $mcSpan
    }
    set lines [list "source [file normalize $mcDeck]"]
    foreach {name value} $values {
        lappend lines "alterparam $name=[format %.6g $value]"
    }
    return $lines
}

# Each case gives ccomb, the number of cycles and held; Y is read in every
# cycle.
proc cabudget::cell_script {tp cases} {
    variable mcStep
    set times [dict get [mc_times $tp] y]
    set lines [list {set num_threads=1} {*}[deck_lines $tp] "alterparam part=2" \
        "alterparam step=[format %.6g $mcStep]"]
    foreach {label parameters} $cases {
        dict for {name value} $parameters {
            lappend lines "alterparam $name=$value"
        }
        lappend lines reset run "echo cell case $label" "setplot tran1"
        for {set cycle 1} {$cycle <= [dict get $parameters cycles]} {incr cycle} {
            lappend lines "meas tran y$cycle find v(y) at=[format %.6g [lindex $times [expr {$cycle - 1}]]]"
        }
        lappend lines "destroy all"
    }
    lappend lines "echo cell end" quit
    join $lines \n
}

proc cabudget::cell_session {folder netlistPath sizes tp cases} {
    variable corner
    set include [corner_include $corner $netlistPath $sizes]
    set log [ngspice::run $folder [cell_script $tp $cases]\n [list corner.inc $include]]
    check_plots $log
    set results [ngspice::parse_log cell $log]
    foreach {label parameters} $cases {
        set names {}
        for {set cycle 1} {$cycle <= [dict get $parameters cycles]} {incr cycle} {
            lappend names y$cycle
        }
        ngspice::require $results [list $label] $names
    }
    return $results
}

# All inputs high is read in cycle 1. Input A is held low from the start
# and read in cycle 2, so that it is low through the evaluation before.
proc cabudget::decision_case {vector value} {
    set ccomb [format %.6g $value]
    switch -- $vector {
        all_high {return [dict create ccomb $ccomb cycles 1 held 0]}
        a_low {return [dict create ccomb $ccomb cycles 2 held 1]}
    }
    error "no decision case for $vector"
}

proc cabudget::function_case {value} {
    variable inputs
    dict create ccomb [format %.6g $value] cycles [expr {[llength $inputs] + 1}] held 0
}

# All high must read 0, one low 1; anything between is a miss.
proc cabudget::reads_correctly {vector value vdd} {
    variable low
    variable high
    if {$vector eq "all_high"} {
        return [expr {$value < $low * $vdd}]
    }
    expr {$value > $high * $vdd}
}

# 1 when the whole cell reads vector correctly at comb value C
proc cabudget::decides {folder netlistPath sizes tp vector value} {
    variable corner
    set case [decision_case $vector $value]
    set label [format %.4f [expr {$value * 1e15}]]
    set results [cell_session [file join $folder ${vector}_$label] $netlistPath $sizes $tp [list $vector $case]]
    set y [dict get $results $vector y[dict get $case cycles]]
    reads_correctly $vector $y [dict get [corners::get $corner] vdd]
}

# THRESHOLDS

# Bisection of a decision that changes once between low and high. Returns
# the last value found to decide as low does and the first found to decide
# as high does.
proc cabudget::edge {decide low high count} {
    set atLow [{*}$decide $low]
    set atHigh [{*}$decide $high]
    if {$atLow == $atHigh} {
        error "comb bracket [femtofarads $low] to [femtofarads $high] fF does not straddle the decision:\
            both ends give $atLow"
    }
    for {set step 0} {$step < $count} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$decide $middle] == $atLow} {
            set low $middle
        } else {
            set high $middle
        }
    }
    list $low $high
}

# C8 is the least C at which all inputs high read 0 and C7 the greatest at
# which A low still reads 1, in the whole cell without mismatch. Veff8 and
# Veff7 are the open-loop levels at those values.
proc cabudget::thresholds {folder netlistPath sizes tp lower upper} {
    variable corner
    variable bisections
    foreach {vector name end} {all_high c8 1 a_low c7 0} {
        set decide [list cabudget::decides $folder $netlistPath $sizes $tp $vector]
        if {[catch {edge $decide $lower $upper $bisections} found]} {
            error "[vector_text $vector]: $found"
        }
        set $name [lindex $found $end]
    }
    set cases [list c8 [list ccomb [format %.6g $c8]] c7 [list ccomb [format %.6g $c7]]]
    lassign [levels_session [file join $folder effective] $corner $netlistPath $sizes $tp 0 $cases] results
    dict create c8 $c8 c7 $c7 veff8 [dict get $results c8 v8] veff7 [dict get $results c7 v7]
}

# The comb must grow with the sense inverter that it drives.
proc cabudget::comb_bracket {sizes scale} {
    variable comb
    variable bracket
    set drawn [dict get $sizes $comb]
    list [expr {[lindex $bracket 0] * $drawn * $scale}] [expr {[lindex $bracket 1] * $drawn * $scale}]
}

# MONTE CARLO

# Every sample runs part 1 of the deck, the open-loop core for two cycles
# at the step and reltol of the levels deck, and then part 2, the cell
# through every vector; each reset draws new mismatch. reltol is set by
# command after each reset, since an .options line cannot differ by part.
proc cabudget::mc_script {first count seed tp vsw0 vdd} {
    variable levelsStep
    variable levelsReltol
    variable mcStep
    set times [mc_times $tp]
    set half [format %.6g [expr {$vdd / 2.0}]]

    # setseed reads rndseed; set alone leaves the seed drawn at start-up.
    set lines [list {set num_threads=1} "set rndseed=$seed" setseed {*}[deck_lines $tp $vsw0]]
    for {set sample $first} {$sample < $first + $count} {incr sample} {
        lappend lines "alterparam part=1" "alterparam cycles=2" "alterparam step=[format %.6g $levelsStep]" \
            reset "option reltol=$levelsReltol" run "echo mc case s$sample" "setplot tran1" \
            "meas tran v8 find v(xopen.cl) at=[format %.6g [dict get $times v8]]" \
            "meas tran v7 find v(xopen.cl) at=[format %.6g [dict get $times v7]]" \
            "setplot dc1" "meas dc vsw when v(restore)=$half" "destroy all" \
            "alterparam part=2" "alterparam cycles=[llength [dict get $times y]]" \
            "alterparam step=[format %.6g $mcStep]" reset "option reltol=1e-3" run "setplot tran1"
        set cycle 0
        foreach at [dict get $times y] {
            lappend lines "meas tran y[incr cycle] find v(y) at=[format %.6g $at]"
        }
        lappend lines "destroy all"
    }
    lappend lines "echo mc end" quit
    join $lines \n
}

proc cabudget::mc_names {} {
    set names {v8 v7 vsw}
    set cycle 0
    foreach vector [vector_names] {
        lappend names y[incr cycle]
    }
    return $names
}

proc cabudget::mc_session {folder netlistPath sizes tp vsw0 first count seed mismatch} {
    variable corner
    set vdd [dict get [corners::get $corner] vdd]
    set include [corner_include $corner $netlistPath $sizes $mismatch]
    set script [mc_script $first $count $seed $tp $vsw0 $vdd]
    set log [ngspice::run $folder $script\n [list corner.inc $include]]
    list [mc_results $log $first $count] [ngspice::version $log]
}

proc cabudget::mc_results {log first count} {
    check_plots $log
    set results [ngspice::parse_log mc $log]
    set labels {}
    for {set sample $first} {$sample < $first + $count} {incr sample} {
        lappend labels s$sample
    }
    ngspice::require $results $labels [mc_names]
    if {[dict size $results] != $count} {
        error "the Monte Carlo log holds [dict size $results] samples, not $count"
    }
    return $results
}

proc cabudget::failing_vectors {sample vdd} {
    set failing {}
    set cycle 0
    foreach vector [vector_names] {
        if {![reads_correctly $vector [dict get $sample y[incr cycle]] $vdd]} {
            lappend failing $vector
        }
    }
    return $failing
}

# reset must redraw the mismatch
proc cabudget::check_redrawn {results} {
    if {![dict exists $results s1] || ![dict exists $results s2]} {
        error "fewer than two Monte Carlo samples"
    }
    foreach name {v8 v7 vsw} {
        if {[dict get $results s1 $name] != [dict get $results s2 $name]} {
            return
        }
    }
    error "the first two Monte Carlo samples are identical: reset did not redraw the mismatch"
}

proc cabudget::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs at least two values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($count - 1))}]
}

# both limits included
proc cabudget::compare {monteCarlo hand limits} {
    lassign $limits lower upper
    if {$hand <= 0} {
        error "hand sigma is not positive: $hand"
    }
    set ratio [expr {$monteCarlo / $hand}]
    list $ratio [expr {$ratio >= $lower && $ratio <= $upper ? "PASS" : "FAIL"}]
}

proc cabudget::monte_carlo {results budget vdd} {
    variable ratioLimits
    check_redrawn $results
    set stats {}
    set comparisons {}
    set verdict PASS
    foreach {name hand} {v8 sigma_cl8 v7 sigma_cl7 vsw sigma_vsw} {
        set values {}
        dict for {sample measured} $results {
            lappend values [dict get $measured $name]
        }
        dict set stats $name [statistics $values]
        set sigma [lindex [dict get $stats $name] 1]
        lassign [compare $sigma [dict get $budget $hand] $ratioLimits] ratio result
        dict set comparisons $name [dict create hand [dict get $budget $hand] sigma $sigma ratio $ratio verdict $result]
        if {$result ne "PASS"} {
            set verdict FAIL
        }
    }
    set failing {}
    dict for {sample measured} $results {
        set vectors [failing_vectors $measured $vdd]
        if {[llength $vectors]} {
            dict set failing $sample $vectors
        }
    }
    dict create stats $stats comparisons $comparisons verdict $verdict failing $failing
}

# Monte Carlo deck without mismatch against the levels deck
proc cabudget::nominal_difference {nominal levels vdd} {
    variable nominalTolerance
    set failing [failing_vectors $nominal $vdd]
    if {[llength $failing]} {
        error "the cell without mismatch fails [vector_text $failing] in the Monte Carlo deck"
    }
    set difference 0.0
    foreach name {v8 v7 vsw} {
        set difference [expr {max($difference, abs([dict get $nominal $name] - [dict get $levels $name]))}]
    }
    if {$difference > $nominalTolerance} {
        error "the Monte Carlo deck without mismatch is [millivolts $difference] mV away from the levels deck"
    }
    return $difference
}

# simulated gains per branch and volt
proc cabudget::step_gains {steps mismatch sizes count} {
    variable thresholdStep
    variable follower
    variable switch
    set base [dict get $steps nominal v8]
    set followerGain [expr {($base - [dict get $steps follower v8]) / $count / $thresholdStep}]
    set switchGain [expr {($base - [dict get $steps switch v8]) / $count / $thresholdStep}]
    set followerSigma [dict get [device_sigma $mismatch [dict get $sizes $follower]] vt]
    set switchSigma [dict get [device_sigma $mismatch [dict get $sizes $switch]] vt]
    dict create follower_gain $followerGain switch_gain $switchGain \
        follower_sigma $followerSigma switch_sigma $switchSigma \
        both [expr {sqrt($count) * hypot($followerGain * $followerSigma, $switchGain * $switchSigma)}]
}

# SWEEP

# V8 - Veff8 less Veff7 - V7
proc cabudget::margin_difference {levels thresholds} {
    expr {[dict get $levels v8] - [dict get $thresholds veff8]
        - ([dict get $thresholds veff7] - [dict get $levels v7])}
}

# command takes C and returns the levels there. The margin difference must
# rise with C and change sign inside the bracket.
proc cabudget::bisect {command thresholds low high count} {
    set differenceLow [margin_difference [{*}$command $low] $thresholds]
    set differenceHigh [margin_difference [{*}$command $high] $thresholds]
    if {!($differenceLow < 0 && $differenceHigh > 0)} {
        error "comb bracket [femtofarads $low] to [femtofarads $high] fF does not hold equal margins:\
            margin differences [millivolts $differenceLow] and [millivolts $differenceHigh] mV"
    }
    for {set step 0} {$step < $count} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set differenceMiddle [margin_difference [{*}$command $middle] $thresholds]
        if {$differenceMiddle < $differenceLow || $differenceMiddle > $differenceHigh} {
            error "margin difference is not monotonic in C at [femtofarads $middle] fF"
        }
        if {$differenceMiddle < 0} {
            set low $middle
            set differenceLow $differenceMiddle
        } else {
            set high $middle
            set differenceHigh $differenceMiddle
        }
    }
    set value [expr {0.5 * ($low + $high)}]
    dict create c $value levels [{*}$command $value]
}

proc cabudget::point_sizes {sizes scale} {
    variable scaled
    foreach name $scaled {
        dict set sizes $name [scaled_size [dict get $sizes $name] $scale]
    }
    return $sizes
}

proc cabudget::point_text {text sizes} {
    variable scaled
    foreach name $scaled {
        set text [netlist::resize $text $name [dict get $sizes $name]]
    }
    return $text
}

# open-loop levels at one value of C
proc cabudget::point_levels {folder netlistPath sizes tp value} {
    variable corner
    set label [format %.4f [expr {$value * 1e15}]]
    set cases [list nominal [list ccomb [format %.6g $value]]]
    lassign [levels_session [file join $folder c_$label] $corner $netlistPath $sizes $tp 0 $cases] results
    dict get $results nominal
}

# AREA

proc cabudget::read_template {path} {
    set template {}
    source $path
    foreach key {height site poly_pitch} {
        if {![dict exists $template $key]} {
            error "template $path has no $key"
        }
    }
    return $template
}

proc cabudget::comb_density {} {
    set plan [::comb::read_plan $::comb::plan]
    set text [ngspice::read_file $::comb::netlist "extracted comb probe (make it with: make comb)"]
    set capacitance [::comb::coupling $text {*}$::comb::nets]
    ::comb::density $capacitance $plan
}

# Estimate only: every gate finger takes one poly pitch plus its length
# beyond the minimum, NMOS and PMOS in their own halves of the row.
proc cabudget::row_width {devices template} {
    variable minimumLength
    set pitch [expr {[dict get $template poly_pitch] * 1e-6}]
    set halves {nmos 0.0 pmos 0.0}
    foreach device $devices {
        set size [lindex $device 1]
        set type [device_type [dict get $size model]]
        set fingers [expr {[dict get $size ng] * [dict get $size m]}]
        dict set halves $type [expr {[dict get $halves $type]
            + $fingers * ($pitch + [dict get $size l] - $minimumLength)}]
    }
    set site [expr {[dict get $template site] * 1e-6}]
    set widest [expr {max([dict get $halves nmos], [dict get $halves pmos])}]
    expr {ceil($widest / $site - 1e-9) * $site}
}

# row and comb side by side, in um2
proc cabudget::cell_area {devices template density comb count} {
    set row [expr {[row_width $devices $template] * 1e6 * [dict get $template height]}]
    set combArea [expr {$count * $comb * 1e15 / $density}]
    list [expr {$row + $combArea}] $row $combArea
}

# JOBS

proc cabudget::result_path {name} {
    variable run
    file join $run jobs $name.tcl
}

proc cabudget::write_result {name result} {
    ngspice::write_file [result_path $name] $result\n
}

proc cabudget::read_result {name} {
    ngspice::read_result [result_path $name] $name
}

# inputs of every job
proc cabudget::context {} {
    variable netlist
    variable windowRun
    variable corner
    variable infoCorner
    variable comb
    variable listed
    if {![file isfile $netlist]} {
        error "netlist not found: $netlist (make it with: make build/sch/UNSTAK_NAND8_CA_X1.spice)"
    }
    set text [ngspice::read_file $netlist netlist]
    set sizes [read_sizes $text $listed $comb]
    set pulses {}
    foreach name [list $corner $infoCorner] {
        set path [file join $windowRun $name result.tcl]
        if {![file isfile $path]} {
            error "window result not found: $path (make it with: tclsh char/ca_window.tcl run $name)"
        }
        set result [cawindow::read_result $path]
        if {![dict exists $result pulse_shortest]} {
            error "window result $path has no pulse_shortest"
        }
        set pulse [dict get $result pulse_shortest]
        if {![string is double -strict $pulse] || $pulse <= 0} {
            error "window result $path gives no usable pulse: $pulse"
        }
        dict set pulses $name $pulse
    }
    dict create text $text sizes $sizes pulses $pulses
}

proc cabudget::netlist_copy {name text} {
    variable run
    set path [file join $run netlists $name.spice]
    ngspice::write_file $path $text
    return $path
}

proc cabudget::levels_job {corner} {
    variable run
    variable netlist
    set context [context]
    set tp [dict get $context pulses $corner]
    lassign [levels_session [file join $run levels_$corner] $corner $netlist \
        [dict get $context sizes] $tp 1] results version
    set levels [dict get $results nominal]
    check_copy $levels
    dict create corner $corner tp $tp levels $levels version $version
}

# All eight branches are stepped at once; the report divides by eight.
proc cabudget::steps_job {} {
    variable run
    variable corner
    variable follower
    variable switch
    variable thresholdStep
    set context [context]
    set text [add_gate_step [dict get $context text] $follower follower_step "{follower_step}"]
    set text [add_gate_step $text $switch switch_step "{switch_step}"]
    set path [netlist_copy steps $text]
    set step [format %.6g $thresholdStep]
    set cases [list nominal {} follower [list follower_step $step] switch [list follower_step 0 switch_step $step]]
    lassign [levels_session [file join $run steps] $corner $path [dict get $context sizes] \
        [dict get $context pulses $corner] 0 $cases ".param follower_step=0 switch_step=0"] results
    return $results
}

proc cabudget::mc_run {name count mismatch} {
    variable run
    variable corner
    variable netlist
    variable seed
    set context [context]
    set vsw0 [dict get [read_result levels_$corner] levels vsw]
    mc_session [file join $run $name] $netlist [dict get $context sizes] \
        [dict get $context pulses $corner] $vsw0 1 $count $seed $mismatch
}

proc cabudget::mc_job {} {
    variable samples
    lassign [mc_run mc $samples 1] results version
    dict create results $results version $version
}

proc cabudget::mc_nominal_job {} {
    lassign [mc_run mc_nominal 1 0] results
    dict get $results s1
}

proc cabudget::drawn_job {} {
    variable run
    variable corner
    variable comb
    set context [context]
    set path [netlist_copy drawn [comb_parameter [dict get $context text] $comb]]
    thresholds [file join $run drawn] $path [dict get $context sizes] [dict get $context pulses $corner] \
        {*}[comb_bracket [dict get $context sizes] 1]
}

proc cabudget::point_job {index} {
    variable run
    variable corner
    variable comb
    variable sweepScales
    variable bisections
    variable thresholdStep
    variable betaStep

    set context [context]
    set scale [lindex $sweepScales [expr {$index - 1}]]
    set sizes [point_sizes [dict get $context sizes] $scale]
    set path [netlist_copy point_$index [comb_parameter [point_text [dict get $context text] $sizes] $comb]]
    set tp [dict get $context pulses $corner]
    set folder [file join $run point_$index]

    lassign [levels_session [file join $folder switching] $corner $path $sizes $tp 1] results
    set switching [dict get $results nominal]
    check_copy $switching

    set range [comb_bracket $sizes $scale]
    set thresholds [thresholds $folder $path $sizes $tp {*}$range]
    set found [bisect [list cabudget::point_levels $folder $path $sizes $tp] $thresholds {*}$range $bisections]
    set value [dict get $found c]
    set levels [dict get $found levels]
    dict set levels vsw [dict get $switching vsw]

    set check [cell_session [file join $folder function] $path $sizes $tp [list function [function_case $value]]]
    set vdd [dict get [corners::get $corner] vdd]
    dict set sizes $comb $value
    dict create scale $scale sizes $sizes c $value levels $levels thresholds $thresholds \
        sensitivities [sensitivities $switching $thresholdStep $betaStep] \
        failing [failing_vectors [dict get $check function] $vdd] netlist $path
}

proc cabudget::job {name} {
    switch -regexp -matchvar match -- $name {
        {^levels_(.+)$} {set result [levels_job [lindex $match 1]]}
        {^steps$} {set result [steps_job]}
        {^mc_nominal$} {set result [mc_nominal_job]}
        {^mc$} {set result [mc_job]}
        {^drawn$} {set result [drawn_job]}
        {^point_([0-9]+)$} {set result [point_job [lindex $match 1]]}
        default {error "unknown job $name"}
    }
    write_result $name $result
}



# RESULT FILE

# The dict that tests/ca_design.test judges: C in farads, area in um2,
# margins in sigmas.
proc cabudget::summary_dict {data} {
    variable samples
    variable ratioLimits
    variable targetMargin
    set budget [dict get $data budget]
    set thresholds [dict get $data thresholds]
    set monteCarlo [dict get $data monte_carlo]
    set levels [dict get $data levels [dict get $data corner] levels]
    set summary {}
    foreach name {v8 v7 vsw} {
        dict set summary ratio_$name [number [dict get $monteCarlo comparisons $name ratio]]
    }
    dict set summary ratio_limits $ratioLimits
    dict set summary margin_sigma [number [dict get $budget margin]]
    dict set summary margin_limit [dict get $budget limit]
    dict set summary m8 [number [dict get $budget m8]]
    dict set summary m7 [number [dict get $budget m7]]
    dict set summary predicted_miss [number [dict get $budget miss]]
    dict set summary mc_misses [dict size [dict get $monteCarlo failing]]
    dict set summary mc_samples $samples
    foreach name {v8 v7 vsw} {
        dict set summary $name [number [dict get $levels $name]]
    }
    foreach name {veff8 veff7 c8 c7} {
        dict set summary $name [number [dict get $thresholds $name]]
    }
    dict set summary target_margin $targetMargin
    set points {}
    foreach point [dict get $data sweep] {
        lappend points [dict create point [dict get $point index] scale [dict get $point scale] \
            area_um2 [number [lindex [dict get $point area] 0]] c_f [number [dict get $point c]] \
            margin_sigma [number [dict get $point budget margin]] \
            predicted_miss [number [dict get $point budget miss]] \
            cell_pass [expr {[llength [dict get $point failing]] == 0}] \
            failing [dict get $point failing]]
    }
    dict set summary sweep $points
    dict set summary first_point [first_point [dict get $data sweep]]
    return $summary
}

proc cabudget::number {value} {
    format %.6g $value
}

proc cabudget::write_summary {path summary} {
    ngspice::write_file $path $summary\n
}

proc cabudget::read_summary {path} {
    set summary [string trim [ngspice::read_file $path "budget result"]]
    if {[catch {dict size $summary}]} {
        error "budget result $path is not a dict"
    }
    foreach key {ratio_v8 ratio_v7 ratio_vsw margin_sigma predicted_miss mc_misses mc_samples sweep} {
        if {![dict exists $summary $key]} {
            error "budget result $path has no $key"
        }
        if {$key ne "sweep" && ![string is double -strict [dict get $summary $key]]} {
            error "budget result $path gives no number for $key: [dict get $summary $key]"
        }
    }
    foreach point [dict get $summary sweep] {
        if {[catch {dict size $point}]} {
            error "budget result $path holds a sweep point that is not a dict"
        }
        foreach key {scale area_um2 c_f margin_sigma cell_pass} {
            if {![dict exists $point $key] || ![string is double -strict [dict get $point $key]]} {
                error "budget result $path has a sweep point without a number for $key"
            }
        }
    }
    return $summary
}

# REPORT

proc cabudget::millivolts {volts} {
    format %.2f [expr {$volts * 1e3}]
}

proc cabudget::volts {volts} {
    format %.4f $volts
}

proc cabudget::femtofarads {farads} {
    format %.3f [expr {$farads * 1e15}]
}

proc cabudget::microns {metres} {
    format %.3g [expr {$metres * 1e6}]
}

proc cabudget::rate_text {value} {
    if {$value < 1e-12} {
        return "< 1e-12"
    }
    format %.2e $value
}

proc cabudget::yield_text {miss} {
    set yield [format %.4f [expr {100.0 * (1.0 - $miss)}]]
    if {$yield eq "100.0000"} {
        return "> 99.9999%"
    }
    return $yield%
}

proc cabudget::sigmas_text {value} {
    format %.2f $value
}

proc cabudget::limit_text {limit} {
    expr {$limit eq "all_high" ? "all inputs high" : "one input low"}
}

proc cabudget::vector_text {vectors} {
    set words {}
    foreach vector $vectors {
        if {$vector eq "all_high"} {
            lappend words "all high"
        } elseif {[regexp {^(\w)_low$} $vector -> input]} {
            lappend words "[string toupper $input] low"
        } else {
            lappend words $vector
        }
    }
    join $words {, }
}

proc cabudget::size_text {size} {
    format "%s | %s | %s | %d | %d" [dict get $size model] [microns [dict get $size w]] \
        [microns [dict get $size l]] [expr {int([dict get $size ng])}] [expr {int([dict get $size m])}]
}

# first point, in order of area, at the target margin that reads every vector
proc cabudget::first_point {sweep} {
    variable targetMargin
    foreach point $sweep {
        if {[dict get $point budget margin] >= $targetMargin && [llength [dict get $point failing]] == 0} {
            return [dict get $point index]
        }
    }
    return {}
}

proc cabudget::point_by_index {sweep index} {
    foreach point $sweep {
        if {[dict get $point index] == $index} {
            return $point
        }
    }
    error "no sweep point $index"
}

# generated from the figures
proc cabudget::findings {data} {
    variable samples
    variable targetMargin
    variable follower
    variable switch
    variable comb
    set budget [dict get $data budget]
    set thresholds [dict get $data thresholds]
    set monteCarlo [dict get $data monte_carlo]
    set steps [dict get $data steps]
    set levels [dict get $data levels [dict get $data corner] levels]
    set sigmas [budget_sigmas [dict get $data mismatch] [dict get $data sizes]]

    set agree {}
    set differ {}
    foreach {name label} {v8 V8 v7 V7 vsw Vsw} {
        set comparison [dict get $monteCarlo comparisons $name]
        set text "$label ([format %.2f [dict get $comparison ratio]])"
        if {[dict get $comparison verdict] eq "PASS"} {
            lappend agree $text
        } else {
            lappend differ $text
        }
    }
    if {[llength $differ]} {
        set sentence "The Monte Carlo sigma differs from the hand sigma by more than the limits for [join $differ { and }]"
        if {[llength $agree]} {
            append sentence " and agrees for [join $agree { and }]"
        }
        lappend out "- $sentence, so the comparison fails."
    } else {
        lappend out "- The Monte Carlo sigma agrees with the hand sigma for [join $agree {, }], so the comparison passes."
    }

    set switchGain [dict get $steps switch_gain]
    set followerGain [dict get $steps follower_gain]
    lappend out "- A threshold step moves V8 by [format %.4f $switchGain] V/V per branch on $switch and by\
        [format %.4f $followerGain] V/V on $follower, against [format %.4f [branch_formula $budget $sigmas switch]]\
        and [format %.4f [branch_formula $budget $sigmas follower]] V/V from the budget's series split. With both\
        simulated sensitivities, sigma V(CL) with all inputs high would be [millivolts [dict get $steps both]] mV,\
        against [millivolts [dict get $budget sigma_cl8]] mV in the budget and\
        [millivolts [lindex [dict get $monteCarlo stats v8] 1]] mV from the Monte Carlo."

    set drawnC [dict get $data sizes $comb]
    set misses [dict size [dict get $monteCarlo failing]]
    lappend out "- The cell decides in closed loop, well above its DC switching point: Veff8 is\
        [volts [dict get $thresholds veff8]] V and Veff7 [volts [dict get $thresholds veff7]] V, against a Vsw of\
        [volts [dict get $levels vsw]] V. At the drawn C of [femtofarads $drawnC] fF the margin is\
        [sigmas_text [dict get $budget margin]] sigma ([limit_text [dict get $budget limit]]), for a predicted miss\
        rate of [rate_text [dict get $budget miss]] per cell, or [format %.2f [expr {$samples * [dict get $budget miss]}]]\
        expected misses in $samples; the whole cell misses in $misses of $samples Monte Carlo samples."

    set sweep [dict get $data sweep]
    set failing {}
    foreach point $sweep {
        if {[llength [dict get $point failing]]} {
            lappend failing [dict get $point index]
        }
    }
    if {[llength $failing] == 1} {
        lappend out "- With C set for equal voltage margins, sweep point [lindex $failing 0] fails without mismatch\
            in a transient of the whole cell, so its margin is no yield."
    } elseif {[llength $failing]} {
        lappend out "- With C set for equal voltage margins, sweep points [join $failing {, }] fail without mismatch\
            in a transient of the whole cell, so their margins are no yield."
    } else {
        lappend out "- With C set for equal voltage margins, every sweep point reads every vector without mismatch\
            in a transient of the whole cell."
    }
    set first [first_point $sweep]
    if {$first eq ""} {
        lappend out "- No sweep point reaches [format %.0f $targetMargin] sigma with a passing whole-cell check."
    } else {
        set point [point_by_index $sweep $first]
        lappend out "- Point $first (scale [dict get $point scale], C [femtofarads [dict get $point c]] fF,\
            [format %.1f [lindex [dict get $point area] 0]] um2) is the first, in order of area, to reach\
            [format %.0f $targetMargin] sigma at [dict get $data corner]."
    }
    return $out
}

proc cabudget::report_text {data} {
    variable cell
    variable corner
    variable infoCorner
    variable inputs
    variable listed
    variable comb
    variable samples
    variable seed
    variable ratioLimits
    variable thresholdStep
    variable betaStep
    variable targetMargin
    variable mcReset
    variable mcSettle
    variable sweepLow
    variable sweepHigh
    variable bracket
    variable bisections
    variable follower
    variable switch
    variable senseN
    variable senseP

    set count [llength $inputs]
    set sizes [dict get $data sizes]
    set mismatch [dict get $data mismatch]
    set levels [dict get $data levels $corner levels]
    set thresholds [dict get $data thresholds]
    set budget [dict get $data budget]
    set sensitivities [dict get $data sensitivities]
    set sigmas [budget_sigmas $mismatch $sizes]
    set monteCarlo [dict get $data monte_carlo]
    set steps [dict get $data steps]
    lassign $ratioLimits lower upper

    lappend out "Generated by char/ca_budget.tcl from benches/ca_levels.sp and benches/ca_mc.sp. Edit those files, not this one."
    lappend out ""
    lappend out "# Mismatch budget and pre-layout sizing of $cell"
    lappend out ""
    lappend out "We set a hand budget of the local mismatch of $cell against a Monte Carlo run of the same schematic\
        at $corner, and then use the budget to size the sense stage, the evaluate switches and the comb before\
        layout. The budget takes the open-loop level on CL at the end of the evaluate pulse, with all inputs high\
        (V8) and with one input low (V7). The cell decides in closed loop, though: as SENSE falls, the sense\
        inverter's gate-to-drain charge pulls CL down. So V8 and V7 are set against effective thresholds found\
        on the whole cell (Veff8 and Veff7), not against the DC switching point of the sense stage (Vsw). Device\
        sigmas come from the kit's mismatch model, read at run time: delvto_mm / sqrt(m W L) for the threshold\
        and factuo_mm / sqrt(m W L) for the mobility factor."
    lappend out ""
    lappend out "## Findings"
    lappend out ""
    lappend out {*}[findings $data]
    lappend out ""

    # DEVICES
    lappend out "## Devices as drawn"
    lappend out ""
    lappend out "Sizes are read from the schematic netlist by device name. The comb $comb is an ideal capacitor of\
        [femtofarads [dict get $sizes $comb]] fF per branch."
    lappend out ""
    lappend out "| Device | Model | W (um) | L (um) | ng | m | m W L (um2) | Sigma Vt (mV) | Sigma beta (%) |"
    lappend out "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"
    foreach name $listed {
        set size [dict get $sizes $name]
        set sigma [device_sigma $mismatch $size]
        lappend out "| $name | [size_text $size] | [format %.4f [dict get $sigma area]] |\
            [millivolts [dict get $sigma vt]] | [format %.2f [expr {100.0 * [dict get $sigma beta]}]] |"
    }
    lappend out ""

    # LEVELS
    lappend out "## Nominal levels"
    lappend out ""
    lappend out "The levels come from benches/ca_levels.sp. The core gets an ideal evaluate pulse as wide as the\
        cell's own shortest pulse at that corner (pulse_shortest in build/ca_window), with SENSE held at vdd so\
        that the sense inverter's gate-to-drain charge does not pull CL down, and V(CL) is read at the 50% point\
        of the falling pulse. Input A is the low input of V7, and the plate is that of branch A with all inputs\
        high. Vsw is the V(CL) at which RESTORE crosses vdd/2 in a DC sweep of CL from\
        [expr {round($sweepLow * 100)}]% to [expr {round($sweepHigh * 100)}]% of vdd in 1 mV steps, with HOLD low\
        and the branches idle. Every deck of this report sets chgtol to 1e-18 C, because ngspice's default of\
        1e-14 C lies far above the coupling charges here (1 fF times 10 mV). The levels deck also sets reltol to\
        1e-4: at the default the levels still moved by about 1 mV with the maximum step. The ss row is for\
        information only."
    lappend out ""
    lappend out "| Corner | Pulse (ns) | V8 (V) | V7 (V) | V8 - V7 (mV) | Plate (V) | Vsw (V) |"
    lappend out "| --- | ---: | ---: | ---: | ---: | ---: | ---: |"
    foreach name [list $corner $infoCorner] {
        set row [dict get $data levels $name]
        set values [dict get $row levels]
        lappend out "| $name | [format %.3f [expr {[dict get $row tp] * 1e9}]] | [volts [dict get $values v8]] |\
            [volts [dict get $values v7]] | [millivolts [expr {[dict get $values v8] - [dict get $values v7]}]] |\
            [volts [dict get $values plate]] | [volts [dict get $values vsw]] |"
    }
    lappend out ""

    # THRESHOLDS
    lappend out "## Closed-loop thresholds at $corner"
    lappend out ""
    lappend out "We find each threshold by bisection on the comb value C in a copy of the netlist: the whole cell,\
        nominal models, its own pulse, CLK low for [format %.1f [expr {$mcReset * 1e9}]] ns and then high for the\
        pulse width and [format %.1f [expr {$mcSettle * 1e9}]] ns more, and Y read just before CLK falls. C8 is the\
        least C at which all inputs high read 0, and C7 the greatest C at which input A, low through the\
        evaluation before, still reads 1. The bracket runs from [lindex $bracket 0] to [lindex $bracket 1] times\
        the drawn C and is halved $bisections times. Veff8 is the open-loop V8 at C8 and Veff7 the open-loop V7\
        at C7, both from the levels deck with SENSE held at vdd."
    lappend out ""
    lappend out "| Vsw (V) | Veff8 (V) | Veff7 (V) | Veff8 - Vsw (mV) | Veff7 - Vsw (mV) | C8 (fF) | C7 (fF) | Drawn C (fF) |"
    lappend out "| ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"
    lappend out "| [volts [dict get $levels vsw]] | [volts [dict get $thresholds veff8]] | [volts [dict get $thresholds veff7]] |\
        [millivolts [expr {[dict get $thresholds veff8] - [dict get $levels vsw]}]] |\
        [millivolts [expr {[dict get $thresholds veff7] - [dict get $levels vsw]}]] |\
        [femtofarads [dict get $thresholds c8]] | [femtofarads [dict get $thresholds c7]] |\
        [femtofarads [dict get $sizes $comb]] |"
    lappend out ""
    set drawnC [dict get $sizes $comb]
    if {$drawnC >= [dict get $thresholds c8] && $drawnC <= [dict get $thresholds c7]} {
        lappend out "Without mismatch the cell reads both vectors correctly for any C from C8 to C7, and the drawn C\
            lies inside that range."
    } else {
        lappend out "The drawn C lies outside the range from C8 to C7, so the cell as drawn misreads a vector\
            without mismatch."
    }
    lappend out ""

    # BUDGET
    set terms [dict get $budget terms]
    lappend out "## Hand budget at $corner"
    lappend out ""
    lappend out "- Branch devices. The issue calls them followers; it means the two devices of each branch. During the\
        pulse the evaluate switch $switch (input to DRAIN, gate EV) and $follower (DRAIN to PLATE, gate on the input)\
        both have their gates high and pass the input level in series, so the plate settles near vdd less a\
        threshold and moves by -1 V per volt of it. We share that volt between the two in proportion to L / W,\
        because the narrower device takes most of the drop. Charge sharing (A Charge-Accumulation Based\
        High-Performance CMOS Circuit, Section 4.1, Eq. (7) to (9)) gives V(CL) = n C Vp / (n C + CL) with every\
        plate at Vp, so one plate moves V(CL) by C / (n C + CL) = (V8 / Vp) / n per volt, with n = $count.\
        Eight branches add in quadrature for V8 and seven for V7."
    lappend out "- Sense stage. Following the paper's Section 5 (Eq. (44) to (48)), but simulated on SG13G2 rather\
        than taken from the square law: a copy of the sense and restore inverters, built from the parsed sizes,\
        is swept in DC with a [format %.0f [expr {$thresholdStep * 1e3}]] mV source in series with one sense gate\
        (raising that device's threshold), and again with the m of one sense device raised by\
        [format %.0f [expr {$betaStep * 100}]]% for its beta. The copy switches within\
        [millivolts [expr {abs([dict get $levels vsw_copy] - [dict get $levels vsw])}]] mV of the drawn sense stage."
    lappend out "- Thresholds. We assume that sigma_Vsw, the spread of the DC switching point, moves both effective\
        thresholds one for one, and that the closed-loop offset above Vsw (the gate-to-drain charge of the sense\
        inverter, the keeper and the pulse) has no spread of its own."
    lappend out ""
    lappend out "| Term | Device sigma | Sensitivity | Sigma (mV) |"
    lappend out "| --- | ---: | ---: | ---: |"
    foreach device [list $switch $follower] key {switch follower} {
        lappend out "| $device threshold, one branch | [millivolts [dict get $sigmas $key vt]] mV |\
            [format %.4f [branch_formula $budget $sigmas $key]] V/V |\
            [millivolts [expr {[branch_formula $budget $sigmas $key] * [dict get $sigmas $key vt]}]] |"
    }
    lappend out "| one branch | | | [millivolts [dict get $budget branch]] |"
    lappend out "| V(CL), all high ($count branches) | | | [millivolts [dict get $budget sigma_cl8]] |"
    lappend out "| V(CL), one low ([expr {$count - 1}] branches) | | | [millivolts [dict get $budget sigma_cl7]] |"
    lappend out "| $senseN threshold | [millivolts [dict get $sigmas sense_n vt]] mV |\
        [format %.3f [dict get $sensitivities n_vt]] V/V | [millivolts [dict get $terms sense_n_vt]] |"
    lappend out "| $senseP threshold | [millivolts [dict get $sigmas sense_p vt]] mV |\
        [format %.3f [dict get $sensitivities p_vt]] V/V | [millivolts [dict get $terms sense_p_vt]] |"
    lappend out "| $senseN beta | [format %.2f [expr {100 * [dict get $sigmas sense_n beta]}]]% |\
        [millivolts [expr {[dict get $sensitivities n_beta] / 100.0}]] mV per % | [millivolts [dict get $terms sense_n_beta]] |"
    lappend out "| $senseP beta | [format %.2f [expr {100 * [dict get $sigmas sense_p beta]}]]% |\
        [millivolts [expr {[dict get $sensitivities p_beta] / 100.0}]] mV per % | [millivolts [dict get $terms sense_p_beta]] |"
    lappend out "| Vsw | | | [millivolts [dict get $budget sigma_vsw]] |"
    lappend out ""
    lappend out "The margins are m8 = (V8 - Veff8) / sqrt(sigma_CL8^2 + sigma_Vsw^2) and m7 = (Veff7 - V7) /\
        sqrt(sigma_CL7^2 + sigma_Vsw^2), at the drawn C."
    lappend out ""
    lappend out "| V8 (V) | V7 (V) | V8 - Veff8 (mV) | Veff7 - V7 (mV) | m8 (sigma) | m7 (sigma) | Margin (sigma) | Set by | Predicted miss rate per cell |"
    lappend out "| ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | ---: |"
    lappend out "| [volts [dict get $levels v8]] | [volts [dict get $levels v7]] |\
        [millivolts [expr {[dict get $levels v8] - [dict get $thresholds veff8]}]] |\
        [millivolts [expr {[dict get $thresholds veff7] - [dict get $levels v7]}]] |\
        [sigmas_text [dict get $budget m8]] | [sigmas_text [dict get $budget m7]] |\
        [sigmas_text [dict get $budget margin]] | [limit_text [dict get $budget limit]] | [rate_text [dict get $budget miss]] |"
    lappend out ""
    lappend out "The miss rate is the probability that all inputs high read 1 or that any of the $count one-low\
        vectors reads 0. It is integrated numerically over the common offset of both thresholds, whose sigma is\
        sigma_Vsw; given that offset, the vectors are taken as independent, which overstates their union slightly\
        because they share branches."
    lappend out ""
    lappend out "The budget leaves out:"
    lappend out ""
    lappend out "- the dw and dl mismatch of every device;"
    lappend out "- the clear devices, and the beta of the switches and followers;"
    lappend out "- the comb, which has no mismatch model (an ideal capacitor in the schematic);"
    lappend out "- the restore inverter, whose offset is divided by the gain of the sense inverter;"
    lappend out "- any spread of the closed-loop offset above Vsw."
    lappend out ""

    # BRANCH CHECK
    lappend out "### Branch devices against simulation"
    lappend out ""
    lappend out "A copy of the netlist with a [format %.0f [expr {$thresholdStep * 1e3}]] mV source in series with\
        the gate of all eight followers, and then of all eight switches, gives the simulated drop of V8 per branch\
        and per volt of threshold. It is a cross-check only; the budget keeps the series split."
    lappend out ""
    lappend out "| Device | Sigma Vt (mV) | Formula (V/V) | Simulated (V/V) |"
    lappend out "| --- | ---: | ---: | ---: |"
    lappend out "| $switch | [millivolts [dict get $steps switch_sigma]] | [format %.4f [branch_formula $budget $sigmas switch]] |\
        [format %.4f [dict get $steps switch_gain]] |"
    lappend out "| $follower | [millivolts [dict get $steps follower_sigma]] | [format %.4f [branch_formula $budget $sigmas follower]] |\
        [format %.4f [dict get $steps follower_gain]] |"
    lappend out ""
    lappend out "With both simulated sensitivities in place of the formula, sigma V(CL) with all inputs high would be\
        [millivolts [dict get $steps both]] mV, against [millivolts [dict get $budget sigma_cl8]] mV in the budget."
    lappend out ""

    # MONTE CARLO
    lappend out "## Monte Carlo at $corner"
    lappend out ""
    lappend out "benches/ca_mc.sp runs with mos_tt_mismatch and one thread in one ngspice session with rndseed $seed,\
        for $samples samples. Each sample reruns the deck\
        after a reset, which draws new mismatch values (the run stops if the first two samples are equal), in two\
        parts:"
    lappend out ""
    lappend out "- V8 and V7 from one instance of the core with SENSE held at vdd, driven for two cycles with the\
        ideal pulse, maximum step and reltol of the levels deck: all inputs high in the first cycle, input A low in the\
        second; and Vsw from the sense copy of the hand budget, swept in DC;"
    lappend out "- the function of the whole cell with its own pulse through every deciding vector in one transient:\
        all inputs high, then each input low in turn, CLK timed as for the thresholds, and Y read at the end of\
        each CLK high."
    lappend out ""
    lappend out "The same deck without mismatch reproduces the levels deck within\
        [millivolts [dict get $data nominal_difference]] mV and reads every vector correctly."
    lappend out ""
    lappend out "| Quantity | Nominal (V) | Monte Carlo mean (V) | Hand sigma (mV) | Monte Carlo sigma (mV) | Ratio | Verdict |"
    lappend out "| --- | ---: | ---: | ---: | ---: | ---: | --- |"
    foreach {name label} {v8 V8 v7 V7 vsw Vsw} {
        set comparison [dict get $monteCarlo comparisons $name]
        lappend out "| $label | [volts [dict get $levels $name]] | [volts [lindex [dict get $monteCarlo stats $name] 0]] |\
            [millivolts [dict get $comparison hand]] | [millivolts [dict get $comparison sigma]] |\
            [format %.2f [dict get $comparison ratio]] | [dict get $comparison verdict] |"
    }
    lappend out ""
    lappend out "Each ratio of Monte Carlo to hand sigma must lie between $lower and $upper, so that a factor of 2 either\
        way fails. With $samples samples a sigma is known to about [expr {round(100.0 / sqrt(2 * $samples))}]%.\
        Comparison: **[dict get $monteCarlo verdict]**."
    lappend out ""
    set failing [dict get $monteCarlo failing]
    lappend out "| Predicted miss rate | Expected misses in $samples | Monte Carlo misses |"
    lappend out "| ---: | ---: | ---: |"
    lappend out "| [rate_text [dict get $budget miss]] | [format %.2f [expr {$samples * [dict get $budget miss]}]] |\
        [dict size $failing] |"
    lappend out ""
    if {[dict size $failing]} {
        lappend out "Samples that read a vector wrongly:"
        lappend out ""
        lappend out "| Sample | Failing vectors |"
        lappend out "| --- | --- |"
        dict for {sample vectors} $failing {
            lappend out "| $sample | [vector_text $vectors] |"
        }
    } else {
        lappend out "Every sample reads every vector correctly."
    }
    lappend out ""

    # SWEEP
    set template [dict get $data template]
    lappend out "## Sizing sweep at $corner"
    lappend out ""
    lappend out "The sense inverter (both devices) and the evaluate switches are scaled in width together, by the\
        same factor, in fingers no wider than the widest finger drawn. For each point we find Veff8 and Veff7 as\
        above, and then set C by bisection so that the two voltage margins, V8 - Veff8 and Veff7 - V7, are equal.\
        This is the plan's rule of placing V8 above the switching point by half the step, with the closed-loop\
        switching point. The hand budget is then run at that C. The sizes are rewritten in copies of the netlist\
        in build/ca_budget; the schematic is not touched. The last column is a transient of the whole resized\
        cell without mismatch at that C through every deciding vector, as in the Monte Carlo."
    lappend out ""
    lappend out "The area is an estimate. The row is [dict get $template height] um high; each gate finger takes one\
        poly pitch ([dict get $template poly_pitch] um) plus its length beyond 0.13 um, NMOS and PMOS in their\
        own halves of the row, and the busier half is rounded up to whole [dict get $template site] um sites.\
        The comb is added beside it at [format %.2f [dict get $data density]] fF/um2, the density of the probe\
        UNSTAK_COMB_PROBE from its Magic extraction (make comb). A field calculation of the same comb\
        (char/comb_field.py) gives about half that capacitance, so the physical density, and with it the comb\
        area, is uncertain by about a factor of 2."
    lappend out ""
    lappend out "| Point | Scale | $senseN W (um) | $senseP W (um) | $switch W (um) | C (fF) | Row (um2) | Comb (um2) | Area (um2) | V8 (V) | V7 (V) | Vsw (V) | Veff8 (V) | Veff7 (V) | Margin (sigma) | Predicted miss rate | Predicted yield | Cell at $corner |"
    lappend out "| ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |"
    foreach point [dict get $data sweep] {
        set pointBudget [dict get $point budget]
        set pointLevels [dict get $point levels]
        set pointThresholds [dict get $point thresholds]
        lassign [dict get $point area] area row combArea
        if {[llength [dict get $point failing]]} {
            set function "fails [vector_text [dict get $point failing]]"
        } else {
            set function "reads every vector"
        }
        lappend out "| [dict get $point index] | [dict get $point scale] |\
            [microns [dict get $point sizes $senseN w]] | [microns [dict get $point sizes $senseP w]] |\
            [microns [dict get $point sizes $switch w]] | [femtofarads [dict get $point c]] |\
            [format %.1f $row] | [format %.1f $combArea] | [format %.1f $area] |\
            [volts [dict get $pointLevels v8]] | [volts [dict get $pointLevels v7]] | [volts [dict get $pointLevels vsw]] |\
            [volts [dict get $pointThresholds veff8]] | [volts [dict get $pointThresholds veff7]] |\
            [sigmas_text [dict get $pointBudget margin]] | [rate_text [dict get $pointBudget miss]] |\
            [yield_text [dict get $pointBudget miss]] | $function |"
    }
    lappend out ""
    foreach point [dict get $data sweep] {
        set pointThresholds [dict get $point thresholds]
        if {[dict get $pointThresholds c8] > [dict get $pointThresholds c7]} {
            lappend out "At point [dict get $point index], C8 ([femtofarads [dict get $pointThresholds c8]] fF) lies\
                above C7 ([femtofarads [dict get $pointThresholds c7]] fF): no comb value reads both vectors\
                correctly without mismatch."
            lappend out ""
        }
    }
    set first [first_point [dict get $data sweep]]
    if {$first eq ""} {
        lappend out "No point of the sweep reaches a margin of [format %.0f $targetMargin] sigma at $corner with a\
            passing whole-cell check."
    } else {
        set point [point_by_index [dict get $data sweep] $first]
        lappend out "Point $first (scale [dict get $point scale], C [femtofarads [dict get $point c]] fF,\
            [format %.1f [lindex [dict get $point area] 0]] um2) is the first, in order of area, to reach a margin\
            of [format %.0f $targetMargin] sigma at $corner in the hand budget with a passing whole-cell check."
    }
    lassign [dict get $data drawn_area] area row combArea
    lappend out ""
    lappend out "The cell as drawn comes to [format %.1f $area] um2 on the same estimate ([format %.1f $row] um2 of\
        row and [format %.1f $combArea] um2 of comb)."
    lappend out ""

    # RUN
    lappend out "## Run"
    lappend out ""
    lappend out "Every figure above comes from `tclsh char/ca_budget.tcl` (`make ca-budget`), with\
        [dict get $data version], after `make build/sch/$cell.spice` and the window runs of char/ca_window.tcl.\
        The figures that tests/ca_design.test judges are written to build/ca_budget/result.tcl. Session scripts,\
        logs, job results and the netlist copies are kept in build/ca_budget/."
    return [join $out \n]\n
}

# MAIN

# report data from the job results in build/ca_budget/jobs
proc cabudget::assemble {} {
    variable corner
    variable infoCorner
    variable samples
    variable sweepScales
    variable inputs
    variable template
    variable cell
    variable comb
    variable thresholdStep
    variable betaStep

    set count [llength $inputs]
    set context [context]
    set sizes [dict get $context sizes]
    set mismatch [read_mismatch [mismatch_file]]
    set templateData [read_template $template]
    set density [comb_density]
    set devices [flat_devices [dict get $context text] $cell]

    # HAND BUDGET
    set levelsResult [read_result levels_$corner]
    set levels [dict get $levelsResult levels]
    set thresholds [read_result drawn]
    set sensitivities [sensitivities $levels $thresholdStep $betaStep]
    set budget [budget $levels $thresholds $sensitivities [budget_sigmas $mismatch $sizes] $count]

    # MONTE CARLO
    set vdd [dict get [corners::get $corner] vdd]
    set results [dict get [read_result mc] results]
    if {[dict size $results] != $samples} {
        error "the Monte Carlo session holds [dict size $results] samples, not $samples"
    }
    set monteCarlo [monte_carlo $results $budget $vdd]
    set difference [nominal_difference [read_result mc_nominal] $levels $vdd]

    # SWEEP
    set sweep {}
    set index 0
    foreach scale $sweepScales {
        set point [read_result point_[incr index]]
        dict set point index $index
        dict set point budget [budget [dict get $point levels] [dict get $point thresholds] \
            [dict get $point sensitivities] [budget_sigmas $mismatch [dict get $point sizes]] $count]
        set pointDevices [flat_devices [ngspice::read_file [dict get $point netlist] "sweep netlist"] $cell]
        dict set point area [cell_area $pointDevices $templateData $density [dict get $point c] $count]
        lappend sweep $point
    }

    set data [dict create corner $corner sizes $sizes mismatch $mismatch budget $budget \
        thresholds $thresholds sensitivities $sensitivities \
        steps [step_gains [read_result steps] $mismatch $sizes $count] \
        monte_carlo $monteCarlo nominal_difference $difference sweep $sweep \
        density $density template $templateData version [dict get $levelsResult version] \
        drawn_area [cell_area $devices $templateData $density [dict get $sizes $comb] $count]]
    foreach name [list $corner $infoCorner] {
        set result [read_result levels_$name]
        dict set data levels $name [dict create tp [dict get $result tp] levels [dict get $result levels]]
    }
    return $data
}

proc cabudget::main {arguments} {
    variable script
    variable run
    variable report
    variable summary
    variable corner
    variable infoCorner
    variable samples
    variable sweepScales
    variable parallel

    lassign $arguments mode name
    if {$mode eq "job"} {
        job $name
        return 0
    }
    if {$mode ne ""} {
        error "usage: ca_budget.tcl \[job NAME\]"
    }

    set started [clock milliseconds]
    context
    comb_density
    file delete -force $run
    file mkdir $run

    # The Monte Carlo centres its DC sweep on the nominal switching point, so
    # the levels at tt run first. The longest jobs start first.
    set command [list [info nameofexecutable] $script job]
    set times [ngspice::run_jobs [list levels_$corner {}] 1 $command]
    set names mc
    for {set index [llength $sweepScales]} {$index >= 1} {incr index -1} {
        lappend names point_$index
    }
    lappend names drawn mc_nominal steps levels_$infoCorner
    set jobs {}
    foreach name $names {
        lappend jobs $name {}
    }
    set times [dict merge $times [ngspice::run_jobs $jobs $parallel $command]]

    set data [assemble]
    ngspice::write_file $report [report_text $data]
    write_summary $summary [summary_dict $data]

    set budget [dict get $data budget]
    set levels [dict get $data levels $corner levels]
    set thresholds [dict get $data thresholds]
    set monteCarlo [dict get $data monte_carlo]
    puts "ca_budget: Vsw [volts [dict get $levels vsw]] V, Veff8 [volts [dict get $thresholds veff8]] V,\
        Veff7 [volts [dict get $thresholds veff7]] V, V8 [volts [dict get $levels v8]] V, V7 [volts [dict get $levels v7]] V"
    puts "ca_budget: margin [sigmas_text [dict get $budget margin]] sigma ([limit_text [dict get $budget limit]]),\
        predicted miss rate [rate_text [dict get $budget miss]],\
        Monte Carlo misses [dict size [dict get $monteCarlo failing]] of $samples"
    dict for {name comparison} [dict get $monteCarlo comparisons] {
        puts "ca_budget: sigma $name hand [millivolts [dict get $comparison hand]] mV,\
            Monte Carlo [millivolts [dict get $comparison sigma]] mV,\
            ratio [format %.2f [dict get $comparison ratio]] [dict get $comparison verdict]"
    }
    foreach point [dict get $data sweep] {
        puts "ca_budget: point [dict get $point index] scale [dict get $point scale] C [femtofarads [dict get $point c]] fF\
            area [format %.1f [lindex [dict get $point area] 0]] um2 margin [sigmas_text [dict get $point budget margin]]\
            miss [rate_text [dict get $point budget miss]] whole cell\
            [expr {[llength [dict get $point failing]] ? "fails [vector_text [dict get $point failing]]" : "reads every vector"}]"
    }
    dict for {name seconds} $times {
        puts "ca_budget: job $name [format %.1f $seconds] s"
    }
    puts "ca_budget: comparison [dict get $monteCarlo verdict], wrote $report and $summary in\
        [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cabudget::main $argv} status]} {
        puts stderr "ca_budget: $status"
        exit 2
    }
    exit $status
}

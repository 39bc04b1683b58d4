package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] corners.tcl]
source [file join [file dirname [file normalize [info script]]] ca_window.tcl]
source [file join [file dirname [file normalize [info script]]] ca_scale.tcl]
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
    variable sigmaFile [file join $root reports ca_sigmas.tcl]
    variable template [file join $root tech template.tcl]
    variable windowRun [file join $root build ca_window]
    variable mismatchName sg13g2_moslv_mismatch.lib

    variable corners {typ_1p20V_25C slow_1p08V_125C} ;# hand budget, margins and Monte Carlo
    variable sweepCorner typ_1p20V_25C
    variable inputs {a b c d e f g h}
    variable scales {1.0 0.38} ;# comb scale k: as extracted, and the lowest physical value

    # devices as the schematic names them
    variable branch ca8_branch
    variable switch Xswitch
    variable follower Xfollower
    variable comb Ccomb
    variable clBranch xbranch_b
    variable crBranch xreplica_1
    variable halves {high_switch Xhigh_switch high_follower Xhigh_follower low_switch Xlow_switch low_follower Xlow_follower}
    variable latch {Xin_cl Xin_cr Xcross_pl Xcross_pr Xcross_nl Xcross_nr}
    variable listed {Xswitch Xfollower Xclear Xclear_cl Xclear_cr Xhigh_switch Xhigh_follower Xlow_switch
        Xlow_follower Xtail Xin_cl Xin_cr Xcross_pl Xcross_pr Xcross_nl Xcross_nr}
    variable replicaFull 7 ;# full replica branches on CR

    # hand budget
    variable thresholdStep 0.01 ;# V, gate offset of the sensitivity copies
    variable betaStep 0.01 ;# relative m change of the sensitivity copies
    variable integrationSpan 10.0 ;# sigmas of the latch offset either side
    variable integrationIntervals 2000

    # levels deck
    variable levelsStart 1e-9
    variable levelsStep 10e-12 ;# s, maximum step of the levels deck's transient
    variable levelsReltol 1e-4

    # latch offset
    variable latchSpan 0.08 ;# V either side of zero
    variable latchBisections 12
    variable latchStart 0.2e-9
    variable latchRead 2e-9 ;# s from the enable to the read of Y
    variable latchStep 10e-12

    # whole cell and Monte Carlo
    variable samples 60 ;# per corner and comb scale
    variable sessions 3 ;# per corner and comb scale, samples split evenly
    variable seed 1861
    variable mcReset 1.2e-9 ;# CLK low
    variable mcSettle 3e-9 ;# CLK high after the latch's enable, for it to decide
    variable mcEdge 20e-12
    variable mcStep 200e-12
    variable nominalTolerance 1e-3 ;# V, Monte Carlo deck against the levels deck
    variable ratioLimits {0.7 1.4}
    variable low 0.1 ;# share of vdd below which Y reads 0
    variable high 0.9 ;# share of vdd above which Y reads 1

    # sweep
    variable sweepScales {0.5 1.5 2} ;# the drawn point, scale 1, is added from its own jobs
    variable targetMargin 2.0
    variable fingerLimit 1.0e-6 ;# m, widest finger of the scaled devices
    variable minimumWidth 0.15e-6 ;# m, kit wmin of sg13_lv_nmos and pmos
    variable minimumLength 0.13e-6 ;# m, the gate length that the poly pitch holds

    # Jobs at once, each one ngspice session at a time. CA_BUDGET_JOBS
    # overrides it.
    variable parallel 4
}

# MISMATCH PARAMETERS

proc cabudget::mismatch_file {} {
    variable mismatchName
    file join [ngspice::model_folder] $mismatchName
}

proc cabudget::corner_library {} {
    file join [ngspice::model_folder] cornerMOSlv.lib
}

# The Monte Carlo of a corner runs on the mismatch section of its process.
proc cabudget::mismatch_section {corner path} {
    set section mos_[dict get [corners::get $corner] process]_mismatch
    set text [ngspice::read_file $path "corner library"]
    if {![regexp -nocase -line "^\\s*\\.lib\\s+$section\\s*\$" $text]} {
        error "corner library $path has no section $section"
    }
    return $section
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

# The new gate node sits offset below the old one, so a positive offset
# raises the threshold of an NMOS.
proc cabudget::gate_step_lines {line source offset} {
    set fields [regexp -all -inline {\S+} $line]
    set gate [lindex $fields 2]
    set stepped ${gate}_[string tolower $source]
    lset fields 2 $stepped
    list [join $fields] "V$source $gate $stepped $offset"
}

proc cabudget::add_gate_step {text name source offset} {
    set lines [split $text \n]
    set index [netlist::raw_line_index $lines $name]
    set lines [lreplace $lines $index $index {*}[gate_step_lines [lindex $lines $index] $source $offset]]
    join $lines \n
}

# m becomes m times (1 + parameter)
proc cabudget::add_beta_step {text name parameter} {
    set lines [split $text \n]
    set index [netlist::raw_line_index $lines $name]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    set position [lsearch -regexp -nocase $fields {^m=}]
    if {$position < 0} {
        lappend fields "m={1*(1+$parameter)}"
    } else {
        regexp -nocase {^m=(.*)$} [lindex $fields $position] -> value
        if {[catch {ngspice::value $value} multiplier] || $multiplier <= 0} {
            error "cannot parse m of $name: $value"
        }
        lset fields $position "m={[format %.6g $multiplier]*(1+$parameter)}"
    }
    lset lines $index [join $fields]
    join $lines \n
}

# A copy of the branch subcircuit whose switch and follower gates carry the
# instance parameters switch_step and follower_step. One branch on CL and
# one on CR use it, so that each side can be stepped alone.
proc cabudget::stepped_branches {text} {
    variable branch
    variable switch
    variable follower
    variable clBranch
    variable crBranch
    set lines [split $text \n]
    set start [lsearch -regexp -nocase $lines "^\\.subckt\\s+$branch\\s"]
    if {$start < 0} {
        error "subcircuit $branch is missing from the netlist"
    }
    set stop [lsearch -start $start -regexp -nocase $lines {^\.ends}]
    if {$stop < 0} {
        error "subcircuit $branch has no .ends"
    }
    set copy [list "[lindex $lines $start] switch_step=0 follower_step=0"]
    lset copy 0 [regsub -nocase "^(\\.subckt\\s+)$branch\\s" [lindex $copy 0] "\\1${branch}_stepped "]
    set found {}
    foreach line [lrange $lines [expr {$start + 1}] $stop] {
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        if {[string equal -nocase $name $switch]} {
            lappend copy {*}[gate_step_lines $line switch_step "{switch_step}"]
            lappend found switch
        } elseif {[string equal -nocase $name $follower]} {
            lappend copy {*}[gate_step_lines $line follower_step "{follower_step}"]
            lappend found follower
        } else {
            lappend copy $line
        }
    }
    if {[lsort $found] ne {follower switch}} {
        error "subcircuit $branch lacks $switch or $follower"
    }
    foreach {instance side} [list $clBranch cl $crBranch cr] {
        set index [netlist::raw_line_index $lines $instance]
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {![string equal -nocase [lindex $fields end] $branch]} {
            error "$instance is not an instance of $branch"
        }
        lset fields end ${branch}_stepped
        lappend fields "switch_step={${side}_switch_step}" "follower_step={${side}_follower_step}"
        lset lines $index [join $fields]
    }
    join [concat $lines [list ""] $copy] \n
}

# Every step of the budget as a deck parameter, zero until a case sets it.
proc cabudget::step_copy {text} {
    variable halves
    variable latch
    set text [stepped_branches $text]
    foreach {key name} $halves {
        set text [add_gate_step $text $name ${key}_step "{${key}_step}"]
    }
    foreach name $latch {
        set key [string tolower [string range $name 1 end]]
        set text [add_gate_step $text $name ${key}_vt "{${key}_vt}"]
        set text [add_beta_step $text $name ${key}_beta]
    }
    return $text
}

proc cabudget::step_parameters {} {
    variable halves
    variable latch
    set names {cl_switch_step cl_follower_step cr_switch_step cr_follower_step}
    foreach {key name} $halves {
        lappend names ${key}_step
    }
    foreach name $latch {
        set key [string tolower [string range $name 1 end]]
        lappend names ${key}_vt ${key}_beta
    }
    return $names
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

proc cabudget::corner_include {corner netlistPath {mismatch 0}} {
    set text [corners::header $corner [list $netlistPath] $mismatch]
    append text ".param kcomb=1\n"
    append text ".param [join [lmap name [step_parameters] {string cat $name =0}]]\n"
    return $text
}

# The next case starts from every step at zero; kcomb is set by each case.
proc cabudget::step_restore {parameters} {
    set lines {}
    foreach name [dict keys $parameters] {
        if {$name in [step_parameters]} {
            lappend lines "alterparam $name=0"
        }
    }
    return $lines
}

# LEVELS

# cases is a list of labels and deck parameters, kcomb among them.
proc cabudget::levels_session {folder corner netlistPath tp cases} {
    variable levelsDeck
    variable levelsStart
    set at [format %.6g [expr {$levelsStart + $tp}]]
    set lines [list {set num_threads=1} "source [file normalize $levelsDeck]" \
        "alterparam part=1" "alterparam tp=[format %.6g $tp]" "alterparam start=[format %.6g $levelsStart]"]
    foreach {label parameters} $cases {
        dict for {name value} $parameters {
            lappend lines "alterparam $name=$value"
        }
        lappend lines reset run "echo levels case $label" "setplot tran1" \
            "meas tran cl8 find v(xall.cl) at=$at" \
            "meas tran cr8 find v(xall.cr) at=$at" \
            "meas tran cl7 find v(xone.cl) at=$at" \
            "meas tran cr7 find v(xone.cr) at=$at" \
            "meas tran plate find v(xall.xbranch_a.plate) at=$at" \
            "destroy all"
        lappend lines {*}[step_restore $parameters]
    }
    lappend lines "echo levels end" quit
    set log [ngspice::run $folder [join $lines \n]\n [list corner.inc [corner_include $corner $netlistPath]]]
    list [levels_results $log [dict keys $cases]] [ngspice::version $log]
}

# d8 and d7 are CL less CR with all inputs high and with A low.
proc cabudget::levels_results {log labels} {
    check_plots $log
    set results [ngspice::parse_log levels $log]
    ngspice::require $results $labels {cl8 cr8 cl7 cr7 plate}
    dict map {label values} $results {
        dict set values d8 [expr {[dict get $values cl8] - [dict get $values cr8]}]
        dict set values d7 [expr {[dict get $values cl7] - [dict get $values cr7]}]
        set values
    }
}

# A setplot that missed would leave the measurements on the wrong plot.
proc cabudget::check_plots {log} {
    foreach line [split $log \n] {
        if {[string match "*no such plot*" $line]} {
            error "ngspice: [string trim $line]"
        }
    }
}

# LATCH OFFSET

# Control-language bisection of an offset at which the decision changes.
# apply sets the offset from the variable offset_middle and falls is 1
# when Y falls as the offset rises. A Monte Carlo sample keeps its draw as
# long as apply does not reset.
proc cabudget::offset_lines {apply step stop read vdd falls} {
    variable latchSpan
    variable latchBisections
    set half [format %.6g [expr {$vdd / 2.0}]]
    set below [expr {$falls ? "offset_high" : "offset_low"}]
    set above [expr {$falls ? "offset_low" : "offset_high"}]
    concat [list "set offset_low = [format %.6g [expr {-$latchSpan}]]" \
        "set offset_high = [format %.6g $latchSpan]" \
        "repeat $latchBisections" \
        "let middle = (\$offset_low + \$offset_high) / 2" \
        "set offset_middle = \"\$&middle\""] \
        $apply \
        [list "tran [format %.6g $step] [format %.6g $stop] 0 [format %.6g $step]" \
        "let y_read = v($read)\[length(v($read)) - 1\]" \
        "if y_read < $half" \
        "set $below = \"\$offset_middle\"" \
        "else" \
        "set $above = \"\$offset_middle\"" \
        "end" \
        "destroy all" \
        "end" \
        "let offset = (\$offset_low + \$offset_high) / 2" \
        "print offset"]
}

# CL less CR at which the forced latch changes from CR above to CL above
proc cabudget::latch_lines {stop read vdd} {
    variable latchStep
    offset_lines [list {alter vdiff dc = $offset_middle}] $latchStep $stop $read $vdd 1
}

# Offset in series with the gate of Xin_cl at which the whole cell changes
# its decision: positive for all inputs high, negative for A low, which is
# held low through the evaluation before. Y rises as the offset rises,
# because the latch then sees CL lower.
proc cabudget::cell_offset_lines {tp vdd} {
    variable mcStep
    set reads [dict get [mc_times $tp] y]
    set lines {}
    foreach {label cycles held} {all_high 1 0 a_low 2 1} {
        set read [lindex $reads [expr {$cycles - 1}]]
        lappend lines "alterparam cycles=$cycles" "alterparam held=$held" "echo cell case $label" \
            {*}[offset_lines [list {alterparam in_cl_vt = $offset_middle} reset "option reltol=1e-3"] \
                $mcStep $read y $vdd 0]
    }
    return $lines
}

proc cabudget::cell_offsets {folder corner netlistPath tp k} {
    set vdd [dict get [corners::get $corner] vdd]
    set lines [list {set num_threads=1} {*}[deck_lines $tp 0] "alterparam kcomb=$k" "alterparam part=2" \
        {*}[cell_offset_lines $tp $vdd] "alterparam in_cl_vt=0" "echo cell end" quit]
    set log [ngspice::run $folder [join $lines \n]\n [list corner.inc [corner_include $corner $netlistPath]]]
    set results [ngspice::parse_log cell $log]
    ngspice::require $results {all_high a_low} offset
    set e8 [check_offset [dict get $results all_high offset]]
    set e7 [check_offset [dict get $results a_low offset]]
    if {$e8 <= 0 || $e7 >= 0} {
        error "the cell without offset reads wrongly: effective margins [millivolts $e8] and [millivolts $e7] mV"
    }
    dict create e8 $e8 e7 $e7
}

# An offset at the end of the bracket means that the latch never changed.
proc cabudget::check_offset {offset} {
    variable latchSpan
    variable latchBisections
    set resolution [expr {2.0 * $latchSpan / 2 ** $latchBisections}]
    if {abs($offset) > $latchSpan - 2.0 * $resolution} {
        error "latch offset [millivolts $offset] mV lies at the end of the bracket of\
            +-[millivolts $latchSpan] mV: the latch did not change its decision"
    }
    return $offset
}

proc cabudget::latch_session {folder corner netlistPath vcm cases} {
    variable levelsDeck
    variable latchStart
    variable latchRead
    set vdd [dict get [corners::get $corner] vdd]
    set lines [list {set num_threads=1} "source [file normalize $levelsDeck]" \
        "alterparam part=2" "alterparam start=[format %.6g $latchStart]" "alterparam vcm=[format %.6g $vcm]"]
    foreach {label parameters} $cases {
        dict for {name value} $parameters {
            lappend lines "alterparam $name=$value"
        }
        lappend lines reset "echo latch case $label" \
            {*}[latch_lines [expr {$latchStart + $latchRead}] y $vdd]
        lappend lines {*}[step_restore $parameters]
    }
    lappend lines "echo latch end" quit
    set log [ngspice::run $folder [join $lines \n]\n [list corner.inc [corner_include $corner $netlistPath]]]
    set results [ngspice::parse_log latch $log]
    ngspice::require $results [dict keys $cases] offset
    dict map {label values} $results {
        check_offset [dict get $values offset]
        set values
    }
}

# SENSITIVITIES

proc cabudget::branch_cases {k} {
    variable thresholdStep
    variable halves
    set step [format %.6g $thresholdStep]
    set cases [list nominal [list kcomb $k]]
    foreach key {cl_switch cl_follower cr_switch cr_follower} {
        lappend cases $key [list kcomb $k ${key}_step $step]
    }
    foreach {key name} $halves {
        lappend cases $key [list kcomb $k ${key}_step $step]
    }
    return $cases
}

proc cabudget::latch_cases {k} {
    variable thresholdStep
    variable betaStep
    variable latch
    set cases [list nominal [list kcomb $k]]
    foreach name $latch {
        set key [string tolower [string range $name 1 end]]
        lappend cases ${key}_vt [list kcomb $k ${key}_vt [format %.6g $thresholdStep]]
        lappend cases ${key}_beta [list kcomb $k ${key}_beta [format %.6g $betaStep]]
    }
    return $cases
}

# Per volt of threshold (or per unit of beta) of one device: the change of
# d8, d7 or the offset from the nominal case.
proc cabudget::sensitivities {results names steps} {
    set sensitivities {}
    dict for {label values} $results {
        if {$label eq "nominal"} {
            continue
        }
        set step [dict get $steps $label]
        foreach name $names {
            dict set sensitivities $label $name \
                [expr {([dict get $values $name] - [dict get $results nominal $name]) / $step}]
        }
    }
    return $sensitivities
}

proc cabudget::branch_steps {} {
    variable thresholdStep
    variable halves
    set steps {}
    foreach key {cl_switch cl_follower cr_switch cr_follower} {
        dict set steps $key $thresholdStep
    }
    foreach {key name} $halves {
        dict set steps $key $thresholdStep
    }
    return $steps
}

proc cabudget::latch_steps {} {
    variable thresholdStep
    variable betaStep
    variable latch
    set steps {}
    foreach name $latch {
        set key [string tolower [string range $name 1 end]]
        dict set steps ${key}_vt $thresholdStep
        dict set steps ${key}_beta $betaStep
    }
    return $steps
}

# HAND BUDGET

proc cabudget::rss {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    expr {sqrt($sum)}
}

# Sigma of each stepped device: the branch on CL stands for every high
# input's branch and the branch on CR for the seven full replica branches.
proc cabudget::budget_sigmas {mismatch sizes} {
    variable switch
    variable follower
    variable halves
    variable latch
    set sigmas [dict create \
        cl_switch [device_sigma $mismatch [dict get $sizes $switch]] \
        cl_follower [device_sigma $mismatch [dict get $sizes $follower]] \
        cr_switch [device_sigma $mismatch [dict get $sizes $switch]] \
        cr_follower [device_sigma $mismatch [dict get $sizes $follower]]]
    foreach {key name} $halves {
        dict set sigmas $key [device_sigma $mismatch [dict get $sizes $name]]
    }
    foreach name $latch {
        set key [string tolower [string range $name 1 end]]
        set sigma [device_sigma $mismatch [dict get $sizes $name]]
        dict set sigmas ${key}_vt $sigma
        dict set sigmas ${key}_beta $sigma
    }
    return $sigmas
}

# Terms in V. count is the number of branches that each stepped branch
# stands for: eight high inputs on CL for d8 and seven for d7, whose low
# branch is left out because its follower is off; seven full branches on CR.
proc cabudget::level_terms {sensitivities sigmas name highInputs} {
    variable halves
    variable replicaFull
    set terms {}
    foreach {key count} [list cl_switch $highInputs cl_follower $highInputs \
        cr_switch $replicaFull cr_follower $replicaFull] {
        dict set terms $key [expr {sqrt($count) * abs([dict get $sensitivities $key $name]) \
            * [dict get $sigmas $key vt]}]
    }
    foreach {key device} $halves {
        dict set terms $key [expr {abs([dict get $sensitivities $key $name]) * [dict get $sigmas $key vt]}]
    }
    return $terms
}

proc cabudget::offset_terms {sensitivities sigmas} {
    variable latch
    set terms {}
    foreach name $latch {
        set key [string tolower [string range $name 1 end]]
        dict set terms ${key}_vt [expr {abs([dict get $sensitivities ${key}_vt offset]) \
            * [dict get $sigmas ${key}_vt vt]}]
        dict set terms ${key}_beta [expr {abs([dict get $sensitivities ${key}_beta offset]) \
            * [dict get $sigmas ${key}_beta beta]}]
    }
    return $terms
}

# e8 and e7 are the effective margins of the nominal cell, the gate offsets
# at which it changes its decision; the latch offset shifts both alike.
proc cabudget::margins {e8 e7 sigma8 sigma7 sigmaOffset} {
    set m8 [expr {$e8 / hypot($sigma8, $sigmaOffset)}]
    set m7 [expr {-$e7 / hypot($sigma7, $sigmaOffset)}]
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

# Miss probability of one cell for a given latch offset: all high reads 1,
# or any of the one-low vectors reads 0. The one-low vectors are taken as
# independent given the offset; they share six of seven branches and the
# replica, so this overstates their union slightly.
proc cabudget::miss_given {offset e8 e7 sigma8 sigma7 vectors} {
    set allHigh [tail [expr {$e8 - $offset}] $sigma8]
    set oneLow [tail [expr {$offset - $e7}] $sigma7]
    expr {1.0 - (1.0 - $allHigh) * pow(1.0 - $oneLow, $vectors)}
}

# Simpson's rule over the latch offset
proc cabudget::miss_rate {e8 e7 sigma8 sigma7 sigmaOffset vectors} {
    variable integrationSpan
    variable integrationIntervals
    set offset 0.0
    if {$sigmaOffset <= 0} {
        return [miss_given $offset $e8 $e7 $sigma8 $sigma7 $vectors]
    }
    set count $integrationIntervals
    set width [expr {2.0 * $integrationSpan * $sigmaOffset / $count}]
    set total 0.0
    for {set index 0} {$index <= $count} {incr index} {
        set shift [expr {-$integrationSpan * $sigmaOffset + $index * $width}]
        set density [expr {exp(-0.5 * ($shift / $sigmaOffset) ** 2) / ($sigmaOffset * sqrt(2.0 * acos(-1.0)))}]
        set weight [expr {$index == 0 || $index == $count ? 1 : ($index % 2 ? 4 : 2)}]
        set total [expr {$total + $weight * $density \
            * [miss_given [expr {$offset + $shift}] $e8 $e7 $sigma8 $sigma7 $vectors]}]
    }
    expr {$total * $width / 3.0}
}

# The branch terms spread CL less CR at the enable, the latch terms its
# input offset; both are set against the effective margins of the cell.
proc cabudget::budget {design sigmas count} {
    set branchTerms8 [level_terms [dict get $design branches] $sigmas d8 $count]
    set branchTerms7 [level_terms [dict get $design branches] $sigmas d7 [expr {$count - 1}]]
    set offsetTerms [offset_terms [dict get $design latch] $sigmas]
    set sigma8 [rss [dict values $branchTerms8]]
    set sigma7 [rss [dict values $branchTerms7]]
    set sigmaOffset [rss [dict values $offsetTerms]]
    set e8 [dict get $design effective e8]
    set e7 [dict get $design effective e7]
    set result [margins $e8 $e7 $sigma8 $sigma7 $sigmaOffset]
    dict set result e8 $e8
    dict set result e7 $e7
    dict set result terms8 $branchTerms8
    dict set result terms7 $branchTerms7
    dict set result offset_terms $offsetTerms
    dict set result sigma8 $sigma8
    dict set result sigma7 $sigma7
    dict set result sigma_offset $sigmaOffset
    dict set result miss [miss_rate $e8 $e7 $sigma8 $sigma7 $sigmaOffset $count]
    return $result
}

# WHOLE CELL

# CLK high holds the latch's enable, tp after CLK rises, and then lets the
# latch decide.
proc cabudget::mc_clock {tp} {
    variable mcReset
    variable mcSettle
    set high [expr {$tp + $mcSettle}]
    dict create low $mcReset high $high period [expr {$mcReset + $high}]
}

# levels at the latch's enable, Y one edge before CLK falls
proc cabudget::mc_times {tp} {
    variable mcEdge
    variable inputs
    set clock [mc_clock $tp]
    dict with clock {}
    set reads {}
    for {set cycle 1} {$cycle <= [llength $inputs] + 1} {incr cycle} {
        lappend reads [expr {($cycle - 1) * $period + $low + $high - $mcEdge}]
    }
    dict create d8 [expr {$low + $tp}] d7 [expr {$period + $low + $tp}] y $reads
}

proc cabudget::vector_names {} {
    variable inputs
    set names all_high
    foreach input $inputs {
        lappend names ${input}_low
    }
    return $names
}

proc cabudget::deck_lines {tp vcm} {
    variable mcDeck
    variable mcEdge
    set clock [mc_clock $tp]
    set lines [list "source [file normalize $mcDeck]"]
    foreach {name value} [list tp $tp period [dict get $clock period] high [dict get $clock high] \
        edge $mcEdge vcm $vcm] {
        lappend lines "alterparam $name=[format %.6g $value]"
    }
    return $lines
}

# the cell through every vector, Y read in every cycle
proc cabudget::cell_lines {tp} {
    variable mcStep
    set lines [list "alterparam part=2" "alterparam cycles=[llength [dict get [mc_times $tp] y]]" \
        "alterparam step=[format %.6g $mcStep]" reset "option reltol=1e-3" run "setplot tran1"]
    set cycle 0
    foreach at [dict get [mc_times $tp] y] {
        lappend lines "meas tran y[incr cycle] find v(y) at=[format %.6g $at]"
    }
    lappend lines "destroy all"
}

proc cabudget::cell_session {folder corner netlistPath tp k} {
    set lines [list {set num_threads=1} {*}[deck_lines $tp 0] "alterparam kcomb=$k" "echo cell case nominal" \
        {*}[cell_lines $tp] "echo cell end" quit]
    set log [ngspice::run $folder [join $lines \n]\n [list corner.inc [corner_include $corner $netlistPath]]]
    check_plots $log
    set results [ngspice::parse_log cell $log]
    ngspice::require $results nominal [y_names]
    dict get $results nominal
}

proc cabudget::y_names {} {
    set names {}
    set cycle 0
    foreach vector [vector_names] {
        lappend names y[incr cycle]
    }
    return $names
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

# MONTE CARLO

# Every sample runs part 1 of the deck, the open-loop core for two cycles at
# the step and reltol of the levels deck, part 3, the bisection of the latch
# offset, and part 2, the cell through every vector. Each reset draws new
# mismatch, so the three parts of a sample are separate draws.
proc cabudget::mc_script {first count seed tp vcm k vdd} {
    variable levelsStep
    variable levelsReltol
    variable latchRead
    variable mcEdge
    set times [mc_times $tp]

    # setseed reads rndseed; set alone leaves the seed drawn at start-up.
    set lines [list {set num_threads=1} "set rndseed=$seed" setseed {*}[deck_lines $tp $vcm] "alterparam kcomb=$k"]
    for {set sample $first} {$sample < $first + $count} {incr sample} {
        lappend lines "alterparam part=1" "alterparam cycles=2" "alterparam step=[format %.6g $levelsStep]" \
            reset "option reltol=$levelsReltol" run "echo mc case s$sample" "setplot tran1"
        foreach {name node at} [list cl8 cl d8 cr8 cr d8 cl7 cl d7 cr7 cr d7] {
            lappend lines "meas tran $name find v(xopen.$node) at=[format %.6g [dict get $times $at]]"
        }
        lappend lines "destroy all" "alterparam part=3" reset "option reltol=1e-3" \
            {*}[latch_lines [expr {2 * $mcEdge + $latchRead}] y_latch $vdd] \
            {*}[cell_lines $tp]
    }
    lappend lines "echo mc end" quit
    join $lines \n
}

proc cabudget::mc_names {} {
    concat {cl8 cr8 cl7 cr7 offset} [y_names]
}

proc cabudget::mc_session {folder corner netlistPath tp vcm k first count seed mismatch} {
    set vdd [dict get [corners::get $corner] vdd]
    set script [mc_script $first $count $seed $tp $vcm $k $vdd]
    set log [ngspice::run $folder $script\n [list corner.inc [corner_include $corner $netlistPath $mismatch]]]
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
    dict map {label values} $results {
        check_offset [dict get $values offset]
        dict set values d8 [expr {[dict get $values cl8] - [dict get $values cr8]}]
        dict set values d7 [expr {[dict get $values cl7] - [dict get $values cr7]}]
        set values
    }
}

# reset must redraw the mismatch
proc cabudget::check_redrawn {results} {
    set labels [dict keys $results]
    if {[llength $labels] < 2} {
        error "fewer than two Monte Carlo samples"
    }
    foreach name {d8 d7 offset} {
        if {[dict get $results [lindex $labels 0] $name] != [dict get $results [lindex $labels 1] $name]} {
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
    foreach {name hand} {d8 sigma8 d7 sigma7 offset sigma_offset} {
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

# Monte Carlo deck without mismatch against the levels and latch decks
proc cabudget::nominal_difference {nominal levels offset vdd} {
    variable nominalTolerance
    set failing [failing_vectors $nominal $vdd]
    if {[llength $failing]} {
        error "the cell without mismatch fails [vector_text $failing] in the Monte Carlo deck"
    }
    set difference 0.0
    foreach name {d8 d7} {
        set difference [expr {max($difference, abs([dict get $nominal $name] - [dict get $levels $name]))}]
    }
    set difference [expr {max($difference, abs([dict get $nominal offset] - $offset))}]
    if {$difference > $nominalTolerance} {
        error "the Monte Carlo deck without mismatch is [millivolts $difference] mV away from the levels deck"
    }
    return $difference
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

# Every capacitor of the cell is a comb. Farads, summed through the subcircuits.
proc cabudget::comb_total {text top} {
    set subcircuits [netlist::subcircuits $text]
    if {![dict exists $subcircuits [string tolower $top]]} {
        error "subcircuit $top not found in the netlist"
    }
    set total [capacitance_below $subcircuits [string tolower $top] 0]
    if {$total <= 0} {
        error "no comb in the netlist"
    }
    return $total
}

proc cabudget::capacitance_below {subcircuits name depth} {
    if {$depth > 8} {
        error "subcircuits nest too deep below $name"
    }
    set total 0.0
    foreach line [dict get $subcircuits $name] {
        set fields [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $fields 0] 0]]
        if {$kind eq "c"} {
            set total [expr {$total + [capacitor_value $line]}]
        } elseif {$kind eq "x"} {
            set model [string tolower [lindex [netlist::instance_fields $line] 1]]
            if {[dict exists $subcircuits $model]} {
                set total [expr {$total + [capacitance_below $subcircuits $model [expr {$depth + 1}]]}]
            }
        }
    }
    return $total
}

# row and combs side by side, in um2
proc cabudget::cell_area {devices template density combTotal} {
    set row [expr {[row_width $devices $template] * 1e6 * [dict get $template height]}]
    set combArea [expr {$combTotal * 1e15 / $density}]
    list [expr {$row + $combArea}] $row $combArea
}

# SWEEP

proc cabudget::point_sizes {sizes scale} {
    variable latch
    foreach name $latch {
        dict set sizes $name [scaled_size [dict get $sizes $name] $scale]
    }
    return $sizes
}

proc cabudget::point_text {text sizes} {
    variable latch
    foreach name $latch {
        set text [netlist::resize $text $name [dict get $sizes $name]]
    }
    return $text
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
    variable corners
    variable comb
    variable listed
    if {![file isfile $netlist]} {
        error "netlist not found: $netlist (make it with: make build/sch/UNSTAK_NAND8_CA_X1.spice)"
    }
    set text [ngspice::read_file $netlist netlist]
    set sizes [read_sizes $text $listed $comb]
    set pulses {}
    foreach name $corners {
        set path [file join $windowRun $name result.tcl]
        if {![file isfile $path]} {
            error "window result not found: $path (make it with: tclsh char/ca_window.tcl run $name)"
        }
        set result [cawindow::read_result $path]
        set enable [dict get $result enable_shortest]
        if {![string is double -strict $enable] || $enable <= 0} {
            error "window result $path gives no usable enable time: $enable"
        }
        dict set pulses $name $enable
    }
    dict create text $text sizes $sizes pulses $pulses
}

# Jobs run side by side, so each writes a copy of its own name.
proc cabudget::netlist_copy {name text} {
    variable run
    set path [file join $run netlists $name.spice]
    ngspice::write_file $path $text
    return $path
}

# levels, branch and latch sensitivities, and the nominal cell at one
# comb scale, from a netlist copy with every step in place
proc cabudget::design_budget {folder path corner tp k} {
    lassign [levels_session [file join $folder levels] $corner $path $tp [branch_cases $k]] levels version
    set vcm [dict get $levels nominal cr8]
    set offsets [latch_session [file join $folder latch] $corner $path $vcm [latch_cases $k]]
    set cell [cell_session [file join $folder cell] $corner $path $tp $k]
    set effective [cell_offsets [file join $folder effective] $corner $path $tp $k]
    set vdd [dict get [corners::get $corner] vdd]
    dict create k $k tp $tp vcm $vcm levels [dict get $levels nominal] offset [dict get $offsets nominal offset] \
        effective $effective \
        branches [sensitivities $levels {d8 d7} [branch_steps]] \
        latch [sensitivities $offsets offset [latch_steps]] \
        failing [failing_vectors $cell $vdd] version $version
}

proc cabudget::steps_netlist {name} {
    set context [context]
    netlist_copy $name [step_copy [cascale::scaled_netlist [dict get $context text]]]
}

proc cabudget::drawn_job {corner k} {
    variable run
    set context [context]
    set path [steps_netlist drawn_${corner}_$k]
    design_budget [file join $run drawn_${corner}_$k] $path $corner [dict get $context pulses $corner] $k
}

# Each corner draws from seeds of its own, and typ_1p20V_25C keeps the
# seeds that it had when it ran alone.
proc cabudget::mc_seed {corner part} {
    variable corners
    variable seed
    set index [lsearch -exact $corners $corner]
    if {$index < 0} {
        error "no Monte Carlo at corner $corner"
    }
    expr {$seed + 100 * $index + $part}
}

proc cabudget::mc_job {corner k part} {
    variable run
    variable samples
    variable sessions
    mismatch_section $corner [corner_library]
    set context [context]
    set name mc_${corner}_${k}_$part
    set path [netlist_copy $name [cascale::scaled_netlist [dict get $context text]]]
    set vcm [dict get [read_result drawn_${corner}_$k] vcm]
    set count [expr {$samples / $sessions}]
    set first [expr {($part - 1) * $count + 1}]
    lassign [mc_session [file join $run $name] $corner $path [dict get $context pulses $corner] $vcm $k \
        $first $count [mc_seed $corner $part] 1] results version
    dict create results $results version $version
}

proc cabudget::mc_nominal_job {corner k} {
    variable run
    set context [context]
    set name mc_nominal_${corner}_$k
    set path [netlist_copy $name [cascale::scaled_netlist [dict get $context text]]]
    set vcm [dict get [read_result drawn_${corner}_$k] vcm]
    lassign [mc_session [file join $run $name] $corner $path [dict get $context pulses $corner] $vcm $k \
        1 1 1 0] results
    dict get $results s1
}

proc cabudget::point_job {index} {
    variable run
    variable sweepCorner
    variable scales
    variable sweepScales
    set context [context]
    set scale [lindex $sweepScales [expr {$index - 1}]]
    set sizes [point_sizes [dict get $context sizes] $scale]
    set text [point_text [dict get $context text] $sizes]
    set path [netlist_copy point_$index [step_copy [cascale::scaled_netlist $text]]]
    set plain [netlist_copy point_${index}_plain $text]
    set budgets {}
    foreach k $scales {
        dict set budgets $k [design_budget [file join $run point_$index k_$k] $path $sweepCorner \
            [dict get $context pulses $sweepCorner] $k]
    }
    dict create scale $scale sizes $sizes budgets $budgets netlist $plain
}

# Every job with its prerequisites. A Monte Carlo session takes vcm from the
# design budget of its corner and k, and the sweep runs at one corner.
proc cabudget::job_list {} {
    variable corners
    variable scales
    variable sessions
    variable sweepScales
    set jobs {}
    foreach corner $corners {
        foreach k $scales {
            lappend jobs drawn_${corner}_$k {}
        }
    }
    foreach corner $corners {
        foreach k $scales {
            for {set part 1} {$part <= $sessions} {incr part} {
                lappend jobs mc_${corner}_${k}_$part [list drawn_${corner}_$k]
            }
        }
    }
    for {set index [llength $sweepScales]} {$index >= 1} {incr index -1} {
        lappend jobs point_$index {}
    }
    foreach corner $corners {
        foreach k $scales {
            lappend jobs mc_nominal_${corner}_$k [list drawn_${corner}_$k]
        }
    }
    return $jobs
}

# kind and arguments of a job name
proc cabudget::job_parts {name} {
    switch -regexp -matchvar match -- $name {
        {^drawn_([^_]+_[^_]+_[^_]+)_([^_]+)$} {return [list drawn {*}[lrange $match 1 end]]}
        {^mc_nominal_([^_]+_[^_]+_[^_]+)_([^_]+)$} {return [list mc_nominal {*}[lrange $match 1 end]]}
        {^mc_([^_]+_[^_]+_[^_]+)_([^_]+)_([0-9]+)$} {return [list mc {*}[lrange $match 1 end]]}
        {^point_([0-9]+)$} {return [list point [lindex $match 1]]}
    }
    error "unknown job $name"
}

proc cabudget::job {name} {
    set parts [lassign [job_parts $name] kind]
    write_result $name [${kind}_job {*}$parts]
}

# CA_BUDGET_JOBS, when set, gives the number of jobs at once.
proc cabudget::job_limit {environment} {
    variable parallel
    ngspice::job_limit $environment CA_BUDGET_JOBS $parallel
}

# RESULT FILE

proc cabudget::number {value} {
    format %.6g $value
}

# The dict that tests/study/ca_budget_result.test judges: margins in sigmas,
# area in um2, one entry per corner and comb scale under points.
proc cabudget::summary_dict {data} {
    variable samples
    variable ratioLimits
    variable targetMargin
    variable corners
    variable scales
    variable sweepCorner
    set summary [dict create ratio_limits $ratioLimits target_margin $targetMargin mc_samples $samples \
        sweep_corner $sweepCorner]
    foreach corner $corners {
        foreach k $scales {
            set budget [dict get $data drawn $corner $k budget]
            set larger [dict get $data drawn $corner $k larger]
            set monteCarlo [dict get $data monte_carlo $corner $k]
            set entry {}
            foreach name {d8 d7 offset} {
                dict set entry ratio_$name [number [dict get $monteCarlo comparisons $name ratio]]
            }
            dict set entry margin [number [dict get $budget margin]]
            dict set entry limit [dict get $budget limit]
            dict set entry predicted_miss [number [dict get $budget miss]]
            dict set entry margin_larger [number [dict get $larger margin]]
            dict set entry limit_larger [dict get $larger limit]
            dict set entry predicted_miss_larger [number [dict get $larger miss]]
            dict set entry mc_misses [dict size [dict get $monteCarlo failing]]
            dict set entry e8 [number [dict get $budget e8]]
            dict set entry e7 [number [dict get $budget e7]]
            dict set summary points $corner [scale_label $k] $entry
        }
    }
    set points {}
    foreach point [dict get $data sweep] {
        set entry [dict create point [dict get $point index] scale [dict get $point scale] \
            area_um2 [number [lindex [dict get $point area] 0]] cell_pass [dict get $point pass]]
        foreach k $scales {
            dict set entry margin_[scale_label $k] [number [dict get $point budgets $k budget margin]]
        }
        lappend points $entry
    }
    dict set summary sweep $points
    dict set summary first_point [first_point [dict get $data sweep]]
    return $summary
}

# k as a key: 1.0 is the extracted comb, 0.38 the lowest physical value
proc cabudget::scale_label {k} {
    string map {. p} [format %.2f $k]
}

proc cabudget::write_summary {path summary} {
    ngspice::write_file $path $summary\n
}

proc cabudget::read_summary {path} {
    variable corners
    variable scales
    set summary [string trim [ngspice::read_file $path "budget result"]]
    if {[catch {dict size $summary}]} {
        error "budget result $path is not a dict"
    }
    foreach key {mc_samples points sweep} {
        if {![dict exists $summary $key]} {
            error "budget result $path has no $key"
        }
    }
    if {![string is double -strict [dict get $summary mc_samples]]} {
        error "budget result $path gives no number for mc_samples: [dict get $summary mc_samples]"
    }
    if {[catch {dict size [dict get $summary points]}]} {
        error "budget result $path holds points that are not a dict"
    }
    foreach corner $corners {
        foreach k $scales {
            set label [scale_label $k]
            if {![dict exists $summary points $corner $label]} {
                error "budget result $path has no point $corner $label"
            }
            set entry [dict get $summary points $corner $label]
            foreach key {ratio_d8 ratio_d7 ratio_offset margin predicted_miss margin_larger predicted_miss_larger
                mc_misses} {
                if {[catch {dict get $entry $key} value]} {
                    error "budget result $path has no $key at $corner $label"
                }
                if {![string is double -strict $value]} {
                    error "budget result $path gives no number for $key at $corner $label: $value"
                }
            }
        }
    }
    foreach point [dict get $summary sweep] {
        if {[catch {dict size $point}]} {
            error "budget result $path holds a sweep point that is not a dict"
        }
        set pointKeys {scale area_um2 cell_pass}
        foreach k $scales {
            lappend pointKeys margin_[scale_label $k]
        }
        foreach key $pointKeys {
            if {![dict exists $point $key] || ![string is double -strict [dict get $point $key]]} {
                error "budget result $path has a sweep point without a number for $key"
            }
        }
    }
    return $summary
}

# SIGMA FILE

# Short hash of HEAD, and whether the work tree differs from it
proc cabudget::commit_label {hash status} {
    if {![regexp {^[0-9a-f]{4,40}$} $hash]} {
        error "not a commit hash: $hash"
    }
    if {[string trim $status] ne ""} {
        return "$hash with uncommitted changes"
    }
    return $hash
}

proc cabudget::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        error "cannot read the commit of $root: $hash"
    }
    if {[catch {exec git -C $root --no-optional-locks status --porcelain} status]} {
        error "cannot read the state of the work tree $root: $status"
    }
    commit_label [string trim $hash] $status
}

# corner, k as %.2f, source, name and value, as read_sigmas returns them
proc cabudget::sigma_dict {data} {
    variable corners
    variable scales
    variable samples
    set sigmas {}
    foreach corner $corners {
        foreach k $scales {
            set key [format %.2f $k]
            set budget [dict get $data drawn $corner $k budget]
            set comparisons [dict get $data monte_carlo $corner $k comparisons]
            foreach {name hand} {d8 sigma8 d7 sigma7 offset sigma_offset} {
                dict set sigmas $corner $key hand $name [number [dict get $budget $hand]]
            }
            foreach name {d8 d7 offset} {
                dict set sigmas $corner $key monte_carlo $name [number [dict get $comparisons $name sigma]]
            }
            dict set sigmas $corner $key monte_carlo samples $samples
        }
    }
    return $sigmas
}

proc cabudget::sigma_text {sigmas commit} {
    set lines [list "# Generated by char/ca_budget.tcl (make ca-budget) on commit $commit. Do not edit this file."]
    dict for {corner points} $sigmas {
        dict for {key sources} $points {
            foreach source {hand monte_carlo} {
                dict for {name value} [dict get $sources $source] {
                    lappend lines "dict set sigmas $corner $key $source $name $value"
                }
            }
        }
    }
    join $lines \n
}

# Every corner and comb scale of the budget must be there, with the three
# sigmas of both sources and the Monte Carlo's sample count.
proc cabudget::read_sigmas {path} {
    variable corners
    variable scales
    set text [ngspice::read_file $path "sigma file"]
    set sigmas {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^dict set sigmas (\S+) (\d+\.\d\d) (hand|monte_carlo) (d8|d7|offset|samples) (\S+)$} \
            [string trim $line] -> corner key source name value]} {
            error "cannot parse line $lineNumber of $path: $line"
        }
        if {$corner ni [corners::names]} {
            error "line $lineNumber of $path names no corner: $corner"
        }
        if {$name eq "samples"} {
            if {$source ne "monte_carlo" || ![string is integer -strict $value] || $value < 2} {
                error "line $lineNumber of $path gives no Monte Carlo sample count: $line"
            }
        } elseif {![string is double -strict $value] || $value <= 0} {
            error "line $lineNumber of $path gives no sigma: $value"
        }
        if {[dict exists $sigmas $corner $key $source $name]} {
            error "line $lineNumber of $path repeats $corner $key $source $name"
        }
        dict set sigmas $corner $key $source $name $value
    }
    foreach corner $corners {
        foreach k $scales {
            set key [format %.2f $k]
            foreach {source names} {hand {d8 d7 offset} monte_carlo {d8 d7 offset samples}} {
                foreach name $names {
                    if {![dict exists $sigmas $corner $key $source $name]} {
                        error "sigma file $path has no $source $name at $corner k = $key"
                    }
                }
            }
        }
    }
    return $sigmas
}

# The larger of the hand and Monte Carlo sigma of one figure. Neither
# source bounds the other: the hand budget leaves out the dw and dl
# mismatch and several devices, and the Monte Carlo sigma carries the
# sampling error of its few samples.
proc cabudget::larger_sigma {sigmas corner k name} {
    if {![string is double -strict $k]} {
        error "comb scale is not a number: $k"
    }
    set key [format %.2f $k]
    if {![dict exists $sigmas $corner $key]} {
        error "no sigmas at $corner k = $key"
    }
    expr {max([dict get $sigmas $corner $key hand $name], [dict get $sigmas $corner $key monte_carlo $name])}
}

# Combined sigma of one vector's decision: the root sum of squares of the
# latch offset and of CL - CR (d8 for all_high, d7 for a_low). Each term
# takes the larger of its hand and Monte Carlo value before they are
# combined, rather than the larger of the two combined sums, so the result
# is never below either source's sum and a source that underestimates one
# term cannot hide behind a larger other term.
proc cabudget::sigma {sigmas corner k vector} {
    switch -- $vector {
        all_high {set name d8}
        a_low {set name d7}
        default {error "vector must be all_high or a_low: $vector"}
    }
    set offset [larger_sigma $sigmas $corner $k offset]
    set difference [larger_sigma $sigmas $corner $k $name]
    expr {hypot($offset, $difference)}
}

# Margins and miss rate of one point from the larger sigmas
proc cabudget::larger_budget {sigmas corner k e8 e7 count} {
    set sigma8 [larger_sigma $sigmas $corner $k d8]
    set sigma7 [larger_sigma $sigmas $corner $k d7]
    set sigmaOffset [larger_sigma $sigmas $corner $k offset]
    set result [margins $e8 $e7 $sigma8 $sigma7 $sigmaOffset]
    dict set result sigma8 $sigma8
    dict set result sigma7 $sigma7
    dict set result sigma_offset $sigmaOffset
    dict set result all_high [sigma $sigmas $corner $k all_high]
    dict set result a_low [sigma $sigmas $corner $k a_low]
    dict set result miss [miss_rate $e8 $e7 $sigma8 $sigma7 $sigmaOffset $count]
    return $result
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
    set yield [format %.2f [expr {100.0 * (1.0 - $miss)}]]
    if {$yield eq "100.00"} {
        return "> 99.99%"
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

# first point, in order of area, at the target margin at every comb scale
# that reads every vector
proc cabudget::first_point {sweep} {
    variable targetMargin
    variable scales
    foreach point $sweep {
        set reached [dict get $point pass]
        foreach k $scales {
            if {[dict get $point budgets $k budget margin] < $targetMargin} {
                set reached 0
            }
        }
        if {$reached} {
            return [dict get $point index]
        }
    }
    return {}
}

proc cabudget::term_label {key} {
    variable halves
    variable latch
    switch -glob -- $key {
        cl_switch {return "Xswitch threshold, a branch on CL"}
        cl_follower {return "Xfollower threshold, a branch on CL"}
        cr_switch {return "Xswitch threshold, a full replica branch on CR"}
        cr_follower {return "Xfollower threshold, a full replica branch on CR"}
        *_vt {return "X[string range $key 0 end-3] threshold"}
        *_beta {return "X[string range $key 0 end-5] beta"}
    }
    return "X$key threshold"
}

proc cabudget::findings {data} {
    variable corners
    variable scales
    variable samples
    variable targetMargin
    variable sweepCorner
    set out {}
    foreach corner $corners {
        foreach k $scales {
            set budget [dict get $data drawn $corner $k budget]
            set larger [dict get $data drawn $corner $k larger]
            set monteCarlo [dict get $data monte_carlo $corner $k]
            set ratios {}
            foreach {name label} {d8 "CL - CR, all high" d7 "CL - CR, A low" offset "latch offset"} {
                lappend ratios "$label [format %.2f [dict get $monteCarlo comparisons $name ratio]]"
            }
            lappend out "- At $corner and k = $k the Monte Carlo sigmas over the hand sigmas are\
                [join $ratios {, }], so the comparison is\
                [expr {[dict get $monteCarlo verdict] eq "PASS" ? "a pass" : "a failure"}]. The margin is\
                [sigmas_text [dict get $budget margin]] sigma ([limit_text [dict get $budget limit]]) on the hand\
                sigmas and [sigmas_text [dict get $larger margin]] sigma ([limit_text [dict get $larger limit]]) on\
                the larger of the two sigmas of each figure, for a predicted miss rate of\
                [rate_text [dict get $larger miss]] per cell, or\
                [format %.1f [expr {[dict get $larger miss] * $samples}]] in $samples. The cell misses in\
                [dict size [dict get $monteCarlo failing]] of $samples Monte Carlo samples."
        }
    }
    set first [first_point [dict get $data sweep]]
    if {$first eq ""} {
        lappend out "- No sweep point reaches $targetMargin sigma at every comb scale at $sweepCorner."
    } else {
        set point [point_by_index [dict get $data sweep] $first]
        lappend out "- Point $first (scale [dict get $point scale], [format %.1f [lindex [dict get $point area] 0]] um2)\
            is the first, in order of area, to reach $targetMargin sigma at every comb scale at $sweepCorner."
    }
    return $out
}

proc cabudget::point_by_index {sweep index} {
    foreach point $sweep {
        if {[dict get $point index] == $index} {
            return $point
        }
    }
    error "no sweep point $index"
}

proc cabudget::report_text {data} {
    variable cell
    variable corners
    variable sweepCorner
    variable inputs
    variable listed
    variable comb
    variable samples
    variable sessions
    variable ratioLimits
    variable thresholdStep
    variable betaStep
    variable targetMargin
    variable mcReset
    variable mcSettle
    variable latchSpan
    variable latchBisections
    variable latchRead
    variable scales
    variable replicaFull

    set count [llength $inputs]
    set sizes [dict get $data sizes]
    set mismatch [dict get $data mismatch]
    set sigmas [budget_sigmas $mismatch $sizes]
    lassign $ratioLimits lower upper
    set cornerText [join $corners " and "]
    set scaleText [join $scales " and "]

    lappend out "Generated by char/ca_budget.tcl (`make ca-budget`) from benches/ca_levels.sp and benches/ca_mc.sp,\
        on commit [dict get $data commit]. Edit those files, not this one."
    lappend out ""
    lappend out "CI does not rerun this budget. It is a study of the schematic before layout, and the runs on the\
        extracted cell now answer its question, so it runs only on request."
    lappend out ""
    lappend out "# Mismatch budget and pre-layout sizing of $cell"
    lappend out ""
    lappend out "$cell compares the charge of its eight input branches on CL with that of nine replica branches on CR,\
        which sits halfway between the levels of eight and seven high inputs, in a PMOS-input latch that is\
        enabled while the evaluate pulse is still high. We set a hand budget of its local mismatch against a\
        Monte Carlo run of the same schematic at $cornerText, at two comb scales k: 1.0, the value that the\
        extraction reads, and 0.38, the lowest physical value of the comb (Unstak design review, Third review,\
        T1). Every capacitor of the netlist is multiplied by k. The budget adds the spread of CL - CR at the\
        latch's enable (branch devices) to the latch's input offset, and sets both against the effective\
        margins of the nominal cell. Device sigmas come from the kit's mismatch model, read at run time:\
        delvto_mm / sqrt(m W L) for the threshold and factuo_mm / sqrt(m W L) for the mobility factor. The\
        margins and miss rates are also given from the larger of the hand and Monte Carlo sigma of each figure\
        (Unstak design review, Fourth review, U2), and those sigmas are written to reports/ca_sigmas.tcl for\
        the benches of the extracted cell."
    lappend out ""
    lappend out "## Findings"
    lappend out ""
    lappend out {*}[findings $data]
    lappend out ""

    # DEVICES
    lappend out "## Devices as drawn"
    lappend out ""
    lappend out "Sizes are read from the schematic netlist by device name. The comb $comb is an ideal capacitor of\
        [femtofarads [dict get $sizes $comb]] fF per branch at k = 1. The kit's mismatch parameters are the same\
        at every corner."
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
    lappend out "## Nominal levels and effective margins"
    lappend out ""
    lappend out "The levels come from benches/ca_levels.sp. Two cores get an ideal evaluate pulse, and their\
        latches are enabled while it is high, as early after its start as the cell's own earliest enable at\
        the corner (enable_shortest in build/ca_window, from CLK rising to CLKD rising). CL and CR are read at\
        the 50% point of that edge, with all inputs high (d8 = CL - CR) and with input A low (d7). The plate is\
        that of branch A with all inputs high. The latch offset is the CL - CR at which a latch with CL and CR\
        forced by ideal sources, CR at the all-high level, changes its decision\
        [format %.1f [expr {$latchRead * 1e9}]] ns after its enable. It is bisected $latchBisections times from\
        +-[millivolts $latchSpan] mV in one session, without reset, so that a Monte Carlo sample keeps its draw.\
        The effective margins e8 and e7 are the offsets in series with the gate of Xin_cl at which the whole\
        cell changes its decision: CLK low for [format %.1f [expr {$mcReset * 1e9}]] ns, then high for the enable\
        time and [format %.1f [expr {$mcSettle * 1e9}]] ns more, all inputs high in one cycle, and A low in the\
        second of two cycles, low through the first. They differ from d8 and d7 because the latch's own\
        enable, and then the fall of EV, move CL and CR while it decides. Every deck sets chgtol to\
        1e-18 C, because ngspice's default of 1e-14 C lies far above the coupling charges here."
    lappend out ""
    lappend out "| Corner | k | Enable (ns) | CL, all high (V) | CR (V) | d8 (mV) | d7 (mV) | Plate (V) | Latch offset (mV) | e8 (mV) | e7 (mV) |"
    lappend out "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"
    foreach corner $corners {
        foreach k $scales {
            set design [dict get $data drawn $corner $k]
            set levels [dict get $design levels]
            lappend out "| $corner | $k | [format %.3f [expr {[dict get $design tp] * 1e9}]] |\
                [volts [dict get $levels cl8]] | [volts [dict get $levels cr8]] | [millivolts [dict get $levels d8]] |\
                [millivolts [dict get $levels d7]] | [volts [dict get $levels plate]] |\
                [millivolts [dict get $design offset]] | [millivolts [dict get $design effective e8]] |\
                [millivolts [dict get $design effective e7]] |"
        }
    }
    lappend out ""

    # HAND BUDGET
    lappend out "## Hand budget"
    lappend out ""
    lappend out "Each sensitivity is simulated on a copy of the netlist with a [millivolts $thresholdStep] mV source in\
        series with one gate, or the m of one device raised by [format %.0f [expr {$betaStep * 100}]]% for its\
        beta. One branch on CL (input B) stands for every high input, so its term counts $count times for d8\
        and [expr {$count - 1}] times for d7. The low input's branch is left out because its follower is off. One\
        full replica branch stands for all $replicaFull, and the two half branches have terms of their own. The\
        latch terms are the changes of the forced latch's offset. The budget leaves out the dw and dl mismatch\
        of every device, the clear devices, the beta of the branch devices, the latch's tail and reset devices,\
        the pulse generator, and the combs, which have no mismatch model."
    lappend out ""
    foreach corner $corners {
        foreach k $scales {
            set design [dict get $data drawn $corner $k]
            set budget [dict get $design budget]
            lappend out "### $corner, k = $k"
            lappend out ""
            lappend out "| Term | Device sigma | d8 (V/V) | d7 (V/V) | Sigma d8 (mV) | Sigma d7 (mV) |"
            lappend out "| --- | ---: | ---: | ---: | ---: | ---: |"
            dict for {key term} [dict get $budget terms8] {
                lappend out "| [term_label $key] | [millivolts [dict get $sigmas $key vt]] mV |\
                    [format %.4f [dict get $design branches $key d8]] |\
                    [format %.4f [dict get $design branches $key d7]] |\
                    [millivolts $term] | [millivolts [dict get $budget terms7 $key]] |"
            }
            lappend out "| CL - CR | | | | [millivolts [dict get $budget sigma8]] | [millivolts [dict get $budget sigma7]] |"
            lappend out ""
            lappend out "| Term | Device sigma | Offset per unit | Sigma (mV) |"
            lappend out "| --- | ---: | ---: | ---: |"
            dict for {key term} [dict get $budget offset_terms] {
                if {[string match *_vt $key]} {
                    set sigmaText "[millivolts [dict get $sigmas $key vt]] mV"
                } else {
                    set sigmaText "[format %.2f [expr {100.0 * [dict get $sigmas $key beta]}]]%"
                }
                lappend out "| [term_label $key] | $sigmaText | [format %.4f [dict get $design latch $key offset]] |\
                    [millivolts $term] |"
            }
            lappend out "| latch offset | | | [millivolts [dict get $budget sigma_offset]] |"
            lappend out ""
            lappend out "| e8 (mV) | e7 (mV) | m8 (sigma) | m7 (sigma) | Margin (sigma) | Set by | Predicted miss rate per cell |"
            lappend out "| ---: | ---: | ---: | ---: | ---: | --- | ---: |"
            lappend out "| [millivolts [dict get $budget e8]] | [millivolts [dict get $budget e7]] |\
                [sigmas_text [dict get $budget m8]] | [sigmas_text [dict get $budget m7]] |\
                [sigmas_text [dict get $budget margin]] | [limit_text [dict get $budget limit]] |\
                [rate_text [dict get $budget miss]] |"
            lappend out ""
        }
    }
    lappend out "The margins are m8 = e8 / sqrt(sigma_d8^2 + sigma_offset^2) and m7 = -e7 / sqrt(sigma_d7^2 +\
        sigma_offset^2). The miss rate is the probability that all inputs high read 1 or that any of the $count\
        one-low vectors reads 0, integrated over the latch offset, which all vectors share. Given the offset,\
        the vectors are taken as independent, which overstates their union slightly because they share\
        branches."
    lappend out ""

    # MONTE CARLO
    set sectionTexts {}
    foreach corner $corners {
        lappend sectionTexts "[dict get $data sections $corner] at $corner"
    }
    set seedTexts {}
    foreach corner $corners {
        lappend seedTexts "[mc_seed $corner 1] to [mc_seed $corner $sessions] at $corner"
    }
    lappend out "## Monte Carlo"
    lappend out ""
    lappend out "benches/ca_mc.sp runs with the kit's mismatch section of each corner ([join $sectionTexts {, }])\
        and one thread, $samples samples per corner and comb scale in $sessions sessions of\
        [expr {$samples / $sessions}], seeded [join $seedTexts {, }]. The same seeds serve both comb scales.\
        Each sample reruns the deck after a reset, which draws new mismatch values (the run stops if the first\
        two samples are equal), in three parts: d8 and d7 from one core with the ideal pulse, driven for two\
        cycles, all inputs high in the first and A low in the second; the latch offset, bisected as above; and\
        the function of the whole cell with its own pulse through every deciding vector in one transient, all\
        inputs high and then each input low in turn, Y read at the end of each CLK high. The same deck without\
        mismatch reproduces the levels and latch decks within [millivolts [dict get $data nominal_difference]] mV\
        at every point and reads every vector correctly."
    lappend out ""
    lappend out "| Corner | k | Quantity | Nominal (mV) | Monte Carlo mean (mV) | Hand sigma (mV) | Monte Carlo sigma (mV) | Ratio | Verdict |"
    lappend out "| --- | ---: | --- | ---: | ---: | ---: | ---: | ---: | --- |"
    foreach corner $corners {
        foreach k $scales {
            set design [dict get $data drawn $corner $k]
            set monteCarlo [dict get $data monte_carlo $corner $k]
            foreach {name label nominal} [list d8 "CL - CR, all high" [dict get $design levels d8] \
                d7 "CL - CR, A low" [dict get $design levels d7] offset "latch offset" [dict get $design offset]] {
                set comparison [dict get $monteCarlo comparisons $name]
                lappend out "| $corner | $k | $label | [millivolts $nominal] |\
                    [millivolts [lindex [dict get $monteCarlo stats $name] 0]] |\
                    [millivolts [dict get $comparison hand]] | [millivolts [dict get $comparison sigma]] |\
                    [format %.2f [dict get $comparison ratio]] | [dict get $comparison verdict] |"
            }
        }
    }
    lappend out ""
    lappend out "Each ratio of Monte Carlo to hand sigma must lie between $lower and $upper, so that a factor of 2 either\
        way fails. With $samples samples a sigma is known to about\
        [format %.0f [expr {100.0 / sqrt(2.0 * ($samples - 1))}]]%."
    lappend out ""

    # LARGER SIGMAS
    lappend out "## Margins from the larger sigmas"
    lappend out ""
    lappend out "Each of the three figures (d8, d7 and the latch offset) takes the larger of its hand and Monte Carlo\
        sigma. The sigma of a vector is the root sum of squares of the latch offset's and that of d8 (all\
        inputs high) or d7 (one input low). These are the sigmas of reports/ca_sigmas.tcl, and the miss rate is\
        integrated as above."
    lappend out ""
    lappend out "| Corner | k | Sigma, all high (mV) | Sigma, one low (mV) | e8 (mV) | e7 (mV) | m8 (sigma) | m7 (sigma) | Margin (sigma) | Set by | Predicted miss rate | Expected misses in $samples | Monte Carlo misses | Failing samples |"
    lappend out "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- | ---: | ---: | ---: | --- |"
    foreach corner $corners {
        foreach k $scales {
            set budget [dict get $data drawn $corner $k budget]
            set larger [dict get $data drawn $corner $k larger]
            set failing [dict get $data monte_carlo $corner $k failing]
            set texts {}
            dict for {sample vectors} $failing {
                lappend texts "$sample ([vector_text $vectors])"
            }
            lappend out "| $corner | $k | [millivolts [dict get $larger all_high]] | [millivolts [dict get $larger a_low]] |\
                [millivolts [dict get $budget e8]] | [millivolts [dict get $budget e7]] |\
                [sigmas_text [dict get $larger m8]] | [sigmas_text [dict get $larger m7]] |\
                [sigmas_text [dict get $larger margin]] | [limit_text [dict get $larger limit]] |\
                [rate_text [dict get $larger miss]] | [format %.1f [expr {[dict get $larger miss] * $samples}]] |\
                [dict size $failing] | [expr {[llength $texts] ? [join $texts {, }] : "none"}] |"
        }
    }
    lappend out ""

    # SWEEP
    lappend out "## Sizing sweep at $sweepCorner"
    lappend out ""
    lappend out "The latch's input pair and both cross-coupled pairs are scaled in width together, by the same factor,\
        in fingers no wider than 1 um. The branches and combs stay as drawn. For each point the levels, the\
        sensitivities and the effective margins are found again on a resized copy of the netlist, at both comb\
        scales, and the last column is a transient of the whole resized cell without mismatch through every\
        deciding vector. The margins and yields are those of the hand sigmas. The area is an estimate: every\
        gate finger takes one poly pitch plus its length beyond 0.13 um, NMOS and PMOS in their own halves of\
        the 3.78 um row, the busier half rounded up to whole sites, and the combs (every capacitor of the\
        netlist at k = 1) beside it at [format %.2f [dict get $data density]] fF/um2, the density of the probe\
        UNSTAK_COMB_PROBE from its Magic extraction. The field solution of the same comb gives about half\
        that, so the comb area is uncertain by about a factor of 2."
    lappend out ""
    set header "| Point | Scale | Xin_cl W (um) | Xcross_pl W (um) | Xcross_nl W (um) | Row (um2) | Combs (um2) | Area (um2) |"
    set rule "| ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"
    foreach k $scales {
        append header " Margin, k = $k (sigma) | Predicted yield, k = $k |"
        append rule " ---: | ---: |"
    }
    append header " Cell |"
    append rule " --- |"
    lappend out $header $rule
    foreach point [dict get $data sweep] {
        set pointSizes [dict get $point sizes]
        lassign [dict get $point area] total row combArea
        set line "| [dict get $point index] | [dict get $point scale] | [microns [dict get $pointSizes Xin_cl w]] |\
            [microns [dict get $pointSizes Xcross_pl w]] | [microns [dict get $pointSizes Xcross_nl w]] |\
            [format %.1f $row] | [format %.1f $combArea] | [format %.1f $total] |"
        foreach k $scales {
            set budget [dict get $point budgets $k budget]
            append line " [sigmas_text [dict get $budget margin]] | [yield_text [dict get $budget miss]] |"
        }
        append line " [expr {[dict get $point pass] ? "reads every vector" : "fails"}] |"
        lappend out $line
    }
    lappend out ""
    set first [first_point [dict get $data sweep]]
    if {$first eq ""} {
        lappend out "No point reaches a margin of $targetMargin sigma at every comb scale with a passing whole-cell check."
    } else {
        lappend out "Point $first is the first, in order of area, to reach a margin of $targetMargin sigma at every comb\
            scale with a passing whole-cell check."
    }
    lappend out ""

    # RUN
    lappend out "## Run"
    lappend out ""
    lappend out "Every figure above comes from one run of `tclsh char/ca_budget.tcl` (`make ca-budget`) on commit\
        [dict get $data commit], with [dict get $data version], after `make build/sch/$cell.spice` and the window\
        runs of char/ca_window.tcl at $cornerText. The figures that tests/study/ca_budget_result.test judges\
        are written to build/ca_budget/result.tcl, and `make ca-budget` runs that test after the budget. Session\
        scripts, logs, job results and the netlist copies are kept in build/ca_budget/."
    join $out \n
}

# ASSEMBLY

proc cabudget::assemble {} {
    variable corners
    variable sweepCorner
    variable scales
    variable samples
    variable sessions
    variable sweepScales
    variable inputs
    variable template
    variable cell
    set count [llength $inputs]
    set context [context]
    set sizes [dict get $context sizes]
    set mismatch [read_mismatch [mismatch_file]]
    set templateData [read_template $template]
    set density [comb_density]

    set drawn {}
    set monteCarlo {}
    set sections {}
    set difference 0.0
    foreach corner $corners {
        dict set sections $corner [mismatch_section $corner [corner_library]]
        set vdd [dict get [corners::get $corner] vdd]
        foreach k $scales {
            set design [read_result drawn_${corner}_$k]
            dict set design budget [budget $design [budget_sigmas $mismatch $sizes] $count]
            dict set drawn $corner $k $design

            set results {}
            for {set part 1} {$part <= $sessions} {incr part} {
                set results [dict merge $results [dict get [read_result mc_${corner}_${k}_$part] results]]
            }
            if {[dict size $results] != $samples} {
                error "the Monte Carlo sessions at $corner and k = $k hold [dict size $results] samples,\
                    not $samples"
            }
            dict set monteCarlo $corner $k [monte_carlo $results [dict get $design budget] $vdd]
            set nominal [read_result mc_nominal_${corner}_$k]
            set difference [expr {max($difference, [nominal_difference $nominal [dict get $design levels] \
                [dict get $design offset] $vdd])}]
        }
    }

    # LARGER SIGMAS
    set sigmas [sigma_dict [dict create drawn $drawn monte_carlo $monteCarlo]]
    foreach corner $corners {
        foreach k $scales {
            set budget [dict get $drawn $corner $k budget]
            dict set drawn $corner $k larger [larger_budget $sigmas $corner $k [dict get $budget e8] \
                [dict get $budget e7] $count]
        }
    }

    # SWEEP
    set points [list [dict create scale 1 sizes $sizes budgets [dict get $drawn $sweepCorner] \
        text [dict get $context text]]]
    set index 0
    foreach scale $sweepScales {
        set point [read_result point_[incr index]]
        set budgets {}
        dict for {k design} [dict get $point budgets] {
            dict set design budget [budget $design [budget_sigmas $mismatch [dict get $point sizes]] $count]
            dict set budgets $k $design
        }
        lappend points [dict create scale $scale sizes [dict get $point sizes] budgets $budgets \
            text [ngspice::read_file [dict get $point netlist] "sweep netlist"]]
    }
    set sweep {}
    set index 0
    foreach point [lsort -real -index 1 [lmap point $points {list $point [dict get $point scale]}]] {
        set point [lindex $point 0]
        set text [dict get $point text]
        dict unset point text
        dict set point index [incr index]
        dict set point area [cell_area [flat_devices $text $cell] $templateData $density [comb_total $text $cell]]
        set pass 1
        dict for {k design} [dict get $point budgets] {
            if {[llength [dict get $design failing]]} {
                set pass 0
            }
        }
        dict set point pass $pass
        lappend sweep $point
    }

    dict create sizes $sizes mismatch $mismatch drawn $drawn monte_carlo $monteCarlo sigmas $sigmas \
        sections $sections nominal_difference $difference sweep $sweep density $density template $templateData \
        version [dict get $drawn [lindex $corners 0] [lindex $scales 0] version] commit [commit]
}

# MAIN

proc cabudget::main {arguments} {
    variable script
    variable run
    variable report
    variable summary
    variable sigmaFile
    variable corners
    variable scales
    variable samples

    lassign $arguments mode name
    if {$mode eq "job"} {
        job $name
        return 0
    }
    if {$mode ne ""} {
        error "usage: ca_budget.tcl \[job NAME\]"
    }

    set started [clock milliseconds]
    set limit [job_limit [array get ::env]]
    context
    comb_density
    commit
    foreach corner $corners {
        mismatch_section $corner [corner_library]
    }
    file delete -force $run
    file mkdir $run

    set times [ngspice::run_jobs [job_list] $limit [list [info nameofexecutable] $script job]]

    set data [assemble]
    ngspice::write_file $report [report_text $data]\n
    ngspice::write_file $sigmaFile [sigma_text [dict get $data sigmas] [dict get $data commit]]\n
    write_summary $summary [summary_dict $data]

    foreach corner $corners {
        foreach k $scales {
            set budget [dict get $data drawn $corner $k budget]
            set larger [dict get $data drawn $corner $k larger]
            set monteCarlo [dict get $data monte_carlo $corner $k]
            puts "ca_budget: $corner k $k e8 [millivolts [dict get $budget e8]] mV\
                e7 [millivolts [dict get $budget e7]] mV,\
                margin [sigmas_text [dict get $budget margin]] sigma on the hand sigmas,\
                [sigmas_text [dict get $larger margin]] sigma ([limit_text [dict get $larger limit]]) on the larger,\
                predicted miss rate [rate_text [dict get $larger miss]],\
                Monte Carlo misses [dict size [dict get $monteCarlo failing]] of $samples"
            dict for {name comparison} [dict get $monteCarlo comparisons] {
                puts "ca_budget: $corner k $k sigma $name hand [millivolts [dict get $comparison hand]] mV,\
                    Monte Carlo [millivolts [dict get $comparison sigma]] mV,\
                    ratio [format %.2f [dict get $comparison ratio]] [dict get $comparison verdict]"
            }
        }
    }
    foreach point [dict get $data sweep] {
        set line "ca_budget: point [dict get $point index] scale [dict get $point scale]\
            area [format %.1f [lindex [dict get $point area] 0]] um2"
        foreach k $scales {
            append line " margin at k $k [sigmas_text [dict get $point budgets $k budget margin]]"
        }
        puts "$line [expr {[dict get $point pass] ? "reads every vector" : "fails"}]"
    }
    set total 0.0
    dict for {name seconds} $times {
        puts "ca_budget: job $name [format %.1f $seconds] s"
        set total [expr {$total + $seconds}]
    }
    puts "ca_budget: wrote $report, $sigmaFile and $summary in\
        [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s, with $limit jobs at once\
        and [format %.0f $total] s of jobs"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cabudget::main $argv} status]} {
        puts stderr "ca_budget: $status"
        exit 2
    }
    exit $status
}

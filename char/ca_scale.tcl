package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]
source [file join $here corners.tcl]
source [file join $here netlist.tcl]
source [file join $here ca_window.tcl]

namespace eval cascale {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell UNSTAK_NAND8_CA_X1
    variable deck [file join $root benches ca_scale.sp]
    variable netlist [file join $root build sch $cell.spice]
    variable run [file join $root build ca_scale]
    variable report [file join [ngspice::report_folder $root [array get ::env]] ca_scale.md]

    variable required {0.38 1.0} ;# comb scales at which the cell must decide correctly

    # effective margins against k
    variable points {0.05 0.38 0.7 1.0 2.0 4.0} ;# six, to keep the extracted cell near 10 core-minutes
    variable target 3.0 ;# sigmas
    variable budgetScales {0.38 1.0} ;# comb scales of the sigma file

    # sign-based range of the designs set aside
    variable hold 10e-9 ;# s, CLK high, four times the longest pulse or more
    variable maxStep 20e-12 ;# s
    variable lowBracket {0.05 1.0}
    variable highBracket {1.0 4.0}
    variable resolution 0.005
    variable searchLimit 12
}

# NETLIST

# The netlist with every capacitor multiplied by the deck parameter kcomb.
# Every capacitor of the cell's schematic is a comb. The budget and the
# f_min bench use it, and so does the sign-based range.
proc cascale::scaled_netlist {text} {
    netlist::map_capacitors $text {apply {value {return "{${value}f*kcomb}"}}}
}

# The netlist with each subcircuit of the replacement text put in place of
# the netlist's subcircuit of the same name.
proc cascale::replace_subcircuits {text replacement} {
    set bodies {}
    set current {}
    foreach line [split $replacement \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current [string tolower $name]
        }
        if {$current ne ""} {
            dict append bodies $current $line\n
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set current {}
        }
    }
    if {![dict size $bodies]} {
        error "no subcircuit in the replacement"
    }
    set out {}
    set skipping 0
    set replaced {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name] && [dict exists $bodies [string tolower $name]]} {
            append out [dict get $bodies [string tolower $name]]
            lappend replaced [string tolower $name]
            set skipping 1
            continue
        }
        if {$skipping} {
            if {[regexp -nocase {^\.ends} $line]} {
                set skipping 0
            }
            continue
        }
        append out $line\n
    }
    foreach name [dict keys $bodies] {
        if {$name ni $replaced} {
            error "subcircuit $name of the replacement is not in the netlist"
        }
    }
    return $out
}

# VERDICTS

# Whether Y read correctly for a vector: 0 with every input high, 1 with
# one input low.
proc cascale::correct {vector level vdd} {
    if {$vector eq "all"} {
        return [expr {$level < $cawindow::low * $vdd}]
    }
    expr {$level > $cawindow::high * $vdd}
}

# Vectors in the order a scale is tried: all inputs high first below the
# drawn scale, where it fails first, and the one-low vectors first above.
proc cascale::ordered_vectors {scale} {
    set vectors [cawindow::vectors]
    if {$scale >= 1.0} {
        return [concat [lrange $vectors 2 end] [lrange $vectors 0 1]]
    }
    return $vectors
}

# SEARCH

# Boundary between a scale that works and one that fails, by bisection to
# the resolution. works is a command called with a scale that returns 1 or
# 0. Returns the working end of the last bracket and the scales tried.
proc cascale::bisect {works good bad} {
    variable resolution
    variable searchLimit
    set tried {}
    set count 0
    while {abs($bad - $good) > $resolution} {
        if {[incr count] > $searchLimit} {
            error "comb scale search undecided after $searchLimit steps"
        }
        set middle [expr {($good + $bad) / 2.0}]
        set outcome [{*}$works $middle]
        lappend tried $middle $outcome
        if {$outcome} {
            set good $middle
        } else {
            set bad $middle
        }
    }
    list $good $tried
}

# Range of scales over which the cell works. An end of a bracket at which
# it still works is returned as that end, marked open. A cell that fails at
# the drawn scale has no range, and both ends are given as 1.
proc cascale::scale_range {works} {
    variable lowBracket
    variable highBracket
    if {![{*}$works 1.0]} {
        return {low 1.0 high 1.0 low_open 0 high_open 0 empty 1}
    }
    set range {empty 0}
    foreach side {low high} bracket [list $lowBracket $highBracket] {
        set far [expr {$side eq "low" ? [lindex $bracket 0] : [lindex $bracket 1]}]
        if {[{*}$works $far]} {
            dict set range $side $far
            dict set range ${side}_open 1
            dict set range ${side}_tried [list $far 1]
            continue
        }
        lassign [bisect $works 1.0 $far] edge tried
        dict set range $side $edge
        dict set range ${side}_open 0
        dict set range ${side}_tried [concat [list $far 0] $tried]
    }
    return $range
}

# The scales over which the cell works at every corner, from a dict of
# corners to ranges.
proc cascale::common_range {ranges} {
    if {![dict size $ranges]} {
        error "no corner to combine"
    }
    set low {}
    set high {}
    dict for {corner range} $ranges {
        foreach key {low high} {
            if {![dict exists $range $key]} {
                error "range of $corner has no $key end"
            }
        }
        if {[dict exists $range empty] && [dict get $range empty]} {
            return {}
        }
        if {$low eq "" || [dict get $range low] > $low} {
            set low [dict get $range low]
        }
        if {$high eq "" || [dict get $range high] < $high} {
            set high [dict get $range high]
        }
    }
    list $low $high
}

proc cascale::covers {range required} {
    if {![llength $range]} {
        return 0
    }
    lassign $range low high
    lassign $required from to
    expr {$low <= $from && $high >= $to}
}

# SESSION

proc cascale::case_commands {vdd} {
    variable hold
    set time [format %.6g [expr {$cawindow::evalStart + $hold - 50e-12}]]
    list "meas tran level find v(y) at=$time"
}

# Every deciding vector at one scale in an open session, stopping at the
# first that reads wrong. Returns 1 when all read correctly.
proc cascale::works {session vdd log scale} {
    variable hold
    variable maxStep
    set stop [format %.6g [expr {$cawindow::evalStart + $hold}]]
    foreach {vector parameters} [ordered_vectors $scale] {
        set setup [list "alterparam kcomb=[format %.6g $scale]"]
        dict for {name value} $parameters {
            lappend setup "alterparam $name=$value"
        }
        lappend setup "alterparam hold=[format %.6g $hold]" reset \
            [format {tran 10p %s 0 %.6g} $stop $maxStep]
        set label [format %.6g $scale]/$vector
        set measurements [ngspice::session_case $session scale $label $setup [case_commands $vdd]]
        if {![dict exists $measurements level]} {
            error "no level of Y in case $label"
        }
        set level [dict get $measurements level]
        set verdict [correct $vector $level $vdd]
        puts $log [list $label $level $verdict]
        if {!$verdict} {
            return 0
        }
    }
    return 1
}

proc cascale::run_corner {corner netlistText name} {
    variable run
    variable deck
    set folder [file join $run $name $corner]
    set vdd [dict get [corners::get $corner] vdd]
    # the session empties its folder, so the netlist lies beside it
    set copy [file join $run $name $corner.spice]
    ngspice::write_file $copy [scaled_netlist $netlistText]
    set files [dict create corner.inc [corners::header $corner [list $copy]]]
    set session [ngspice::open_session $folder $deck $files]
    set log [open [file join $run $name $corner.verdicts] w]
    try {
        set range [scale_range [list cascale::works $session $vdd $log]]
    } finally {
        close $log
        ngspice::close_session $session
    }
    return $range
}

# RESULTS

proc cascale::write_result {path range} {
    set lines [list "# Written by char/ca_scale.tcl; do not edit."]
    dict for {key value} $range {
        lappend lines [list $key $value]
    }
    ngspice::write_file $path [join $lines \n]\n
}

proc cascale::read_result {path} {
    set text [ngspice::read_file $path "comb scale result"]
    set range {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "cannot read line of $path: $line"
        }
        dict set range {*}$line
    }
    foreach key {low high low_open high_open empty} {
        if {![dict exists $range $key]} {
            error "no $key in $path"
        }
        if {![string is double -strict [dict get $range $key]]} {
            error "$key in $path is not a number: [dict get $range $key]"
        }
    }
    return $range
}

proc cascale::edge_text {range side} {
    if {[dict get $range empty]} {
        return "none, wrong at k = 1"
    }
    set value [format %.3f [dict get $range $side]]
    if {[dict get $range ${side}_open]} {
        return [expr {$side eq "low" ? "$value or less" : "$value or more"}]
    }
    return $value
}

# MARGINS AGAINST K

# Comb scales from a list of numbers, in rising order. Both ends of the
# requirement must be among them, so that the range between listed points
# can be held against it.
proc cascale::parse_points {text} {
    variable required
    if {[catch {llength $text} count] || !$count} {
        error "no comb scale points in: $text"
    }
    set points {}
    foreach entry $text {
        if {![string is double -strict $entry] || $entry <= 0} {
            error "comb scale point $entry is not a positive number"
        }
        set key [format %.6g $entry]
        if {$key in $points} {
            error "comb scale point $entry appears twice"
        }
        lappend points $key
    }
    foreach end $required {
        if {[format %.6g $end] ni $points} {
            error "the comb scale points lack k = $end, an end of the requirement"
        }
    }
    lsort -real $points
}

# CA_SCALE_POINTS, when set, gives the comb scales.
proc cascale::point_list {environment} {
    variable points
    if {[dict exists $environment CA_SCALE_POINTS]} {
        return [parse_points [dict get $environment CA_SCALE_POINTS]]
    }
    parse_points $points
}

proc cascale::margins_path {design corner} {
    variable run
    file join $run $design $corner margins.tcl
}

# Both effective margins at every point, in one job for one design and
# corner. The enable time comes from the pulse generator alone, which no
# comb loads, so one run at k = 1 serves every point.
proc cascale::margins_job {design corner points} {
    variable run
    caext::check_designs [list $design]
    corners::get $corner
    lassign [caext::design_netlist $design] text plan
    set prepared [caext::prepare $text $plan]
    set commit [cabudget::commit]
    set netlistPath [lindex [caext::design_sources $design [array get ::env]] 0]
    set source [list [caext::project_path $netlistPath] \
        [clock format [file mtime $netlistPath] -format "%Y-%m-%d %H:%M" -gmt 1]]
    set folder [file join $run $design $corner]
    file delete -force $folder
    set path [file join $folder netlist.spice]
    ngspice::write_file $path $prepared
    set started [clock milliseconds]
    set core [caext::core_seconds]
    set enable [caext::enable_time [file join $folder enable] $corner $path {kcomb 1 kwire 1}]
    set rows {}
    foreach k $points {
        set margins [caext::signed_margins [file join $folder k_$k] $corner $path [list kcomb $k kwire 1] $enable]
        lappend rows [list $k [dict get $margins e8] [dict get $margins e7]]
    }
    set log [ngspice::read_file [file join $folder k_[lindex $points end] margins ngspice.log] log]
    set header [dict create design $design corner $corner points $points source $source enable $enable commit $commit \
        version [ngspice::version $log] wall [expr {([clock milliseconds] - $started) / 1000.0}] \
        core [expr {[caext::core_seconds] - $core}]]
    write_margins [margins_path $design $corner] $header $rows
    return $rows
}

proc cascale::write_margins {path header rows} {
    set lines [list "# Written by char/ca_scale.tcl; do not edit."]
    dict for {key value} $header {
        lappend lines [list $key $value]
    }
    foreach row $rows {
        lappend lines [list point {*}$row]
    }
    ngspice::write_file $path [join $lines \n]\n
}

# The header and {k e8 e7} of every listed point, in the order listed
proc cascale::read_margins {path} {
    set text [ngspice::read_file $path "comb scale margins"]
    set header {}
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[catch {llength $line} count] || !$count} {
            error "cannot read line $number of $path: $line"
        }
        set key [lindex $line 0]
        if {$key eq "point"} {
            if {$count != 4} {
                error "cannot read line $number of $path: $line"
            }
            lassign $line - k e8 e7
            foreach value [list $k $e8 $e7] {
                if {![string is double -strict $value]} {
                    error "line $number of $path holds no number: $value"
                }
            }
            set k [format %.6g $k]
            if {[dict exists $found $k]} {
                error "$path gives k = $k twice"
            }
            dict set found $k [list $k $e8 $e7]
            continue
        }
        if {$key ni {design corner points source enable commit version wall core} || $count != 2} {
            error "cannot read line $number of $path: $line"
        }
        dict set header $key [lindex $line 1]
    }
    foreach key {design corner points source enable commit version wall core} {
        if {![dict exists $header $key]} {
            error "no $key in $path"
        }
    }
    foreach key {enable wall core} {
        if {![string is double -strict [dict get $header $key]]} {
            error "$key in $path is not a number: [dict get $header $key]"
        }
    }
    dict set header points [parse_points [dict get $header points]]
    set rows {}
    foreach k [dict get $header points] {
        if {![dict exists $found $k]} {
            error "no point at k = $k in $path"
        }
        lappend rows [dict get $found $k]
    }
    if {[dict size $found] != [llength $rows]} {
        error "$path gives points that its list of points lacks"
    }
    dict create header $header rows $rows
}

# Sigmas of both vectors at k. The budget gives them at k = 0.38 and 1.0
# only: between those the larger is taken, and outside them the nearer,
# marked as lying outside the budget's range.
proc cascale::sigma_at {sigmas corner k} {
    variable budgetScales
    lassign [lsort -real $budgetScales] low high
    if {$k <= $low} {
        set keys [list $low]
    } elseif {$k >= $high} {
        set keys [list $high]
    } else {
        set keys [list $low $high]
    }
    set sigma8 0.0
    set sigma7 0.0
    foreach key $keys {
        set sigma8 [expr {max($sigma8, [cabudget::sigma $sigmas $corner $key all_high])}]
        set sigma7 [expr {max($sigma7, [cabudget::sigma $sigmas $corner $key a_low])}]
    }
    dict create sigma8 $sigma8 sigma7 $sigma7 outside [expr {$k < $low || $k > $high}]
}

# Rows of one design, {k {corner {e8 e7 m8 m7 outside}}}, and the worst
# margin over the corners at each k
proc cascale::margin_rows {results sigmas} {
    set points {}
    set rows {}
    dict for {corner result} $results {
        if {![llength $points]} {
            set points [dict get $result header points]
        } elseif {[dict get $result header points] ne $points} {
            error "the corners of [dict get $result header design] ran different points"
        }
        foreach row [dict get $result rows] {
            lassign $row k e8 e7
            set sigma [sigma_at $sigmas $corner $k]
            dict set rows $k $corner [dict create e8 $e8 e7 $e7 m8 [expr {$e8 / [dict get $sigma sigma8]}] \
                m7 [expr {-$e7 / [dict get $sigma sigma7]}] outside [dict get $sigma outside]]
        }
    }
    set worst {}
    dict for {k corners} $rows {
        set least {}
        dict for {corner row} $corners {
            foreach margin [list [dict get $row m8] [dict get $row m7]] {
                if {$least eq "" || $margin < $least} {
                    set least $margin
                }
            }
        }
        dict set worst $k $least
    }
    dict create rows $rows worst $worst
}

# Listed points on either side of k = 1 up to the last that reaches the
# target, as {low high lowOpen highOpen}, where open means that the list
# ends there; nothing when k = 1 falls short.
proc cascale::margin_range {worst target} {
    set ks [lsort -real [dict keys $worst]]
    set index [lsearch -exact $ks 1]
    if {$index < 0} {
        error "no point at k = 1"
    }
    if {[dict get $worst 1] < $target} {
        return {}
    }
    set low $index
    while {$low > 0 && [dict get $worst [lindex $ks [expr {$low - 1}]]] >= $target} {
        incr low -1
    }
    set high $index
    while {$high < [llength $ks] - 1 && [dict get $worst [lindex $ks [expr {$high + 1}]]] >= $target} {
        incr high
    }
    list [lindex $ks $low] [lindex $ks $high] [expr {$low == 0}] [expr {$high == [llength $ks] - 1}]
}

# REPORT

proc cascale::margin_table {rows target corners} {
    set head "| k |"
    set rule "| ---: |"
    foreach corner $corners {
        append head " $corner e8 (mV) | e8 (sigma) | e7 (mV) | e7 (sigma) |"
        append rule " ---: | ---: | ---: | ---: |"
    }
    set lines [list "$head $target sigma at both corners |" "$rule --- |"]
    dict for {k byCorner} [dict get $rows rows] {
        set cells {}
        foreach corner $corners {
            set row [dict get $byCorner $corner]
            set mark [expr {[dict get $row outside] ? " (*)" : ""}]
            lappend cells [cabudget::millivolts [dict get $row e8]] [format %.2f%s [dict get $row m8] $mark] \
                [cabudget::millivolts [dict get $row e7]] [format %.2f%s [dict get $row m7] $mark]
        }
        set verdict [expr {[dict get $rows worst $k] >= $target ? "yes" : "**no**"}]
        lappend lines "| $k | [join $cells { | }] | $verdict |"
    }
    return $lines
}

# covered when the design's margins meet the target over the whole
# required range of k at every corner, else an error that gives its range
proc cascale::judge {design sigmaPath} {
    variable target
    variable required
    set sigmas [dict get [caext::read_sigma_file $sigmaPath] sigmas]
    set results {}
    foreach corner [corners::names] {
        dict set results $corner [read_margins [margins_path $design $corner]]
    }
    set range [margin_range [dict get [margin_rows $results $sigmas] worst] $target]
    if {![llength $range]} {
        error "k = 1 falls short of $target sigma"
    }
    lassign $range low high
    lassign $required from to
    if {$low > $from || $high < $to} {
        error "it reaches $target sigma from k $low to $high"
    }
    return covered
}

proc cascale::range_text {design range} {
    variable required
    if {![llength $range]} {
        return "- $design: k = 1 falls short of the target, so no k range is stated."
    }
    lassign $range low high lowOpen highOpen
    set lowText [expr {$lowOpen ? "$low or less" : $low}]
    set highText [expr {$highOpen ? "$high or more" : $high}]
    set met [expr {$low <= [lindex $required 0] && $high >= [lindex $required 1]}]
    set span [expr {$low == $high ? "only at k = $low" : "from k = $lowText to $highText"}]
    return "- $design: $span among the listed points, so the requirement\
        (k from [lindex $required 0] to [lindex $required 1]) is [expr {$met ? "met" : "not met"}]."
}

proc cascale::report_text {margins sigmaFile signRanges} {
    variable cell
    variable required
    variable target
    variable budgetScales
    variable hold
    variable resolution
    set corners [corners::names]
    set commits [lsort -unique [lmap {key result} $margins {dict get $result header commit}]]
    lappend out "Generated by char/ca_scale.tcl (make ca-scale) from runs on commit [join $commits { and }].\
        Edit that file, not this one."
    lappend out "" "# Effective margins of $cell against the scale of its combs" ""
    lappend out "Only the comb couplings that the comb plan names are multiplied by k, so k = 1 is the comb as\
        extracted, and every other capacitor, the wiring among them, keeps its value (Unstak design review, Fourth\
        review, U3). At each k the effective margins e8 and e7 are bisected on the flat netlist with the cell's\
        own evaluate pulse, as in the margin table (caext::signed_margins). The enable time is measured once per\
        design and corner at k = 1, because no comb loads the pulse generator. The requirement is k from\
        [lindex $required 0] to [lindex $required 1] at both corners with both margins at $target sigma or more,\
        and the range is given between the listed points only."
    lappend out ""
    lappend out "Each margin is divided by the combined sigma of its vector, from the sigma file\
        [caext::sigma_words [dict get $sigmaFile path] [dict get $sigmaFile source]]. The budget gives sigmas at k = [join [lsort -real $budgetScales] { and }] only. Between them the larger of\
        the two is taken. Outside them the nearer is taken and the figure is marked (*), because no budget ran\
        there."
    foreach design [lsort -unique [lmap {key result} $margins {lindex $key 0}]] {
        set results {}
        foreach corner $corners {
            if {![dict exists $margins [list $design $corner]]} {
                error "no margins of $design at $corner"
            }
            dict set results $corner [dict get $margins [list $design $corner]]
        }
        set rows [margin_rows $results [dict get $sigmaFile sigmas]]
        set sources [lsort -unique [lmap {corner result} $results {dict get $result header source}]]
        lappend out "" "## [expr {$design eq "extracted" ? "Extracted cell" : "Flattened schematic"}]" ""
        lappend out "Read from [join [lmap source $sources {string cat [lindex $source 0] " (written " [lindex $source 1] " UTC)"}] { and }]." ""
        lappend out {*}[margin_table $rows $target $corners]
        lappend out "" [range_text $design [margin_range [dict get $rows worst] $target]]
    }
    lappend out "" "## Designs set aside" ""
    lappend out "The designs set aside (benches/probes/ca_DESIGN.spice) run only on request, with\
        CA_DESIGNS, and keep the sign-based range of the earlier bench, because they have no latch input to\
        step. There every capacitor of the netlist is multiplied by k, the cell runs with its own evaluate pulse,\
        CLK high for [format %.0f [expr {$hold * 1e9}]] ns, through every deciding vector, and the edges at\
        which Y stops reading correctly are bisected to $resolution in k."
    if {![dict size $signRanges]} {
        lappend out "" "None ran for this report."
    } else {
        lappend out "" "| Design | Corner | k low | k high |" "| --- | --- | ---: | ---: |"
        dict for {design ranges} $signRanges {
            dict for {corner range} $ranges {
                lappend out "| $design | $corner | [edge_text $range low] | [edge_text $range high] |"
            }
        }
    }
    lappend out "" "## Cost" "" "| Design | Corner | Points | Wall (s) | Core (s) |" "| --- | --- | ---: | ---: | ---: |"
    set total 0.0
    dict for {key result} $margins {
        set header [dict get $result header]
        lappend out "| [join $key { | }] | [llength [dict get $header points]] | [format %.0f [dict get $header wall]] |\
            [format %.0f [dict get $header core]] |"
        set total [expr {$total + [dict get $header core]}]
    }
    lappend out "" "The margin runs took [format %.1f [expr {$total / 60.0}]] core-minutes, each job on one core."
    join $out \n
}

# MAIN

proc cascale::design_netlist {design} {
    variable netlist
    variable root
    set text [ngspice::read_file $netlist "schematic netlist"]
    if {$design eq "drawn"} {
        return $text
    }
    set replacement [ngspice::read_file [file join $root benches probes ca_$design.spice] "design $design"]
    replace_subcircuits $text $replacement
}

proc cascale::main {arguments} {
    variable run
    variable report
    set usage "usage: ca_scale.tcl margins DESIGN CORNER | run DESIGN CORNER | report DESIGN ... \[--sign DESIGN ...\]"
    set arguments [lassign $arguments command]
    switch -- $command {
        margins {
            if {[llength $arguments] != 2} {
                error $usage
            }
            lassign $arguments design corner
            set rows [margins_job $design $corner [point_list [array get ::env]]]
            foreach row $rows {
                lassign $row k e8 e7
                puts "ca_scale: $design $corner k $k e8 [cabudget::millivolts $e8] mV e7 [cabudget::millivolts $e7] mV"
            }
            puts "ca_scale: wrote [margins_path $design $corner]"
        }
        run {
            if {[llength $arguments] != 2} {
                error $usage
            }
            lassign $arguments design corner
            corners::get $corner
            set range [run_corner $corner [design_netlist $design] $design]
            write_result [file join $run $design $corner range.tcl] $range
            if {[dict get $range empty]} {
                puts "ca_scale: $design $corner wrong at k = 1"
            } else {
                puts "ca_scale: $design $corner k from [edge_text $range low] to [edge_text $range high]"
            }
        }
        report {
            set split [lsearch -exact $arguments --sign]
            if {$split < 0} {
                set designs $arguments
                set signDesigns {}
            } else {
                set designs [lrange $arguments 0 [expr {$split - 1}]]
                set signDesigns [lrange $arguments [expr {$split + 1}] end]
            }
            caext::check_designs $designs
            set margins {}
            foreach design $designs {
                foreach corner [corners::names] {
                    dict set margins [list $design $corner] [read_margins [margins_path $design $corner]]
                }
            }
            set signRanges {}
            foreach design $signDesigns {
                foreach corner [corners::names] {
                    dict set signRanges $design $corner [read_result [file join $run $design $corner range.tcl]]
                }
            }
            set sigmaFile [caext::read_sigma_file [caext::sigma_path [array get ::env]]]
            ngspice::write_file $report [report_text $margins $sigmaFile $signRanges]\n
            puts "ca_scale: wrote $report"
        }
        default {
            error $usage
        }
    }
}

# The engine's files source this one in turn, so it loads only once, here.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]
    && ![info exists ::cascale::entered]} {
    set ::cascale::entered 1
    source [file join [file dirname [file normalize [info script]]] ca_extracted.tcl]
    if {[catch {cascale::main $argv} message]} {
        puts stderr "ca_scale: $message"
        exit 1
    }
}

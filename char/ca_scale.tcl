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
    variable report [file join $root reports ca_scale.md]

    variable hold 10e-9 ;# s, CLK high, four times the longest pulse or more
    variable maxStep 20e-12 ;# s
    variable required {0.38 1.0} ;# comb scales at which the cell must decide correctly
    variable lowBracket {0.05 1.0}
    variable highBracket {1.0 4.0}
    variable resolution 0.005
    variable searchLimit 12
}

# NETLIST

# The netlist with every capacitor multiplied by the deck parameter kcomb.
# Every capacitor of the cell's schematic is a comb.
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

proc cascale::report_text {designs} {
    variable cell
    variable required
    variable hold
    variable resolution
    lappend out "Generated by char/ca_scale.tcl from benches/ca_scale.sp (make ca-scale). Edit those files, not this one."
    lappend out ""
    lappend out "# Decision of $cell against the scale of its combs"
    lappend out ""
    lappend out "Every capacitor of the netlist is multiplied by one factor k, so k = 1 is the comb that the schematic\
        sizes on Magic's extraction. The cell runs with its own evaluate pulse, CLK high for\
        [format %.0f [expr {$hold * 1e9}]] ns, through every deciding vector: all inputs high, and each input low\
        with both histories of the window bench. It decides correctly when Y is under\
        [expr {round($cawindow::low * 100)}]% of vdd with all inputs high and over\
        [expr {round($cawindow::high * 100)}]% with one low, at the end of CLK high. The edges are bisected to\
        $resolution in k. The requirement is every k from [lindex $required 0] to [lindex $required 1]\
        at both corners."
    lappend out ""
    lappend out "| Design | Corner | k low | k high |"
    lappend out "| --- | --- | ---: | ---: |"
    set verdicts {}
    dict for {design ranges} $designs {
        dict for {corner range} $ranges {
            lappend out "| $design | $corner | [edge_text $range low] | [edge_text $range high] |"
        }
        set common [common_range $ranges]
        if {![llength $common]} {
            lappend verdicts "- $design: wrong at k = 1 at one corner or more, so the requirement is not met."
        } else {
            lappend verdicts "- $design: k from [format %.3f [lindex $common 0]] to [format %.3f [lindex $common 1]]\
                at both corners, so the requirement is\
                [expr {[covers $common $required] ? "met" : "not met"}]."
        }
    }
    lappend out "" {*}$verdicts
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
    lassign $arguments command design corner
    switch -- $command {
        run {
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
            set designs {}
            foreach design [lrange $arguments 1 end] {
                foreach corner [corners::names] {
                    dict set designs $design $corner [read_result [file join $run $design $corner range.tcl]]
                }
            }
            ngspice::write_file $report [report_text $designs]\n
            puts "ca_scale: wrote $report"
        }
        default {
            error "usage: ca_scale.tcl run DESIGN CORNER | report DESIGN ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cascale::main $argv} message]} {
        puts stderr "ca_scale: $message"
        exit 1
    }
}

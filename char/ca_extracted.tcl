package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ca_budget.tcl]

namespace eval caext {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell UNSTAK_NAND8_CA_X1
    variable ports {Y CLK A B C D E F G H VDD VSS}
    variable clNet xcore_CL
    variable crNet xcore_CR
    variable source in_cl_vt ;# the budget's name for the gate offset of Xin_cl
    variable defaults {kcomb 1 kwire 1 in_cl_vt 0}
    variable schematic [file join $root build sch $cell.spice]
    variable schematicPlan [file join $root tests cases ca_extracted_schematic.plan]
    variable run [file join $root build ca_extracted]

    variable enableGuess 10e-9 ;# s, CLK high of the enable run, longer than the enable at every corner
    variable enableStep 50e-12 ;# s, maximum step of the enable run
    variable agreement 0.25e-3 ;# V, flattened against hierarchical schematic
    variable checkCorner typ_1p20V_25C
    variable noted {typ_1p20V_25C {1 {e8 0.02057 e7 -0.01904} 0.47 {e8 0.01854 e7 -0.02189}}} ;# V, the design note's budget run
    variable probe 0.5e-3 ;# V, offset either side of each margin at which the decisions are read
    variable script [file normalize [info script]]

    # half combs of the replica, by their trim parameter and plan name
    variable halves {khigh xcore.Chigh klow xcore.Clow}
    variable extracted [file join $root build ca_names $cell.spice] ;# the extraction with the replica nets named
    variable extractedPlan [file join $root build comb $cell.plan]

    # margin table
    variable marginRun [file join $root build ca_margins]
    variable marginReport [file join [ngspice::report_folder $root [array get ::env]] ca_margins.md]
    variable marginCorners {typ_1p20V_25C slow_1p08V_125C}
    variable marginScales {1.0 0.38}
    variable wireScales {1 0.5}
    variable oneLowVectors 8 ;# one-low vectors that e7 stands for, as in the budget
    variable target 3.0 ;# sigmas
    variable parallel 4 ;# jobs at once, CA_MARGINS_JOBS overrides it

    # trim search, capacitances in fF
    variable trimStep 0.1 ;# change of each half comb for its slopes
    variable trimTrust 0.15 ;# largest change of a half comb in the first step
    variable trimReach 0.6 ;# largest change of a half comb in any step
    variable trimTolerance 0.01
    variable trimGain 0.005 ;# sigmas, least modelled gain worth a step
    variable trimSteps 10
    variable trimFloor 0.05 ;# least half comb
    variable drawingStep 0.05 ;# drawing tolerance of a half comb
}

# NETLIST

# Statements of a netlist as the first and last raw line of each and its
# text, with continuations joined and end-of-line comments dropped.
proc caext::statements {lines} {
    set statements {}
    set index -1
    foreach line $lines {
        incr index
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        regsub {\s+[$;].*$} $text {} text
        if {[string index $text 0] eq "+"} {
            if {![llength $statements]} {
                error "netlist starts with a continuation line: $line"
            }
            lassign [lindex $statements end] first last joined
            lset statements end [list $first $index "$joined [string range $text 1 end]"]
        } else {
            lappend statements [list $index $index $text]
        }
    }
    return $statements
}

proc caext::transistor_type {model} {
    if {[regexp -nocase {^sg13_\w+_(nmos|pmos)$} $model -> type]} {
        return [string tolower $type]
    }
    return {}
}

# A coupling capacitor is "Cname NET1 NET2 VALUE", nothing more.
proc caext::element {fields first last} {
    set name [lindex $fields 0]
    set element [dict create name $name first $first last $last fields $fields]
    switch -- [string tolower [string index $name 0]] {
        c {
            if {[llength $fields] != 4} {
                error "cannot parse capacitor line: [join $fields]"
            }
            lassign $fields - one two text
            if {[catch {ngspice::value $text} value] || $value <= 0} {
                error "cannot parse the value of capacitor $name: $text"
            }
            if {[string equal -nocase $one $two]} {
                error "capacitor $name has both ends on $one"
            }
            dict set element kind capacitor
            dict set element nets [list $one $two]
            dict set element value $value
            dict set element text $text
        }
        x - m {
            lassign [netlist::instance_fields [join $fields]] nodes model
            set type [transistor_type $model]
            if {$type ne "" && [llength $nodes] != 4} {
                error "transistor $name has [llength $nodes] nodes, not 4"
            }
            dict set element kind [expr {$type eq "" ? "instance" : $type}]
            dict set element nets $nodes
            dict set element model $model
        }
        r - d {
            if {[llength $fields] < 4} {
                error "cannot parse element line: [join $fields]"
            }
            dict set element kind other
            dict set element nets [lrange $fields 1 2]
        }
        default {
            error "unexpected element in the netlist: [join $fields]"
        }
    }
    return $element
}

# The flat cell: one subcircuit, the schematic's ports in their order, and
# every element parsed.
proc caext::read_netlist {text} {
    variable cell
    variable ports
    set lines [split $text \n]
    set header {}
    set ends {}
    set elements {}
    set names {}
    set statements [statements $lines]
    set count 0
    foreach statement $statements {
        if {[regexp -nocase {^\.subckt\s} [lindex $statement 2]]} {
            incr count
        }
    }
    if {$count > 1} {
        error "the netlist holds more than one subcircuit, so it is not flat"
    }
    foreach statement $statements {
        lassign $statement first last line
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt"} {
            set header [lrange $fields 1 end]
            continue
        }
        if {$keyword eq ".ends"} {
            if {![llength $header] || $ends ne ""} {
                error "unexpected .ends at line [expr {$first + 1}]"
            }
            set ends $first
            continue
        }
        if {[string index $keyword 0] eq "."} {
            error "unexpected control line in the netlist: $line"
        }
        if {![llength $header] || $ends ne ""} {
            error "element outside the subcircuit: $line"
        }
        if {[dict exists $names $keyword]} {
            error "element [lindex $fields 0] appears twice in the netlist"
        }
        dict set names $keyword {}
        lappend elements [element $fields $first $last]
    }
    if {![llength $header]} {
        error "the netlist holds no subcircuit"
    }
    if {$ends eq ""} {
        error "subcircuit [lindex $header 0] has no .ends"
    }
    if {![string equal -nocase [lindex $header 0] $cell]} {
        error "the netlist's subcircuit is [lindex $header 0], not $cell"
    }
    if {[string tolower [lrange $header 1 end]] ne [string tolower $ports]} {
        error "the ports of $cell are [lrange $header 1 end], not $ports"
    }
    foreach element $elements {
        if {[dict get $element kind] eq "instance" && [string equal -nocase [dict get $element model] $cell]} {
            error "[dict get $element name] instantiates $cell inside itself"
        }
    }
    dict create lines $lines elements $elements ends $ends
}

# PLAN

# Every line "comb CAPACITOR BOTTOM_NET TOP_NET DESIGNED_FF PLAN"
proc caext::read_plan {text} {
    set combs {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 6 || [lindex $line 0] ne "comb"} {
            error "cannot parse plan line $number: $line"
        }
        lassign $line - capacitor bottom top designed
        if {![string is double -strict $designed] || $designed <= 0} {
            error "cannot parse the designed value of comb $capacitor on plan line $number: $designed"
        }
        if {[string equal -nocase $bottom $top]} {
            error "comb $capacitor on plan line $number has both ends on $top"
        }
        lappend combs [dict create capacitor $capacitor bottom $bottom top $top designed $designed]
    }
    if {![llength $combs]} {
        error "the plan holds no comb"
    }
    return $combs
}

# IDENTIFICATION

proc caext::pair_key {one two} {
    lsort [list [string tolower $one] [string tolower $two]]
}

proc caext::find {netlist combs} {
    variable clNet
    variable crNet
    set elements [dict get $netlist elements]

    # NETS
    set nets {}
    foreach element $elements {
        foreach net [dict get $element nets] {
            set key [string tolower $net]
            if {![dict exists $nets $key]} {
                dict set nets $key $net
            }
        }
    }
    foreach net [list $clNet $crNet] {
        if {![dict exists $nets [string tolower $net]]} {
            error "net $net is missing from the netlist"
        }
    }
    set cl [string tolower $clNet]
    set cr [string tolower $crNet]

    # COMB COUPLINGS
    set pairs {}
    set index 0
    foreach element $elements {
        if {[dict get $element kind] eq "capacitor"} {
            dict lappend pairs [pair_key {*}[dict get $element nets]] $index
        }
        incr index
    }
    set found {}
    set planned {}
    foreach comb $combs {
        set key [pair_key [dict get $comb bottom] [dict get $comb top]]
        set name [dict get $comb capacitor]
        if {[dict exists $planned $key]} {
            error "combs [dict get $planned $key] and $name of the plan join the same nets, [join $key { and }]"
        }
        dict set planned $key $name
        set matches [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : {}}]
        if {![llength $matches]} {
            error "no capacitor joins [dict get $comb bottom] and [dict get $comb top], the nets of comb $name"
        }
        if {[llength $matches] > 1} {
            error "[llength $matches] capacitors join [dict get $comb bottom] and [dict get $comb top],\
                so comb $name is ambiguous"
        }
        lappend found [lindex $matches 0]
    }
    foreach net [list $clNet $crNet] {
        set count 0
        foreach index $found {
            if {[string tolower $net] in [string tolower [dict get [lindex $elements $index] nets]]} {
                incr count
            }
        }
        if {!$count} {
            error "the plan has no comb on $net"
        }
    }

    # OTHER COUPLINGS OF CL AND CR
    set wires {}
    set index 0
    foreach element $elements {
        if {[dict get $element kind] eq "capacitor" && $index ni $found} {
            set touched [string tolower [dict get $element nets]]
            if {$cl in $touched || $cr in $touched} {
                lappend wires $index
            }
        }
        incr index
    }

    # LATCH INPUTS
    set inputs {cl {} cr {}}
    set index 0
    foreach element $elements {
        if {[dict get $element kind] eq "pmos"} {
            set gate [string tolower [lindex [dict get $element nets] 1]]
            foreach side {cl cr} net [list $cl $cr] {
                if {$gate eq $net} {
                    dict lappend inputs $side $index
                }
            }
        }
        incr index
    }
    foreach side {cl cr} net [list $clNet $crNet] {
        if {![llength [dict get $inputs $side]]} {
            error "no PMOS has its gate on $net, so the latch's input on $net is missing"
        }
    }

    dict create nets $nets combs $found wires $wires cl_inputs [dict get $inputs cl] cr_inputs [dict get $inputs cr]
}

proc caext::names {netlist indices} {
    lmap index $indices {dict get [lindex [dict get $netlist elements] $index] name}
}

# CL, CR, the comb couplings, the other couplings of CL and CR, and the
# latch's inputs on each, by their names in the netlist
proc caext::identify {text plan} {
    variable clNet
    variable crNet
    set netlist [read_netlist $text]
    set combs [read_plan $plan]
    set found [find $netlist $combs]
    set nets [dict get $found nets]
    dict create cl [dict get $nets [string tolower $clNet]] cr [dict get $nets [string tolower $crNet]] \
        combs [names $netlist [dict get $found combs]] wires [names $netlist [dict get $found wires]] \
        cl_inputs [names $netlist [dict get $found cl_inputs]] cr_inputs [names $netlist [dict get $found cr_inputs]]
}

# NETLIST COPY

# Names that a bench parameter must not take: the deck's own and ours.
proc caext::reserved_names {} {
    variable defaults
    variable halves
    set names [list vdd {*}[dict keys $defaults] {*}[dict keys $halves]]
    set deck [ngspice::read_file $cabudget::mcDeck "Monte Carlo deck"]
    foreach line [ngspice::logical_lines $deck] {
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> assignments]} {
            foreach {- name} [regexp -all -inline {(\w+)\s*=} $assignments] {
                lappend names [string tolower $name]
            }
        }
    }
    return $names
}

# Capacitors from CL or CR to another net, each valued by a deck parameter.
proc caext::added_lines {added nets} {
    variable clNet
    variable crNet
    set reserved [reserved_names]
    set lines {}
    set seen {}
    foreach entry $added {
        if {[llength $entry] != 3} {
            error "an added capacitor is NAME SIDE NET: $entry"
        }
        lassign $entry name side net
        if {![regexp {^[A-Za-z_]\w*$} $name]} {
            error "added capacitor parameter $name is not a parameter name"
        }
        if {[string tolower $name] in $reserved} {
            error "added capacitor parameter $name is already a deck parameter"
        }
        if {[string tolower $name] in $seen} {
            error "added capacitor parameter $name appears twice"
        }
        lappend seen [string tolower $name]
        switch -- $side {
            cl {set from $clNet}
            cr {set from $crNet}
            default {error "added capacitor $name has side $side, not cl or cr"}
        }
        if {$net ne "0" && ![dict exists $nets [string tolower $net]]} {
            error "added capacitor $name goes to $net, which is not a net of the netlist"
        }
        if {[string equal -nocase $net $from]} {
            error "added capacitor $name has both ends on $net"
        }
        lappend lines "Cadded_$name [dict get $nets [string tolower $from]] $net {$name}"
    }
    return $lines
}

# The netlist with its comb couplings times kcomb, the other couplings of
# CL and CR times kwire, the latch's input on CL behind a gate source of
# in_cl_vt, and the added capacitors.
proc caext::prepare {text plan {added {}}} {
    variable source
    set netlist [read_netlist $text]
    set found [find $netlist [read_plan $plan]]
    set elements [dict get $netlist elements]
    set nets [dict get $found nets]
    set rewritten {}

    foreach {kind parameter} {combs kcomb wires kwire} {
        foreach index [dict get $found $kind] {
            set element [lindex $elements $index]
            set fields [dict get $element fields]
            lset fields 3 "{[dict get $element text]*$parameter}"
            dict set rewritten [dict get $element first] [list [dict get $element last] [join $fields]]
        }
    }

    # A finger that the layout draws as a device of its own gets the same
    # source, so the latch sees every finger moved alike.
    set sources {}
    foreach index [dict get $found cl_inputs] {
        set element [lindex $elements $index]
        lassign [cabudget::gate_step_lines [join [dict get $element fields]] $source "{$source}"] line sourceLine
        dict set rewritten [dict get $element first] [list [dict get $element last] $line]
        lappend sources $sourceLine
    }
    if {[llength [lsort -unique -nocase $sources]] != 1} {
        error "the gate sources of the latch's inputs on CL differ: [join [lsort -unique $sources] {; }]"
    }
    set sources [lrange $sources 0 0]
    set stepped [lindex [regexp -all -inline {\S+} [lindex $sources 0]] 2]
    if {[dict exists $nets [string tolower $stepped]]} {
        error "net $stepped of the gate source is already a net of the netlist"
    }
    set names [lmap element $elements {string tolower [dict get $element name]}]
    if {[string tolower V$source] in $names} {
        error "element V$source is already in the netlist"
    }
    set extra [list {*}$sources {*}[added_lines $added $nets]]
    foreach line [lrange $extra 1 end] {
        if {[string tolower [lindex $line 0]] in $names} {
            error "element [lindex $line 0] is already in the netlist"
        }
    }

    set out {}
    set lines [dict get $netlist lines]
    set ends [dict get $netlist ends]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {$index == $ends} {
            lappend out {*}$extra
        }
        if {[dict exists $rewritten $index]} {
            lassign [dict get $rewritten $index] last line
            lappend out $line
            set index $last
        } else {
            lappend out [lindex $lines $index]
        }
    }
    join $out \n
}

# SESSIONS

proc caext::check_parameters {parameters searched} {
    if {[catch {dict size $parameters}]} {
        error "the parameters are not a dict: $parameters"
    }
    dict for {name value} $parameters {
        if {![regexp {^[A-Za-z_]\w*$} $name]} {
            error "$name is not a parameter name"
        }
        if {![string is double -strict $value]} {
            error "parameter $name is not a number: $value"
        }
        if {$name in $searched} {
            error "parameter $name is set by the search itself"
        }
    }
}

# Parameters inside braces of the netlist's element lines
proc caext::netlist_parameters {text} {
    set names {}
    foreach line [ngspice::logical_lines $text] {
        foreach {- expression} [regexp -all -inline {\{([^\}]*)\}} $line] {
            foreach name [regexp -all -inline {[A-Za-z_]\w*} $expression] {
                lappend names [string tolower $name]
            }
        }
    }
    lsort -unique $names
}

# Capacitors added by prepare are 0 unless set, and half-comb trims 1. A
# parameter that the netlist does not use fails, so a misspelt name cannot
# pass as a run without it.
proc caext::corner_include {corner netlistPath parameters} {
    variable defaults
    variable source
    variable halves
    set text [ngspice::read_file $netlistPath netlist]
    set used [netlist_parameters $text]
    if {$source ni $used} {
        error "$netlistPath has no gate source $source, so it is no prepared netlist"
    }
    set values $defaults
    foreach line [ngspice::logical_lines $text] {
        if {[regexp -nocase {^Cadded_\S*\s+\S+\s+\S+\s+\{(\w+)\}$} $line -> name]} {
            dict set values $name 0
        }
    }
    foreach name [dict keys $halves] {
        if {$name in $used} {
            dict set values $name 1
        }
    }
    dict for {name value} $parameters {
        if {[string tolower $name] ni $used && $name ni [dict keys $defaults]} {
            error "parameter $name is not used by $netlistPath"
        }
    }
    set values [dict merge $values $parameters]
    set text [corners::header $corner [list $netlistPath]]
    append text ".param [join [lmap {name value} $values {string cat $name = $value}]]\n"
    return $text
}

# The deck's parts 1 and 3 instantiate the core subcircuit, which a flat
# netlist lacks, and ngspice expands the subcircuits of every .if branch
# before it picks one. The session therefore sources a copy without them.
proc caext::cell_deck {} {
    set text [ngspice::read_file $cabudget::mcDeck "Monte Carlo deck"]
    set lines {}
    set removed {}
    set skipping 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.if\s*\(\s*part\s*==\s*([0-9]+)\s*\)} $line -> part] && $part != 2} {
            lappend removed $part
            set skipping 1
            continue
        }
        if {$skipping} {
            if {[regexp -nocase {^\s*\.endif} $line]} {
                set skipping 0
            }
            continue
        }
        lappend lines $line
    }
    if {[lsort $removed] ne {1 3} || $skipping} {
        error "the Monte Carlo deck no longer holds parts 1 and 3 as closed .if blocks"
    }
    if {![llength [lsearch -all -regexp -nocase $lines {^X\S*\s.*\sUNSTAK_NAND8_CA_X1\s*$}]]} {
        error "the Monte Carlo deck does not instantiate UNSTAK_NAND8_CA_X1"
    }
    join $lines \n
}

proc caext::session_script {folder lines} {
    set original "source [file normalize $cabudget::mcDeck]"
    set index [lsearch -exact $lines $original]
    if {$index < 0} {
        error "the session does not source the Monte Carlo deck"
    }
    lset lines $index "source [file join [file normalize $folder] ca_mc_cell.sp]"
    join [list {set num_threads=1} {*}$lines quit] \n
}

proc caext::session {folder corner netlistPath parameters lines} {
    ngspice::run $folder [session_script $folder $lines]\n \
        [list corner.inc [corner_include $corner $netlistPath $parameters] ca_mc_cell.sp [cell_deck]]
}

# Time from CLK rising to CLKD rising, when the latch is enabled, in the
# second cycle of the deck with all inputs high.
proc caext::enable_time {folder corner netlistPath parameters} {
    variable enableGuess
    variable enableStep
    check_parameters $parameters {}
    set half [ngspice::threshold [dict get [corners::get $corner] vdd]]
    set stop [lindex [dict get [cabudget::mc_times $enableGuess] y] 1]
    set lines [list {*}[cabudget::deck_lines $enableGuess 0] "alterparam part=2" "alterparam cycles=2" \
        "alterparam held=0" reset "option reltol=1e-3" "save v(y) v(clk) v(xcell.clkd)" \
        "tran [format %.6g $enableStep] [format %.6g $stop] 0 [format %.6g $enableStep]" \
        "echo enable case cell" \
        "meas tran enable trig v(clk) val=$half rise=2 targ v(xcell.clkd) val=$half rise=2" \
        "echo enable end"]
    enable_from_log [session $folder $corner $netlistPath $parameters $lines]
}

proc caext::enable_from_log {log} {
    variable enableGuess
    cabudget::check_plots $log
    set results [ngspice::parse_log enable $log]
    ngspice::require $results cell enable
    set enable [dict get $results cell enable]
    if {$enable <= 0 || $enable >= $enableGuess} {
        error "enable time [format %.4g [expr {$enable * 1e9}]] ns lies outside CLK high of the enable run"
    }
    return $enable
}

# The budget's bisections of the gate offset of the latch's input on CL,
# for all inputs high and for A low, in one session.
proc caext::effective_margins {folder corner netlistPath parameters {enable {}}} {
    variable source
    check_parameters $parameters [list $source]
    if {$enable eq ""} {
        set enable [enable_time [file join $folder enable] $corner $netlistPath $parameters]
    }
    set vdd [dict get [corners::get $corner] vdd]
    set lines [list {*}[cabudget::deck_lines $enable 0] "alterparam part=2" \
        {*}[cabudget::cell_offset_lines $enable $vdd] "alterparam $source=0" "echo cell end"]
    margins_from_log [session [file join $folder margins] $corner $netlistPath $parameters $lines]
}

proc caext::margins_from_log {log} {
    set margins [signed_margins_from_log $log]
    set e8 [dict get $margins e8]
    set e7 [dict get $margins e7]
    if {$e8 <= 0 || $e7 >= 0} {
        error "the cell without offset reads wrongly: effective margins [cabudget::millivolts $e8] and\
            [cabudget::millivolts $e7] mV"
    }
    dict create e8 $e8 e7 $e7
}

# The bisected offsets whatever their sign. A cell that reads a vector
# wrongly without offset gives that vector's margin with the wrong sign.
proc caext::signed_margins_from_log {log} {
    cabudget::check_plots $log
    set results [ngspice::parse_log cell $log]
    ngspice::require $results {all_high a_low} offset
    dict create e8 [cabudget::check_offset [dict get $results all_high offset]] \
        e7 [cabudget::check_offset [dict get $results a_low offset]]
}

proc caext::signed_margins {folder corner netlistPath parameters enable} {
    variable source
    check_parameters $parameters [list $source]
    set vdd [dict get [corners::get $corner] vdd]
    set lines [list {*}[cabudget::deck_lines $enable 0] "alterparam part=2" \
        {*}[cabudget::cell_offset_lines $enable $vdd] "alterparam $source=0" "echo cell end"]
    signed_margins_from_log [session [file join $folder margins] $corner $netlistPath $parameters $lines]
}

# Each vector as one step of the bisection runs it, Y read at the same time.
proc caext::decision_lines {tp} {
    set reads [dict get [cabudget::mc_times $tp] y]
    set step [format %.6g $cabudget::mcStep]
    set lines {}
    foreach {label cycles held} {all_high 1 0 a_low 2 1} {
        set read [format %.6g [lindex $reads [expr {$cycles - 1}]]]
        lappend lines "alterparam cycles=$cycles" "alterparam held=$held" reset "option reltol=1e-3" \
            "tran $step $read 0 $step" {let y_read = v(y)[length(v(y)) - 1]} \
            "echo decide case $label" "print y_read" "destroy all"
    }
    return $lines
}

proc caext::decisions {folder corner netlistPath parameters {enable {}}} {
    check_parameters $parameters {}
    if {$enable eq ""} {
        set enable [enable_time [file join $folder enable] $corner $netlistPath $parameters]
    }
    set vdd [dict get [corners::get $corner] vdd]
    set lines [list {*}[cabudget::deck_lines $enable 0] "alterparam part=2" {*}[decision_lines $enable] \
        "echo decide end"]
    decisions_from_log [session [file join $folder decisions] $corner $netlistPath $parameters $lines] $vdd
}

# 1 where Y read correctly: 0 for all inputs high, 1 for A low
proc caext::decisions_from_log {log vdd} {
    cabudget::check_plots $log
    set results [ngspice::parse_log decide $log]
    ngspice::require $results {all_high a_low} y_read
    dict create all_high [cabudget::reads_correctly all_high [dict get $results all_high y_read] $vdd] \
        a_low [cabudget::reads_correctly a_low [dict get $results a_low y_read] $vdd]
}

# SCHEMATIC CHECK

# Largest difference of e8 and e7 between two results, failing beyond the
# agreement.
proc caext::agree {flat hierarchical} {
    variable agreement
    set difference 0.0
    foreach name {e8 e7} {
        set difference [expr {max($difference, abs([dict get $flat $name] - [dict get $hierarchical $name]))}]
    }
    if {$difference > $agreement} {
        error "the flattened and the hierarchical schematic differ by [cabudget::millivolts $difference] mV,\
            more than [cabudget::millivolts $agreement] mV"
    }
    return $difference
}

# user and system seconds of this process and its waited children
proc caext::core_seconds {} {
    set status [ngspice::read_file /proc/self/stat "process status"]
    set fields [split [string range $status [expr {[string last ")" $status] + 2}] end]]
    expr {[tcl::mathop::+ {*}[lrange $fields 11 14]] / double([exec getconf CLK_TCK])}
}

# Decisions with the offset a little inside and a little past each margin:
# inside, both vectors read correctly; past e8, all inputs high reads
# wrongly; past e7, A low does.
proc caext::probe_decisions {folder corner netlistPath parameters margins enable} {
    variable probe
    set found {}
    set expected {}
    foreach {label offset reads} [list \
        e8_inside [expr {[dict get $margins e8] - $probe}] {all_high 1 a_low 1} \
        e8_past [expr {[dict get $margins e8] + $probe}] {all_high 0 a_low 1} \
        e7_inside [expr {[dict get $margins e7] + $probe}] {all_high 1 a_low 1} \
        e7_past [expr {[dict get $margins e7] - $probe}] {all_high 1 a_low 0}] {
        set decided [decisions [file join $folder $label] $corner $netlistPath \
            [dict merge $parameters [list in_cl_vt [format %.6g $offset]]] $enable]
        if {$decided ne $reads} {
            error "with the offset $label the cell reads $decided, not $reads"
        }
        dict set found $label $decided
    }
    return $found
}

proc caext::check {corner k} {
    variable run
    variable cell
    variable schematic
    variable schematicPlan
    variable noted
    set folder [file join $run check_${corner}_k$k]
    file delete -force $folder
    file mkdir $folder

    # NETLISTS
    set text [ngspice::read_file $schematic "schematic netlist (make it with: make build/sch/$cell.spice)"]
    set flat [netlist::flat_text $text $cell]
    ngspice::write_file [file join $folder $cell.flat.spice] $flat
    set flatPath [file join $folder $cell.prepared.spice]
    ngspice::write_file $flatPath [prepare $flat [ngspice::read_file $schematicPlan "schematic comb plan"]]
    set hierarchicalPath [file join $folder $cell.steps.spice]
    ngspice::write_file $hierarchicalPath [cabudget::step_copy [cascale::scaled_netlist $text]]

    # MARGINS
    set parameters [list kcomb $k kwire 1]
    set enable [enable_time [file join $folder enable] $corner $flatPath $parameters]
    set started [clock milliseconds]
    set core [core_seconds]
    set margins [effective_margins [file join $folder flat] $corner $flatPath $parameters]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set core [expr {[core_seconds] - $core}]
    set budget [cabudget::cell_offsets [file join $folder hierarchical] $corner $hierarchicalPath $enable $k]
    set difference [agree $margins $budget]
    set decided [probe_decisions [file join $folder decisions] $corner $flatPath $parameters $margins $enable]

    set result [dict create corner $corner k $k enable $enable flat $margins hierarchical $budget \
        difference $difference decisions $decided wall $wall core $core \
        version [ngspice::version [ngspice::read_file [file join $folder flat margins ngspice.log] log]]]
    ngspice::write_file [file join $folder result.tcl] $result\n
    set rows [list flattened $margins hierarchical $budget]
    if {[dict exists $noted $corner $k]} {
        lappend rows "design note" [dict get $noted $corner $k]
    }
    puts "ca_extracted: $corner k $k enable [format %.4f [expr {$enable * 1e9}]] ns"
    foreach {label values} $rows {
        puts "ca_extracted: $label e8 [cabudget::millivolts [dict get $values e8]] mV\
            e7 [cabudget::millivolts [dict get $values e7]] mV"
    }
    puts "ca_extracted: largest difference [format %.4f [expr {$difference * 1e3}]] mV"
    dict for {label reads} $decided {
        puts "ca_extracted: decisions at $label: $reads"
    }
    puts "ca_extracted: one effective_margins call took [format %.1f $wall] s wall, [format %.1f $core] s core"
    puts "ca_extracted: wrote [file join $folder result.tcl]"
}

# HALF COMBS

# Plan name, netlist element and value in F of each half comb, by its trim
# parameter
proc caext::half_combs {text plan} {
    variable halves
    set netlist [read_netlist $text]
    set combs [read_plan $plan]
    set found [find $netlist $combs]
    set names [lmap comb $combs {dict get $comb capacitor}]
    set result {}
    dict for {parameter capacitor} $halves {
        set position [lsearch -exact $names $capacitor]
        if {$position < 0} {
            error "the plan has no half comb $capacitor"
        }
        set element [lindex [dict get $netlist elements] [lindex [dict get $found combs] $position]]
        dict set result $parameter [dict create capacitor $capacitor name [dict get $element name] \
            value [dict get $element value]]
    }
    return $result
}

# As prepare, with each half comb also times its trim parameter
proc caext::prepare_halves {text plan {added {}}} {
    set lines [split [prepare $text $plan $added] \n]
    dict for {parameter half} [half_combs $text $plan] {
        set name [dict get $half name]
        set matches {}
        set index 0
        foreach line $lines {
            if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $name]} {
                lappend matches $index
            }
            incr index
        }
        if {[llength $matches] != 1} {
            error "half comb $name appears [llength $matches] times in the prepared netlist"
        }
        set index [lindex $matches 0]
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[llength $fields] != 4 || ![regexp {^\{(.*)\*kcomb\}$} [lindex $fields 3] -> value]} {
            error "half comb $name is not scaled by kcomb: [lindex $lines $index]"
        }
        lset fields 3 "{$value*kcomb*$parameter}"
        lset lines $index [join $fields]
    }
    join $lines \n
}

# DESIGNS AND SIGMAS

# Netlist and comb plan that a design is read from. CA_EXTRACTED names
# another extracted netlist, such as a copy whose replica nets carry the
# schematic's names.
proc caext::design_sources {design environment} {
    variable schematic
    variable schematicPlan
    variable extracted
    variable extractedPlan
    switch -- $design {
        schematic {
            return [list $schematic $schematicPlan]
        }
        extracted {
            if {[dict exists $environment CA_EXTRACTED]} {
                return [list [file normalize [dict get $environment CA_EXTRACTED]] $extractedPlan]
            }
            return [list $extracted $extractedPlan]
        }
    }
    error "design must be schematic or extracted: $design"
}

# Flat netlist text and comb plan of the schematic or of the extracted cell
proc caext::design_netlist {design} {
    variable cell
    lassign [design_sources $design [array get ::env]] netlistPath planPath
    if {$design eq "schematic"} {
        set text [ngspice::read_file $netlistPath "schematic netlist (make it with: make build/sch/$cell.spice)"]
        return [list [netlist::flat_text $text $cell] [ngspice::read_file $planPath "schematic comb plan"]]
    }
    list [ngspice::read_file $netlistPath "extracted netlist (make it with: make extract)"] \
        [ngspice::read_file $planPath "comb plan of the layout (make it with: make extract)"]
}

proc caext::check_designs {designs} {
    if {![llength $designs]} {
        error "no design to run"
    }
    foreach design $designs {
        if {$design ni {schematic extracted}} {
            error "design must be schematic or extracted: $design"
        }
    }
    if {[llength [lsort -unique $designs]] != [llength $designs]} {
        error "a design is named twice: $designs"
    }
}

# CA_SIGMAS names another sigma file, for runs before the budget's file lands.
proc caext::sigma_path {environment} {
    if {[dict exists $environment CA_SIGMAS]} {
        return [file normalize [dict get $environment CA_SIGMAS]]
    }
    return $cabudget::sigmaFile
}

# The sigmas and the first line of their file, which names the run that
# wrote them
proc caext::read_sigma_file {path} {
    set sigmas [cabudget::read_sigmas $path]
    set first [string trim [lindex [split [ngspice::read_file $path "sigma file"] \n] 0]]
    dict create path $path sigmas $sigmas source [string trimleft $first "# "]
}

# FIGURES

# Margins in sigma and predicted miss rates of one point. Each term takes
# the larger of its hand and Monte Carlo sigma, as cabudget::sigma does.
# The one-low rate counts every one-low vector given the latch offset, as
# the budget does, and an e8 of 1 V leaves all inputs high out of it.
proc caext::point_figures {sigmas corner k e8 e7} {
    variable oneLowVectors
    foreach value [list $e8 $e7] {
        if {![string is double -strict $value]} {
            error "effective margin is not a number: $value"
        }
    }
    set sigma8 [cabudget::sigma $sigmas $corner $k all_high]
    set sigma7 [cabudget::sigma $sigmas $corner $k a_low]
    set difference8 [cabudget::larger_sigma $sigmas $corner $k d8]
    set difference7 [cabudget::larger_sigma $sigmas $corner $k d7]
    set offset [cabudget::larger_sigma $sigmas $corner $k offset]
    set m8 [expr {$e8 / $sigma8}]
    set m7 [expr {-$e7 / $sigma7}]
    dict create sigma8 $sigma8 sigma7 $sigma7 m8 $m8 m7 $m7 worst [expr {min($m8, $m7)}] \
        limit [expr {$m8 <= $m7 ? "all_high" : "one_low"}] \
        miss8 [cabudget::tail $e8 $sigma8] \
        miss7 [cabudget::miss_rate 1.0 $e7 $difference8 $difference7 $offset $oneLowVectors] \
        miss [cabudget::miss_rate $e8 $e7 $difference8 $difference7 $offset $oneLowVectors]
}

proc caext::meets {worst {target {}}} {
    if {$target eq ""} {
        set target $caext::target
    }
    expr {$worst >= $target}
}

# The row with the least worst margin, the first of equal ones
proc caext::worst_row {rows} {
    if {![llength $rows]} {
        error "no point to choose from"
    }
    set chosen [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[dict get $row worst] < [dict get $chosen worst]} {
            set chosen $row
        }
    }
    return $chosen
}

# JOBS

proc caext::job_path {folder name suffix} {
    file join $folder jobs $name.$suffix
}

# CA_MARGINS_JOBS, when set, gives the number of jobs at once.
proc caext::job_limit {environment} {
    variable parallel
    ngspice::job_limit $environment CA_MARGINS_JOBS $parallel
}

proc caext::write_job {folder name corner netlistPath parameters} {
    check_parameters $parameters {}
    ngspice::write_file [job_path $folder $name in] \
        [dict create corner $corner netlist $netlistPath parameters $parameters]\n
}

# One margin run as NAME.in of the folder describes it. A margin with the
# wrong sign is kept, because a point that reads wrongly is a miss with its
# figures.
proc caext::job {folder name} {
    set input [ngspice::read_result [job_path $folder $name in] $name]
    foreach key {corner netlist parameters} {
        if {![dict exists $input $key]} {
            error "job $name has no $key"
        }
    }
    set corner [dict get $input corner]
    set path [dict get $input netlist]
    set parameters [dict get $input parameters]
    set run [file join $folder runs $name]
    set started [clock milliseconds]
    set core [core_seconds]
    set enable [enable_time [file join $run enable] $corner $path $parameters]
    set margins [signed_margins $run $corner $path $parameters $enable]
    set log [ngspice::read_file [file join $run margins ngspice.log] log]
    set result [dict merge $margins [dict create enable $enable \
        wall [expr {([clock milliseconds] - $started) / 1000.0}] core [expr {[core_seconds] - $core}] \
        version [ngspice::version $log]]]
    ngspice::write_file [job_path $folder $name tcl] $result\n
}

proc caext::job_result {folder name} {
    set result [ngspice::read_result [job_path $folder $name tcl] $name]
    foreach key {e8 e7 enable wall core version} {
        if {![dict exists $result $key]} {
            error "result of job $name has no $key"
        }
    }
    foreach key {e8 e7 enable wall core} {
        if {![string is double -strict [dict get $result $key]]} {
            error "$key of job $name is not a number: [dict get $result $key]"
        }
    }
    return $result
}

# Each job is a process of this script.
proc caext::run_jobs {folder names} {
    variable script
    set jobs {}
    foreach name $names {
        lappend jobs $name {}
    }
    ngspice::run_jobs $jobs [job_limit [array get ::env]] [list [info nameofexecutable] $script job $folder]
}

# MARGIN TABLE

# The extracted cell with the other couplings of CL and CR as extracted and
# halved, and the flattened schematic, which has none, once.
proc caext::table_points {designs} {
    variable marginCorners
    variable marginScales
    variable wireScales
    check_designs $designs
    set points {}
    foreach corner $marginCorners {
        foreach k $marginScales {
            if {"extracted" in $designs} {
                foreach kwire $wireScales {
                    lappend points [dict create design extracted corner $corner k $k kwire $kwire]
                }
            }
            if {"schematic" in $designs} {
                lappend points [dict create design schematic corner $corner k $k kwire 1]
            }
        }
    }
    return $points
}

proc caext::point_name {point} {
    join [lmap key {design corner k kwire} {dict get $point $key}] -
}

proc caext::margin_table {designs} {
    variable marginRun
    check_designs $designs
    set folder [file join $marginRun table]
    set inputs {}
    foreach design $designs {
        lassign [design_netlist $design] text plan
        dict set inputs $design [list [prepare $text $plan] [half_combs $text $plan]]
    }
    set commit [cabudget::commit]
    file delete -force $folder
    set paths {}
    set halfCombs {}
    dict for {design input} $inputs {
        lassign $input text half
        set path [file join $folder netlists $design.spice]
        ngspice::write_file $path $text
        dict set paths $design $path
        dict set halfCombs $design $half
    }
    set names {}
    foreach point [table_points $designs] {
        set name [point_name $point]
        write_job $folder $name [dict get $point corner] [dict get $paths [dict get $point design]] \
            [list kcomb [dict get $point k] kwire [dict get $point kwire]]
        lappend names $name
    }
    set sources {}
    foreach design $designs {
        set paths [design_sources $design [array get ::env]]
        dict set sources $design [list {*}$paths \
            [clock format [file mtime [lindex $paths 0]] -format "%Y-%m-%d %H:%M" -gmt 1]]
    }
    ngspice::write_file [file join $folder setup.tcl] \
        [dict create designs $designs commit $commit netlists $paths sources $sources halves $halfCombs]\n
    run_jobs $folder $names
}

# The table's points with their figures, and every trim that has run
proc caext::assemble {sigmaPath} {
    variable marginRun
    variable target
    set folder [file join $marginRun table]
    set setup [ngspice::read_result [file join $folder setup.tcl] setup]
    foreach key {designs commit netlists sources halves} {
        if {![dict exists $setup $key]} {
            error "the margin table's setup has no $key"
        }
    }
    set sigmaFile [read_sigma_file $sigmaPath]
    set rows {}
    foreach point [table_points [dict get $setup designs]] {
        set result [job_result $folder [point_name $point]]
        set figures [point_figures [dict get $sigmaFile sigmas] [dict get $point corner] [dict get $point k] \
            [dict get $result e8] [dict get $result e7]]
        lappend rows [dict merge $point $result $figures]
    }
    set trims {}
    foreach path [glob -nocomplain -directory $marginRun trim_*/result.tcl] {
        set trim [read_trim $path]
        lappend trims [list [lsearch {extracted schematic} [dict get $trim design]] [expr {-[dict get $trim kwire]}] \
            [dict get $trim mode] $trim]
    }
    set trims [lmap entry [lsort -index 0 -integer [lsort -index 1 -real [lsort -index 2 $trims]]] {lindex $entry 3}]
    dict create commit [dict get $setup commit] sigma_file $sigmaPath sigma_source [dict get $sigmaFile source] \
        target $target designs [dict get $setup designs] netlists [dict get $setup netlists] \
        sources [dict get $setup sources] halves [dict get $setup halves] points $rows trims $trims
}

# The result file, checked for every point of its designs with every figure
proc caext::read_margins {path} {
    set result [ngspice::read_file $path "margin result"]
    if {[catch {dict size $result}]} {
        error "margin result $path is not a dict"
    }
    foreach key {commit sigma_file sigma_source target designs points trims} {
        if {![dict exists $result $key]} {
            error "margin result $path has no $key"
        }
    }
    if {![string is double -strict [dict get $result target]]} {
        error "the target of $path is not a number: [dict get $result target]"
    }
    set expected [lmap point [table_points [dict get $result designs]] {point_name $point}]
    set seen {}
    foreach row [dict get $result points] {
        if {[catch {dict size $row}]} {
            error "a point of $path is not a dict: $row"
        }
        foreach key {design corner k kwire e8 e7 enable core sigma8 sigma7 m8 m7 worst limit miss8 miss7 miss} {
            if {![dict exists $row $key]} {
                error "a point of $path has no $key: $row"
            }
        }
        set name [point_name $row]
        foreach key {k kwire e8 e7 enable core sigma8 sigma7 m8 m7 worst miss8 miss7 miss} {
            if {![string is double -strict [dict get $row $key]]} {
                error "$key of point $name in $path is not a number: [dict get $row $key]"
            }
        }
        if {$name ni $expected} {
            error "$path holds point $name, which is not a point of the table"
        }
        if {$name in $seen} {
            error "$path holds point $name twice"
        }
        lappend seen $name
    }
    foreach name $expected {
        if {$name ni $seen} {
            error "margin result $path has no point $name"
        }
    }
    foreach trim [dict get $result trims] {
        check_trim $trim $path
    }
    return $result
}

# Points of one design, with the verdict on the target
# Figures of one point of a margin result where its lower margin falls
# short of the result's target, else nothing
proc caext::shortfall {result design corner k {kwire 1}} {
    foreach row [dict get $result points] {
        if {[dict get $row design] ne $design || [dict get $row corner] ne $corner
            || [dict get $row k] != $k || [dict get $row kwire] != $kwire} continue
        if {[dict get $row worst] >= [dict get $result target]} {
            return {}
        }
        return [format "e8 %.2f mV, e7 %.2f mV, %.2f sigma, cell miss rate %.2e" [expr {[dict get $row e8] * 1e3}] \
            [expr {[dict get $row e7] * 1e3}] [dict get $row worst] [dict get $row miss]]
    }
    error "no point $design $corner k = $k kwire = $kwire in the margin result"
}

proc caext::design_verdict {result design} {
    set rows [lmap row [dict get $result points] {
        if {[dict get $row design] ne $design} continue
        set row
    }]
    set misses [lmap row $rows {
        if {[meets [dict get $row worst] [dict get $result target]]} continue
        set row
    }]
    dict create rows $rows worst [worst_row $rows] misses $misses meets [expr {![llength $misses]}]
}

# TRIM SEARCH

# Each point's e8 and e7 from an evaluation, checked
proc caext::trim_values {values sigmas} {
    foreach point [dict keys $sigmas] {
        foreach name {e8 e7} {
            if {![dict exists $values $point $name]} {
                error "the trim evaluation has no $name at $point"
            }
            if {![string is double -strict [dict get $values $point $name]]} {
                error "$name at $point of the trim evaluation is not a number: [dict get $values $point $name]"
            }
        }
    }
    return $values
}

# Worst margin in sigma over the points
proc caext::trim_worst {values sigmas} {
    set worst {}
    dict for {point sigma} $sigmas {
        foreach margin [list [expr {[dict get $values $point e8] / [dict get $sigma sigma8]}] \
            [expr {-[dict get $values $point e7] / [dict get $sigma sigma7]}]] {
            if {$worst eq "" || $margin < $worst} {
                set worst $margin
            }
        }
    }
    return $worst
}

# Change of each margin per fF of each half comb, {high low} by point and
# margin
proc caext::trim_slopes {base upHigh upLow step} {
    set slopes {}
    dict for {point margins} $base {
        foreach name {e8 e7} {
            set value [dict get $margins $name]
            dict set slopes $point $name [list [expr {([dict get $upHigh $point $name] - $value) / $step}] \
                [expr {([dict get $upLow $point $name] - $value) / $step}]]
        }
    }
    return $slopes
}

# Slopes corrected along a simulated move (Broyden's update), so that the
# model meets the margins found at the end of the move and keeps its slopes
# across it
proc caext::trim_update {slopes values moved moveHigh moveLow} {
    set length [expr {$moveHigh * $moveHigh + $moveLow * $moveLow}]
    if {$length <= 0} {
        return $slopes
    }
    dict for {point margins} $values {
        foreach name {e8 e7} {
            lassign [dict get $slopes $point $name] perHigh perLow
            set miss [expr {[dict get $moved $point $name] - [dict get $margins $name]
                - $perHigh * $moveHigh - $perLow * $moveLow}]
            dict set slopes $point $name [list [expr {$perHigh + $miss * $moveHigh / $length}] \
                [expr {$perLow + $miss * $moveLow / $length}]]
        }
    }
    return $slopes
}

# Every margin in sigma as {base perHigh perLow}, linear in the moves of
# the half combs in fF
proc caext::trim_model {values slopes sigmas} {
    set rows {}
    dict for {point sigma} $sigmas {
        foreach name {e8 e7} sign {1.0 -1.0} scale [list [dict get $sigma sigma8] [dict get $sigma sigma7]] {
            lassign [dict get $slopes $point $name] perHigh perLow
            lappend rows [list [expr {$sign * [dict get $values $point $name] / $scale}] \
                [expr {$sign * $perHigh / $scale}] [expr {$sign * $perLow / $scale}]]
        }
    }
    return $rows
}

proc caext::model_least {rows high low} {
    set least {}
    foreach row $rows {
        lassign $row base perHigh perLow
        set margin [expr {$base + $perHigh * $high + $perLow * $low}]
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    return $least
}

proc caext::determinant {a b c} {
    lassign $a a1 a2 a3
    lassign $b b1 b2 b3
    lassign $c c1 c2 c3
    expr {$a1 * ($b2 * $c3 - $b3 * $c2) - $a2 * ($b1 * $c3 - $b3 * $c1) + $a3 * ($b1 * $c2 - $b2 * $c1)}
}

# x and y where three planes x*a + y*b + t*c = d meet, or nothing
proc caext::meeting_point {one two three} {
    set rows [list $one $two $three]
    set columns {}
    foreach index {0 1 2 3} {
        lappend columns [lmap row $rows {lindex $row $index}]
    }
    lassign $columns a b c d
    set whole [determinant $a $b $c]
    if {abs($whole) < 1e-12} {
        return {}
    }
    list [expr {[determinant $d $b $c] / $whole}] [expr {[determinant $a $d $c] / $whole}]
}

# x and y where two lines x*a + y*b = c meet, or nothing
proc caext::crossing {one two} {
    lassign $one a1 b1 c1
    lassign $two a2 b2 c2
    set whole [expr {$a1 * $b2 - $a2 * $b1}]
    if {abs($whole) < 1e-12} {
        return {}
    }
    list [expr {($c1 * $b2 - $c2 * $b1) / $whole}] [expr {($a1 * $c2 - $a2 * $c1) / $whole}]
}

proc caext::inside_box {high low box slack} {
    lassign $box highMin highMax lowMin lowMax
    expr {$high >= $highMin - $slack && $high <= $highMax + $slack
        && $low >= $lowMin - $slack && $low <= $lowMax + $slack}
}

# The move {high low least} within the box {highMin highMax lowMin lowMax}
# that maximizes the least modelled margin. The optimum of this linear
# program lies where three of its planes meet, so every such point in the
# box is tried. Where the optimum is not a single point, the shortest move
# to it is taken, on the corners of the region where every margin reaches
# the optimum, cut along both axes, so that a flat model stays put.
proc caext::maximin {rows box} {
    lassign $box highMin highMax lowMin lowMax
    if {$highMin > 0 || $highMax < 0 || $lowMin > 0 || $lowMax < 0} {
        error "the trim box does not hold the current point: $box"
    }
    set slack 1e-9

    # BEST LEAST MARGIN
    set planes {}
    foreach row $rows {
        lassign $row base perHigh perLow
        lappend planes [list [expr {-$perHigh}] [expr {-$perLow}] 1.0 $base]
    }
    lappend planes [list 1.0 0.0 0.0 $highMax] [list -1.0 0.0 0.0 [expr {-$highMin}]] \
        [list 0.0 1.0 0.0 $lowMax] [list 0.0 -1.0 0.0 [expr {-$lowMin}]]
    set best [model_least $rows 0.0 0.0]
    set count [llength $planes]
    for {set first 0} {$first < $count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            for {set third [expr {$second + 1}]} {$third < $count} {incr third} {
                set point [meeting_point [lindex $planes $first] [lindex $planes $second] [lindex $planes $third]]
                if {[llength $point] && [inside_box {*}$point $box $slack]} {
                    set best [expr {max($best, [model_least $rows {*}$point])}]
                }
            }
        }
    }

    # SHORTEST MOVE
    set floor [expr {$best - 1e-6}]
    set lines [list {1.0 0.0 0.0} {0.0 1.0 0.0} [list 1.0 0.0 $highMin] [list 1.0 0.0 $highMax] \
        [list 0.0 1.0 $lowMin] [list 0.0 1.0 $lowMax]]
    foreach row $rows {
        lassign $row base perHigh perLow
        lappend lines [list $perHigh $perLow [expr {$floor - $base}]]
    }
    set chosen {}
    set count [llength $lines]
    for {set first 0} {$first < $count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            set point [crossing [lindex $lines $first] [lindex $lines $second]]
            if {![llength $point] || ![inside_box {*}$point $box $slack]} {
                continue
            }
            lassign $point high low
            set high [expr {$high == 0 ? 0.0 : min(max($high, $highMin), $highMax)}]
            set low [expr {$low == 0 ? 0.0 : min(max($low, $lowMin), $lowMax)}]
            set least [model_least $rows $high $low]
            if {$least < $floor - 1e-6} {
                continue
            }
            set length [expr {abs($high) + abs($low)}]
            if {$chosen eq "" || $length < [lindex $chosen 3] - $slack} {
                set chosen [list $high $low $least $length]
            }
        }
    }
    if {$chosen eq ""} {
        error "the trim model has no move that reaches its own optimum"
    }
    lrange $chosen 0 2
}

# The model's best move in mode split, where the half combs trade
# capacitance and keep their sum, or free
proc caext::trim_move {rows high low trust mode} {
    variable trimFloor
    if {$mode eq "free"} {
        return [maximin $rows [list [expr {max(-$trust, $trimFloor - $high)}] $trust \
            [expr {max(-$trust, $trimFloor - $low)}] $trust]]
    }
    set along [lmap row $rows {
        lassign $row base perHigh perLow
        list $base [expr {$perHigh - $perLow}] 0.0
    }]
    lassign [maximin $along [list [expr {max(-$trust, $trimFloor - $high)}] \
        [expr {min($trust, $low - $trimFloor)}] 0.0 0.0]] move - least
    list $move [expr {$move == 0 ? 0.0 : -$move}] $least
}

# Half combs, in fF, that maximize the worst margin in sigma over the
# points of sigmas. evaluate is called with both half combs and returns
# e8 and e7 by point. In mode split the sum of the half combs stays as it
# starts, so that CR keeps as much comb as CL; in mode free both move. The
# slopes come from one step of each half comb at the start and are
# corrected after every move. Each step takes the model's best move within
# a trust box, and the move is kept only when the simulated worst margin
# improves; otherwise the box halves. A kept move that used the whole box
# doubles it, up to trimReach. The search ends when the best move lies
# within the tolerance, gains less than trimGain on the model, or the box
# shrinks below the tolerance.
proc caext::trim_search {evaluate sigmas start {mode split}} {
    variable trimStep
    variable trimTrust
    variable trimReach
    variable trimTolerance
    variable trimGain
    variable trimSteps
    variable trimFloor
    if {$mode ni {split free}} {
        error "trim mode must be split or free: $mode"
    }
    if {[llength $start] != 2} {
        error "the trim starts from two half combs: $start"
    }
    foreach value $start {
        if {![string is double -strict $value] || $value <= $trimFloor} {
            error "half comb $value fF is not a capacitance above $trimFloor fF"
        }
    }
    if {![dict size $sigmas]} {
        error "no point to trim on"
    }
    lassign $start high low
    set values [trim_values [{*}$evaluate $high $low] $sigmas]
    set worst [trim_worst $values $sigmas]
    set history [list [list $high $low $worst]]
    set upHigh [trim_values [{*}$evaluate [expr {$high + $trimStep}] $low] $sigmas]
    set upLow [trim_values [{*}$evaluate $high [expr {$low + $trimStep}]] $sigmas]
    set slopes [trim_slopes $values $upHigh $upLow $trimStep]
    set startSlopes $slopes
    set startValues $values
    set startWorst $worst
    set trust $trimTrust
    set steps 0
    while 1 {
        lassign [trim_move [trim_model $values $slopes $sigmas] $high $low $trust $mode] moveHigh moveLow predicted
        if {max(abs($moveHigh), abs($moveLow)) <= $trimTolerance} {
            set end "the best move lies within $trimTolerance fF"
            break
        }
        if {$predicted - $worst < $trimGain} {
            set end "the best move gains less than $trimGain sigma on the model"
            break
        }
        if {[incr steps] > $trimSteps} {
            error "trim search undecided after $trimSteps steps"
        }
        set nextHigh [expr {$high + $moveHigh}]
        set nextLow [expr {$low + $moveLow}]
        set nextValues [trim_values [{*}$evaluate $nextHigh $nextLow] $sigmas]
        set nextWorst [trim_worst $nextValues $sigmas]
        lappend history [list $nextHigh $nextLow $nextWorst]
        set slopes [trim_update $slopes $values $nextValues $moveHigh $moveLow]
        if {$nextWorst > $worst} {
            set high $nextHigh
            set low $nextLow
            set values $nextValues
            set worst $nextWorst
            if {max(abs($moveHigh), abs($moveLow)) >= 0.99 * $trust} {
                set trust [expr {min(2.0 * $trust, $trimReach)}]
            }
        } else {
            set trust [expr {$trust / 2.0}]
            if {$trust < $trimTolerance} {
                set end "no move of more than $trimTolerance fF improved the worst margin"
                break
            }
        }
    }
    dict create mode $mode high $high low $low worst $worst values $values start [list {*}$start] \
        start_worst $startWorst start_values $startValues slopes $startSlopes history $history steps $steps end $end
}

# TRIM RUNS

proc caext::trim_folder {design kwire mode} {
    variable marginRun
    file join $marginRun trim_${design}_w${kwire}_$mode
}

# Margins at every trim point with the half combs at high and low fF, as
# one batch of jobs
proc caext::trim_evaluate {context high low} {
    variable trimLog
    set folder [dict get $context folder]
    set index [expr {[llength $trimLog] + 1}]
    set parameters [list kwire [dict get $context kwire] \
        khigh [format %.6g [expr {$high / [dict get $context high]}]] \
        klow [format %.6g [expr {$low / [dict get $context low]}]]]
    set names {}
    foreach point [dict get $context points] {
        lassign $point corner k
        set name [format "e%02d-%s-%s" $index $corner $k]
        write_job $folder $name $corner [dict get $context netlist] [list kcomb $k {*}$parameters]
        lappend names $name
    }
    run_jobs $folder $names
    set values {}
    set core 0.0
    foreach point [dict get $context points] name $names {
        set result [job_result $folder $name]
        dict set values $point [dict create e8 [dict get $result e8] e7 [dict get $result e7]]
        set core [expr {$core + [dict get $result core]}]
    }
    lappend trimLog [dict create high $high low $low values $values core $core]
    return $values
}

# The trim of one design at one kwire, from the drawn half combs or from
# start, in fF
proc caext::trim {design kwire mode sigmaPath {start {}}} {
    variable marginCorners
    variable marginScales
    variable trimLog
    check_designs [list $design]
    if {![string is double -strict $kwire] || $kwire <= 0} {
        error "kwire must be a positive number: $kwire"
    }
    if {$mode ni {split free}} {
        error "trim mode must be split or free: $mode"
    }
    set folder [trim_folder $design $kwire $mode]
    lassign [design_netlist $design] text plan
    set halfCombs [half_combs $text $plan]
    set prepared [prepare_halves $text $plan]
    set sigmaFile [read_sigma_file $sigmaPath]
    set sigmas {}
    foreach corner $marginCorners {
        foreach k $marginScales {
            dict set sigmas [list $corner $k] [dict create \
                sigma8 [cabudget::sigma [dict get $sigmaFile sigmas] $corner $k all_high] \
                sigma7 [cabudget::sigma [dict get $sigmaFile sigmas] $corner $k a_low]]
        }
    }
    set drawn [list [expr {[dict get $halfCombs khigh value] * 1e15}] [expr {[dict get $halfCombs klow value] * 1e15}]]
    if {$start eq ""} {
        set start $drawn
    }
    set commit [cabudget::commit]
    set netlistPath [lindex [design_sources $design [array get ::env]] 0]
    set source [list [project_path $netlistPath] \
        [clock format [file mtime $netlistPath] -format "%Y-%m-%d %H:%M" -gmt 1]]
    file delete -force $folder
    set path [file join $folder netlists halves.spice]
    ngspice::write_file $path $prepared
    set context [dict create folder $folder netlist $path kwire $kwire high [lindex $drawn 0] \
        low [lindex $drawn 1] points [dict keys $sigmas]]
    set trimLog {}
    set started [clock milliseconds]
    set search [trim_search [list caext::trim_evaluate $context] $sigmas $start $mode]
    set core 0.0
    foreach evaluation $trimLog {
        set core [expr {$core + [dict get $evaluation core]}]
    }
    set result [dict merge $search [dict create design $design kwire $kwire commit $commit source $source \
        sigma_file $sigmaPath sigma_source [dict get $sigmaFile source] sigmas $sigmas drawn $drawn \
        names [list [dict get $halfCombs khigh name] [dict get $halfCombs klow name]] \
        evaluations [llength $trimLog] calls [expr {[llength $trimLog] * [dict size $sigmas]}] \
        wall [expr {([clock milliseconds] - $started) / 1000.0}] core $core]]
    ngspice::write_file [file join $folder result.tcl] $result\n
    return $result
}

proc caext::check_trim {trim path} {
    if {[catch {dict size $trim}]} {
        error "a trim of $path is not a dict"
    }
    foreach key {design kwire mode commit sigma_file sigma_source sigmas drawn start high low worst start_worst values
        start_values slopes history steps end evaluations calls core} {
        if {![dict exists $trim $key]} {
            error "a trim of $path has no $key"
        }
    }
    foreach key {kwire high low worst start_worst core} {
        if {![string is double -strict [dict get $trim $key]]} {
            error "$key of a trim of $path is not a number: [dict get $trim $key]"
        }
    }
    foreach key {drawn start} {
        if {[llength [dict get $trim $key]] != 2} {
            error "$key of a trim of $path is not two half combs: [dict get $trim $key]"
        }
    }
    foreach key {values start_values} {
        trim_values [dict get $trim $key] [dict get $trim sigmas]
    }
    dict for {point sigma} [dict get $trim sigmas] {
        foreach name {e8 e7} {
            if {![dict exists $trim slopes $point $name] || [llength [dict get $trim slopes $point $name]] != 2} {
                error "a trim of $path has no slopes of $name at $point"
            }
        }
    }
    return $trim
}

proc caext::read_trim {path} {
    set trim [ngspice::read_file $path "trim result"]
    check_trim $trim $path
}

# REPORT

# The sigma file by its path under the project and its first line. A test
# case stands in only until the budget's file lands, and then every figure
# in sigma is a placeholder.
proc caext::sigma_words {path source} {
    set shown [project_path $path]
    set words "$shown (\"$source\")"
    if {[string match tests/cases/* $shown]} {
        append words ", a test case and not a budget run, so every figure in sigma is a placeholder"
    }
    return $words
}

proc caext::project_path {path} {
    variable root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc caext::source_words {result} {
    if {![dict exists $result sources]} {
        return {}
    }
    set words {}
    dict for {design paths} [dict get $result sources] {
        lassign $paths netlistPath planPath written
        append words " The [expr {$design eq "extracted" ? "extracted cell" : "schematic"}] was read from\
            [project_path $netlistPath] (written $written UTC) with the comb plan [project_path $planPath]."
    }
    return $words
}

proc caext::sigma_text {value} {
    format %.2f $value
}

proc caext::femtofarads {value} {
    format %.3f $value
}

proc caext::verdict_text {worst target} {
    expr {[meets $worst $target] ? "yes" : "**miss**"}
}

proc caext::corner_k {row} {
    return "[dict get $row corner] | [dict get $row k]"
}

proc caext::schematic_row {result corner k} {
    foreach row [dict get $result points] {
        if {[dict get $row design] eq "schematic" && [dict get $row corner] eq $corner && [dict get $row k] eq $k} {
            return $row
        }
    }
    return {}
}

proc caext::margin_cells {row} {
    list [cabudget::millivolts [dict get $row e8]] [sigma_text [dict get $row m8]] \
        [cabudget::rate_text [dict get $row miss8]] [cabudget::millivolts [dict get $row e7]] \
        [sigma_text [dict get $row m7]] [cabudget::rate_text [dict get $row miss7]] \
        [cabudget::rate_text [dict get $row miss]]
}

proc caext::row_words {row} {
    set words "[dict get $row corner], k = [dict get $row k]"
    if {[dict get $row design] eq "extracted"} {
        append words ", kwire = [dict get $row kwire]"
    }
    return $words
}

proc caext::miss_lines {verdict target} {
    set lines {}
    foreach row [dict get $verdict misses] {
        set wrong {}
        if {[dict get $row e8] <= 0} {
            lappend wrong "all inputs high"
        }
        if {[dict get $row e7] >= 0} {
            lappend wrong "A low"
        }
        set note [expr {[llength $wrong] ? " Without mismatch the cell reads [join $wrong { and }] wrongly." : ""}]
        lappend lines "- [row_words $row]: e8 [cabudget::millivolts [dict get $row e8]] mV\
            ([sigma_text [dict get $row m8]] sigma), e7 [cabudget::millivolts [dict get $row e7]] mV\
            ([sigma_text [dict get $row m7]] sigma), predicted cell miss rate\
            [cabudget::rate_text [dict get $row miss]].$note"
    }
    return $lines
}

# A trim whose half combs differ from those of the table's netlist ran on
# an earlier drawing.
proc caext::trim_drawing_text {trim halves} {
    set design [dict get $trim design]
    if {![dict exists $halves $design]} {
        return {}
    }
    set table [list [expr {[dict get $halves $design khigh value] * 1e15}] \
        [expr {[dict get $halves $design klow value] * 1e15}]]
    foreach mine [dict get $trim drawn] theirs $table {
        if {abs($mine - $theirs) > 1e-4} {
            return "This trim ran on an earlier netlist, whose half combs differ from the\
                [femtofarads [lindex $table 0]] and [femtofarads [lindex $table 1]] fF of the table's."
        }
    }
    return {}
}

proc caext::trim_lines {trim target {halves {}}} {
    variable drawingStep
    lassign [dict get $trim names] highName lowName
    lassign [dict get $trim drawn] drawnHigh drawnLow
    lassign [dict get $trim start] startHigh startLow
    set design [dict get $trim design]
    set lines {}
    set mode [dict get $trim mode]
    lappend lines "### [expr {$design eq "extracted" ? "Extracted cell" : "Flattened schematic"}], kwire =\
        [dict get $trim kwire], [expr {$mode eq "split" ? "split at a fixed sum" : "both half combs free"}]" ""
    set from [expr {[dict get $trim start] eq [dict get $trim drawn] ? "the drawn values" :
        "[femtofarads $startHigh] and [femtofarads $startLow] fF"}]
    set read [expr {[dict exists $trim source] ? " on [lindex [dict get $trim source] 0] (written\
        [lindex [dict get $trim source] 1] UTC)" : ""}]
    lappend lines [string trimright "The half combs are $highName (xcore.Chigh, [femtofarads $drawnHigh] fF in the netlist) and\
        $lowName (xcore.Clow, [femtofarads $drawnLow] fF). The search started from $from, ran\
        [dict get $trim evaluations] evaluations of four points ([dict get $trim calls] margin runs,\
        [format %.1f [expr {[dict get $trim core] / 60.0}]] core-minutes)$read on commit [dict get $trim commit],\
        with the sigmas of [sigma_words [dict get $trim sigma_file] [dict get $trim sigma_source]]. It ended\
        because [dict get $trim end]. Chigh_dummy keeps its value. [trim_drawing_text $trim $halves]"] ""
    lappend lines "| Half comb | In the netlist (fF) | Trimmed (fF) | Change (fF) | Trimmed / netlist |" \
        "| --- | ---: | ---: | ---: | ---: |"
    foreach name [list $highName $lowName] plan {xcore.Chigh xcore.Clow} drawn [list $drawnHigh $drawnLow] \
        trimmed [list [dict get $trim high] [dict get $trim low]] {
        lappend lines "| $plan ($name) | [femtofarads $drawn] | [femtofarads $trimmed] |\
            [format %+.3f [expr {$trimmed - $drawn}]] | [format %.3f [expr {$trimmed / $drawn}]] |"
    }
    set limits {}
    foreach name {Chigh Clow} value [list [dict get $trim high] [dict get $trim low]] {
        if {$value <= $caext::trimFloor + 0.001} {
            lappend limits "$name ended at its floor of $caext::trimFloor fF"
        }
    }
    set words "The worst margin goes from [sigma_text [dict get $trim start_worst]] sigma at the start to\
        [sigma_text [dict get $trim worst]] sigma trimmed."
    if {[llength $limits]} {
        append words " [string totitle [join $limits { and }] 0 0], so the trim cannot move CR further."
    }
    if {![meets [dict get $trim worst] $target]} {
        append words " The trimmed cell still falls short of $target sigma."
    }
    lappend lines "" $words ""
    lappend lines "| Corner | k | e8 start (mV) | e7 start (mV) | e8 trimmed (mV) | e8 (sigma) | e7 trimmed (mV) | e7 (sigma) |" \
        "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"
    dict for {point sigma} [dict get $trim sigmas] {
        lassign $point corner k
        set start [dict get $trim start_values $point]
        set values [dict get $trim values $point]
        lappend lines "| $corner | $k | [cabudget::millivolts [dict get $start e8]] |\
            [cabudget::millivolts [dict get $start e7]] | [cabudget::millivolts [dict get $values e8]] |\
            [sigma_text [expr {[dict get $values e8] / [dict get $sigma sigma8]}]] |\
            [cabudget::millivolts [dict get $values e7]] |\
            [sigma_text [expr {-[dict get $values e7] / [dict get $sigma sigma7]}]] |"
    }
    set resolution [expr {2.0 * $cabudget::latchSpan / 2 ** $cabudget::latchBisections}]
    lappend lines "" "Each margin moves by the following for $drawingStep fF more in one half comb, from the slopes\
        measured at the start with a step of $caext::trimStep fF. The bisection resolves\
        [format %.3f [expr {$resolution * 1e3}]] mV, so each figure is good to about\
        [format %.2f [expr {$resolution * 1e3 * $drawingStep / $caext::trimStep}]] mV." ""
    lappend lines "| Corner | k | e8, Chigh (mV) | e7, Chigh (mV) | e8, Clow (mV) | e7, Clow (mV) |" \
        "| --- | ---: | ---: | ---: | ---: | ---: |"
    dict for {point sigma} [dict get $trim sigmas] {
        lassign $point corner k
        set cells {}
        foreach index {0 1} {
            foreach name {e8 e7} {
                lappend cells [format %+.2f [expr {[lindex [dict get $trim slopes $point $name] $index] \
                    * $drawingStep * 1e3}]]
            }
        }
        lappend lines "| $corner | $k | [join $cells { | }] |"
    }
    lappend lines ""
    return $lines
}

# How far halving the other couplings of CL and CR moves the trim
proc caext::trim_comparison {trims} {
    variable wireScales
    lassign $wireScales extractedWire halvedWire
    set lines {}
    foreach pair {{extracted split} {extracted free} {schematic split} {schematic free}} {
        lassign $pair design mode
        set found {}
        foreach trim $trims {
            if {[dict get $trim design] eq $design && [dict get $trim mode] eq $mode} {
                dict set found [format %.6g [dict get $trim kwire]] $trim
            }
        }
        set one [format %.6g $extractedWire]
        set half [format %.6g $halvedWire]
        if {![dict exists $found $one] || ![dict exists $found $half]} {
            continue
        }
        set asExtracted [dict get $found $one]
        set halved [dict get $found $half]
        set moveHigh [expr {[dict get $halved high] - [dict get $asExtracted high]}]
        set moveLow [expr {[dict get $halved low] - [dict get $asExtracted low]}]
        set moveHigh [expr {abs($moveHigh) < 5e-4 ? 0.0 : $moveHigh}]
        set moveLow [expr {abs($moveLow) < 5e-4 ? 0.0 : $moveLow}]
        lappend lines "With kwire = $halvedWire the $mode trim of the [expr {$design eq "extracted" ? "extracted cell" :
            "schematic"}] moves by [format %+.3f $moveHigh] fF in xcore.Chigh and [format %+.3f $moveLow] fF in\
            xcore.Clow against kwire = $extractedWire, and its worst margin is [sigma_text [dict get $halved worst]]\
            sigma against [sigma_text [dict get $asExtracted worst]]." ""
    }
    return $lines
}

proc caext::margin_report_text {result} {
    variable cell
    variable oneLowVectors
    variable marginScales
    set target [dict get $result target]
    set designs [dict get $result designs]
    set out {}
    lappend out "Generated by char/ca_extracted.tcl (margins, trim and report) from runs on commit\
        [dict get $result commit]. Edit that file, not this one."
    lappend out "" "# Effective margins of $cell" ""
    lappend out "The effective margins e8 and e7 are the gate offsets in series with the latch's input on CL at\
        which the whole cell, with its own evaluate pulse, changes its decision, with all inputs high and with A\
        low. Each is bisected in [set cabudget::latchBisections] steps over +-[cabudget::millivolts\
        $cabudget::latchSpan] mV on the flat netlist with the budget's bisection (caext::signed_margins, which\
        keeps a margin of the wrong sign). Only\
        the comb couplings of the comb plan are scaled by k. The other couplings of CL and CR are multiplied\
        by kwire, 1 as extracted and 0.5 because the extractor reads sidewall coupling about 1.9 times high\
        (Unstak design review, Third review, T1). The flattened schematic has no such couplings, so it runs\
        once per corner and k."
    lappend out ""
    lappend out "Each margin is divided by the combined sigma of its vector, the root sum of squares of the latch\
        offset and of CL less CR, each the larger of its hand and Monte Carlo value (Unstak design review, Fourth\
        review, U2). The sigmas come from [sigma_words [dict get $result sigma_file] [dict get $result\
        sigma_source]]. The all-high miss rate is the normal\
        tail beyond e8. The one-low rate is the chance that any of the $oneLowVectors one-low vectors misses,\
        taken as independent given the latch offset, and the cell rate counts every vector, as the budget does.\
        A point meets the target when its lower margin reaches $target sigma."
    lappend out ""
    lappend out "Each row is one job of \"tclsh char/ca_extracted.tcl margins\", run on commit\
        [dict get $result commit]. Its files lie in build/ca_margins/table/runs under the name\
        DESIGN-CORNER-K-KWIRE.[source_words $result]"

    if {"extracted" in $designs} {
        set verdict [design_verdict $result extracted]
        lappend out "" "## Extracted cell" ""
        lappend out "| Corner | k | kwire | e8 (mV) | e8 (sigma) | All-high miss | e7 (mV) | e7 (sigma) | One-low miss |\
            Cell miss | Schematic e8 (mV) | Schematic e7 (mV) | $target sigma |"
        lappend out "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |"
        foreach row [dict get $verdict rows] {
            set schematicRow [schematic_row $result [dict get $row corner] [dict get $row k]]
            if {[llength $schematicRow]} {
                set before [list [cabudget::millivolts [dict get $schematicRow e8]] \
                    [cabudget::millivolts [dict get $schematicRow e7]]]
            } else {
                set before {"not run" "not run"}
            }
            lappend out "| [corner_k $row] | [dict get $row kwire] | [join [margin_cells $row] { | }] |\
                [join $before { | }] | [verdict_text [dict get $row worst] $target] |"
        }
        set worst [dict get $verdict worst]
        lappend out "" "The worst point is [row_words $worst], at [sigma_text [dict get $worst worst]] sigma\
            ([cabudget::limit_text [dict get $worst limit]])."
        if {[dict get $verdict meets]} {
            lappend out "Every point reaches $target sigma, so the cell holds k from [lindex [lsort -real\
                $marginScales] 0] to [lindex [lsort -real $marginScales] end] at both corners, with its other\
                couplings of CL and CR as extracted and halved."
        } else {
            lappend out "[llength [dict get $verdict misses]] of [llength [dict get $verdict rows]] points fall\
                short of $target sigma, so no k range is stated for the cell. The misses are:" ""
            lappend out {*}[miss_lines $verdict $target]
        }
    } else {
        lappend out "" "## Extracted cell" ""
        lappend out "The extracted cell was not run: this table ran on the flattened schematic alone, before\
            build/extracted/$cell.spice and its comb plan existed. No k range is stated for the cell."
    }

    if {"schematic" in $designs} {
        set verdict [design_verdict $result schematic]
        lappend out "" "## Flattened schematic" ""
        lappend out "| Corner | k | e8 (mV) | e8 (sigma) | All-high miss | e7 (mV) | e7 (sigma) | One-low miss |\
            Cell miss | $target sigma |"
        lappend out "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | --- |"
        foreach row [dict get $verdict rows] {
            lappend out "| [corner_k $row] | [join [margin_cells $row] { | }] |\
                [verdict_text [dict get $row worst] $target] |"
        }
        set worst [dict get $verdict worst]
        lappend out "" "The worst point of the schematic is [row_words $worst], at\
            [sigma_text [dict get $worst worst]] sigma ([cabudget::limit_text [dict get $worst limit]])."
        if {[dict get $verdict meets]} {
            lappend out "Every point of the schematic reaches $target sigma."
        } else {
            lappend out "[llength [dict get $verdict misses]] of [llength [dict get $verdict rows]] points of\
                the schematic fall short of $target sigma:" ""
            lappend out {*}[miss_lines $verdict $target]
        }
    }

    lappend out "" "## Half-comb trim" ""
    if {![llength [dict get $result trims]]} {
        lappend out "No trim has run (tclsh char/ca_extracted.tcl trim DESIGN KWIRE)."
    } else {
        lappend out "The replica's half combs set where CR sits between the levels of eight and seven high\
            inputs. The trim scales each by a parameter of its own on top of kcomb and searches the half combs\
            that maximize the worst margin in sigma over tt and ss at k = 1.0 and 0.38. The split trim keeps\
            their sum, so that CR keeps as much comb as CL, and moves capacitance from one to the other. The free\
            trim lets both move. The margins are taken as linear in both half combs, with slopes from one step\
            of each at the start that are corrected after every step, and every step of the search is simulated\
            and kept only when the worst margin improves." ""
        foreach trim [dict get $result trims] {
            lappend out {*}[trim_lines $trim $target [expr {[dict exists $result halves] ? [dict get $result halves] : {}}]]
        }
        lappend out {*}[trim_comparison [dict get $result trims]]
    }
    if {[lindex $out end] ne ""} {
        lappend out ""
    }

    set calls 0
    set core 0.0
    foreach row [dict get $result points] {
        incr calls
        set core [expr {$core + [dict get $row core]}]
    }
    lappend out "## Cost" ""
    lappend out "The table took $calls margin runs and [format %.1f [expr {$core / 60.0}]] core-minutes, each run\
        an enable run and both bisections in one ngspice session on one thread."
    join $out \n
}

proc caext::report {sigmaPath} {
    variable marginRun
    variable marginReport
    set path [file join $marginRun result.tcl]
    ngspice::write_file $path [assemble $sigmaPath]\n
    set result [read_margins $path]
    ngspice::write_file $marginReport [margin_report_text $result]\n
    foreach design [dict get $result designs] {
        set verdict [design_verdict $result $design]
        set worst [dict get $verdict worst]
        puts "ca_extracted: $design worst point [row_words $worst] at [sigma_text [dict get $worst worst]] sigma,\
            [llength [dict get $verdict misses]] of [llength [dict get $verdict rows]] points short of\
            [dict get $result target] sigma"
    }
    puts "ca_extracted: wrote $path and $marginReport"
}

proc caext::main {arguments} {
    variable checkCorner
    set usage "usage: ca_extracted.tcl check \[CORNER \[K\]\] | margins \[DESIGN ...\] |\
        trim DESIGN KWIRE split|free \[HIGH_FF LOW_FF\] | report | job FOLDER NAME"
    set arguments [lassign $arguments mode]
    switch -- $mode {
        check {
            if {[llength $arguments] > 2} {
                error $usage
            }
            lassign $arguments corner k
            if {$corner eq ""} {
                set corner $checkCorner
            }
            if {$k eq ""} {
                set k 1
            }
            corners::get $corner
            if {![string is double -strict $k] || $k <= 0} {
                error "comb scale $k is not a positive number"
            }
            check $corner $k
        }
        margins {
            set designs [expr {[llength $arguments] ? $arguments : {schematic extracted}}]
            set sigmaPath [sigma_path [array get ::env]]
            read_sigma_file $sigmaPath
            margin_table $designs
            report $sigmaPath
        }
        trim {
            if {[llength $arguments] ni {3 5}} {
                error $usage
            }
            lassign $arguments design kwire mode high low
            set start [expr {[llength $arguments] == 5 ? [list $high $low] : {}}]
            set result [trim $design $kwire $mode [sigma_path [array get ::env]] $start]
            lassign [dict get $result names] highName lowName
            puts "ca_extracted: $mode trim of $design at kwire $kwire: $highName [femtofarads [dict get $result high]] fF,\
                $lowName [femtofarads [dict get $result low]] fF, worst margin [sigma_text [dict get $result worst]]\
                sigma against [sigma_text [dict get $result start_worst]] at the start, after\
                [dict get $result evaluations] evaluations ([format %.1f [expr {[dict get $result core] / 60.0}]]\
                core-minutes); [dict get $result end]"
        }
        report {
            if {[llength $arguments]} {
                error $usage
            }
            report [sigma_path [array get ::env]]
        }
        job {
            if {[llength $arguments] != 2} {
                error $usage
            }
            job {*}$arguments
        }
        default {
            error $usage
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {caext::main $argv} status]} {
        puts stderr "ca_extracted: $status"
        exit 2
    }
    exit $status
}

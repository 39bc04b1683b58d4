package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell UNSTAK_NAND8_STK_X1
    variable deck [file join $root benches sizing_nand8_stk_x1.sp]
    variable netlist [file join $root build sch $cell.spice]
    variable run [file join $root build sizing nand8_stk_x1]
    variable report [file join $root reports sizing_nand8_stk_x1.md]

    variable pins {a b c d e f g h}
    variable paths {unstak kit}
    variable edges {fall rise}
    variable supply 1.2
    variable load 23.4e-15
    variable slews {0.0186 0.0966 0.174} ;# ns, Liberty input_net_transition index
    variable judgedSlew 0.0966
    variable maxStep 2e-12 ;# s, transient maximum step
    variable stepTolerance 0.2e-12 ;# s, allowed change with the step halved
}

# STIMULUS

# Deck parameters for one input slew in ns, in the units ngspice expects.
proc sizing::case_parameters {slew vdd load} {
    dict create vdd $vdd load $load ramp [format %.6g [expr {[ngspice::ramp_time $slew] * 1e-9}]]
}

proc sizing::measurement_name {edge path} {
    return ${edge}_$path
}

# Node trig follows the active input, so one set of commands serves every case.
proc sizing::bench_commands {vdd} {
    variable paths
    set commands {}
    foreach path $paths {
        lappend commands \
            [ngspice::delay_command [measurement_name fall $path] trig rise y_$path fall $vdd] \
            [ngspice::delay_command [measurement_name rise $path] trig fall y_$path rise $vdd]
    }
    return $commands
}

proc sizing::bench_names {} {
    variable paths
    variable edges
    set names {}
    foreach path $paths {
        foreach edge $edges {
            lappend names [measurement_name $edge $path]
        }
    }
    return $names
}

# CASES

proc sizing::case_label {slew pin {suffix ""}} {
    return $slew/$pin$suffix
}

proc sizing::case_labels {slews {suffix ""}} {
    variable pins
    set labels {}
    foreach slew $slews {
        foreach pin $pins {
            lappend labels [case_label $slew $pin $suffix]
        }
    }
    return $labels
}

# One case per slew and input. The deck numbers its inputs from 1 for A.
proc sizing::bench_cases {slews vdd load step {suffix ""}} {
    variable pins
    set cases {}
    foreach slew $slews {
        foreach pin $pins {
            set parameters [case_parameters $slew $vdd $load]
            dict set parameters active [expr {[lsearch -exact $pins $pin] + 1}]
            dict set parameters maxstep [format %.6g $step]
            lappend cases [case_label $slew $pin $suffix] $parameters
        }
    }
    return $cases
}

# NGSPICE SESSION

proc sizing::session_script {deck cases commands} {
    ngspice::case_script sizing $deck $cases $commands
}

proc sizing::run_ngspice {folder deck cases commands} {
    if {![file isfile $deck]} {
        error "deck not found: $deck"
    }
    ngspice::run $folder [session_script [file normalize $deck] $cases $commands]
}

# LOG PARSING

proc sizing::parse_log {text} {
    ngspice::parse_log sizing $text
}

proc sizing::require {results labels names} {
    ngspice::require $results $labels $names
    foreach label $labels {
        foreach name $names {
            set value [dict get $results $label $name]
            if {$value <= 0} {
                error "measurement $name is not a positive delay in case $label: $value"
            }
        }
    }
}

# WORST CASE AND VERDICT

# Largest delay of one path and edge over the inputs at one slew, as a pin
# and a value.
proc sizing::worst {results slew path edge} {
    variable pins
    set worstPin {}
    set worstValue {}
    foreach pin $pins {
        set value [dict get $results [case_label $slew $pin] [measurement_name $edge $path]]
        if {$worstPin eq "" || $value > $worstValue} {
            set worstPin $pin
            set worstValue $value
        }
    }
    list $worstPin $worstValue
}

proc sizing::verdict {unstakWorst kitWorst} {
    expr {$unstakWorst <= $kitWorst ? "PASS" : "FAIL"}
}

# REPORT

proc sizing::picoseconds {seconds} {
    format %.1f [expr {$seconds * 1e12}]
}

# Device lines of the simulated netlist, grouped by model and size.
proc sizing::device_summary {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set groups {}
    foreach line [split $text \n] {
        if {[regexp {^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_\w+)\s+(.*)$} $line -> model size]} {
            dict incr groups "$model $size"
        }
    }
    set lines {}
    dict for {device count} $groups {
        lappend lines "| $count | `$device` |"
    }
    return $lines
}

proc sizing::report_text {results stepCheck command version} {
    variable cell
    variable pins
    variable slews
    variable judgedSlew
    variable supply
    variable load
    variable maxStep
    variable stepTolerance
    variable netlist
    variable run

    lassign [worst $results $judgedSlew unstak fall] unstakPin unstakWorst
    lassign [worst $results $judgedSlew kit fall] kitPin kitWorst
    set result [verdict $unstakWorst $kitWorst]
    set loadText "[format %.1f [expr {$load * 1e15}]] fF"

    lappend out "Generated by char/sizing.tcl from benches/sizing_nand8_stk_x1.sp. Edit those files, not this one."
    lappend out ""
    lappend out "# Pre-layout sizing of $cell"
    lappend out ""
    lappend out "$cell is simulated from its schematic netlist next to the kit path with the same function,\
        two sg13g2_nand4_1 whose outputs drive one sg13g2_or2_1. Inputs A to D of the cell drive inputs A to D\
        of the first sg13g2_nand4_1, and inputs E to H drive inputs A to D of the second.\
        The schematic netlist of the cell contains these devices:"
    lappend out ""
    lappend out "| Count | Device |"
    lappend out "| --- | --- |"
    lappend out {*}[device_summary $netlist]
    lappend out ""
    lappend out "Both outputs are loaded with $loadText. The corner is mos_tt at $supply V and 25 C.\
        Every arc is a transient of its own, which starts from the DC operating point of its initial vector\
        (the switching input low and the other seven inputs high). The switching input is an ideal ramp whose\
        20 to 80% time is the input slew. It rises, stays high until the outputs and the internal nodes have\
        settled, and falls again, so the rising delay also starts from a steady state.\
        Delays are taken between the 50% points. A falling delay runs from the input rising to the output\
        falling, and a rising delay from the input falling to the output rising."
    lappend out ""
    lassign $stepCheck stepLabel stepName stepChange
    lappend out "The delays are simulated with a maximum time step of [picoseconds $maxStep] ps. Every case\
        is run again with half that step, and the largest change of any delay is\
        [format %.3f [expr {$stepChange * 1e12}]] ps (`$stepName` in case $stepLabel).\
        A change above [picoseconds $stepTolerance] ps stops the run without a report."
    lappend out ""
    lappend out "## Delays"
    lappend out ""
    lappend out "Delays are in ps."
    foreach slew $slews {
        lappend out ""
        lappend out "Input slew $slew ns:"
        lappend out ""
        lappend out "| Input | $cell fall | Kit path fall | $cell rise | Kit path rise |"
        lappend out "| --- | ---: | ---: | ---: | ---: |"
        foreach pin $pins {
            set row "| [string toupper $pin] |"
            foreach {edge path} {fall unstak fall kit rise unstak rise kit} {
                append row " [picoseconds [dict get $results [case_label $slew $pin] [measurement_name $edge $path]]] |"
            }
            lappend out $row
        }
        set row "| Worst |"
        foreach {edge path} {fall unstak fall kit rise unstak rise kit} {
            lassign [worst $results $slew $path $edge] pin value
            append row " [picoseconds $value] ([string toupper $pin]) |"
        }
        lappend out $row
    }
    lappend out ""
    lappend out "## Verdict"
    lappend out ""
    lappend out "The falling delay is judged at an input slew of $judgedSlew ns and a load of $loadText.\
        The worst falling delay of $cell must be no greater than the worst falling delay of the kit path.\
        The rising delay is reported only."
    lappend out ""
    lappend out "| Path | Worst falling delay (ps) | Input |"
    lappend out "| --- | ---: | --- |"
    lappend out "| $cell | [picoseconds $unstakWorst] | [string toupper $unstakPin] |"
    lappend out "| Kit path | [picoseconds $kitWorst] | [string toupper $kitPin] |"
    lappend out ""
    lappend out "Verdict: **$result**."
    lappend out ""
    lappend out "## Run"
    lappend out ""
    # No date, so that a rerun with the same figures leaves the committed
    # report as it was.
    lappend out "Every figure above comes from `$command` (`make sizing`) with $version.\
        The session script and log of that run are kept in [relative $run]."
    return [join $out \n]\n
}

proc sizing::relative {path} {
    variable root
    string range $path [string length $root/] end
}

proc sizing::ngspice_version {log} {
    ngspice::version $log
}

# MAIN

proc sizing::main {arguments} {
    variable deck
    variable netlist
    variable run
    variable report
    variable slews
    variable supply
    variable load
    variable judgedSlew
    variable maxStep
    variable stepTolerance

    if {![file isfile $netlist]} {
        error "netlist not found: $netlist (make it with: make [file join build sch [file tail $netlist]])"
    }

    set cases [concat \
        [bench_cases $slews $supply $load $maxStep] \
        [bench_cases $slews $supply $load [expr {$maxStep / 2}] /half]]
    set log [run_ngspice $run $deck $cases [bench_commands $supply]]
    set results [parse_log $log]
    require $results [case_labels $slews] [bench_names]
    require $results [case_labels $slews /half] [bench_names]

    set stepCheck [ngspice::step_change $results [case_labels $slews] /half]
    ngspice::step_settled $stepCheck $stepTolerance

    set command [join [list tclsh char/sizing.tcl {*}$arguments]]
    set stream [open $report w]
    puts -nonewline $stream [report_text $results $stepCheck $command [ngspice_version $log]]
    close $stream

    lassign [worst $results $judgedSlew unstak fall] - unstakWorst
    lassign [worst $results $judgedSlew kit fall] - kitWorst
    set result [verdict $unstakWorst $kitWorst]
    puts "sizing: worst falling delay at $judgedSlew ns:\
        unstak [picoseconds $unstakWorst] ps, kit [picoseconds $kitWorst] ps, $result"
    puts "sizing: wrote $report"
    return [expr {$result eq "PASS" ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} status]} {
        puts stderr "sizing: $status"
        exit 2
    }
    exit $status
}

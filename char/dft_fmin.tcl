package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ca_fmin.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval dftfmin {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell UNSTAK_OR8_DFT_X1
    variable ports {Y CLK A B C D E F G H VDD VSS}
    variable nodeDeck [file join $root benches fmin_or8_dft_x1.sp]
    variable cycleDeck [file join $root benches fmin_or8_dft_x1_cycle.sp]

    # The pulse is 10 ps wide on purpose. A shorter one reads C_L low, because
    # the gate resistance of the output inverter hides part of its gate
    # capacitance, and a longer one reads it high, because the keeper refills
    # dyn during the pulse. At 10 ps both stay within 2% of the small-signal
    # capacitance at either corner.
    variable draw 3e-6 ;# A, drawn out of dyn
    variable width 10e-12 ;# s, flat top; the edges are 1 ps each
    variable probe 3e-9 ;# s, pulse start, 2 ns after CLK rises

    variable sweep 0.5e-3 ;# V, step of the dyn sweep for the trip point
    variable earliest 2e-9 ;# s, shortest half period that leaves the inputs time to move
    variable slower 10 ;# the second frequency is f_min over this

    # Vector label and deck parameter high
    variable vectors {all_low 0 a 1 b 2 c 3 d 4 e 5 f 6 g 7 h 8}
}

# SETTINGS FROM SIGNOFF

proc dftfmin::setting {name} {
    set key SIGNOFF_$name
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "$key is not set: this bench runs under signoff"
    }
    return $::env($key)
}

proc dftfmin::supply {} {
    set vdd [setting VDD]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD is not a positive number: $vdd"
    }
    return $vdd
}

# The decks connect the cell by position, so the ports must come in the
# order of the schematic in whatever netlist signoff gives.
proc dftfmin::check_ports {netlist} {
    variable cell
    variable ports
    set text [ngspice::read_file $netlist netlist]
    if {[catch {netlist::ports $text $cell} found]} {
        error "$cell is not defined in $netlist"
    }
    if {[string toupper $found] ne $ports} {
        error "$cell in $netlist has the ports {$found}, not {$ports}"
    }
}

# SESSIONS

# Lines that void a run
proc dftfmin::errors {log} {
    set pattern {^\s*(error|fatal)\y|error:|simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|is not a valid .* line|^\s*undefined parameter|unable to open input file|message: .*(failed to|cannot open|mismatched)|^\s*too (few|many) parameters for subcircuit}
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

proc dftfmin::check_log {name log} {
    set results [ngspice::parse_log fmin $log]
    set found [errors $log]
    if {[llength $found] > 0} {
        error "ngspice failed in the $name session: [lindex $found 0]"
    }
    return $results
}

proc dftfmin::session {name script} {
    set folder [file join [setting DIR] $name]
    set include ".include \"[setting HEADER]\"\n.include \"[setting NETLIST]\"\n"
    set log [ngspice::run $folder $script [list bench.inc $include]]
    if {[catch {check_log $name $log} results]} {
        error "$results (log in [file join $folder ngspice.log])"
    }
    return $results
}

# DYNAMIC NODE

proc dftfmin::charge {} {
    variable draw
    variable width
    expr {$draw * ($width + 1e-12)}
}

proc dftfmin::node_steps {vdd} {
    variable draw
    variable width
    variable probe
    variable sweep
    set pulse [list "alterparam draw=[format %.6g $draw]" "alterparam width=[format %.6g $width]" \
        "alterparam probe=[format %.6g $probe]"]
    set end [format %.6g [expr {$probe + $width + 2e-12}]]
    set stop [format %.6g [expr {$probe + 1e-9}]]
    set half [ngspice::threshold $vdd]
    list \
        [list leakage {{alterparam held=1} reset op} {{let leakage = -i(vhold)} {print leakage}}] \
        [list charge [list {*}$pulse {alterparam held=0} reset "tran 0.1p $stop 0 1p"] \
            [list "meas tran before find v(xdut.dyn) at=[format %.6g $probe]" \
                "meas tran after find v(xdut.dyn) at=$end"]] \
        [list trip [list {alterparam held=1} reset "dc vhold 0 [format %.6g $vdd] [format %.6g $sweep]"] \
            [list "meas dc trip find v(xdut.dyn) when v(y)=$half"]]
}

# f_min by Equation 38 of A Charge-Accumulation Based High-Performance CMOS
# Circuit, Section 4.6, applied to dyn
proc dftfmin::node_figures {results vdd} {
    ngspice::require $results leakage leakage
    ngspice::require $results charge {before after}
    ngspice::require $results trip trip
    set leak [dict get $results leakage leakage]
    set fall [expr {[dict get $results charge before] - [dict get $results charge after]}]
    if {$fall <= 0} {
        error "the charge pulse did not lower dyn: [format %.6g $fall] V"
    }
    set capacitance [expr {[charge] / $fall}]
    set step [expr {$vdd - [dict get $results trip trip]}]
    dict create leak $leak capacitance $capacitance step $step \
        fmin [cafmin::equation38 $leak $capacitance $step]
}

# PRECHARGE AND EVALUATE

proc dftfmin::half_period {frequency} {
    variable earliest
    set half [expr {0.5 / $frequency}]
    if {$half < $earliest} {
        error "half period [format %.4g $half] s at [format %.6g $frequency] Hz is too short for the cycle deck"
    }
    format %.6g $half
}

proc dftfmin::frequencies {fmin} {
    variable slower
    list at_fmin $fmin below_fmin [expr {$fmin / $slower}]
}

# The deck measures as it runs, so every run comes after its case label.
proc dftfmin::cycle_steps {fmin} {
    variable vectors
    set steps {}
    foreach {speed frequency} [frequencies $fmin] {
        set half [half_period $frequency]
        foreach {vector high} $vectors {
            lappend steps [list ${speed}_$vector [list "alterparam high=$high" "alterparam half=$half" reset] run]
        }
    }
    return $steps
}

# Why one vector read wrong, or "" when it read right. Y must start above 90%
# of vdd, from the fired evaluate, and be below 10% after the precharge.
# After the evaluate it must be below 10% with no input high, having stayed
# below vdd/2 throughout, or above 90% with one input high.
proc dftfmin::fault {high vdd fired precharge evaluate peak} {
    set low [expr {0.1 * $vdd}]
    set upper [expr {0.9 * $vdd}]
    if {$fired <= $upper} {
        return "Y is [format %.4g $fired] V before CLK falls, so the run did not start fired"
    }
    if {$precharge >= $low} {
        return "Y is [format %.4g $precharge] V at the end of the precharge"
    }
    if {$high == 0} {
        if {$peak >= 0.5 * $vdd} {
            return "Y reaches [format %.4g $peak] V in the evaluate"
        }
        if {$evaluate >= $low} {
            return "Y is [format %.4g $evaluate] V at the end of the evaluate"
        }
    } elseif {$evaluate <= $upper} {
        return "Y is [format %.4g $evaluate] V at the end of the evaluate"
    }
    return ""
}

# Fault of every vector at one speed
proc dftfmin::vector_faults {results speed vdd} {
    variable vectors
    set faults {}
    foreach {vector high} $vectors {
        set label ${speed}_$vector
        ngspice::require $results $label {y_fired y_precharge y_evaluate y_peak}
        set measured [dict get $results $label]
        dict set faults $vector [fault $high $vdd [dict get $measured y_fired] [dict get $measured y_precharge] \
            [dict get $measured y_evaluate] [dict get $measured y_peak]]
    }
    return $faults
}

# 1 when all nine vectors read right, else 0. A missing or unknown vector is
# an error rather than a 0.
proc dftfmin::all_correct {faults} {
    variable vectors
    set names [dict keys $vectors]
    if {[lsort [dict keys $faults]] ne [lsort $names]} {
        error "verdicts for {[dict keys $faults]}, not for the nine vectors {$names}"
    }
    foreach name $names {
        if {[dict get $faults $name] ne ""} {
            return 0
        }
    }
    return 1
}

# Value shared by every case at one speed
proc dftfmin::common {results speed name} {
    variable vectors
    set value {}
    foreach vector [dict keys $vectors] {
        ngspice::require $results ${speed}_$vector $name
        set here [dict get $results ${speed}_$vector $name]
        if {$value ne "" && $here != $value} {
            error "$name differs between the $speed cases: $value and $here"
        }
        set value $here
    }
    return $value
}

# OUTPUT

proc dftfmin::figure_lines {figures} {
    set lines {}
    dict for {name value} $figures {
        if {![string is double -strict $value]} {
            error "figure $name is not a number: $value"
        }
        lappend lines "$name = [format %.6g $value]"
    }
    return [join $lines \n]
}

proc dftfmin::figures {node cycles vdd} {
    set fmin [dict get $node fmin]
    set figures [dict create fmin_hz $fmin below_fmin_hz [lindex [frequencies $fmin] end] \
        leakage_pa [expr {[dict get $node leak] * 1e12}] \
        node_cap_ff [expr {[dict get $node capacitance] * 1e15}] \
        trip_droop_mv [expr {[dict get $node step] * 1e3}]]
    foreach speed {at_fmin below_fmin} {
        set faults [vector_faults $cycles $speed $vdd]
        dict for {vector reason} $faults {
            if {$reason ne ""} {
                puts stderr "dft_fmin: $speed vector $vector is wrong: $reason"
            }
        }
        ngspice::require $cycles ${speed}_all_low dyn_evaluate
        dict set figures ok_$speed [all_correct $faults]
        dict set figures dyn_end_${speed}_v [dict get $cycles ${speed}_all_low dyn_evaluate]
        dict set figures max_step_${speed}_ns [expr {[common $cycles $speed max_step] * 1e9}]
    }
    return $figures
}

# MAIN

proc dftfmin::main {} {
    variable nodeDeck
    variable cycleDeck
    set vdd [supply]
    check_ports [setting NETLIST]

    # Equation 38
    set node [node_figures [session node [ngspice::command_script fmin $nodeDeck [node_steps $vdd]]] $vdd]

    # Nine vectors at two speeds
    set cycles [session cycle [ngspice::command_script fmin $cycleDeck [cycle_steps [dict get $node fmin]]]]
    puts [figure_lines [figures $node $cycles $vdd]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dftfmin::main} message]} {
        puts stderr "dft_fmin: $message"
        exit 2
    }
    exit 0
}

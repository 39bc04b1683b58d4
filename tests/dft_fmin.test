package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval dftFminTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests dft_fmin]
    variable netlist [file join $root build sch UNSTAK_OR8_DFT_X1.spice]
    variable names {fmin_hz below_fmin_hz leakage_pa node_cap_ff trip_droop_mv ok_at_fmin dyn_end_at_fmin_v
        max_step_at_fmin_ns ok_below_fmin dyn_end_below_fmin_v max_step_below_fmin_ns}
}

source [file join $dftFminTest::root char dft_fmin.tcl]

file delete -force $dftFminTest::work
file mkdir $dftFminTest::work

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# HELPERS

proc dftFminTest::case_text {name} {
    variable cases
    ngspice::read_file [file join $cases $name] "test case"
}

proc dftFminTest::node {name} {
    dftfmin::node_figures [dftfmin::check_log node [case_text $name]] 1.2
}

proc dftFminTest::cycles {name} {
    dftfmin::check_log cycle [case_text $name]
}

# Nine verdicts, wrong for the named vectors
proc dftFminTest::faults {args} {
    set faults {}
    foreach {vector high} $dftfmin::vectors {
        dict set faults $vector [expr {$vector in $args ? "wrong" : ""}]
    }
    return $faults
}

# Bench run at tt, as signoff starts it
proc dftFminTest::bench {netlist} {
    variable root
    variable work
    set folder [file join $work bench]
    file delete -force $folder
    file mkdir $folder
    set header [file join $folder header.spice]
    ngspice::write_file $header [corners::header typ_1p20V_25C {}]
    set settings [dict create DIR $folder HEADER $header NETLIST $netlist VDD 1.2]
    dict for {name value} $settings {
        set ::env(SIGNOFF_$name) $value
    }
    try {
        set status [catch {exec [info nameofexecutable] [file join $root char dft_fmin.tcl] 2>@1} output]
    } finally {
        dict for {name value} $settings {
            unset ::env(SIGNOFF_$name)
        }
    }
    list $status $output
}

# One schematic run for the tests below
proc dftFminTest::schematic_figures {} {
    variable netlist
    variable schematic
    if {![info exists schematic]} {
        lassign [bench $netlist] status output
        if {$status} {
            error $output
        }
        set schematic [figures $output]
    }
    return $schematic
}

proc dftFminTest::figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "not a figure line: $line"
        }
        if {[dict exists $figures $name]} {
            error "figure $name printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# EQUATION 38

# The tt schematic's numbers: C_L = 3 uA x 11 ps / (1.199998 - 1.196214) V
# = 3.3e-17 C / 3.784e-3 V = 8.7209e-15 F, the step is 1.2 - 0.6429962
# = 0.5570038 V, and 1.317517e-10 A / (8.7209e-15 F x 0.5570038 V)
# = 1.317517e-10 / 4.85759e-15 = 27122.8 Hz.
test dft-fmin-1.1 {Equation 38 on the cell's tt numbers matches the hand value} -body {
    set value [cafmin::equation38 1.317517e-10 8.7209e-15 0.5570038]
    expr {abs($value - 27122.8) / 27122.8 < 1e-4}
} -result 1

test dft-fmin-1.2 {the node log gives the capacitance, step and f_min of the hand value} -body {
    set figures [dftFminTest::node dft_fmin_node.txt]
    list [format %.5g [dict get $figures leak]] [format %.5g [dict get $figures capacitance]] \
        [format %.7g [dict get $figures step]] [format %.6g [dict get $figures fmin]]
} -result {1.3175e-10 8.7209e-15 0.5570038 27122.8}

test dft-fmin-1.3 {the pulse charge counts the flat top and half of each 1 ps edge} -body {
    format %.4g [dftfmin::charge]
} -result 3.3e-17

test dft-fmin-1.4 {zero leakage fails} -body {
    dftFminTest::node dft_fmin_node_zero.txt
} -returnCodes error -result {leakage must be positive for Equation 38: -0.000000e+00}

test dft-fmin-1.5 {a pulse that leaves dyn higher fails} -body {
    dftFminTest::node dft_fmin_node_raised.txt
} -returnCodes error -result {the charge pulse did not lower dyn: -1e-06 V}

test dft-fmin-1.6 {a trip point above vdd fails} -body {
    dftFminTest::node dft_fmin_node_notrip.txt
} -returnCodes error -match glob -result {step must be positive for Equation 38: -0.05*}

# NODE LOG

test dft-fmin-2.1 {a garbled measurement line fails} -body {
    dftFminTest::node dft_fmin_node_garbled.txt
} -returnCodes error -result {cannot parse measurement line: trip                =  6.4299G2e-01}

test dft-fmin-2.2 {a failed measurement fails} -body {
    dftFminTest::node dft_fmin_node_failed.txt
} -returnCodes error -result {measurement trip failed in case trip}

test dft-fmin-2.3 {a missing measurement fails} -body {
    dftFminTest::node dft_fmin_node_missing.txt
} -returnCodes error -result {measurement after is missing in case charge}

test dft-fmin-2.4 {a log that stops early fails} -body {
    dftFminTest::node dft_fmin_node_short.txt
} -returnCodes error -result {ngspice log ends before the end of the session}

test dft-fmin-2.5 {an aborted analysis fails although every measurement is there} -body {
    dftFminTest::node dft_fmin_node_error.txt
} -returnCodes error -match glob -result {ngspice failed in the node session: doAnalyses: TRAN:  Timestep too small;*}

test dft-fmin-2.6 {clean logs hold no error line} -body {
    list [dftfmin::errors [dftFminTest::case_text dft_fmin_node.txt]] \
        [dftfmin::errors [dftFminTest::case_text dft_fmin_cycle.txt]]
} -result {{} {}}

test dft-fmin-2.7 {a fatal error of ngspice is found} -body {
    dftfmin::errors "Error: Could not find include file header.spice\n    While reading ./bench.inc\nERROR: fatal error in ngspice, exit(1)"
} -result {{Error: Could not find include file header.spice} {ERROR: fatal error in ngspice, exit(1)}}

# VECTOR JUDGEMENT AT VDD 1.2 V

test dft-fmin-3.1 {a single-high vector read right} -body {
    dftfmin::fault 3 1.2 1.2 0.001 1.19 1.24
} -result {}

test dft-fmin-3.2 {the all-low vector read right} -body {
    dftfmin::fault 0 1.2 1.2 0.001 0.001 0.002
} -result {}

test dft-fmin-3.3 {Y just above 90% before CLK falls is a fired start} -body {
    dftfmin::fault 0 1.2 1.0801 0.001 0.001 0.002
} -result {}

test dft-fmin-3.4 {Y just below 90% before CLK falls is no fired start} -body {
    dftfmin::fault 0 1.2 1.0799 0.001 0.001 0.002
} -result {Y is 1.08 V before CLK falls, so the run did not start fired}

test dft-fmin-3.5 {Y just below 10% at the end of the precharge is low} -body {
    dftfmin::fault 3 1.2 1.2 0.1199 1.19 1.24
} -result {}

test dft-fmin-3.6 {Y just above 10% at the end of the precharge is wrong} -body {
    dftfmin::fault 3 1.2 1.2 0.1201 1.19 1.24
} -result {Y is 0.1201 V at the end of the precharge}

test dft-fmin-3.7 {all low: Y just below 10% at the end of the evaluate is low} -body {
    dftfmin::fault 0 1.2 1.2 0.001 0.1199 0.1199
} -result {}

test dft-fmin-3.8 {all low: Y just above 10% at the end of the evaluate is wrong} -body {
    dftfmin::fault 0 1.2 1.2 0.001 0.1201 0.1201
} -result {Y is 0.1201 V at the end of the evaluate}

test dft-fmin-3.9 {all low: Y peaking just below vdd/2 and falling back is right} -body {
    dftfmin::fault 0 1.2 1.2 0.001 0.001 0.5999
} -result {}

test dft-fmin-3.10 {all low: Y peaking just above vdd/2 is wrong although it falls back} -body {
    dftfmin::fault 0 1.2 1.2 0.001 0.001 0.6001
} -result {Y reaches 0.6001 V in the evaluate}

test dft-fmin-3.11 {one high: Y just above 90% at the end of the evaluate is high} -body {
    dftfmin::fault 8 1.2 1.2 0.001 1.0801 1.24
} -result {}

test dft-fmin-3.12 {one high: Y just below 90% at the end of the evaluate is wrong} -body {
    dftfmin::fault 8 1.2 1.2 0.001 1.0799 1.24
} -result {Y is 1.08 V at the end of the evaluate}

# ALL NINE VECTORS

test dft-fmin-4.1 {nine right vectors give 1} -body {
    dftfmin::all_correct [dftFminTest::faults]
} -result 1

test dft-fmin-4.2 {only the first vector wrong gives 0} -body {
    dftfmin::all_correct [dftFminTest::faults all_low]
} -result 0

test dft-fmin-4.3 {only the last vector wrong gives 0} -body {
    dftfmin::all_correct [dftFminTest::faults h]
} -result 0

test dft-fmin-4.4 {eight vectors fail} -body {
    dftfmin::all_correct [dict remove [dftFminTest::faults] e]
} -returnCodes error -match glob -result {verdicts for {all_low a b c d f g h}, not for the nine vectors *}

test dft-fmin-4.5 {an unknown tenth vector fails} -body {
    dftfmin::all_correct [dict merge [dftFminTest::faults] {i {}}]
} -returnCodes error -match glob -result "verdicts for \{* i\}, not for the nine vectors *"

# CYCLE LOG

test dft-fmin-5.1 {the tt cycle log gives both ok figures and the all-low dyn level} -body {
    set figures [dftfmin::figures [dftFminTest::node dft_fmin_node.txt] [dftFminTest::cycles dft_fmin_cycle.txt] 1.2]
    list [dict get $figures ok_at_fmin] [dict get $figures ok_below_fmin] \
        [dict get $figures dyn_end_at_fmin_v] [dict get $figures dyn_end_below_fmin_v] \
        [format %.6g [dict get $figures max_step_at_fmin_ns]] [format %.6g [dict get $figures max_step_below_fmin_ns]]
} -result {1 1 1.199994e+00 1.199969e+00 36.8692 368.692}

test dft-fmin-5.2 {a vector that droops below f_min gives 0 there and 1 at f_min} -body {
    set cycles [dftFminTest::cycles dft_fmin_cycle_wrong.txt]
    list [dftfmin::all_correct [dftfmin::vector_faults $cycles at_fmin 1.2]] \
        [dftfmin::all_correct [dftfmin::vector_faults $cycles below_fmin 1.2]] \
        [dict get [dftfmin::vector_faults $cycles below_fmin 1.2] all_low]
} -result {1 0 {Y reaches 1.19 V in the evaluate}}

test dft-fmin-5.3 {a missing peak fails} -body {
    dftfmin::vector_faults [dftFminTest::cycles dft_fmin_cycle_missing.txt] below_fmin 1.2
} -returnCodes error -result {measurement y_peak is missing in case below_fmin_e}

test dft-fmin-5.4 {a maximum step that differs in the last case fails} -body {
    dftfmin::common [dftFminTest::cycles dft_fmin_cycle_step.txt] at_fmin max_step
} -returnCodes error -result {max_step differs between the at_fmin cases: 3.68692e-08 and 3.68693e-08}

test dft-fmin-5.5 {a maximum step that differs in the first case fails} -body {
    set cycles [dftFminTest::cycles dft_fmin_cycle.txt]
    dict set cycles at_fmin_all_low max_step 3.68693e-08
    dftfmin::common $cycles at_fmin max_step
} -returnCodes error -result {max_step differs between the at_fmin cases: 3.68693e-08 and 3.68692e-08}

# 0.5 / 27122.8 Hz = 18.4347 us, and ten times that below f_min
test dft-fmin-5.6 {runs follow their case labels, nine at f_min and nine at a tenth} -body {
    set steps [dftfmin::cycle_steps 27122.8]
    list [llength $steps] [lindex $steps 0] [lindex $steps end]
} -result {18 {at_fmin_all_low {{alterparam high=0} {alterparam half=1.84347e-05} reset} run} {below_fmin_h {{alterparam high=8} {alterparam half=0.000184347} reset} run}}

test dft-fmin-5.7 {a half period just above 2 ns is accepted} -body {
    dftfmin::half_period 2.4e8
} -result 2.08333e-09

test dft-fmin-5.8 {a half period just below 2 ns fails} -body {
    dftfmin::half_period 2.6e8
} -returnCodes error -result {half period 1.923e-09 s at 2.6e+08 Hz is too short for the cycle deck}

# SETTINGS, NETLIST AND OUTPUT

test dft-fmin-6.1 {the bench fails outside signoff} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    dftfmin::setting DIR
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set: this bench runs under signoff}

test dft-fmin-6.2 {a garbled supply fails} -body {
    set ::env(SIGNOFF_VDD) 1.2V
    dftfmin::supply
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -returnCodes error -result {SIGNOFF_VDD is not a positive number: 1.2V}

test dft-fmin-6.3 {the schematic netlist has the ports in order} -body {
    dftfmin::check_ports $dftFminTest::netlist
} -result {}

test dft-fmin-6.4 {a netlist with CLK and A swapped fails} -body {
    dftfmin::check_ports [file join $dftFminTest::cases dft_fmin_swapped.spice]
} -returnCodes error -match glob -result {UNSTAK_OR8_DFT_X1 in * has the ports {Y A CLK B C D E F G H VDD VSS}, not *}

test dft-fmin-6.5 {a netlist without the cell fails} -body {
    dftfmin::check_ports [file join $dftFminTest::cases char_rc.spice]
} -returnCodes error -match glob -result {UNSTAK_OR8_DFT_X1 is not defined in *char_rc.spice}

test dft-fmin-6.6 {a figure that is not a number fails} -body {
    dftfmin::figure_lines {fmin_hz 27122.8 leakage_pa nan?}
} -returnCodes error -result {figure leakage_pa is not a number: nan?}

test dft-fmin-6.7 {figures print as name = number} -body {
    dftfmin::figure_lines {fmin_hz 27122.845960235 ok_at_fmin 1}
} -result "fmin_hz = 27122.8\nok_at_fmin = 1"

# SIMULATION

test dft-fmin-7.1 {the bench passes on the schematic at tt and prints every figure once} -constraints ngspice -body {
    set figures [dftFminTest::schematic_figures]
    list [expr {[dict keys $figures] eq [list {*}$dftFminTest::names]}] \
        [dict get $figures ok_at_fmin] [dict get $figures ok_below_fmin]
} -result {1 1 1}

test dft-fmin-7.2 {the printed f_min is Equation 38 of the printed leakage, capacitance and droop} -constraints ngspice -body {
    set figures [dftFminTest::schematic_figures]
    set fmin [cafmin::equation38 [expr {[dict get $figures leakage_pa] * 1e-12}] \
        [expr {[dict get $figures node_cap_ff] * 1e-15}] [expr {[dict get $figures trip_droop_mv] * 1e-3}]]
    expr {abs($fmin - [dict get $figures fmin_hz]) / $fmin < 1e-5}
} -result 1

test dft-fmin-7.3 {a netlist without dyn exits non-zero} -constraints ngspice -body {
    lassign [dftFminTest::bench [file join $dftFminTest::cases dft_fmin_nodyn.spice]] status output
    list $status [string match "*dft_fmin: measurement trip failed in case trip*" $output]
} -result {1 1}

test dft-fmin-7.4 {without its keeper the cell holds at f_min and fails at a tenth} -constraints ngspice -body {
    lassign [dftFminTest::bench [file join $dftFminTest::cases dft_fmin_nokeeper.spice]] status output
    regsub -all -line {^dft_fmin: .*\n} $output {} printed
    set figures [dftFminTest::figures $printed]
    list $status [dict get $figures ok_at_fmin] [dict get $figures ok_below_fmin] \
        [string match "*below_fmin vector all_low is wrong: Y reaches*" $output]
} -result {0 1 0 1}

cleanupTests

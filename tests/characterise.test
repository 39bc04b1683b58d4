package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval characteriseTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $characteriseTest::root char characterise.tcl]

set nand8 {!(A&B&C&D&E&F&G&H)}
set eight {A B C D E F G H}

# FUNCTIONS

test cells-1.1 {pins of a function in order of appearance} -body {
    cells::function_pins {!((B&A)|(C&B))}
} -result {B A C}

test cells-1.2 {NAND8 is low only with every input high} -body {
    list [cells::evaluate $nand8 {A 1 B 1 C 1 D 1 E 1 F 1 G 1 H 1}] \
        [cells::evaluate $nand8 {A 1 B 1 C 1 D 1 E 1 F 1 G 1 H 0}]
} -result {0 1}

test cells-1.3 {a function with a character outside Liberty fails} -body {
    cells::evaluate {A&&[exit]} {A 1}
} -returnCodes error -result {cannot read function: A&&[exit]}

test cells-1.4 {an unbalanced function fails} -body {
    cells::evaluate {!(A&B} {A 1 B 1}
} -returnCodes error -result {cannot read function: !(A&B}

test cells-1.5 {a pin without a value fails} -body {
    cells::evaluate {A|B} {A 1}
} -returnCodes error -result {no value for pin B of A|B}

test cells-1.6 {a NAND8 input has one side state, every other input high} -body {
    cells::side_states $nand8 $eight E
} -result {{A 1 B 1 C 1 D 1 F 1 G 1 H 1}}

test cells-1.7 {an OR input has one side state, every other input low} -body {
    cells::side_states {A|B|C} {A B C} B
} -result {{A 0 C 0}}

test cells-1.8 {an AND-OR input has every side state that passes it} -body {
    cells::side_states {(A&B)|C} {A B C} A
} -result {{B 1 C 0}}

test cells-1.9 {a pin outside the function never decides it and fails} -body {
    cells::side_states {A&B} {A B C} C
} -returnCodes error -result {pin C never changes the output of A&B}

test cells-1.10 {NAND inputs are negative unate and OR inputs positive} -body {
    list [cells::sense $nand8 $eight A] [cells::sense {A|B} {A B} B]
} -result {negative_unate positive_unate}

test cells-1.11 {an input that is neither fails} -body {
    cells::sense {A^B} {A B} A
} -returnCodes error -result {pin A is not unate in A^B}

test cells-1.12 {a falling output follows the rising input of a negative unate arc} -body {
    list [cells::output_edges negative_unate] [cells::output_edges positive_unate]
} -result {{fall rise} {rise fall}}

test cells-1.13 {when string of a side state} -body {
    cells::when {A 1 B 0 C 1}
} -result {A&!B&C}

test cells-1.14 {a cell without an entry fails} -body {
    cells::get UNSTAK_NOKIT_X1 function
} -returnCodes error -result {no characterisation entry for cell UNSTAK_NOKIT_X1}

# GRID

test characterise-1.1 {loads are the kit's under max_capacitance and then max_capacitance} -body {
    characterise::grid_loads 0.2554
} -result {0.001 0.0234 0.039 0.0648 0.108 0.18 0.2554}

test characterise-1.2 {a max_capacitance on a kit load ends the grid there} -body {
    characterise::grid_loads 0.0648
} -result {0.001 0.0234 0.039 0.0648}

test characterise-1.3 {a max_capacitance just past a kit load keeps that load} -body {
    characterise::grid_loads 0.0649
} -result {0.001 0.0234 0.039 0.0648 0.0649}

test characterise-1.4 {a max_capacitance under the smallest kit load fails} -body {
    characterise::grid_loads 0.0009
} -returnCodes error -result {max_capacitance 0.0009 pF is under the kit's smallest load}

test characterise-1.5 {case ramp is the slew over 0.6, and the step shrinks with the load} -body {
    list [characterise::case_parameters 0.0966 0.0234] [characterise::case_parameters 2.5074 0.3]
} -result {{ramp 1.61e-10 load 2.34e-14 width 2.936e-09 maxstep 7.34e-12 lead 1e-10 reset {} windows 2} {ramp 4.179e-09 load 3e-13 width 1.4e-08 maxstep 1e-11 lead 1e-10 reset {} windows 2}}

test characterise-1.6 {case windows follow the ramps} -body {
    lmap windows {2 3} {
        lassign [characterise::case_times [list ramp 1e-10 load 1e-15 width 2e-09 maxstep 5e-12 lead 1e-10 reset {} \
            windows $windows]] starts end stop
        list [lmap time $starts {format %.3g $time}] [format %.3g $end] [format %.3g $stop]
    }
} -result {{{1e-10 2.2e-09} 4.3e-09 4.4e-09} {{1e-10 2.2e-09 4.3e-09} 6.4e-09 6.5e-09}}

test characterise-1.7 {case set-up ramps the pin and the trigger and holds the side inputs} -body {
    characterise::case_setup {A B} B {A 1} {ramp 1e-10 load 1e-15 width 2e-09 maxstep 5e-12 lead 1e-10 reset {} windows 2} 1.2
} -result {{alter @vtrig[pwl] = [ 0 0 1e-10 0 2e-10 1.2 2.2e-09 1.2 2.3e-09 0 ]} {alter @va[pwl] = [ 0 1.2 1 1.2 ]} {alter @vb[pwl] = [ 0 0 1e-10 0 2e-10 1.2 2.2e-09 1.2 2.3e-09 0 ]} {alter cload 1e-15} {tran 1p 4.4e-09 0 5e-12}}

test characterise-1.15 {a grid case ramps the pin up a second time in its third window} -body {
    lindex [characterise::case_setup {A} A {} {ramp 1e-10 load 1e-15 width 2e-09 maxstep 5e-12 lead 1e-10 reset {} windows 3} 1.2] 0
} -result {alter @vtrig[pwl] = [ 0 0 1e-10 0 2e-10 1.2 2.2e-09 1.2 2.3e-09 0 4.3e-09 0 4.4e-09 1.2 ]}

test characterise-1.9 {a clocked cell's case raises the clock before the lead and holds it} -body {
    lrange [characterise::case_setup {CLK A} A {CLK 1} \
        {ramp 1e-10 load 1e-15 width 2e-09 maxstep 5e-12 lead 6e-10 reset CLK windows 2} 1.2] 0 2
} -result {{alter @vtrig[pwl] = [ 0 0 6e-10 0 7e-10 1.2 2.7e-09 1.2 2.8e-09 0 ]} {alter @vclk[pwl] = [ 0 0 1e-10 0 1.5e-10 1.2 1 1.2 ]} {alter @va[pwl] = [ 0 0 6e-10 0 7e-10 1.2 2.7e-09 1.2 2.8e-09 0 ]}}

test characterise-1.10 {a data pin of a clocked cell starts after a reset, and its clock does not} -body {
    list [dict get [characterise::case_parameters 0.0966 0.0234 [characterise::reset_pin UNSTAK_OR8_DFT_X1 A]] reset] \
        [characterise::reset_pin UNSTAK_OR8_DFT_X1 CLK] [characterise::reset_pin UNSTAK_NAND8_STK_X1 A]
} -result {CLK {} {}}

test characterise-1.11 {a clock arc has both output edges and a data arc of a clocked cell the rising one} -body {
    list [characterise::windows UNSTAK_OR8_DFT_X1 CLK positive_unate] \
        [characterise::windows UNSTAK_OR8_DFT_X1 A positive_unate] \
        [characterise::windows UNSTAK_NAND8_STK_X1 A negative_unate]
} -result {{rise fall} {rise {}} {fall rise}}

test characterise-1.12 {the domino's clock decides Y in 255 states, sampled to 15} -body {
    set inputs {CLK A B C D E F G H}
    set function [cells::get UNSTAK_OR8_DFT_X1 function]
    set states [cells::side_states $function $inputs CLK]
    set sample [cells::sample_states $states 16]
    list [llength $states] [llength $sample] [lindex $sample 0] [lindex $sample end]
} -result {255 15 {A 0 B 0 C 0 D 0 E 0 F 0 G 0 H 1} {A 1 B 1 C 1 D 1 E 1 F 1 G 1 H 1}}

test characterise-1.13 {a sample that cannot fit its limit fails} -body {
    set states [cells::side_states [cells::get UNSTAK_OR8_DFT_X1 function] {CLK A B C D E F G H} CLK]
    cells::sample_states $states 14
} -returnCodes error -result {a sample of the side states holds 15 states, more than 14}

test characterise-1.14 {a combinational cell has no clock} -body {
    list [cells::clock UNSTAK_NAND8_STK_X1] [cells::clock UNSTAK_OR8_DFT_X1]
} -result {{} CLK}

test characterise-1.8 {a side input without a level fails} -body {
    characterise::case_setup {A B} B {} {ramp 1e-10 load 1e-15 width 2e-09 maxstep 5e-12 lead 1e-10 reset {} windows 2} 1.2
} -returnCodes error -result {no level for input A}

# SETTLING

test characterise-2.1 {an output 1.9% from its rail has settled} -body {
    characterise::settled p {level1 0.0228 level2 1.1772} {fall rise} 1.2
} -result {}

test characterise-2.2 {an output just past 2% from its falling rail fails} -body {
    characterise::settled p {level1 0.0241 level2 1.2} {fall rise} 1.2
} -returnCodes error -result {output at 0.0241 V, not settled at the end of window 1 of case p}

test characterise-2.3 {an output just past 2% from its rising rail fails} -body {
    characterise::settled p {level1 0.0 level2 1.1759} {fall rise} 1.2
} -returnCodes error -result {output at 1.1759 V, not settled at the end of window 2 of case p}

test characterise-2.4 {a positive unate arc rises in the first window} -body {
    characterise::settled p {level1 0.0 level2 0.0} {rise fall} 1.2
} -returnCodes error -result {output at 0.0000 V, not settled at the end of window 1 of case p}

test characterise-2.5 {a data arc of a clocked cell keeps its output high after the falling input} -body {
    characterise::settled p {level1 1.2 level2 1.1772} {rise {}} 1.2
} -result {}

test characterise-2.6 {a data arc of a clocked cell whose output falls back fails} -body {
    characterise::settled p {level1 1.2 level2 0.0} {rise {}} 1.2
} -returnCodes error -result {output at 0.0000 V, not settled at the end of window 2 of case p}

# FIGURES

# Window 1 draws 10 fC from a 1.2 V supply and sinks 30 fC into ground,
# window 2 draws 40 fC and sinks 5 fC, each with 1 uA of leakage at the
# operating point through both over 2.1 ns, and the load is 20 fF.
proc characteriseTest::figures {sense} {
    characterise::arc_figures {
        delay1 1e-10 slew1 2e-10 delay2 3e-10 slew2 4e-10
        supply1 -1e-14 supply2 -4e-14 ground1 3e-14 ground2 5e-15 input1 -5e-15 input2 4e-15
        current0 -1e-6 sink0 1e-6
    } [cells::output_edges $sense] {ramp 1e-10 load 2e-14 width 2e-09 maxstep 5e-12 lead 1e-10 reset {} windows 2} 1.2
}

test characterise-3.1 {a negative unate arc falls on the rising input} -body {
    set figures [characteriseTest::figures negative_unate]
    list [dict get $figures fall delay] [dict get $figures rise slew]
} -result {1e-10 4e-10}

test characterise-3.2 {a positive unate arc rises on the rising input} -body {
    set figures [characteriseTest::figures positive_unate]
    list [dict get $figures rise delay] [dict get $figures fall slew]
} -result {1e-10 4e-10}

# Falling output: (9.48 + 33.48) / 2 - 14.4 fJ. Rising output:
# (45.48 + 3.48) / 2 - 14.4 fJ.
test characterise-3.3 {energy is the mean of the supply's and the ground's, each less leakage, less half the load's C V^2} -body {
    set figures [characteriseTest::figures negative_unate]
    list [format %.4g [dict get $figures fall energy]] [format %.4g [dict get $figures rise energy]]
} -result {7.08e-15 1.008e-14}

# The third window draws 20 fC and sinks 15 fC: (21.48 + 15.48) / 2 - 14.4 fJ.
test characterise-3.5 {in three windows the energy of the first window's edge comes from the third} -body {
    set figures [characterise::arc_figures {
        delay1 1e-10 slew1 2e-10 delay2 3e-10 slew2 4e-10
        supply1 -1e-14 supply2 -4e-14 supply3 -2e-14 ground1 3e-14 ground2 5e-15 ground3 1.5e-14
        input1 -5e-15 input2 4e-15 current0 -1e-6 sink0 1e-6
    } {fall rise} {ramp 1e-10 load 2e-14 width 2e-09 maxstep 5e-12 lead 1e-10 reset {} windows 3} 1.2]
    list [format %.4g [dict get $figures fall energy]] [format %.4g [dict get $figures rise energy]] \
        [dict get $figures fall delay]
} -result {4.08e-15 1.008e-14 1e-10}

test characterise-3.6 {edges repeat in the third window, except for a data arc of a clocked cell} -body {
    list [characterise::window_edges {fall rise} 3] [characterise::window_edges {rise {}} 3] \
        [characterise::energy_windows {fall rise fall}] [characterise::energy_windows {rise {} {}}]
} -result {{fall rise fall} {rise {} {}} {fall 3 rise 2} {rise 1}}

test characterise-2.7 {an output that has not settled at the end of the third window fails} -body {
    characterise::settled p {level1 0.0 level2 1.2 level3 0.03} {fall rise fall} 1.2
} -returnCodes error -result {output at 0.0300 V, not settled at the end of window 3 of case p}

test characterise-3.4 {input charge is positive on both edges} -body {
    dict get [characteriseTest::figures negative_unate] input
} -result {rise 5e-15 fall 4e-15}

# PICKERS

test characterise-4.1 {the slowest side state is found when it comes last} -body {
    characterise::slowest_states {
        0 {rise {delay 1e-10} fall {delay 2e-10}}
        1 {rise {delay 3e-10} fall {delay 4e-10}}
    }
} -result {rise 1 fall 1}

test characterise-4.2 {the slowest side state is found when it comes first} -body {
    characterise::slowest_states {
        0 {rise {delay 3e-10} fall {delay 2e-10}}
        1 {rise {delay 1e-10} fall {delay 4e-10}}
    }
} -result {rise 0 fall 1}

test characterise-4.3 {worst pins are found in both orders} -body {
    characterise::worst_pins {
        cell {rise {A 1e-10 B 2e-10} fall {A 3e-10 B 1e-10}}
        reference {rise {A 5e-10 B 4e-10} fall {A 1e-10 B 2e-10}}
    }
} -result {cell {rise B fall A} reference {rise A fall B}}

test characterise-4.4 {the delay ratio is the larger over both edges, rise larger} -body {
    characterise::delay_ratio {
        cell {rise {A 4e-10 B 6e-10} fall {A 3e-10 B 1e-10}}
        reference {rise {A 2e-10 B 1e-10} fall {A 2e-10 B 2e-10}}
    }
} -result 3.0

test characterise-4.5 {the delay ratio is the larger over both edges, fall larger} -body {
    characterise::delay_ratio {
        cell {rise {A 4e-10 B 2e-10} fall {A 3e-10 B 8e-10}}
        reference {rise {A 2e-10 B 1e-10} fall {A 2e-10 B 2e-10}}
    }
} -result 4.0

test characterise-4.6 {worst delays are read on the worst pins} -body {
    set delays {
        cell {rise {A 1e-10 B 2e-10} fall {A 3e-10 B 1e-10}}
        reference {rise {A 5e-10 B 4e-10} fall {A 1e-10 B 2e-10}}
    }
    characterise::worst_delays $delays [characterise::worst_pins $delays]
} -result {cell {rise 2e-10 fall 3e-10} reference {rise 5e-10 fall 2e-10}}

test characterise-4.7 {a falling delay equal to the kit path's passes} -body {
    lindex [characterise::against_reference {judged_delays {cell {fall 3e-10} reference {fall 3e-10}}} fall] 0
} -result PASS

test characterise-4.8 {a falling delay just past the kit path's fails} -body {
    lindex [characterise::against_reference {judged_delays {cell {fall 3.001e-10} reference {fall 3e-10}}} fall] 0
} -result FAIL

# MAX_CAPACITANCE SEARCH

proc characteriseTest::linear {load} {
    expr {1.2 + 4.0 * $load}
}

proc characteriseTest::bent {load} {
    expr {1.5 + 0.6 * pow($load / 0.3, 0.2)}
}

proc characteriseTest::step {load} {
    expr {$load > 0.2 ? 3.0 : 1.0}
}

test characterise-5.1 {the crossing of a straight ratio is found within the resolution} -body {
    lassign [characterise::bisect_load characteriseTest::linear] load
    list [expr {$load <= 0.2}] [expr {$load > 0.2 - 0.001}]
} -result {1 1}

test characterise-5.2 {the crossing of a bent ratio is found within the resolution} -body {
    lassign [characterise::bisect_load characteriseTest::bent] load
    set crossing [expr {0.3 * pow(0.5 / 0.6, 5)}]
    list [expr {$load <= $crossing}] [expr {$load > $crossing - 0.001}]
} -result {1 1}

test characterise-5.3 {a ratio under 2 at the kit's largest load gives that load} -body {
    lindex [characterise::bisect_load {apply {load {expr {1.0 + $load}}}}] 0
} -result 0.3

test characterise-5.4 {a ratio just past 2 at the smallest load fails} -body {
    characterise::bisect_load {apply {load {expr {2.001 + $load}}}}
} -returnCodes error -result {delay is 2.00 times the kit path's already at 0.0010 pF}

test characterise-5.5 {a ratio that jumps is still found within the step limit} -body {
    lassign [characterise::bisect_load characteriseTest::step] load tried
    list [expr {$load <= 0.2 && $load > 0.199}] [expr {[llength $tried] / 2 <= 14}]
} -result {1 1}

test characterise-5.6 {a search that needs more steps than the limit fails} -body {
    set characterise::bisectionLimit 3
    characterise::bisect_load characteriseTest::step
} -cleanup {
    set characterise::bisectionLimit 12
} -returnCodes error -result {search for max_capacitance undecided after 3 steps}

# PORTS AND RESULTS

test characterise-6.1 {a missing netlist fails} -body {
    characterise::ports UNSTAK_NOKIT_X1
} -returnCodes error -match glob -result {extracted netlist of UNSTAK_NOKIT_X1 not found: *}

proc characteriseTest::with_netlist {file script} {
    rename ::characterise::netlist ::characterise::plain_netlist
    proc ::characterise::netlist {cell} [list return [file join $characteriseTest::cases $file]]
    try {
        uplevel 1 $script
    } finally {
        rename ::characterise::netlist {}
        rename ::characterise::plain_netlist ::characterise::netlist
    }
}

test characterise-6.2 {a netlist without the cell's subcircuit fails} -body {
    characteriseTest::with_netlist char_noports.spice {characterise::ports UNSTAK_TEST_RC}
} -returnCodes error -match glob -result {no subcircuit UNSTAK_TEST_RC in *char_noports.spice}

test characterise-6.3 {ports come in netlist order} -body {
    characteriseTest::with_netlist char_rc.spice {characterise::ports UNSTAK_TEST_RC}
} -result {Y A VDD VSS}

test characterise-6.4 {a cell without a ground port fails} -body {
    dict set cells::table UNSTAK_TEST_RC function !A
    characteriseTest::with_netlist char_nosupply.spice {
        characterise::inputs UNSTAK_TEST_RC [characterise::ports UNSTAK_TEST_RC]
    }
} -cleanup {
    dict unset cells::table UNSTAK_TEST_RC
} -returnCodes error -result {cell UNSTAK_TEST_RC has no port VSS}

test characterise-6.5 {inputs that differ from the function's pins fail} -body {
    dict set cells::table UNSTAK_TEST_RC function !B
    characterise::inputs UNSTAK_TEST_RC {Y A VDD VSS}
} -cleanup {
    dict unset cells::table UNSTAK_TEST_RC
} -returnCodes error -result {inputs of UNSTAK_TEST_RC (A) differ from the pins of !B}

test characterise-6.7 {the instance is wired by port name, whatever the port order} -body {
    list [characterise::instance Xcell UNSTAK_TEST_RC {VDD VSS A Y} [characterise::nets A]] \
        [characterise::instance Xcell UNSTAK_TEST_RC {Y A VDD VSS} [characterise::nets A]]
} -result {{Xcell vdd vss a y UNSTAK_TEST_RC} {Xcell y a vdd vss UNSTAK_TEST_RC}}

test characterise-6.8 {a port with no net in the deck fails} -body {
    characterise::instance Xcell UNSTAK_TEST_RC {Y A VDD VSS VPW} [characterise::nets A]
} -returnCodes error -result {port VPW of UNSTAK_TEST_RC has no net in the deck}

test characterise-6.9 {a cell without its output or a supply fails} -body {
    list [catch {characterise::instance Xcell UNSTAK_TEST_RC {A VDD VSS} [characterise::nets A]} message] $message \
        [catch {characterise::instance Xcell UNSTAK_TEST_RC {Y A VSS} [characterise::nets A]} message] $message
} -result {1 {cell UNSTAK_TEST_RC has no port Y} 1 {cell UNSTAK_TEST_RC has no port VDD}}

test characterise-6.10 {the deck wires a netlist with permuted ports by name} -body {
    dict set cells::table UNSTAK_TEST_RC function !A
    characteriseTest::with_netlist char_rc_permuted.spice {
        set text [characterise::deck UNSTAK_TEST_RC typ_1p20V_25C A]
    }
    lsearch -inline [split $text \n] Xcell*
} -cleanup {
    dict unset cells::table UNSTAK_TEST_RC
} -result {Xcell vdd vss a y UNSTAK_TEST_RC}

test characterise-6.6 {a garbled result line fails} -body {
    characterise::read_result [file join $characteriseTest::cases char_result_garbled.tcl] result
} -returnCodes error -match glob -result {cannot read line of *: max_capacitance 0.2554 extra}

test characterise-6.7 {a missing result fails} -body {
    characterise::read_result [file join $characteriseTest::cases char_none.tcl] "arcs of pin A"
} -returnCodes error -match glob -result {arcs of pin A not found: *}

test characterise-6.8 {a result reads back as it was written} -body {
    set path [file join $characteriseTest::root build tests characterise result.tcl]
    characterise::write_result $path {cell X loads {0.001 0.0234} tables {cell_rise {{1 2} {3 4}}}}
    characterise::read_result $path result
} -result {cell X loads {0.001 0.0234} tables {cell_rise {{1 2} {3 4}}}}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval constraintTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests constraints]
    variable cell UNSTAK_OR8_DFT_X1
    variable library [file join $root build lib unstak_typ_1p20V_25C.lib]
    variable margin 5e-12 ;# s, each way from a characterised boundary
}

source [file join $constraintTest::root char liberty.tcl]

file delete -force $constraintTest::work
file mkdir $constraintTest::work

# A judge that is correct from threshold up, and counts its calls.
proc constraintTest::threshold_judge {threshold value} {
    variable calls
    incr calls
    expr {$value >= $threshold}
}

proc constraintTest::search {threshold} {
    variable calls 0
    characterise::bisect [list constraintTest::threshold_judge $threshold] -0.5e-9 0.5e-9 1e-12 12
}

# Value of a scalar constraint of a data pin in the typical Liberty, in ns.
proc constraintTest::constraint {pin type edge} {
    variable library
    variable cell
    set group [liberty::named [liberty::parse [ngspice::read_file $library Liberty]] cell $cell]
    foreach timing [liberty::groups [liberty::named $group pin $pin] timing] {
        if {[liberty::attribute $timing timing_type] eq $type} {
            set table [lindex [liberty::groups $timing ${edge}_constraint] 0]
            return [lindex [liberty::complex $table values] 0]
        }
    }
    error "no $type check on pin $pin"
}

proc constraintTest::pin_attribute {pin name} {
    variable library
    variable cell
    set group [liberty::named [liberty::parse [ngspice::read_file $library Liberty]] cell $cell]
    liberty::attribute [liberty::named $group pin $pin] $name
}

# Peak of Y in the window that the second deck's mode judges, at one value
# of its parameter.
proc constraintTest::second_peak {mode parameter value} {
    variable root
    variable cases
    variable work
    variable cell
    set deck [string map [list @NETLIST@ [file join $root build extracted $cell.spice]] \
        [ngspice::read_file [file join $cases second_constraint.sp] deck]]
    set window [expr {$mode == 0 ? "from=2n to=5n" : "from=\[expr 4e-9 + $value\] to=9n"}]
    set window [subst $window]
    set ramp [expr {$mode == 0 ? "alterparam ramp=31p" : "alterparam ramp=161p"}]
    set lines [list {set num_threads=1} {source deck.sp} "alterparam mode=$mode" $ramp \
        "alterparam $parameter=[format %.6g $value]" reset run "meas tran peak max v(y) $window" quit]
    set log [ngspice::run [file join $work $mode/[format %.4g $value]] [join $lines \n]\n [dict create deck.sp $deck]]
    if {![regexp {\npeak\s*=\s*(\S+)} $log -> peak]} {
        error "no peak in the second simulation"
    }
    return $peak
}

# BISECTION

test constraint-1.1 {a boundary just inside the lower end is found within the resolution} -body {
    lassign [constraintTest::search -0.4995e-9] value
    expr {$value >= -0.4995e-9 && $value - -0.4995e-9 <= 1e-12}
} -result 1

test constraint-1.2 {a boundary just inside the upper end is found within the resolution} -body {
    lassign [constraintTest::search 0.4995e-9] value
    expr {$value >= 0.4995e-9 && $value - 0.4995e-9 <= 1e-12}
} -result 1

test constraint-1.3 {a boundary just past the lower end fails} -body {
    constraintTest::search -0.5001e-9
} -returnCodes error -result {still correct at the lower end of the search, -5e-10}

test constraint-1.4 {a boundary just past the upper end fails} -body {
    constraintTest::search 0.5001e-9
} -returnCodes error -result {wrong already at the upper end of the search, 5e-10}

test constraint-1.5 {a search that needs more steps than allowed is undecided} -body {
    characterise::bisect [list constraintTest::threshold_judge 0.1e-9] -0.5e-9 0.5e-9 1e-12 9
} -returnCodes error -result {search undecided after 9 steps}

test constraint-1.6 {the search keeps the last correct value and lists every verdict} -body {
    lassign [constraintTest::search 0.3e-9] value tried
    list [expr {$value >= 0.3e-9}] [expr {[llength $tried] / 2 == $constraintTest::calls}]
} -result {1 1}

# VERDICTS

test constraint-2.1 {a high output at 90% of the supply reads correctly and just under it does not} -body {
    list [characterise::case_correct high {captured 1.08} 1.2] \
        [characterise::case_correct high {captured 1.0799} 1.2]
} -result {1 0}

test constraint-2.2 {a low output that peaks at 10% of the supply reads correctly and just over it does not} -body {
    list [characterise::case_correct low {peak 0.12} 1.2] \
        [characterise::case_correct low {peak 0.1201} 1.2]
} -result {1 0}

test constraint-2.3 {a rising setup may slow the output by 10% and not more} -body {
    list [characterise::case_correct high {captured 1.2 delay 1.1e-10} 1.2 1e-10] \
        [characterise::case_correct high {captured 1.2 delay 1.1001e-10} 1.2 1e-10]
} -result {1 0}

test constraint-2.4 {an output that never crossed the middle is a violation} -body {
    characterise::case_correct high {captured 1.2} 1.2 1e-10
} -result 0

test constraint-2.5 {a missing measurement fails} -body {
    characterise::case_correct low {captured 0.1} 1.2
} -returnCodes error -result {measurement peak is missing}

test constraint-2.6 {a garbled measurement fails} -body {
    characterise::case_correct high {captured 1.2V} 1.2
} -returnCodes error -result {cannot read measurement captured: 1.2V}

test constraint-2.7 {a garbled delay fails} -body {
    characterise::case_correct high {captured 1.2 delay fast} 1.2 1e-10
} -returnCodes error -result {cannot read measurement delay: fast}

test constraint-2.8 {an unknown expected level fails} -body {
    characterise::case_correct rise {peak 0} 1.2
} -returnCodes error -result {expected output must be high or low: rise}

# CASES

test constraint-3.1 {an input that moves again before its ramp ends fails} -body {
    characterise::sequence_setup {CLK A} {CLK 0 A 0} {CLK {1e-9 1.05e-9}} 3e-9 1.2 0.0966
} -returnCodes error -result {input CLK moves again before its last ramp has ended}

test constraint-3.2 {an input without a level fails} -body {
    characterise::sequence_setup {CLK A} {CLK 0} {} 3e-9 1.2 0.0966
} -returnCodes error -result {no level for input A}

test constraint-3.3 {a combinational cell has no data pin for constraints} -body {
    characterise::clock_context typ_1p20V_25C UNSTAK_NAND8_STK_X1 A
} -returnCodes error -result {UNSTAK_NAND8_STK_X1 has no clock}

test constraint-3.4 {each constraint takes the larger of two slews, in both orders} -body {
    set fast {setup_rise -1e-11 setup_fall -6e-11 hold_rise -5e-11 hold_fall -1e-10}
    set judged {setup_rise -3e-12 setup_fall -1.2e-10 hold_rise -1e-10 hold_fall 1e-12}
    list [characterise::largest_constraints [list 0.0186 $fast 0.0966 $judged]] \
        [characterise::largest_constraints [list 0.0966 $judged 0.0186 $fast]]
} -result {{setup_rise -3e-12 setup_fall -6e-11 hold_rise -5e-11 hold_fall 1e-12} {setup_rise -3e-12 setup_fall -6e-11 hold_rise -5e-11 hold_fall 1e-12}}

test constraint-3.5 {a slew without one of the constraints fails} -body {
    characterise::largest_constraints {0.0186 {setup_rise 0 setup_fall 0 hold_rise 0}}
} -returnCodes error -result {no hold_fall at slew 0.0186}

test constraint-3.6 {the slowest pin of the pulse widths is found in both orders} -body {
    list [characterise::slowest_pin {A 1.5e-10 B 1.6e-10}] [characterise::slowest_pin {B 1.6e-10 A 1.5e-10}]
} -result {B B}

test constraint-3.7 {no delay gives no slowest pin} -body {
    characterise::slowest_pin {}
} -returnCodes error -result {no delay to pick the slowest pin from}

# THE DOMINO ON ITS EXTRACTED NETLIST

testConstraint extracted [file isfile [file join $constraintTest::root build extracted UNSTAK_OR8_DFT_X1.spice]]

# At the judged slew of 0.0966 ns the footer turns on slowly enough that
# A may fall 128 ps after CLK, so the case runs at the fastest slew.
test constraint-4.1 {an input that falls 0.1 ns after CLK rises is a violation} -constraints extracted -body {
    set context [characterise::clock_context typ_1p20V_25C $constraintTest::cell A]
    dict set context slew 0.0186
    set session [characterise::clock_session typ_1p20V_25C $constraintTest::cell \
        [dict get $context inputs] [file join $constraintTest::work late_fall]]
    try {
        set verdict [characterise::judge_constraint $session $context setup fall {} -0.1e-9]
    } finally {
        ngspice::close_session $session
    }
    list $verdict [expr {[constraintTest::constraint A setup_rising fall] > -0.1}]
} -result {0 1}

# SECOND SIMULATION
# The deck of tests/cases/second_constraint.sp is written apart from the
# characteriser, with its own sources and window.

# The falling setup of A comes from the fastest slew, 0.0186 ns, whose
# whole ramp is 31 ps.
test constraint-5.1 {the falling setup of A holds 5 ps early and fails 5 ps late in a second simulation} -constraints extracted -body {
    set setup [expr {[constraintTest::constraint A setup_rising fall] * 1e-9}]
    list [expr {[constraintTest::second_peak 0 offset [expr {$setup + $constraintTest::margin}]] <= 0.12}] \
        [expr {[constraintTest::second_peak 0 offset [expr {$setup - $constraintTest::margin}]] <= 0.12}]
} -result {1 0}

test constraint-5.2 {min_pulse_width_low holds 5 ps longer and fails 5 ps shorter in a second simulation} -constraints extracted -body {
    set width [expr {[constraintTest::pin_attribute CLK min_pulse_width_low] * 1e-9}]
    list [expr {[constraintTest::second_peak 1 width [expr {$width + $constraintTest::margin}]] <= 0.12}] \
        [expr {[constraintTest::second_peak 1 width [expr {$width - $constraintTest::margin}]] <= 0.12}]
} -result {1 0}

cleanupTests

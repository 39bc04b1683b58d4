package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval caFminTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $caFminTest::root char ca_fmin.tcl]
source [file join $caFminTest::root char ca_window.tcl]

# EQUATION 38

# 7.221 pA / (11.82 fF x 47.88 mV): 11.82e-15 x 0.04788 = 5.6594e-16 F V,
# and 7.221e-12 / 5.6594e-16 = 12759 Hz.
test ca-fmin-1.1 {Equation 38 matches the hand value from the same three numbers} -body {
    set value [cafmin::equation38 7.221e-12 11.82e-15 47.88e-3]
    expr {abs($value - 12759.0) / 12759.0 < 1e-3}
} -result 1

test ca-fmin-1.2 {doubling the step halves f_min} -body {
    format %.6g [expr {[cafmin::equation38 7.221e-12 11.82e-15 0.02394] / [cafmin::equation38 7.221e-12 11.82e-15 0.04788]}]
} -result 2

test ca-fmin-1.3 {a leakage just above zero gives a frequency} -body {
    expr {[cafmin::equation38 1e-30 11.82e-15 0.04788] > 0}
} -result 1

test ca-fmin-1.4 {zero leakage fails} -body {
    cafmin::equation38 0 11.82e-15 0.04788
} -returnCodes error -result {leakage must be positive for Equation 38: 0}

test ca-fmin-1.5 {a negative step fails} -body {
    cafmin::equation38 7.221e-12 11.82e-15 -1e-6
} -returnCodes error -result {step must be positive for Equation 38: -1e-6}

test ca-fmin-1.6 {a garbled capacitance fails} -body {
    cafmin::equation38 7.221e-12 11.82fF 0.04788
} -returnCodes error -result {capacitance is not a number: 11.82fF}

# CHARGE AND RESULTS

test ca-fmin-2.1 {injected charge counts the flat top and half of each 1 ps edge} -body {
    format %.4g [cafmin::charge]
} -result 1.1e-17

test ca-fmin-2.2 {results file reads back through the window bench} -body {
    set path [file join $caFminTest::root build tests ca_fmin.txt]
    file mkdir [file dirname $path]
    ngspice::write_file $path [cafmin::results_text [list \
        {corner typ_1p20V_25C fmin 12762.5} {corner slow_1p08V_125C fmin 119465}]]
    cawindow::read_fmin $path
} -result {typ_1p20V_25C 12762.5 slow_1p08V_125C 119465}

test ca-fmin-2.3 {only the comb as extracted goes to the results file} -body {
    lrange [split [cafmin::results_text [list {corner typ_1p20V_25C k 1.0 fmin 2195.1} \
        {corner typ_1p20V_25C k 0.47 fmin 3300.2} {corner slow_1p08V_125C k 0.47 fmin 120000} \
        {corner slow_1p08V_125C k 1.0 fmin 103477}]] \n] 1 end
} -result {{typ_1p20V_25C fmin_hz 2195.1} {slow_1p08V_125C fmin_hz 103477} {}}

# READING INSTANT

test ca-fmin-3.1 {V(CL) read 1 ps before the latch's enable passes} -body {
    cafmin::reading_before_enable 3.358e-9 3.359e-9
} -result {}

test ca-fmin-3.2 {V(CL) read at the latch's enable fails} -body {
    cafmin::reading_before_enable 3.358e-9 3.358e-9
} -returnCodes error -result {V(CL) is read at 3.358 ns, not before the latch's enable at 3.358 ns}

test ca-fmin-3.3 {V(CL) read after the latch's enable fails} -body {
    cafmin::reading_before_enable 3.465e-9 3.358e-9
} -returnCodes error -result {V(CL) is read at 3.465 ns, not before the latch's enable at 3.358 ns}

test ca-fmin-3.4 {a garbled enable time fails} -body {
    cafmin::reading_before_enable 3.358e-9 3.46S-9
} -returnCodes error -result {enable time is not a number: 3.46S-9}

cleanupTests

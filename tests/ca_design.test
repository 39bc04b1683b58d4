package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# These cases judge the charge-accumulation design benches on the results
# that make wrote into build/. A missing result is a failure.

namespace eval caDesignTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $caDesignTest::root char ca_window.tcl]
source [file join $caDesignTest::root char comb.tcl]

proc caDesignTest::window_faults {corner} {
    variable root
    set result [cawindow::read_result [file join $root build ca_window $corner result.tcl]]
    lindex [cawindow::judge $result] 2
}

# EVALUATE PULSE

test ca-design-1.1 {the pulse sits inside the typical window with margin and Y holds for half a period at f_min} -body {
    caDesignTest::window_faults typ_1p20V_25C
} -result {}

test ca-design-1.2 {the pulse sits inside the slow window with margin and Y holds for half a period at f_min} -body {
    caDesignTest::window_faults slow_1p08V_125C
} -result {}

# COMB PROBE

proc caDesignTest::comb_values {} {
    variable root
    set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
    set plan [comb::read_plan [file join $root build comb UNSTAK_COMB_PROBE.plan]]
    set extracted [comb::coupling [ngspice::read_file [file join $root build extracted UNSTAK_COMB_PROBE.spice] \
        "extracted netlist"] BRANCH CL]
    set hand [comb::hand_value $plan [comb::layer_stack [comb::tech_text $tech]]]
    list $extracted $hand
}

test ca-design-2.1 {the extracted comb keeps a coupling capacitor between its two nets} -body {
    lassign [caDesignTest::comb_values] extracted
    expr {$extracted > 0}
} -result 1

test ca-design-2.2 {the extracted comb lies within 20% of the parallel-plate hand value} -body {
    lassign [caDesignTest::comb_values] extracted hand
    comb::verdict $extracted $hand 0.20
} -result PASS

# The second calculation solves the comb's cross-section on the kit's
# dielectric stack; its check mode fails unless the solve converged and the
# grid refinement moved the result by less than 3%.
test ca-design-2.3 {the field solution of the probe comb converges} -body {
    exec $::env(PYTHON_EXE) [file join $caDesignTest::root char comb_field.py] --check
} -match glob -result {*PASS*}

cleanupTests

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
source [file join $caDesignTest::root char ca_budget.tcl]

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

# MISMATCH BUDGET

proc caDesignTest::budget {} {
    variable root
    cabudget::read_summary [file join $root build ca_budget result.tcl]
}

# Each sigma ratio must lie inside the limits, which catch a factor of 2.
test ca-design-3.1 {the hand budget's sigmas agree with the Monte Carlo of the same schematic} -body {
    set summary [caDesignTest::budget]
    lassign [dict get $summary ratio_limits] lower upper
    set outside {}
    foreach scale {1p00 0p47} {
        foreach name {d8 d7 offset} {
            set ratio [dict get $summary ratio_${name}_$scale]
            if {$ratio < $lower || $ratio > $upper} {
                lappend outside "$name at $scale: $ratio"
            }
        }
    }
    return $outside
} -result {}

test ca-design-3.2 {the drawn point keeps at least 2 sigma of margin at tt with the comb as extracted} -body {
    set summary [caDesignTest::budget]
    expr {[dict get $summary margin_1p00] >= 2.0}
} -result 1

test ca-design-3.4 {the drawn point keeps at least 2 sigma of margin at tt with the comb at its field value} -body {
    set summary [caDesignTest::budget]
    expr {[dict get $summary margin_0p47] >= 2.0}
} -result 1

test ca-design-3.3 {the sweep of predicted yield against area holds at least four points} -body {
    expr {[llength [dict get [caDesignTest::budget] sweep]] >= 4}
} -result 1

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

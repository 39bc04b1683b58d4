package require tcltest 2.5
namespace import ::tcltest::*

# These cases judge the mismatch budget on the results that make ca-budget
# wrote into build/ca_budget and reports/. CI does not run them. A missing
# result is a failure.

namespace eval caBudgetResultTest {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

source [file join $caBudgetResultTest::root char ca_budget.tcl]

proc caBudgetResultTest::budget {} {
    variable root
    cabudget::read_summary [file join $root build ca_budget result.tcl]
}

proc caBudgetResultTest::margin {corner label {key margin}} {
    dict get [budget] points $corner $label $key
}

# Each sigma ratio must lie inside the limits, which catch a factor of 2.
test ca-design-3.1 {the hand budget's sigmas agree with the Monte Carlo of the same schematic at every corner and comb scale} -body {
    set summary [caBudgetResultTest::budget]
    lassign [dict get $summary ratio_limits] lower upper
    set outside {}
    foreach corner $cabudget::corners {
        foreach k $cabudget::scales {
            set label [cabudget::scale_label $k]
            foreach name {d8 d7 offset} {
                set ratio [dict get $summary points $corner $label ratio_$name]
                if {$ratio < $lower || $ratio > $upper} {
                    lappend outside "$name at $corner $label: $ratio"
                }
            }
        }
    }
    return $outside
} -result {}

test ca-design-3.2 {the drawn point keeps at least 2 sigma of margin at tt with the comb as extracted} -body {
    expr {[caBudgetResultTest::margin typ_1p20V_25C 1p00] >= 2.0}
} -result 1

test ca-design-3.4 {the drawn point keeps at least 2 sigma of margin at tt with the comb at its lowest physical value} -body {
    expr {[caBudgetResultTest::margin typ_1p20V_25C 0p38] >= 2.0}
} -result 1

test ca-design-3.5 {the drawn point keeps at least 2 sigma of margin at ss with the comb as extracted} -body {
    expr {[caBudgetResultTest::margin slow_1p08V_125C 1p00] >= 2.0}
} -result 1

test ca-design-3.6 {the drawn point keeps at least 2 sigma of margin at ss with the comb at its lowest physical value} -body {
    expr {[caBudgetResultTest::margin slow_1p08V_125C 0p38] >= 2.0}
} -result 1

test ca-design-3.7 {on the larger of the hand and Monte Carlo sigmas the drawn point keeps at least 2 sigma everywhere} -body {
    set below {}
    foreach corner $cabudget::corners {
        foreach k $cabudget::scales {
            set label [cabudget::scale_label $k]
            set margin [caBudgetResultTest::margin $corner $label margin_larger]
            if {$margin < 2.0} {
                lappend below "$corner $label: $margin"
            }
        }
    }
    return $below
} -result {}

test ca-design-3.3 {the sweep of predicted yield against area holds at least four points} -body {
    expr {[llength [dict get [caBudgetResultTest::budget] sweep]] >= 4}
} -result 1

test ca-design-3.8 {the sigma file holds every corner and comb scale and gives both vectors a sigma} -body {
    set sigmas [cabudget::read_sigmas $cabudget::sigmaFile]
    set missing {}
    foreach corner $cabudget::corners {
        foreach k $cabudget::scales {
            foreach vector {all_high a_low} {
                if {!([cabudget::sigma $sigmas $corner $k $vector] > 0)} {
                    lappend missing "$corner $k $vector"
                }
            }
        }
    }
    return $missing
} -result {}

cleanupTests

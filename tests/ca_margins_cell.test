package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# These cases judge the effective margins that make ca-margins wrote into
# build/, one point of the table to a case. A missing or garbled result is
# a failure.

namespace eval caMarginsCellTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $caMarginsCellTest::root char ca_extracted.tcl]

proc caMarginsCellTest::result {} {
    variable result
    if {![info exists result]} {
        set result [caext::read_margins [file join $caext::marginRun result.tcl]]
    }
    return $result
}

set number 0
foreach corner {typ_1p20V_25C slow_1p08V_125C} {
    foreach k {1.0 0.38} {
        foreach kwire {1 0.5} {
            incr number
            test ca-margins-cell-1.$number "the extracted cell reaches 3 sigma at $corner, k = $k, kwire = $kwire" -body {
                caext::shortfall [caMarginsCellTest::result] extracted $corner $k $kwire
            } -result {}
        }
    }
}

cleanupTests

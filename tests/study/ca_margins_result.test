package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# The effective margins of the flattened schematic, which make
# ca-margins-schematic runs beside the extracted cell for the pre-layout
# values. A missing or garbled result is a failure.

namespace eval caMarginsStudyTest {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

source [file join $caMarginsStudyTest::root char ca_extracted.tcl]

proc caMarginsStudyTest::result {} {
    variable result
    if {![info exists result]} {
        set result [caext::read_margins [file join $caext::marginRun result.tcl]]
    }
    return $result
}

set number 0
foreach corner {typ_1p20V_25C slow_1p08V_125C} {
    foreach k {1.0 0.38} {
        incr number
        test ca-margins-cell-2.$number "the flattened schematic reaches 3 sigma at $corner, k = $k" -body {
            caext::shortfall [caMarginsStudyTest::result] schematic $corner $k
        } -result {}
    }
}

cleanupTests

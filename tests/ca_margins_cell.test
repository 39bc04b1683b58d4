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

# The point's figures where its lower margin falls short of the target
proc caMarginsCellTest::shortfall {design corner k {kwire 1}} {
    set result [result]
    foreach row [dict get $result points] {
        if {[dict get $row design] ne $design || [dict get $row corner] ne $corner
            || [dict get $row k] != $k || [dict get $row kwire] != $kwire} continue
        if {[dict get $row worst] >= [dict get $result target]} {
            return {}
        }
        return [format "e8 %.2f mV, e7 %.2f mV, %.2f sigma, cell miss rate %.2e" [expr {[dict get $row e8] * 1e3}] \
            [expr {[dict get $row e7] * 1e3}] [dict get $row worst] [dict get $row miss]]
    }
    error "no point $design $corner k = $k kwire = $kwire in the margin result"
}

set number 0
foreach corner {typ_1p20V_25C slow_1p08V_125C} {
    foreach k {1.0 0.38} {
        foreach kwire {1 0.5} {
            incr number
            test ca-margins-cell-1.$number "the extracted cell reaches 3 sigma at $corner, k = $k, kwire = $kwire" -body {
                caMarginsCellTest::shortfall extracted $corner $k $kwire
            } -result {}
        }
    }
}

set number 0
foreach corner {typ_1p20V_25C slow_1p08V_125C} {
    foreach k {1.0 0.38} {
        incr number
        test ca-margins-cell-2.$number "the flattened schematic reaches 3 sigma at $corner, k = $k" -body {
            caMarginsCellTest::shortfall schematic $corner $k
        } -result {}
    }
}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# These cases judge the extracted UNSTAK_NAND8_STK_X1 on the results that
# make lib wrote into build/. A missing result is a failure.

namespace eval stkDesignTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell UNSTAK_NAND8_STK_X1
}

source [file join $stkDesignTest::root char characterise.tcl]

proc stkDesignTest::against_reference {corner edge} {
    variable cell
    set result [characterise::read_result [characterise::folder $corner $cell max_capacitance.tcl] \
        "max_capacitance of $cell at $corner"]
    lassign [characterise::against_reference $result $edge] verdict cellDelay reference
    if {$verdict eq "PASS"} {
        return PASS
    }
    format "%.1f ps against the kit path's %.1f ps" [expr {$cellDelay * 1e12}] [expr {$reference * 1e12}]
}

# At an input slew of 0.0966 ns and 23.4 fF, the worst input of the cell
# against the worst input of two sg13g2_nand4_1 into sg13g2_or2_1.

test stk-design-1.1 {the extracted cell falls no slower than the kit path at the typical corner} -body {
    stkDesignTest::against_reference typ_1p20V_25C fall
} -result PASS

test stk-design-1.2 {the extracted cell falls no slower than the kit path at the slow corner} -body {
    stkDesignTest::against_reference slow_1p08V_125C fall
} -result PASS

cleanupTests

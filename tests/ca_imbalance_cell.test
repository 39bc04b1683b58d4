package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# These cases judge CL against CR on the built cell, one class of nets to a
# case, with the files that make and the extraction wrote into build/ and
# the committed limits. A missing file is a failure.

namespace eval caImbalanceCellTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $caImbalanceCellTest::root char ca_imbalance.tcl]

# The check runs once. A check that cannot run fails every case.
proc caImbalanceCellTest::result {} {
    variable result
    if {![info exists result]} {
        set result [caimbalance::check_files $caimbalance::extracted $caimbalance::plan $caimbalance::limitsFile]
    }
    return $result
}

# Nets and sums of one class past their limits, in fF
proc caImbalanceCellTest::misses {class} {
    set misses {}
    foreach row [dict get [result] rows] {
        if {[dict get $row class] eq $class && ![dict get $row pass]} {
            lappend misses [list [dict get $row net] [format %+.3f [expr {[dict get $row difference] * 1e15}]] \
                limit [format %.3f [expr {[dict get $row limit] * 1e15}]]]
        }
    }
    foreach row [dict get [result] classes] {
        if {[dict get $row class] eq $class && ![dict get $row pass]} {
            lappend misses [list sum [dict get $row sum] [format %+.3f [expr {[dict get $row difference] * 1e15}]] \
                limit [format %.3f [expr {[dict get $row limit] * 1e15}]]]
        }
    }
    return $misses
}

set number 0
foreach class {supplies rst ev clkd enb clk inputs latch outputs pulse input_plates replica_plates drains} {
    incr number
    test ca-imbalance-cell-1.$number "CL less CR to the $class stays within its limits" -body {
        caImbalanceCellTest::misses $class
    } -result {}
}

cleanupTests

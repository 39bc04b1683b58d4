package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

# These cases judge the combs of the built cell, one group of combs to a
# case, on the files that make and the extraction wrote into build/. A
# missing file is a failure.

namespace eval caCombCellTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $caCombCellTest::root char ca_comb.tcl]

# The check runs once, on the inputs that tclsh char/ca_comb.tcl reads. A
# check that cannot run fails every case.
proc caCombCellTest::result {} {
    variable result
    if {![info exists result]} {
        set result [cacomb::check [lindex [cacomb::parse_arguments {}] 1]]
    }
    return $result
}

# Number of combs whose capacitor matches the pattern, and their faults
proc caCombCellTest::comb_faults {pattern} {
    set rows [lmap row [dict get [result] rows] {
        if {![string match $pattern [dict get $row capacitor]]} continue
        set row
    }]
    list [llength $rows] [lmap row $rows {
        if {[dict get $row fault] eq ""} continue
        dict get $row fault
    }]
}

test ca-comb-cell-1.1 {the eight input combs lie within 10% of their hand sums} -body {
    caCombCellTest::comb_faults xcore.xbranch_?.Ccomb
} -result {8 {}}

test ca-comb-cell-1.2 {the seven replica combs lie within 10% of their hand sums} -body {
    caCombCellTest::comb_faults xcore.xreplica_?.Ccomb
} -result {7 {}}

test ca-comb-cell-1.3 {the half combs Chigh and Clow lie within 10% of their hand sums} -body {
    list [caCombCellTest::comb_faults xcore.Chigh] [caCombCellTest::comb_faults xcore.Clow]
} -result {{1 {}} {1 {}}}

test ca-comb-cell-1.4 {the dummy comb of the high half lies within 10% of its hand sum} -body {
    caCombCellTest::comb_faults xcore.Chigh_dummy
} -result {1 {}}

# Each of the 17 plates against the sense node that its combs do not name
test ca-comb-cell-1.5 {every plate couples less than 10% of its combs to the other sense node} -body {
    set strays [dict get [caCombCellTest::result] strays]
    list [llength $strays] [lmap stray $strays {
        if {[dict get $stray stray] eq ""} {
            list [dict get $stray plate] "no net"
        } elseif {[dict get $stray fault] ne ""} {
            dict get $stray fault
        } else {
            continue
        }
    }]
} -result {17 {}}

test ca-comb-cell-1.6 {the hand sum of the probe comb lies within 10% of its extraction} -body {
    cacomb::probe_faults [dict get [caCombCellTest::result] probe]
} -result {}

test ca-comb-cell-1.7 {the comb plan names every schematic capacitor once, on its nets and value} -body {
    dict get [caCombCellTest::result] plan_faults
} -result {}

# The lower trunk runs on a comb's own node over nine of them, and on the
# other node over the rest.
test ca-comb-cell-1.8 {the hand sum holds a trunk term where the comb's own node runs on the trunk above it} -body {
    set own {}
    set wrong {}
    foreach row [dict get [caCombCellTest::result] rows] {
        set right [lindex [comb::spine_nets [dict get $row plan]] 1]
        set under [expr {[lsearch -exact -nocase -index 0 [dict get $row plan trunk pieces] $right] >= 0}]
        if {$under} {
            lappend own [dict get $row capacitor]
        }
        if {$under != ([dict get $row trunk] > 0)} {
            lappend wrong [dict get $row capacitor]
        }
    }
    list [llength $own] $wrong
} -result {9 {}}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval caScaleTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $caScaleTest::root char ca_scale.tcl]

# A cell that works for scales from low to high.
proc caScaleTest::window {low high scale} {
    expr {$scale >= $low && $scale <= $high}
}

# VERDICTS

test ca-scale-1.1 {all inputs high reads 0 just under 10% of vdd and not just over} -body {
    list [cascale::correct all 0.1199 1.2] [cascale::correct all 0.1201 1.2]
} -result {1 0}

test ca-scale-1.2 {one input low reads 1 just over 90% of vdd and not just under} -body {
    list [cascale::correct a_low 1.0801 1.2] [cascale::correct a_fell 1.0799 1.2]
} -result {1 0}

test ca-scale-1.3 {above the drawn scale the one-low vectors come first} -body {
    list [lindex [cascale::ordered_vectors 0.5] 0] [lindex [cascale::ordered_vectors 1.5] 0] \
        [llength [cascale::ordered_vectors 1.5]]
} -result {all a_low 34}

# SEARCH

test ca-scale-2.1 {both edges are found within the resolution} -body {
    set range [cascale::scale_range {caScaleTest::window 0.42 1.7}]
    list [expr {abs([dict get $range low] - 0.42) <= 0.005 && [dict get $range low] >= 0.42}] \
        [expr {abs([dict get $range high] - 1.7) <= 0.005 && [dict get $range high] <= 1.7}] \
        [dict get $range low_open] [dict get $range high_open] [dict get $range empty]
} -result {1 1 0 0 0}

test ca-scale-2.2 {a cell that fails at the drawn scale has no range, and no common range} -body {
    set range [cascale::scale_range {caScaleTest::window 1.1 2.0}]
    list [dict get $range empty] [cascale::common_range [list typ {low 0.4 high 1.2 empty 0} slow $range]] \
        [cascale::covers {} {0.38 1.0}]
} -result {1 {} 0}

test ca-scale-2.3 {a cell that still works at a bracket's end gives that end, marked open} -body {
    set range [cascale::scale_range {caScaleTest::window 0.01 10}]
    list [dict get $range low] [dict get $range low_open] [dict get $range high] [dict get $range high_open]
} -result {0.05 1 4.0 1}

test ca-scale-2.4 {a search past its step limit fails} -body {
    set cascale::searchLimit 3
    cascale::scale_range {caScaleTest::window 0.42 1.7}
} -cleanup {
    set cascale::searchLimit 12
} -returnCodes error -result {comb scale search undecided after 3 steps}

# CORNERS AND THE REQUIREMENT

test ca-scale-3.1 {the common range takes the larger low edge and the smaller high edge in either order} -body {
    set first {low 0.40 high 1.30}
    set second {low 0.35 high 1.10}
    list [cascale::common_range [list typ $first slow $second]] [cascale::common_range [list slow $second typ $first]]
} -result {{0.40 1.10} {0.40 1.10}}

test ca-scale-3.2 {the requirement is met just inside both ends and not just outside either} -body {
    list [cascale::covers {0.38 1.0} {0.38 1.0}] [cascale::covers {0.381 1.2} {0.38 1.0}] \
        [cascale::covers {0.3 0.999} {0.38 1.0}]
} -result {1 0 0}

test ca-scale-3.3 {a corner without an edge fails} -body {
    cascale::common_range {typ {low 0.4}}
} -returnCodes error -result {range of typ has no high end}

# NETLISTS AND RESULTS

test ca-scale-4.1 {every capacitor is scaled by kcomb} -body {
    cascale::scaled_netlist ".subckt b P Q\nCcomb P Q 0.9f m=1\nCrcomb R Q 6.75f\n.ends"
} -result ".subckt b P Q\nCcomb P Q {0.9f*kcomb} m=1\nCrcomb R Q {6.75f*kcomb}\n.ends"

test ca-scale-4.2 {a capacitor that cannot be scaled fails} -body {
    cascale::scaled_netlist "Ccomb P Q {cb}"
} -returnCodes error -result {cannot scale capacitor line: Ccomb P Q {cb}}

test ca-scale-4.3 {a netlist without a capacitor fails} -body {
    cascale::scaled_netlist "Xa A B sg13_lv_nmos"
} -returnCodes error -result {no capacitor to scale in the netlist}

test ca-scale-4.4 {a replacement subcircuit takes the place of the netlist's} -body {
    cascale::replace_subcircuits ".subckt a X\nR1 X 0 1\n.ends\n.subckt b Y\nR2 Y 0 1\n.ends" \
        ".subckt b Y\nR3 Y 0 2\n.ends"
} -result ".subckt a X\nR1 X 0 1\n.ends\n.subckt b Y\nR3 Y 0 2\n.ends\n"

test ca-scale-4.5 {a replacement for a subcircuit the netlist lacks fails} -body {
    cascale::replace_subcircuits ".subckt a X\n.ends" ".subckt c Y\n.ends"
} -returnCodes error -result {subcircuit c of the replacement is not in the netlist}

test ca-scale-4.6 {a garbled result line fails} -body {
    cascale::read_result [file join $caScaleTest::cases ca_scale_garbled.tcl]
} -returnCodes error -match glob -result {cannot read line of *: high 1.103 extra}

test ca-scale-4.7 {a result without its high edge fails} -body {
    cascale::read_result [file join $caScaleTest::cases ca_scale_nohigh.tcl]
} -returnCodes error -match glob -result {no high in *}

test ca-scale-4.8 {a missing result fails} -body {
    cascale::read_result [file join $caScaleTest::cases ca_scale_none.tcl]
} -returnCodes error -match glob -result {comb scale result not found: *}

# A session whose case comes back without the level of Y.
test ca-scale-4.9 {a run that returns no level of Y fails} -setup {
    rename ::ngspice::session_case ::ngspice::plain_session_case
    proc ::ngspice::session_case {args} {return {}}
    file mkdir [file join $caScaleTest::root build tests]
    set log [open [file join $caScaleTest::root build tests ca_scale_verdicts.txt] w]
} -body {
    cascale::works session 1.2 $log 0.5
} -cleanup {
    close $log
    rename ::ngspice::session_case {}
    rename ::ngspice::plain_session_case ::ngspice::session_case
} -returnCodes error -result {no level of Y in case 0.5/all}

# THE SCHEMATIC
# The comb-scale runs of make ca-scale on the schematic as it stands.

proc caScaleTest::schematic_range {} {
    set ranges {}
    foreach corner [corners::names] {
        dict set ranges $corner [cascale::read_result [file join $cascale::run drawn $corner range.tcl]]
    }
    cascale::common_range $ranges
}

test ca-scale-5.1 {the schematic decides correctly for every comb scale from 0.38 to 1.0 at both corners} -body {
    set range [caScaleTest::schematic_range]
    if {![cascale::covers $range $cascale::required]} {
        error "it decides correctly from k [format %.3f [lindex $range 0]] to [format %.3f [lindex $range 1]]"
    }
    return covered
} -result covered

cleanupTests

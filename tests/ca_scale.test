package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval caScaleTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $caScaleTest::root char ca_extracted.tcl]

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

# POINTS AND MARGIN RESULTS

proc caScaleTest::case {name} {
    variable cases
    file join $cases $name
}

proc caScaleTest::sigmas {} {
    cabudget::read_sigmas [case ca_margins_sigmas.tcl]
}

# Rows of one corner's margins as read_margins returns them, every worst
# margin from the given e8 and e7 at each k
proc caScaleTest::result {corner rows} {
    dict create header [dict create design schematic corner $corner points [lmap row $rows {lindex $row 0}]] rows $rows
}

test ca-scale-6.1 {a point list with a garbled entry fails} -body {
    cascale::parse_points {0.05 0.2x 0.38 1.0}
} -returnCodes error -result {comb scale point 0.2x is not a positive number}

test ca-scale-6.2 {a point list without an end of the requirement, or with a point twice, fails} -body {
    list [catch {cascale::parse_points {0.05 0.5 1.0}} one] $one [catch {cascale::parse_points {0.38 1.0 1}} two] $two
} -result {1 {the comb scale points lack k = 0.38, an end of the requirement} 1 {comb scale point 1 appears twice}}

test ca-scale-6.3 {the points come in rising order, from CA_SCALE_POINTS when it is set} -body {
    list [cascale::point_list {CA_SCALE_POINTS {1.0 0.05 0.38}}] [llength [cascale::point_list {}]] \
        [catch {cascale::point_list {CA_SCALE_POINTS {0.38 1.0 -2}}} message] $message
} -result {{0.05 0.38 1} 6 1 {comb scale point -2 is not a positive number}}

test ca-scale-6.4 {the margin table of one corner reads with every listed point} -body {
    set result [cascale::read_margins [caScaleTest::case ca_scale_margins.tcl]]
    list [dict get $result header design] [llength [dict get $result rows]] [lindex [dict get $result rows] 5]
} -result {schematic 9 {1 0.0205664 -0.0190429}}

test ca-scale-6.5 {a missing margin table fails} -body {
    cascale::read_margins [caScaleTest::case ca_scale_margins_none.tcl]
} -returnCodes error -match glob -result {comb scale margins not found: *ca_scale_margins_none.tcl}

test ca-scale-6.6 {a margin table short of a listed point fails} -body {
    cascale::read_margins [caScaleTest::case ca_scale_margins_short.tcl]
} -returnCodes error -match glob -result {no point at k = 0.7 in *ca_scale_margins_short.tcl}

test ca-scale-6.7 {a margin table with a garbled point fails} -body {
    cascale::read_margins [caScaleTest::case ca_scale_margins_garbled.tcl]
} -returnCodes error -match glob -result {cannot read line 14 of *ca_scale_margins_garbled.tcl: point 0.5 0.0178}

test ca-scale-6.8 {a margin table with a point that its list lacks, or without its enable, fails} -body {
    set path [file join $caScaleTest::root build tests ca_scale_margins.tcl]
    set text [ngspice::read_file [caScaleTest::case ca_scale_margins.tcl] case]
    ngspice::write_file $path "${text}point 3 0.022 -0.0175\n"
    set one [list [catch {cascale::read_margins $path} message] $message]
    ngspice::write_file $path [string map {"enable 2.346414e-09\n" ""} $text]
    lappend one [catch {cascale::read_margins $path} message] $message
} -match glob -result {1 {*ca_scale_margins.tcl gives points that its list of points lacks} 1 {no enable in *ca_scale_margins.tcl}}

# SIGMAS AND THE K RANGE

test ca-scale-7.1 {at a budget's comb scale its own sigma counts, between them the larger, outside them the nearer, marked} -body {
    set sigmas [caScaleTest::sigmas]
    set inside [cascale::sigma_at $sigmas typ_1p20V_25C 0.7]
    set low [cascale::sigma_at $sigmas typ_1p20V_25C 0.05]
    set high [cascale::sigma_at $sigmas typ_1p20V_25C 4]
    list [format %.4g [dict get $inside sigma8]] [format %.4g [dict get $inside sigma7]] [dict get $inside outside] \
        [format %.4g [dict get $low sigma8]] [dict get $low outside] [format %.4g [dict get $high sigma8]] \
        [dict get $high outside] [format %.4g [dict get [cascale::sigma_at $sigmas typ_1p20V_25C 1] sigma8]]
} -result {0.00653 0.006485 0 0.00653 1 0.005 1 0.005}

test ca-scale-7.2 {the worst margin at each k is the least over both corners, whichever corner that is} -body {
    set sigmas [caScaleTest::sigmas]
    set typ [caScaleTest::result typ_1p20V_25C {{0.38 0.0201 -0.0201} {1 0.0200 -0.0200}}]
    set slow [caScaleTest::result slow_1p08V_125C {{0.38 0.0134 -0.0201} {1 0.0200 -0.0195}}]
    set one [cascale::margin_rows [dict create typ_1p20V_25C $typ slow_1p08V_125C $slow] $sigmas]
    set two [cascale::margin_rows [dict create slow_1p08V_125C $slow typ_1p20V_25C $typ] $sigmas]
    list [format %.3f [dict get $one worst 0.38]] [format %.3f [dict get $two worst 0.38]] \
        [format %.3f [dict get $one worst 1]] [format %.3f [dict get $two worst 1]]
} -result {1.998 1.998 2.945 2.945}

test ca-scale-7.3 {the k range ends at the last listed point that reaches the target, just inside and just past} -body {
    list [cascale::margin_range {0.05 2.9 0.2 3.001 0.38 3.4 1 3.5 2 3.2 4 2.999} 3.0] \
        [cascale::margin_range {0.05 3.1 0.38 3.4 1 3.5 4 3.0} 3.0]
} -result {{0.2 2 0 0} {0.05 4 1 1}}

test ca-scale-7.4 {a design short of the target at k = 1 has no range, and the requirement is judged on the range} -body {
    list [cascale::margin_range {0.38 3.4 1 2.999 4 3.2} 3.0] \
        [cascale::range_text drawn {0.38 1 0 0}] [cascale::range_text drawn {0.5 4 0 1}] \
        [cascale::range_text drawn {1 1 0 0}]
} -result {{} {- drawn: from k = 0.38 to 1 among the listed points, so the requirement (k from 0.38 to 1.0) is met.} {- drawn: from k = 0.5 to 4 or more among the listed points, so the requirement (k from 0.38 to 1.0) is not met.} {- drawn: only at k = 1 among the listed points, so the requirement (k from 0.38 to 1.0) is not met.}}

test ca-scale-7.5 {the report gives every point with its sigma basis, the k range and the designs set aside} -body {
    set result [cascale::read_margins [caScaleTest::case ca_scale_margins.tcl]]
    set sigmaFile [caext::read_sigma_file [caScaleTest::case ca_margins_sigmas.tcl]]
    set margins [dict create {schematic typ_1p20V_25C} $result {schematic slow_1p08V_125C} $result]
    set text [cascale::report_text $margins $sigmaFile {sense_inverter {typ_1p20V_25C {low 0.859 high 1.103 low_open 0 high_open 0 empty 0}}}]
    list [regexp -line {^\| 0.05 \| 3.50 \| 0.54 \(\*\) \| -5.70 \| 0.88 \(\*\) \|} $text] \
        [regexp -line {^\| 1 \| 20.57 \| 4.11 \| -19.04 \| 3.28 \| 20.57 \| 3.13 \| -19.04 \| 2.88 \| \*\*no\*\* \|$} $text] \
        [regexp -line {^- schematic: k = 1 falls short of the target, so no k range is stated\.$} $text] \
        [regexp -line {^\| sense_inverter \| typ_1p20V_25C \| 0.859 \| 1.103 \|$} $text] \
        [regexp {The margin runs took 8.4 core-minutes} $text]
} -result {1 1 1 1 1}

test ca-scale-7.6 {a report without one corner of a design fails} -body {
    set result [cascale::read_margins [caScaleTest::case ca_scale_margins.tcl]]
    cascale::report_text [dict create {schematic typ_1p20V_25C} $result] \
        [caext::read_sigma_file [caScaleTest::case ca_margins_sigmas.tcl]] {}
} -returnCodes error -result {no margins of schematic at slow_1p08V_125C}

# THE DESIGNS
# The margin runs of make ca-scale on the schematic and on the extracted
# cell, against the budget's sigma file.

test ca-scale-5.2 {the extracted cell's margins reach 3 sigma at both corners from k = 0.38 to 1.0} -body {
    cascale::judge extracted [caext::sigma_path [array get ::env]]
} -result covered

cleanupTests

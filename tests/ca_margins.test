package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval caMarginsTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests ca_margins]
}

source [file join $caMarginsTest::root char ca_extracted.tcl]

file delete -force $caMarginsTest::work
file mkdir $caMarginsTest::work

# HELPERS

proc caMarginsTest::case {name} {
    variable cases
    file join $cases $name
}

proc caMarginsTest::read_case {name} {
    ngspice::read_file [case $name] "test case"
}

proc caMarginsTest::sigmas {} {
    cabudget::read_sigmas [case ca_margins_sigmas.tcl]
}

proc caMarginsTest::figures {e8 e7} {
    caext::point_figures [sigmas] typ_1p20V_25C 1.0 $e8 $e7
}

proc caMarginsTest::line_of {text name} {
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $name]} {
            return $line
        }
    }
    return {}
}

# Upper normal tail on a table built by summing the density in steps of
# 1e-3 from 12 down to -12, read by linear interpolation.
proc caMarginsTest::tail_table {} {
    variable tailTable
    if {[info exists tailTable]} {
        return $tailTable
    }
    set step 1e-3
    set count 24000
    set values [lrepeat [expr {$count + 1}] 0.0]
    set sum 0.0
    set previous [expr {exp(-72.0) / sqrt(2.0 * acos(-1.0))}]
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        set x [expr {-12.0 + $index * $step}]
        set density [expr {exp(-0.5 * $x * $x) / sqrt(2.0 * acos(-1.0))}]
        set sum [expr {$sum + 0.5 * ($density + $previous) * $step}]
        lset values $index $sum
        set previous $density
    }
    set tailTable $values
}

proc caMarginsTest::upper {x} {
    set values [tail_table]
    if {$x <= -12.0} {
        return 1.0
    }
    if {$x >= 12.0} {
        return 0.0
    }
    set position [expr {($x + 12.0) / 1e-3}]
    set index [expr {int($position)}]
    set fraction [expr {$position - $index}]
    expr {(1.0 - $fraction) * [lindex $values $index] + $fraction * [lindex $values [expr {$index + 1}]]}
}

# Miss rates by a midpoint sum over the latch offset, eight one-low vectors
proc caMarginsTest::rates {e8 e7 sigma8 sigma7 sigmaOffset} {
    set steps 4000
    set width [expr {16.0 * $sigmaOffset / $steps}]
    set oneLow 0.0
    set cell 0.0
    for {set index 0} {$index < $steps} {incr index} {
        set offset [expr {-8.0 * $sigmaOffset + ($index + 0.5) * $width}]
        set weight [expr {exp(-0.5 * ($offset / $sigmaOffset) ** 2) / ($sigmaOffset * sqrt(2.0 * acos(-1.0))) * $width}]
        set high [upper [expr {($e8 - $offset) / $sigma8}]]
        set low [upper [expr {($offset - $e7) / $sigma7}]]
        set oneLow [expr {$oneLow + $weight * (1.0 - (1.0 - $low) ** 8)}]
        set cell [expr {$cell + $weight * (1.0 - (1.0 - $high) * (1.0 - $low) ** 8)}]
    }
    list $oneLow $cell
}

proc caMarginsTest::ratio_within {value reference share} {
    expr {abs($value / $reference - 1.0) <= $share}
}

# A linear fake of two points, in fF of each half comb from 0.6 and 0.3.
# Point p1 balances at u1 = 0.020 dh - 0.004 dl = 0.001 and p2 at
# u2 = 0.008 dh - 0.006 dl = -0.003, both at 19 mV, 3.8 sigma of 5 mV.
# Solving both by hand: dl = 0.0034 / 0.0044 = 0.772727 and
# dh = 0.05 + 0.2 dl = 0.204545.
proc caMarginsTest::linear {high low} {
    set dh [expr {$high - 0.6}]
    set dl [expr {$low - 0.3}]
    set u1 [expr {0.020 * $dh - 0.004 * $dl}]
    set u2 [expr {0.008 * $dh - 0.006 * $dl}]
    dict create p1 [dict create e8 [expr {0.020 - $u1}] e7 [expr {-0.018 - $u1}]] \
        p2 [dict create e8 [expr {0.016 - $u2}] e7 [expr {-0.022 - $u2}]]
}

proc caMarginsTest::fake_sigmas {} {
    return {p1 {sigma8 0.005 sigma7 0.005} p2 {sigma8 0.005 sigma7 0.005}}
}

# One point whose e8 bends with the high half comb; its optimum lies at
# dh = (-0.04 + sqrt(0.0016 + 0.0004)) / 0.1 = 0.047214.
proc caMarginsTest::curved {high low} {
    set dh [expr {$high - 0.6}]
    dict create p [dict create e8 [expr {0.020 - 0.020 * $dh - 0.05 * $dh * $dh}] e7 [expr {-0.018 - 0.020 * $dh}]]
}

# The linear fake under the point names of the trim runs
proc caMarginsTest::named {high low} {
    set values [linear $high $low]
    dict create {typ_1p20V_25C 1.0} [dict get $values p1] {slow_1p08V_125C 0.38} [dict get $values p2]
}

# A trim result as caext::trim writes it, from a search of the named fake
proc caMarginsTest::trim_result {kwire start} {
    set sigmas {{typ_1p20V_25C 1.0} {sigma8 0.005 sigma7 0.005} {slow_1p08V_125C 0.38} {sigma8 0.005 sigma7 0.005}}
    set search [caext::trim_search caMarginsTest::named $sigmas $start free]
    dict merge $search [dict create design extracted kwire $kwire commit 0123abc \
        sigma_file [case ca_margins_sigmas.tcl] sigma_source "Sigmas for tests" sigmas $sigmas drawn {0.6 0.3} \
        names {Cw15 Cw17} evaluations 7 calls 28 wall 600 core 1200]
}

proc caMarginsTest::no_e7 {high low} {
    dict create p1 {e8 0.02 e7 -0.02} p2 {e8 0.02}
}

proc caMarginsTest::result {} {
    caext::read_margins [case ca_margins_result.tcl]
}

# The case result with every extracted point at the given worst margin
proc caMarginsTest::extracted_at {worst} {
    set result [result]
    set rows {}
    foreach row [dict get $result points] {
        if {[dict get $row design] eq "extracted"} {
            dict set row m8 $worst
            dict set row m7 [expr {$worst + 0.5}]
            dict set row worst $worst
        }
        lappend rows $row
    }
    dict set result points $rows
}

# FIGURES

test ca-margins-1.1 {each vector's sigma takes the larger source of each term, whichever source that is} -body {
    set figures [caMarginsTest::figures 0.015 -0.0174]
    list [format %.6g [dict get $figures sigma8]] [format %.6g [dict get $figures sigma7]] \
        [format %.4f [dict get $figures m8]] [format %.4f [dict get $figures m7]]
} -result {0.005 0.0058 3.0000 3.0000}

test ca-margins-1.2 {the all-high miss rate at 3 sigma is the normal tail, 1.34990e-3} -body {
    format %.5e [dict get [caMarginsTest::figures 0.015 -0.0174] miss8]
} -result 1.34990e-03

test ca-margins-1.3 {the one-low and cell rates agree with a sum over the latch offset within 0.5%} -body {
    set figures [caMarginsTest::figures 0.015 -0.0174]
    lassign [caMarginsTest::rates 0.015 -0.0174 0.003 0.0042 0.004] oneLow cell
    list [caMarginsTest::ratio_within [dict get $figures miss7] $oneLow 0.005] \
        [caMarginsTest::ratio_within [dict get $figures miss] $cell 0.005] \
        [expr {$oneLow > [dict get $figures miss8] && $cell > $oneLow}]
} -result {1 1 1}

test ca-margins-1.4 {the smaller margin in sigma sets the limit, in either order} -body {
    list [dict get [caMarginsTest::figures 0.014 -0.0174] limit] \
        [dict get [caMarginsTest::figures 0.016 -0.0174] limit] \
        [format %.3f [dict get [caMarginsTest::figures 0.016 -0.0174] worst]]
} -result {all_high one_low 3.000}

test ca-margins-1.5 {a margin that is no number fails} -body {
    caMarginsTest::figures 0.015x -0.0174
} -returnCodes error -result {effective margin is not a number: 0.015x}

test ca-margins-1.6 {a comb scale that the sigma file lacks fails} -body {
    caext::point_figures [caMarginsTest::sigmas] typ_1p20V_25C 0.47 0.015 -0.0174
} -returnCodes error -result {no sigmas at typ_1p20V_25C k = 0.47}

test ca-margins-1.7 {a point that reads wrongly keeps its negative margin and a miss rate above one half} -body {
    set figures [caMarginsTest::figures -0.002 -0.0174]
    list [format %.2f [dict get $figures m8]] [expr {[dict get $figures miss8] > 0.5}] \
        [caext::meets [dict get $figures worst]]
} -result {-0.40 1 0}

# JUDGEMENT

test ca-margins-2.1 {a point meets 3 sigma just inside and misses just past, for either margin} -body {
    list [caext::meets [dict get [caMarginsTest::figures 0.01501 -0.0180] worst]] \
        [caext::meets [dict get [caMarginsTest::figures 0.01499 -0.0180] worst]] \
        [caext::meets [dict get [caMarginsTest::figures 0.0160 -0.01741] worst]] \
        [caext::meets [dict get [caMarginsTest::figures 0.0160 -0.01739] worst]]
} -result {1 0 1 0}

test ca-margins-2.2 {the worst point is the one with the least worst margin, in either order} -body {
    set one {design extracted corner typ_1p20V_25C k 1.0 kwire 1 worst 3.4}
    set two {design extracted corner slow_1p08V_125C k 0.38 kwire 0.5 worst 2.9}
    list [dict get [caext::worst_row [list $one $two]] corner] [dict get [caext::worst_row [list $two $one]] corner]
} -result {slow_1p08V_125C slow_1p08V_125C}

test ca-margins-2.3 {of equal worst margins the first point is taken, and no point fails} -body {
    set one {corner typ_1p20V_25C worst 3.1}
    set two {corner slow_1p08V_125C worst 3.1}
    list [dict get [caext::worst_row [list $one $two]] corner] [catch {caext::worst_row {}} message] $message
} -result {typ_1p20V_25C 1 {no point to choose from}}

test ca-margins-2.4 {the k range of the cell is stated when every extracted point reaches 3 sigma, and not just past} -body {
    set inside [caext::margin_report_text [caMarginsTest::extracted_at 3.001]]
    set past [caext::margin_report_text [caMarginsTest::extracted_at 2.999]]
    list [regexp {so the cell holds k from 0.38 to 1.0 at both corners} $inside] \
        [regexp {8 of 8 points fall short of 3.0 sigma, so no k range is stated} $past] \
        [regexp {k range} [lindex [regexp -inline {## Extracted cell.*## Flattened} $inside] 0]]
} -result {1 1 0}

test ca-margins-2.6 {a miss whose nominal cell reads a vector wrongly says so} -body {
    set result [caMarginsTest::result]
    set rows {}
    foreach row [dict get $result points] {
        if {[caext::point_name $row] eq "extracted-slow_1p08V_125C-0.38-1"} {
            dict set row e8 -0.0030
        }
        lappend rows $row
    }
    dict set result points $rows
    set text [caext::margin_report_text $result]
    list [regexp -line {^- slow_1p08V_125C, k = 0.38, kwire = 1: e8 -3.00 mV .*Without mismatch the cell reads all inputs high wrongly\.$} $text] \
        [regexp -line {^- slow_1p08V_125C, k = 0.38, kwire = 0.5: .*wrongly} $text]
} -result {1 0}

test ca-margins-2.5 {the report lists each miss with its figures and marks the test-case sigmas} -body {
    set text [caext::margin_report_text [caMarginsTest::result]]
    list [string match "Generated by char/ca_extracted.tcl*commit 0123abc.*" [lindex [split $text \n] 0]] \
        [regexp -line {^- slow_1p08V_125C, k = 0.38, kwire = 1: e8 15.20 mV \(2.27 sigma\), e7 -19.50 mV \(2.95 sigma\), predicted cell miss rate 1.83e-02\.$} $text] \
        [regexp {The worst point is slow_1p08V_125C, k = 0.38, kwire = 1, at 2.27 sigma} $text] \
        [regexp {a test case and not a budget run} $text] [regexp {No trim has run} $text]
} -result {1 1 1 1 1}

# RESULT FILE

test ca-margins-3.1 {the result case reads with its twelve points} -body {
    llength [dict get [caMarginsTest::result] points]
} -result 12

test ca-margins-3.2 {a missing result fails} -body {
    caext::read_margins [caMarginsTest::case ca_margins_result_none.tcl]
} -returnCodes error -match glob -result {margin result not found: *ca_margins_result_none.tcl}

test ca-margins-3.3 {a garbled result fails} -body {
    caext::read_margins [caMarginsTest::case ca_margins_result_garbled.tcl]
} -returnCodes error -match glob -result {margin result *ca_margins_result_garbled.tcl is not a dict}

test ca-margins-3.4 {a result short of a point fails} -body {
    caext::read_margins [caMarginsTest::case ca_margins_result_short.tcl]
} -returnCodes error -match glob -result {margin result *short.tcl has no point extracted-slow_1p08V_125C-0.38-0.5}

test ca-margins-3.5 {a point with a margin that is no number, or a point twice, fails} -body {
    set path [file join $caMarginsTest::work result.tcl]
    set text [caMarginsTest::read_case ca_margins_result.tcl]
    ngspice::write_file $path [string map {"e8 0.0203" "e8 0.0203mV"} $text]
    set one [list [catch {caext::read_margins $path} message] $message]
    set result [caMarginsTest::result]
    dict set result points [concat [dict get $result points] [lrange [dict get $result points] 0 0]]
    ngspice::write_file $path $result
    lappend one [catch {caext::read_margins $path} message] $message
} -match glob -result {1 {e8 of point extracted-slow_1p08V_125C-1.0-0.5 in *result.tcl is not a number: 0.0203mV} 1 {*result.tcl holds point extracted-typ_1p20V_25C-1.0-1 twice}}

test ca-margins-3.6 {a result without its sigma file fails} -body {
    set path [file join $caMarginsTest::work result.tcl]
    ngspice::write_file $path [dict remove [caMarginsTest::result] sigma_file]
    caext::read_margins $path
} -returnCodes error -match glob -result {margin result *result.tcl has no sigma_file}

test ca-margins-3.7 {a job result without e7, or with an enable that is no number, fails} -body {
    set folder [file join $caMarginsTest::work jobs]
    ngspice::write_file [caext::job_path $folder one tcl] "e8 0.02 enable 2e-9 wall 1 core 1 version ngspice-45\n"
    ngspice::write_file [caext::job_path $folder two tcl] "e8 0.02 e7 -0.02 enable 2ns wall 1 core 1 version ngspice-45\n"
    list [catch {caext::job_result $folder one} one] $one [catch {caext::job_result $folder two} two] $two
} -result {1 {result of job one has no e7} 1 {enable of job two is not a number: 2ns}}

# POINTS, JOBS AND SIGMAS

test ca-margins-4.1 {the table runs the extracted cell at both kwire and the schematic once per corner and k} -body {
    set names [lmap point [caext::table_points {schematic extracted}] {caext::point_name $point}]
    list [llength $names] [lrange $names 0 2] [llength [caext::table_points schematic]]
} -result {12 {extracted-typ_1p20V_25C-1.0-1 extracted-typ_1p20V_25C-1.0-0.5 schematic-typ_1p20V_25C-1.0-1} 4}

test ca-margins-4.2 {an unknown or repeated design fails} -body {
    list [catch {caext::table_points {schematic layout}} one] $one [catch {caext::table_points {schematic schematic}} two] $two
} -result {1 {design must be schematic or extracted: layout} 1 {a design is named twice: schematic schematic}}

test ca-margins-4.3 {the number of jobs at once defaults to 4, and a garbled one fails} -body {
    list [caext::job_limit {}] [caext::job_limit {CA_MARGINS_JOBS 2}] \
        [catch {caext::job_limit {CA_MARGINS_JOBS 0}} message] $message
} -result {4 2 1 {CA_MARGINS_JOBS must be a whole number of at least 1: 0}}

test ca-margins-4.4 {CA_SIGMAS names the sigma file, and the budget's file is the default} -body {
    list [file tail [caext::sigma_path {}]] [caext::sigma_path {CA_SIGMAS /tmp/sigmas.tcl}]
} -result {ca_sigmas.tcl /tmp/sigmas.tcl}

test ca-margins-4.7 {the extracted cell is read from build/ca_names unless CA_EXTRACTED names another netlist} -body {
    list [lmap path [caext::design_sources extracted {}] {caext::project_path $path}] \
        [lindex [caext::design_sources extracted {CA_EXTRACTED /tmp/renamed.spice}] 0] \
        [lmap path [caext::design_sources schematic {CA_EXTRACTED /tmp/renamed.spice}] {caext::project_path $path}] \
        [catch {caext::design_sources layout {}} message] $message
} -result {{build/ca_names/UNSTAK_NAND8_CA_X1.spice build/comb/UNSTAK_NAND8_CA_X1.plan} /tmp/renamed.spice {build/sch/UNSTAK_NAND8_CA_X1.spice tests/cases/ca_extracted_schematic.plan} 1 {design must be schematic or extracted: layout}}

test ca-margins-4.5 {a missing sigma file fails} -body {
    caext::read_sigma_file [caMarginsTest::case ca_margins_sigmas_none.tcl]
} -returnCodes error -match glob -result {sigma file not found: *}

test ca-margins-4.6 {the sigma file is named by its path under the project and its first line} -body {
    list [caext::sigma_words [file join $caMarginsTest::root reports ca_sigmas.tcl] "Generated on commit 1"] \
        [string match "tests/cases/*a test case and not a budget run*" \
            [caext::sigma_words [caMarginsTest::case ca_margins_sigmas.tcl] x]]
} -result {{reports/ca_sigmas.tcl ("Generated on commit 1")} 1}

# HALF COMBS

test ca-margins-5.1 {the half combs take their trim parameters on top of kcomb, and nothing else moves} -body {
    set text [caext::prepare_halves [caMarginsTest::read_case ca_margins_flat.spice] \
        [caMarginsTest::read_case ca_margins_flat.plan]]
    set plain [caext::prepare [caMarginsTest::read_case ca_margins_flat.spice] \
        [caMarginsTest::read_case ca_margins_flat.plan]]
    set others [expr {[lsearch -all -inline -not -regexp [split $text \n] {^Cw(3|11) }] \
        eq [lsearch -all -inline -not -regexp [split $plain \n] {^Cw(3|11) }]}]
    list [caMarginsTest::line_of $text Cw3] [caMarginsTest::line_of $text Cw11] [caMarginsTest::line_of $text Cw2] $others
} -result {{Cw3 xcore_HIGH_PLATE xcore_CR {6e-16*kcomb*khigh}} {Cw11 xcore_LOW_PLATE xcore_CR {2.9e-16*kcomb*klow}} {Cw2 xcore_HIGH_PLATE VSS {3e-16*kcomb}} 1}

test ca-margins-5.2 {the half combs by their elements and values} -body {
    set halves [caext::half_combs [caMarginsTest::read_case ca_margins_flat.spice] \
        [caMarginsTest::read_case ca_margins_flat.plan]]
    list [dict get $halves khigh name] [dict get $halves khigh value] [dict get $halves klow name] [dict get $halves klow value]
} -result {Cw3 6e-16 Cw11 2.9e-16}

test ca-margins-5.3 {a plan without the low half comb fails} -body {
    caext::prepare_halves [caMarginsTest::read_case ca_margins_flat.spice] \
        [caMarginsTest::read_case ca_extracted_flat.plan]
} -returnCodes error -result {the plan has no half comb xcore.Clow}

test ca-margins-5.4 {the corner include sets both trims to 1 unless given} -body {
    set path [file join $caMarginsTest::work halves.spice]
    ngspice::write_file $path [caext::prepare_halves [caMarginsTest::read_case ca_margins_flat.spice] \
        [caMarginsTest::read_case ca_margins_flat.plan]]
    list [lindex [split [caext::corner_include typ_1p20V_25C $path {}] \n] end-1] \
        [lindex [split [caext::corner_include typ_1p20V_25C $path {klow 1.2}] \n] end-1]
} -result {{.param kcomb=1 kwire=1 in_cl_vt=0 khigh=1 klow=1} {.param kcomb=1 kwire=1 in_cl_vt=0 khigh=1 klow=1.2}}

test ca-margins-5.5 {a trim parameter on a netlist without half-comb trims fails, and so does an added capacitor named as one} -body {
    set path [file join $caMarginsTest::work plain.spice]
    ngspice::write_file $path [caext::prepare [caMarginsTest::read_case ca_margins_flat.spice] \
        [caMarginsTest::read_case ca_margins_flat.plan]]
    list [catch {caext::corner_include typ_1p20V_25C $path {khigh 1.1}} one] [string match "parameter khigh is not used by *" $one] \
        [catch {caext::prepare [caMarginsTest::read_case ca_margins_flat.spice] \
            [caMarginsTest::read_case ca_margins_flat.plan] {{klow cl VSS}}} two] $two
} -result {1 1 1 {added capacitor parameter klow is already a deck parameter}}

# TRIM SEARCH

# The moves of the low half comb are 0.15, then 0.3 in a doubled box, then
# the rest, 0.3227.
test ca-margins-6.1 {the free search finds the hand-worked optimum of a linear fake, its box doubling} -body {
    set search [caext::trim_search caMarginsTest::linear [caMarginsTest::fake_sigmas] {0.6 0.3} free]
    list [format %.4f [dict get $search high]] [format %.4f [dict get $search low]] \
        [format %.4f [dict get $search worst]] [format %.2f [dict get $search start_worst]] \
        [dict get $search steps] [lmap step [dict get $search history] {format %.4f [lindex $step 1]}]
} -result {0.8045 1.0727 3.8000 3.20 3 {0.3000 0.4500 0.7500 1.0727}}

# Along dl = -dh = -t the fake's least margins are 16 - 14 t for p2's e8
# and 18 + 24 t for p1's e7 (mV), equal at t = -2/38 = -0.052632, where
# they are 16.736842 mV, 3.347368 sigma.
test ca-margins-6.14 {the split search keeps the sum of the half combs and finds the hand-worked optimum} -body {
    set search [caext::trim_search caMarginsTest::linear [caMarginsTest::fake_sigmas] {0.6 0.3}]
    list [dict get $search mode] [format %.4f [dict get $search high]] [format %.4f [dict get $search low]] \
        [format %.4f [expr {[dict get $search high] + [dict get $search low]}]] [format %.4f [dict get $search worst]]
} -result {split 0.5474 0.3526 0.9000 3.3474}

test ca-margins-6.15 {a trim mode other than split or free fails} -body {
    caext::trim_search caMarginsTest::linear [caMarginsTest::fake_sigmas] {0.6 0.3} fixed
} -returnCodes error -result {trim mode must be split or free: fixed}

test ca-margins-6.2 {slopes per fF of each half comb from the first step} -body {
    set search [caext::trim_search caMarginsTest::linear [caMarginsTest::fake_sigmas] {0.6 0.3} free]
    lmap value [concat [dict get $search slopes p1 e8] [dict get $search slopes p2 e7]] {format %.4f $value}
} -result {-0.0200 0.0040 -0.0080 0.0060}

test ca-margins-6.3 {a search that starts at the optimum takes no step} -body {
    set search [caext::trim_search caMarginsTest::linear [caMarginsTest::fake_sigmas] {0.8045454545 1.0727272727} free]
    list [dict get $search steps] [format %.4f [dict get $search high]] [format %.4f [dict get $search low]]
} -result {0 0.8045 1.0727}

test ca-margins-6.4 {a curved margin ends within the tolerance of its optimum, and a flat half comb stays} -body {
    set search [caext::trim_search caMarginsTest::curved {p {sigma8 0.005 sigma7 0.005}} {0.6 0.3} free]
    list [expr {abs([dict get $search high] - 0.647214) <= $caext::trimTolerance}] [dict get $search low]
} -result {1 0.3}

test ca-margins-6.5 {a search past its step limit fails} -setup {
    set caext::trimSteps 2
} -body {
    caext::trim_search caMarginsTest::linear [caMarginsTest::fake_sigmas] {0.6 0.3} free
} -cleanup {
    set caext::trimSteps 10
} -returnCodes error -result {trim search undecided after 2 steps}

test ca-margins-6.6 {an evaluation without a margin fails} -body {
    caext::trim_search caMarginsTest::no_e7 [caMarginsTest::fake_sigmas] {0.6 0.3}
} -returnCodes error -result {the trim evaluation has no e7 at p2}

test ca-margins-6.7 {a start at or below the least half comb fails} -body {
    caext::trim_search caMarginsTest::linear [caMarginsTest::fake_sigmas] {0.6 0.05}
} -returnCodes error -result {half comb 0.05 fF is not a capacitance above 0.05 fF}

test ca-margins-6.8 {the linear program balances two margins, in either order, and does not move a flat half comb} -body {
    set rows {{1.0 2.0 0.0} {3.0 -2.0 0.0}}
    list [lmap value [caext::maximin $rows {-1 1 -1 1}] {format %.3f $value}] \
        [lmap value [caext::maximin [lreverse $rows] {-1 1 -1 1}] {format %.3f $value}]
} -result {{0.500 0.000 2.000} {0.500 0.000 2.000}}

test ca-margins-6.9 {the linear program stops at the box} -body {
    lmap value [caext::maximin {{1.0 2.0 1.0} {9.0 -2.0 1.0}} {-0.5 0.5 -0.25 0.25}] {format %.3f $value}
} -result {0.500 0.250 2.250}

test ca-margins-6.11 {a move that meets the model keeps the slopes, and one that misses it corrects them along the move only} -body {
    set slopes {p {e8 {1.0 2.0} e7 {0.0 0.0}}}
    set values {p {e8 0.0 e7 0.0}}
    list [caext::trim_update $slopes $values {p {e8 0.5 e7 0.0}} 0.5 0.0] \
        [caext::trim_update $slopes $values {p {e8 1.5 e7 0.0}} 0.5 0.0] \
        [caext::trim_update $slopes $values {p {e8 1.5 e7 0.0}} 0.0 0.0]
} -result {{p {e8 {1.0 2.0} e7 {0.0 0.0}}} {p {e8 {3.0 2.0} e7 {0.0 0.0}}} {p {e8 {1.0 2.0} e7 {0.0 0.0}}}}

test ca-margins-6.12 {the report gives each trimmed half comb, its sensitivity per 0.05 fF and the move with kwire halved} -body {
    set result [caMarginsTest::result]
    dict set result trims [list [caMarginsTest::trim_result 1 {0.6 0.3}] [caMarginsTest::trim_result 0.5 {0.7 0.9}]]
    set text [caext::margin_report_text $result]
    list [regexp -line {^\| xcore.Chigh \(Cw15\) \| 0.600 \| 0.805 \| \+0.205 \| 1.341 \|$} $text] \
        [regexp -line {^\| xcore.Clow \(Cw17\) \| 0.300 \| 1.073 \| \+0.773 \| 3.576 \|$} $text] \
        [regexp -line {^\| typ_1p20V_25C \| 1.0 \| -1.00 \| -1.00 \| \+0.20 \| \+0.20 \|$} $text] \
        [regexp {from 3.20 sigma at the start to 3.80 sigma trimmed} $text] \
        [regexp {With kwire = 0.5 the free trim of the extracted cell moves by \+0.000 fF in xcore.Chigh and \+0.000 fF} $text] \
        [regexp {started from 0.700 and 0.900 fF} $text] [regexp {earlier netlist} $text]
} -result {1 1 1 1 1 1 0}

test ca-margins-6.13 {a trim on other half combs than the table's netlist is marked as an earlier drawing} -body {
    set result [caMarginsTest::result]
    dict set result halves {extracted {khigh {value 6e-16} klow {value 3.2e-16}}}
    dict set result trims [list [caMarginsTest::trim_result 1 {0.6 0.3}]]
    regexp {This trim ran on an earlier netlist, whose half combs differ from the 0.600 and 0.320 fF of the table's.} \
        [caext::margin_report_text $result]
} -result 1

test ca-margins-6.16 {a trim that ends at the floor of a half comb, short of 3 sigma, says both} -body {
    set trim [caMarginsTest::trim_result 1 {0.6 0.3}]
    dict set trim high 0.0502
    dict set trim worst 2.5
    set result [caMarginsTest::result]
    dict set result trims [list $trim]
    set text [caext::margin_report_text $result]
    list [regexp {Chigh ended at its floor of 0.05 fF, so the trim cannot move CR further. The trimmed cell still falls short of 3.0 sigma.} $text] \
        [regexp {Clow ended} $text]
} -result {1 0}

test ca-margins-6.10 {a trim result without its slopes fails} -body {
    set trim [dict create design schematic kwire 1 mode split commit x sigma_file s sigma_source s \
        sigmas {p {sigma8 0.005 sigma7 0.005}} drawn {0.6 0.3} start {0.6 0.3} high 0.6 low 0.3 worst 3 \
        start_worst 3 values {p {e8 0.02 e7 -0.02}} start_values {p {e8 0.02 e7 -0.02}} slopes {p {e8 {1 2}}} \
        history {} steps 0 end done evaluations 3 calls 12 core 1]
    caext::check_trim $trim result.tcl
} -returnCodes error -result {a trim of result.tcl has no slopes of e7 at p}

test ca-margins-7.1 {a point at its target has no shortfall, one just under it gives its figures} -body {
    set row {design extracted corner typ_1p20V_25C k 1.0 kwire 1 e8 0.0186 e7 -0.0190 worst 3.0 miss 0.0027}
    set result [dict create target 3.0 points [list $row [dict replace $row k 0.38 worst 2.999 miss 0.0028]]]
    list [caext::shortfall $result extracted typ_1p20V_25C 1.0] [caext::shortfall $result extracted typ_1p20V_25C 0.38]
} -result {{} {e8 18.60 mV, e7 -19.00 mV, 3.00 sigma, cell miss rate 2.80e-03}}

test ca-margins-7.2 {a point missing from the result fails} -body {
    caext::shortfall [dict create target 3.0 points {}] extracted typ_1p20V_25C 1.0 0.5
} -returnCodes error -result {no point extracted typ_1p20V_25C k = 1.0 kwire = 0.5 in the margin result}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval combTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests comb]

    # four fingers on each layer, 2 um of run, overlap on
    variable plan {
        bbox {0.0 0.0 1.5 3.0}
        stacking other
        fingers 4
        run 2.0
        end_gap 0.2
        metal1 {width 0.2 space 0.2 gaps 3 tips 4}
        metal2 {width 0.2 space 0.2 gaps 3 tips 4}
        overlap_area 1.6
    }
}

source [file join $combTest::root char comb.tcl]
foreach part {base capacitor} {
    source [file join $combTest::root layout $part.tcl]
}

file delete -force $combTest::work
file mkdir $combTest::work

# HELPERS

proc combTest::read_case {name} {
    variable cases
    ngspice::read_file [file join $cases $name] "test case"
}

proc combTest::stack {name} {
    variable cases
    comb::layer_stack [comb::tech_text [file join $cases $name]]
}

proc combTest::coupling {name} {
    comb::coupling [read_case $name] BRANCH CL
}

proc combTest::hand {} {
    variable plan
    comb::hand_value $plan [stack comb_stack.tech]
}

proc combTest::judge {name} {
    set extracted [coupling $name]
    list [format %.4f [comb::ratio $extracted [hand]]] [comb::verdict $extracted [hand] 0.20]
}

# Kit folder of the shape that main reads, holding the test tech files.
proc combTest::fake_kit {name} {
    variable work
    variable cases
    set folder [file join $work $name ihp-sg13g2 libs.tech magic]
    file mkdir $folder
    file copy -force [file join $cases comb_stack.tech] [file join $folder ihp-sg13g2.tech]
    file copy -force [file join $cases comb_cifout.tech] $folder
    return [file join $work $name]
}

proc combTest::run_main {netlist kit} {
    variable work
    variable plan
    set planPath [file join $work plan]
    set stream [open $planPath w]
    puts $stream $plan
    close $stream

    set saved [list $comb::netlist $comb::plan [array get ::env PDK_ROOT]]
    set comb::netlist $netlist
    set comb::plan $planPath
    set ::env(PDK_ROOT) $kit
    try {
        return [comb::main]
    } finally {
        lassign $saved comb::netlist comb::plan environment
        unset ::env(PDK_ROOT)
        array set ::env $environment
    }
}

# VALUES AND NETLIST

test comb-1.1 {every ngspice scale and a trailing F give the same value} -body {
    lmap text {1.5p 1500f 1.5e-12 1.5pF 0.0015n 1500000a 1.5E-12 .0000015u} {
        format %.4g [ngspice::value $text]
    }
} -result {1.5e-12 1.5e-12 1.5e-12 1.5e-12 1.5e-12 1.5e-12 1.5e-12 1.5e-12}

test comb-1.2 {two capacitors between the nets are summed, in both net orders} -body {
    format %.6f [expr {[combTest::coupling comb_two.spice] * 1e15}]
} -result 1.084225

test comb-1.3 {capacitors to a third net are ignored} -body {
    format %.6f [expr {[combTest::coupling comb_third.spice] * 1e15}]
} -result 1.084225

test comb-1.4 {nets given in the other order find the same coupling} -body {
    format %.6f [expr {[comb::coupling [combTest::read_case comb_third.spice] cl branch] * 1e15}]
} -result 1.084225

# BROKEN INPUTS

test comb-2.1 {missing capacitor between the nets fails} -body {
    combTest::coupling comb_none.spice
} -returnCodes error -result {no capacitor between BRANCH and CL in the extracted netlist}

test comb-2.2 {garbled capacitor value fails} -body {
    combTest::coupling comb_garbled.spice
} -returnCodes error -result {cannot parse capacitor line: Cw0 BRANCH CL 1.1o763e-14}

test comb-2.3 {capacitor line without a value fails} -body {
    comb::coupling "C0 BRANCH CL\n" BRANCH CL
} -returnCodes error -result {cannot parse capacitor line: C0 BRANCH CL}

test comb-2.4 {missing netlist fails} -body {
    ngspice::read_file [file join $combTest::work absent.spice] "extracted netlist"
} -returnCodes error -match glob -result {extracted netlist not found: */absent.spice}

test comb-2.5 {tech file without a cifoutput section fails} -body {
    combTest::stack comb_nocif.tech
} -returnCodes error -result {tech file has no cifoutput section}

test comb-2.6 {tech file without the Metal2 render line fails} -body {
    combTest::stack comb_norender.tech
} -returnCodes error -result {cifoutput section of the tech file has no render line for MET2}

test comb-2.7 {missing included tech file fails} -body {
    set path [file join $combTest::work broken.tech]
    set stream [open $path w]
    puts $stream "tech\n  combtest\nend\ninclude comb_absent"
    close $stream
    comb::tech_text $path
} -returnCodes error -match glob -result {tech file not found: */comb_absent}

# TECH FILE AND HAND VALUE

test comb-3.1 {heights come from the first output style, through an include} -body {
    combTest::stack comb_stack.tech
} -result {metal1 {height 1.0 thickness 0.4} metal2 {height 2.0 thickness 0.4}}

# 4.1 eps0 times 0.4 (3 x 2.0 / 0.2 + 4 x 0.2 / 0.2) per layer, plus 1.6 / 0.6
test comb-3.2 {hand value adds sidewalls, tips and overlap} -body {
    format %.6f [expr {[combTest::hand] * 1e15}]
} -result 1.084225

test comb-3.3 {hand value leaves the overlap out when the plan has none} -body {
    set plan $combTest::plan
    dict set plan overlap_area 0.0
    format %.6f [expr {[comb::hand_value $plan [combTest::stack comb_stack.tech]] * 1e15}]
} -result 0.987419

# VERDICT

test comb-4.1 {extracted value just past 20% above the hand value fails} -body {
    combTest::judge comb_past_high.spice
} -result {1.2010 FAIL}

test comb-4.2 {extracted value just past 20% below the hand value fails} -body {
    combTest::judge comb_past_low.spice
} -result {0.7990 FAIL}

test comb-4.3 {extracted value just inside 20% above the hand value passes} -body {
    combTest::judge comb_inside_high.spice
} -result {1.1990 PASS}

test comb-4.4 {extracted value just inside 20% below the hand value passes} -body {
    combTest::judge comb_inside_low.spice
} -result {0.8010 PASS}

test comb-4.5 {main returns 1 and says why for a value past 20%} -body {
    combTest::run_main [file join $combTest::cases comb_past_high.spice] [combTest::fake_kit kit]
} -result 1 -match glob -output {*ratio 1.201*FAIL, the extracted value is not within 20% of the hand value*}

test comb-4.6 {main returns 0 for a value inside 20%} -body {
    combTest::run_main [file join $combTest::cases comb_inside_high.spice] [combTest::fake_kit kit]
} -result 0 -match glob -output {*ratio 1.199*PASS*}

test comb-4.7 {main fails on a kit folder without the tech file} -body {
    combTest::run_main [file join $combTest::cases comb_inside_high.spice] [file join $combTest::work nokit]
} -returnCodes error -match glob -result {tech file not found: */nokit/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.tech}

# COMB PLAN

test comb-5.1 {probe box holds twelve fingers at the Metal2 pitch} -body {
    set plan [unstak::comb_plan 0 0 4.8 3.0]
    list [dict get $plan bbox] [dict get $plan fingers] [dict get $plan run] \
        [dict get $plan metal1] [dict get $plan metal2] [dict get $plan overlap_area]
} -result {{0.000 0.000 4.740 3.000} 12 2.000 {width 0.230 space 0.180 gaps 11 tips 12} {width 0.200 space 0.210 gaps 11 tips 12} 4.8000}

test comb-5.2 {same stacking has no overlap between the nets} -body {
    dict get [unstak::comb_plan 0 0 4.8 3.0 same] overlap_area
} -result 0.0000

test comb-5.3 {box too narrow for two fingers fails} -body {
    unstak::comb_plan 0 0 0.5 3.0
} -returnCodes error -result {comb box 0 0 0.5 3.0 is too narrow for two fingers}

test comb-5.4 {unknown stacking fails} -body {
    unstak::comb_plan 0 0 4.8 3.0 under
} -returnCodes error -result {comb stacking must be same or other, not 'under'}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval compareTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $compareTest::root char compare.tcl]

test compare-1.1 {the worst arc is found when it comes last} -body {
    compare::worst {{A fall 0.2 0.3} {B rise 0.25 0.1} {B fall 0.3 0.2}}
} -result {B fall 0.3 0.2}

test compare-1.2 {the worst arc is found when it comes first} -body {
    compare::worst {{B fall 0.3 0.2} {A fall 0.2 0.3} {B rise 0.25 0.1}}
} -result {B fall 0.3 0.2}

test compare-1.3 {an arc without its transition table fails} -body {
    set cell [compare::cell [file join $compareTest::cases liberty_nand2.lib] UNSTAK_TEST_NAND2]
    lmap arc [compare::arcs $cell 0.1 0.001] {lrange $arc 0 2}
} -returnCodes error -result {arc from A of UNSTAK_TEST_NAND2 has 0 rise_transition tables}

test compare-1.4 {a cell missing from the Liberty fails} -body {
    compare::cell [file join $compareTest::cases liberty_nand2.lib] UNSTAK_NOKIT_X1
} -returnCodes error -match glob -result {no cell UNSTAK_NOKIT_X1 in *}

test compare-1.5 {the kit's typical sg13g2_nand4_1 reads at the judged point} -body {
    set cell [compare::cell [compare::kit_library typ_1p20V_25C] sg13g2_nand4_1]
    compare::worst [compare::arcs $cell 0.0966 0.0234]
} -result {D fall 0.289995 0.284105}

cleanupTests

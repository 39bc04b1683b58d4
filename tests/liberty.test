package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval libertyTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $libertyTest::root char liberty.tcl]

proc libertyTest::parse_case {name} {
    variable cases
    liberty::parse [ngspice::read_file [file join $cases $name] Liberty]
}

proc libertyTest::timing {library pin} {
    set cell [lindex [liberty::groups $library cell] 0]
    foreach output [liberty::groups $cell pin] {
        foreach timing [liberty::groups $output timing] {
            if {[liberty::attribute $timing related_pin] eq $pin} {
                return $timing
            }
        }
    }
    error "no arc from $pin"
}

# LEAKAGE SAMPLE

test liberty-1.1 {eight inputs give sixteen sampled states} -body {
    liberty::leakage_sample 8
} -result {11111111 00000000 01111111 10111111 11011111 11101111 11110111 11111011 11111101 11111110 00111111 00011111 00001111 00000111 00000011 00000001}

test liberty-1.2 {four inputs give every state} -body {
    llength [lsort -unique [liberty::leakage_sample 4]]
} -result 16

# A clocked cell counts its clock as an input, so the domino's nine inputs
# give 18 states, the limit.
test liberty-1.3 {ten inputs give more states than the limit and fail} -body {
    liberty::leakage_sample 10
} -returnCodes error -result {10 inputs give 20 sampled leakage states, more than 18}

test liberty-1.3.1 {nine inputs give the limit of 18 states} -body {
    llength [lsort -unique [liberty::leakage_sample 9]]
} -result 18

test liberty-1.4 {when string of a sampled state} -body {
    liberty::state_when {A B C} 101
} -result {A&!B&C}

test liberty-1.5 {mean leakage over every state} -body {
    liberty::mean_leakage {00 1 01 2 10 3 11 6} 2
} -result 3.0

test liberty-1.6 {leakage with a state missing fails} -body {
    liberty::mean_leakage {00 1 01 2 10 3} 2
} -returnCodes error -result {leakage has 3 states, not 4}

# AREA

test liberty-2.1 {area is the LEF size} -body {
    format %.4f [liberty::area UNSTAK_TEST_NAND2 [file join $libertyTest::cases lef_size.lef]]
} -result 5.4432

test liberty-2.2 {a garbled LEF size fails} -body {
    liberty::area UNSTAK_TEST_NAND2 [file join $libertyTest::cases lef_size_garbled.lef]
} -returnCodes error -match glob -result {cannot read SIZE of UNSTAK_TEST_NAND2 in *}

test liberty-2.3 {a LEF without the cell fails} -body {
    liberty::area UNSTAK_NOKIT_X1 [file join $libertyTest::cases lef_size.lef]
} -returnCodes error -match glob -result {no SIZE of UNSTAK_NOKIT_X1 in *}

# READING

test liberty-3.1 {groups and attributes are read} -body {
    set library [libertyTest::parse_case liberty_nand2.lib]
    set cell [lindex [liberty::groups $library cell] 0]
    list [lindex $library 0] [lindex $library 1] [lindex $cell 1] [liberty::attribute $cell area] \
        [llength [liberty::groups $cell pin]] [liberty::complex $library capacitive_load_unit]
} -result {library small UNSTAK_TEST_NAND2 5.4432 3 {1 pf}}

test liberty-3.2 {a table reads on its index and between index points} -body {
    set table [lindex [liberty::groups [libertyTest::timing [libertyTest::parse_case liberty_nand2.lib] A] cell_fall] 0]
    list [liberty::lookup $table 0.1 0.001] [liberty::lookup $table 0.3 0.021] \
        [format %.4f [liberty::lookup $table 0.2 0.011]]
} -result {0.02 0.26 0.1400}

test liberty-3.3 {a point outside the index fails} -body {
    set table [lindex [liberty::groups [libertyTest::timing [libertyTest::parse_case liberty_nand2.lib] A] cell_rise] 0]
    liberty::lookup $table 0.1 0.0211
} -returnCodes error -result {0.0211 lies outside the index 0.001, 0.021}

test liberty-3.4 {a missing semicolon fails} -body {
    libertyTest::parse_case liberty_nand2_nosemicolon.lib
} -returnCodes error -match glob -result {cannot read Liberty: "?" in the value of related_pin}

test liberty-3.5 {a group that is never closed fails} -body {
    libertyTest::parse_case liberty_nand2_unclosed.lib
} -returnCodes error -match glob -result {cannot read Liberty: expected "?" but found ""}

test liberty-3.6 {a garbled number in a table fails} -body {
    set table [lindex [liberty::groups [libertyTest::timing [libertyTest::parse_case liberty_nand2_badnumber.lib] B] cell_fall] 0]
    liberty::lookup $table 0.1 0.001
} -returnCodes error -result {cannot read a number in values of cell_fall: 0.2z4}

test liberty-3.7 {a short table row fails} -body {
    set table [lindex [liberty::groups [libertyTest::timing [libertyTest::parse_case liberty_nand2_shortrow.lib] B] cell_fall] 0]
    liberty::lookup $table 0.1 0.001
} -returnCodes error -result {a row of cell_fall has 1 values for 2 loads}

test liberty-3.8 {a missing attribute fails} -body {
    liberty::attribute [libertyTest::parse_case liberty_nand2.lib] nom_voltage
} -returnCodes error -result {no nom_voltage in library (small)}

test liberty-3.10 {a group is found by its type and name} -body {
    set cell [liberty::named [libertyTest::parse_case liberty_nand2.lib] cell UNSTAK_TEST_NAND2]
    lindex [liberty::named $cell pin B] 1
} -result B

test liberty-3.11 {a group that is not there fails} -body {
    liberty::named [libertyTest::parse_case liberty_nand2.lib] cell UNSTAK_NOKIT_X1
} -returnCodes error -result {no cell UNSTAK_NOKIT_X1 in library (small)}

test liberty-3.9 {text after the library fails} -body {
    liberty::parse "library (x) { }\narea : 1;"
} -returnCodes error -result {cannot read Liberty: the text is not one group}

# WRITING
# A one-input cell with distinct figures in every table, written and read
# back, so that a table under the wrong name shows.

proc libertyTest::fake_results {} {
    set rows {
        cell_rise {{0.11 0.12} {0.13 0.14}} cell_fall {{0.21 0.22} {0.23 0.24}}
        rise_transition {{0.31 0.32} {0.33 0.34}} fall_transition {{0.41 0.42} {0.43 0.44}}
        rise_power {{0.0051 0.0052} {0.0053 0.0054}} fall_power {{0.0061 0.0062} {0.0063 0.0064}}
    }
    set arc [dict create cell UNSTAK_TEST_INV pin A sense negative_unate max_capacitance 0.05 \
        side_states {rise {} fall {}} candidates 1 slews {0.0186 0.0966} loads {0.001 0.05} \
        tables $rows rise_capacitance 0.0021 fall_capacitance 0.0019 step {} version ngspice-45]
    dict create UNSTAK_TEST_INV [dict create inputs A area 2.7216 \
        max_capacitance {max_capacitance 0.05 about {an inverter}} \
        leakage {power {0 3e-11 1 5e-11}} arcs [dict create A $arc]]
}

proc libertyTest::written {} {
    dict set cells::table UNSTAK_TEST_INV {function !A footprint inv reference {} about {}}
    try {
        liberty::library typ_1p20V_25C UNSTAK_TEST_INV [fake_results] ngspice-45
    } finally {
        dict unset cells::table UNSTAK_TEST_INV
    }
}

test liberty-4.1 {the written library reads back with its tables under their names} -body {
    set library [liberty::parse [libertyTest::written]]
    set timing [libertyTest::timing $library A]
    lmap name {cell_rise cell_fall rise_transition fall_transition} {
        liberty::lookup [lindex [liberty::groups $timing $name] 0] 0.0966 0.001
    }
} -result {0.13 0.23 0.33 0.43}

test liberty-4.2 {internal power, pin capacitance and leakage are written in Liberty units} -body {
    set library [liberty::parse [libertyTest::written]]
    set cell [lindex [liberty::groups $library cell] 0]
    lassign [liberty::groups $cell pin] output input
    set power [lindex [liberty::groups $output internal_power] 0]
    list [liberty::lookup [lindex [liberty::groups $power rise_power] 0] 0.0186 0.05] \
        [liberty::lookup [lindex [liberty::groups $power fall_power] 0] 0.0186 0.05] \
        [liberty::attribute $input capacitance] [liberty::attribute $cell cell_leakage_power] \
        [lmap group [liberty::groups $cell leakage_power] {liberty::attribute $group when}] \
        [liberty::attribute $output max_capacitance]
} -result {0.0052 0.0062 0.002 40 {!A A} 0.05}

test liberty-4.3 {the written library names its generator in its first line} -body {
    lindex [split [libertyTest::written] \n] 0
} -result {/* Generated by char/liberty.tcl from the characterisation of char/characterise.tcl; do not edit.}

test liberty-4.4 {results of a pin that is not characterised fail} -body {
    liberty::results nokit_corner UNSTAK_NOKIT_X1
} -returnCodes error -match glob -result {max_capacitance of UNSTAK_NOKIT_X1 at nokit_corner not found: *}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval caNamesTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $caNamesTest::root char ca_names.tcl]

proc caNamesTest::read_case {name} {
    variable cases
    ngspice::read_file [file join $cases $name] "test case"
}

proc caNamesTest::assign {name} {
    canames::assign [read_case $name] 1
}

# ASSIGNMENT

test ca-names-1.1 {the plate with the dummy comb is the high half, the other a replica} -body {
    caNamesTest::assign ca_names_flat.spice
} -result {net_20_89_0_9 xcore_high_plate net_10_7_0_9 xcore_high_drain net_4_86_0_9 xcore_xreplica_1_plate net_9_21_0_9 xcore_xreplica_1_drain}

test ca-names-1.9 {full replicas are numbered by place, not by the string order of their names} -body {
    canames::assign [caNamesTest::read_case ca_names_order.spice] 2
} -result {net_16_54_0_9 xcore_high_plate net_15_05_0_9 xcore_high_drain net_4_86_0_9 xcore_xreplica_1_plate net_3_37_0_9 xcore_xreplica_1_drain net_10_7_0_9 xcore_xreplica_2_plate net_9_21_0_9 xcore_xreplica_2_drain}

test ca-names-1.10 {a replica plate whose name gives no place fails} -body {
    canames::assign [string map {net_4_86_0_9 plate_b} [caNamesTest::read_case ca_names_order.spice]] 2
} -returnCodes error -result {cannot read a place from the layout net name plate_b}

test ca-names-1.2 {input branches keep their names} -body {
    dict exists [caNamesTest::assign ca_names_flat.spice] xcore_xbranch_a_plate
} -result 0

test ca-names-1.3 {a count of branches other than expected fails} -body {
    canames::assign [caNamesTest::read_case ca_names_flat.spice] 2
} -returnCodes error -result {found 2 branches with a follower on VDD, expected 3}

test ca-names-1.4 {two plates with the same supply coupling leave the high half undecided} -body {
    caNamesTest::assign ca_names_alike.spice
} -returnCodes error -match glob -result {no plate stands out by its dummy comb*}

test ca-names-1.5 {a plate with two followers fails} -body {
    caNamesTest::assign ca_names_two_followers.spice
} -returnCodes error -result {plate net_4_86_0_9 has 2 followers, not one}

test ca-names-1.6 {a garbled device line fails} -body {
    caNamesTest::assign ca_names_garbled_device.spice
} -returnCodes error -match glob -result {cannot parse device line*}

test ca-names-1.7 {a garbled capacitor line fails} -body {
    caNamesTest::assign ca_names_garbled_cap.spice
} -returnCodes error -match glob -result {cannot parse capacitor line*}

test ca-names-1.8 {a netlist without transistors fails} -body {
    canames::assign ".subckt UNSTAK_NAND8_CA_X1 A\nCw0 A VSS 1e-16\n.ends\n" 1
} -returnCodes error -result {no transistor in the extracted netlist}

# RENAMING

test ca-names-2.1 {whole net names are renamed, longer names that start alike are not} -body {
    set text [caNamesTest::read_case ca_names_flat.spice]
    set renamed [canames::rename $text [caNamesTest::assign ca_names_flat.spice]]
    list [regexp -line {^X4 xcore_xreplica_1_drain VDD xcore_xreplica_1_plate VSS} $renamed] \
        [regexp -line {^X7 xcore_high_drain VDD xcore_high_plate VSS} $renamed] \
        [regexp {net_} $renamed]
} -result {1 1 0}

test ca-names-2.2 {a schematic name that the netlist has already fails} -body {
    set text [caNamesTest::read_case ca_names_taken.spice]
    canames::rename $text [canames::assign $text 1]
} -returnCodes error -result {net xcore_high_plate exists already in the extracted netlist}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval kitPathTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $kitPathTest::root char kit_path.tcl]
source [file join $kitPathTest::root char kit_cells.tcl]

proc kitPathTest::cell {name} {
    liberty::named [liberty::parse [ngspice::read_file [file join $kitPathTest::cases liberty_power.lib] Liberty]] \
        cell $name
}

# KIT PATH

test kit-path-1.1 {the kit path of a clocked cell takes its own function} -body {
    list [kitpath::function UNSTAK_OR8_DFT_X1] [kitpath::function UNSTAK_NAND8_STK_X1]
} -result {A|B|C|D|E|F|G|H !(A&B&C&D&E&F&G&H)}

test kit-path-1.2 {a clocked cell whose kit path has no function fails} -body {
    dict set cells::table UNSTAK_TEST_CLOCKED {function CLK&A clock CLK footprint {} reference {} about {}}
    kitpath::function UNSTAK_TEST_CLOCKED
} -cleanup {
    dict unset cells::table UNSTAK_TEST_CLOCKED
} -returnCodes error -result {kit path of clocked cell UNSTAK_TEST_CLOCKED has no function of its own}

test kit-path-1.3 {the kit path's subcircuit has the cell's output, inputs and supplies as ports} -body {
    lsearch -inline [split [kitpath::netlist_text UNSTAK_OR8_DFT_X1] \n] .subckt*
} -result {.subckt UNSTAK_OR8_DFT_X1_KIT_PATH Y A B C D E F G H VDD VSS}

test kit-path-2.1 {a cycle adds every table of an input at the judged point} -body {
    dict map {pin energy} [kitpath::liberty_energies [kitPathTest::cell UNSTAK_TEST_POWER]] {format %.4g $energy}
} -result {CLK 0.007 A 0.005 B 0.006}

test kit-path-2.2 {an internal power group without a table fails} -body {
    kitpath::liberty_energies [kitPathTest::cell UNSTAK_TEST_NOTABLE]
} -returnCodes error -result {internal power of pin A of UNSTAK_TEST_NOTABLE has no table}

test kit-path-2.3 {the largest energy is found in either order} -body {
    list [kitpath::largest {A 0.005 B 0.007}] [kitpath::largest {B 0.007 A 0.005}]
} -result {{B 0.007} {B 0.007}}

test kit-path-2.4 {a kit path energy without its falling edge fails} -body {
    kitpath::cycle_energies {energy {A {rise 1e-15 fall 2e-15} B {rise 1e-15}}}
} -returnCodes error -result {kit path energy of pin B has no fall edge}

test kit-path-2.5 {a kit path cycle is the sum of both edges, in pJ} -body {
    dict map {pin energy} [kitpath::cycle_energies {energy {A {rise 1e-15 fall 2e-15}}}] {format %.4g $energy}
} -result {A 0.003}

test kit-path-2.6 {no energy at all fails} -body {
    kitpath::largest {}
} -returnCodes error -result {no energy to pick the largest from}

# KIT CELLS

test kit-cells-1.1 {the spread of ratios is found with its least and largest in either order} -body {
    list [lmap value [kitcells::spread {0.5 2.0 1.0}] {format %.3f $value}] \
        [lmap value [kitcells::spread {2.0 1.0 0.5}] {format %.3f $value}]
} -result {{1.000 0.500 2.000} {1.000 0.500 2.000}}

test kit-cells-1.2 {a ratio that is not positive fails} -body {
    kitcells::spread {1.0 -0.1}
} -returnCodes error -result {ratio -0.1 is not positive}

test kit-cells-1.3 {no ratio fails} -body {
    kitcells::spread {}
} -returnCodes error -result {no ratio to summarise}

test kit-cells-1.4 {ratios are taken point by point against the kit's table} -body {
    set table [lindex [liberty::groups [kitcells::kit_group [kitPathTest::cell UNSTAK_TEST_POWER] internal_power CLK] \
        rise_power] 0]
    kitcells::table_ratios {{0.002 0.008}} $table {0.05} {0.001 0.05}
} -result {0.5 2.0}

test kit-cells-1.5 {a kit group that is missing fails} -body {
    kitcells::kit_group [kitPathTest::cell UNSTAK_TEST_POWER] timing A
} -returnCodes error -result {UNSTAK_TEST_POWER has no timing group for pin A}

test kit-cells-1.6 {a kit table that is missing fails} -body {
    kitcells::kit_table [kitPathTest::cell UNSTAK_TEST_POWER] fall_power A
} -returnCodes error -result {UNSTAK_TEST_POWER has 0 fall_power tables for pin A}

test kit-cells-1.7 {a cell outside the comparison fails} -body {
    kitcells::entry sg13g2_nokit_1
} -returnCodes error -result {no kit cell sg13g2_nokit_1 in the comparison}

cleanupTests

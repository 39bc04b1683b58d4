package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval secondTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests dft_second]
    variable report [file join $root reports sizing_or8_dft_x1.md]
}

source [file join $secondTest::root char ngspice.tcl]

file delete -force $secondTest::work
file mkdir $secondTest::work

# HELPERS

# Both levels bisected in one session, written apart from char/dft_sizing.tcl.
proc secondTest::levels {} {
    variable root
    variable cases
    variable work
    set deck [ngspice::read_file [file join $cases second_noise.sp] deck]
    set deck [string map [list @NETLIST@ [file join $root build sch UNSTAK_OR8_DFT_X1.spice] \
        @STDCELL@ [file join [ngspice::pdk_root] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]] $deck]
    set lines [list {set num_threads=1} {source deck.sp}]
    foreach output {y_domino y_kit} {
        lappend lines "let low = 0" "let high = 0.8" "let step = 0"
        lappend lines "while step < 11" "let middle = (low + high) / 2" \
            {alterparam level = $&middle} reset run \
            "meas tran peak max v($output) from=1.1n to=21n" \
            "if peak < 0.54" "let low = middle" else "let high = middle" end \
            "let step = step + 1" end "echo level_$output = \$&low"
    }
    lappend lines quit
    set log [ngspice::run [file join $work levels] [join $lines \n]\n [dict create deck.sp $deck]]
    set found {}
    foreach output {y_domino y_kit} {
        if {![regexp "\\nlevel_$output = (\\S+)" $log -> value]} {
            error "no level for $output in the second simulation"
        }
        dict set found $output [ngspice::value $value]
    }
    return $found
}

# All-eight level of one row of the report's slow-corner noise table.
proc secondTest::reported {text row} {
    if {![regexp {Levels at slow_1p08V_125C, in V:(.*?)\n\n[^|]} $text -> table]} {
        error "no slow-corner noise table in the sizing report"
    }
    foreach line [split $table \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[lindex $cells 0] eq $row} {
            return [ngspice::value [lindex $cells end]]
        }
    }
    error "no row '$row' in the slow-corner noise table"
}

# NOISE LEVEL AGAINST A SECOND SIMULATION

test dft-second-1.1 {all-eight noise levels of the drawn keeper and the kit path agree with a second simulation within 5 mV} -body {
    set text [ngspice::read_file $secondTest::report report]
    set found [secondTest::levels]
    list \
        [expr {abs([dict get $found y_domino] - [secondTest::reported $text "Keeper L 0.5 um, chosen"]) < 0.005}] \
        [expr {abs([dict get $found y_kit] - [secondTest::reported $text "Kit path"]) < 0.005}]
} -result {1 1}

test dft-second-2.1 {a report without the slow-corner table fails} -body {
    secondTest::reported "# Pre-layout sizing\n\nno table here\n" "Kit path"
} -returnCodes error -result {no slow-corner noise table in the sizing report}

test dft-second-2.2 {a missing row fails} -body {
    secondTest::reported "Levels at slow_1p08V_125C, in V:\n\n| Path | K | A | All |\n| Kit path | | 0.5 | 0.4 |\n\nNext" "Keeper L 0.5 um, chosen"
} -returnCodes error -result {no row 'Keeper L 0.5 um, chosen' in the slow-corner noise table}

test dft-second-2.3 {a garbled level fails} -body {
    secondTest::reported "Levels at slow_1p08V_125C, in V:\n\n| Path | K | A | All |\n| Kit path | | 0.5 | 0.4V |\n\nNext" "Kit path"
} -returnCodes error -result {not a number: 0.4V}

cleanupTests

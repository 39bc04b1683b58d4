package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval blockTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $blockTest::root block report.tcl]

proc blockTest::case {name} {
    variable cases
    return [file join $cases $name]
}

proc blockTest::paths {name} {
    return [block::parse_paths [block::read_report [case $name]]]
}

# The same report with its paths in the opposite order.
proc blockTest::reversed {name} {
    set text [block::read_report [case $name]]
    set blocks [lrange [split [string map [list Startpoint: \x00Startpoint:] $text] \x00] 1 end]
    return [block::parse_paths [join [lreverse $blocks] ""]]
}

proc blockTest::slacks {paths type} {
    return [list [dict get [block::worst_path $paths 0 $type] slack] \
        [dict get [block::worst_path $paths 1 $type] slack]]
}

# REPORTS

test block-1.1 {a missing timing report fails} -body {
    block::read_report [blockTest::case block_none.rpt]
} -returnCodes error -match glob -result {timing report not found: *block_none.rpt}

test block-1.2 {a setup report gives each path's endpoint, type and slack} -body {
    lmap path [blockTest::paths block_setup.rpt] {
        list [dict get $path endpoint] [dict get $path type] [dict get $path slack]
    }
} -result {{{comparator[1].row.unit.capture} max 1.3069} {{comparator[0].row.unit.capture} max 1.3514}}

test block-1.3 {a data point cut short fails on its line} -body {
    blockTest::paths block_garbled.rpt
} -returnCodes error -result {cannot read line 54 of the timing report:    0.1946    0.7224 v comparator[0].row.unit.gate.stk.nand8/Y (UNSTAK_NAND8}

test block-1.4 {a report cut off before its last slack fails} -body {
    blockTest::paths block_no_slack.rpt
} -returnCodes error -result {path 2 of the timing report has no slack}

test block-1.5 {a slack that disagrees with its arrival and required times fails} -body {
    blockTest::paths block_wrong_slack.rpt
} -returnCodes error -result {path 2 of the timing report has slack 1.5314 against 1.3514}

test block-1.6 {a report without paths fails} -body {
    blockTest::paths block_no_paths.rpt
} -returnCodes error -result {cannot read line 1 of the timing report: No paths found.}

test block-1.7 {an empty report fails} -body {
    block::parse_paths "\n\n"
} -returnCodes error -result {no path in the timing report}

# PICKING

test block-2.1 {each comparator gets its own setup path in report order} -body {
    blockTest::slacks [blockTest::paths block_setup.rpt] max
} -result {1.3514 1.3069}

test block-2.2 {each comparator gets its own setup path in the opposite order} -body {
    blockTest::slacks [blockTest::reversed block_setup.rpt] max
} -result {1.3514 1.3069}

test block-2.3 {each comparator gets its own hold path in both orders} -body {
    list [blockTest::slacks [blockTest::paths block_hold.rpt] min] \
        [blockTest::slacks [blockTest::reversed block_hold.rpt] min]
} -result {{0.3800 0.3878} {0.3800 0.3878}}

test block-2.4 {a setup slack one step under zero is worse than zero in both orders} -body {
    list [dict get [block::worst_path [blockTest::paths block_setup_close.rpt] 0 max] slack] \
        [dict get [block::worst_path [blockTest::reversed block_setup_close.rpt] 0 max] slack]
} -result {-0.0001 -0.0001}

test block-2.5 {a hold slack of zero is worse than one step over it in both orders} -body {
    list [dict get [block::worst_path [blockTest::paths block_hold_close.rpt] 1 min] slack] \
        [dict get [block::worst_path [blockTest::reversed block_hold_close.rpt] 1 min] slack]
} -result {0.0000 0.0000}

test block-2.6 {a comparator without a path fails} -body {
    block::worst_path [blockTest::paths block_setup.rpt] 2 max
} -returnCodes error -result {no max path ends in comparator[2].row.unit.capture}

test block-2.7 {a hold report gives no setup path} -body {
    block::worst_path [blockTest::paths block_hold.rpt] 0 max
} -returnCodes error -result {no max path ends in comparator[0].row.unit.capture}

# GATE DELAY AND PERIOD

test block-3.1 {the stacked gate's delay runs from its input to its output} -body {
    format %.4f [block::gate_delay [block::worst_path [blockTest::paths block_setup.rpt] 0 max] 0]
} -result 0.1947

test block-3.2 {the kit composite's delay takes both cells and the wire between} -body {
    format %.4f [block::gate_delay [block::worst_path [blockTest::paths block_setup.rpt] 1 max] 1]
} -result 0.2878

test block-3.3 {a path that misses the comparator's gate fails} -body {
    block::gate_delay [block::worst_path [blockTest::paths block_setup.rpt] 1 max] 0
} -returnCodes error -result {the path to comparator[1].row.unit.capture does not pass through the wide gate comparator[0].row.unit.gate.}

test block-3.4 {the clock period is the setup path's capture edge less its launch edge} -body {
    block::period [block::worst_path [blockTest::paths block_setup.rpt] 0 max]
} -result 2.0

test block-3.5 {a hold path gives no clock period} -body {
    block::period [block::worst_path [blockTest::paths block_hold.rpt] 0 min]
} -returnCodes error -result {the clock period comes from a setup path}

test block-3.6 {one row a comparator and corner} -body {
    block::row [blockTest::paths block_setup.rpt] [blockTest::paths block_hold.rpt] 1 kit typ_1p20V_25C
} -result {kit typ_1p20V_25C 1.3069 0.3878 2.0000 0.2878}

# COMPARATORS

test block-4.1 {comparators come from their wide gates in index order} -body {
    block::comparators {
        comparator[1].row.unit.gate.kit.low comparator[0].row.unit.bits[0].same
        comparator[0].row.unit.gate.stk.nand8 comparator[1].row.unit.gate.kit.high clkbuf_0_clk
    }
} -result {{0 stk} {1 kit}}

test block-4.2 {cells without a wide gate fail} -body {
    block::comparators {comparator[0].row.unit.capture clkbuf_0_clk}
} -returnCodes error -result {no comparator wide gate among the cells}

test block-4.3 {one comparator with two topologies fails} -body {
    block::comparators {comparator[0].row.unit.gate.stk.nand8 comparator[0].row.unit.gate.dom.nand8}
} -returnCodes error -result {comparator 0 has two wide gates, stk and dom}

# PARASITICS

test block-5.1 {the unannotated drivers are listed} -body {
    block::unannotated [block::read_report [blockTest::case block_parasitics.rpt]]
} -result {clkload0/Y clkload1/Y clkload2/Y clkload3/Y clkload4/Y clkload5/Y {comparator\[0\].row.unit.capture/Q} {comparator\[1\].row.unit.capture/Q}}

test block-5.2 {a list shorter than its count fails} -body {
    block::unannotated [block::read_report [blockTest::case block_parasitics_short.rpt]]
} -returnCodes error -result {parasitic report counts 8 drivers and lists 7}

test block-5.3 {a parasitic report without a count fails} -body {
    block::unannotated "Warning: no parasitics read\n"
} -returnCodes error -result {cannot read line 1 of the parasitic report: Warning: no parasitics read}

# CSV

test block-6.1 {the table names its generator, then has a header and one line a row} -body {
    set path [file join $blockTest::root build tests block_timing.csv]
    block::write_csv $path {{stk typ_1p20V_25C 1.3514 0.3800 2.0000 0.1947}}
    block::read_report $path
} -result "# Generated by block/timing.tcl (make block) from the routed comparator bank; do not edit.\ntopology,corner,setup_slack_ns,hold_slack_ns,period_ns,gate_delay_ns\nstk,typ_1p20V_25C,1.3514,0.3800,2.0000,0.1947\n"

test block-6.2 {a table without rows fails} -body {
    block::write_csv [file join $blockTest::root build tests block_timing.csv] {}
} -returnCodes error -result {no timing row to write}

test block-6.3 {a short row fails} -body {
    block::write_csv [file join $blockTest::root build tests block_timing.csv] {{stk typ_1p20V_25C 1.3514}}
} -returnCodes error -result {timing row has 3 fields: stk typ_1p20V_25C 1.3514}

# CLOCKED GATES
# OpenSTA times the netlists of tests/cases/block_planted.v from the built
# Liberty: a domino comparator with one register planted on the rising
# edge, and a bare domino whose CLK high time is set.

testConstraint planted [expr {[auto_execok sta] ne "" && [file isfile [file join $blockTest::root build lib unstak_typ_1p20V_25C.lib]]}]

proc blockTest::planted {high} {
    variable root
    set out [file join $root build tests block_planted [format %.4f $high]]
    file delete -force $out
    file mkdir $out
    set ::env(PLANTED_ROOT) $root
    set ::env(PLANTED_OUT) $out
    set ::env(PLANTED_HIGH) $high
    exec sta -no_init -no_splash -exit [file join $root tests cases block_planted.tcl] 2>@1
    return $out
}

# min_pulse_width_high of the domino in the built typical Liberty, in ns
proc blockTest::domino_high {} {
    variable root
    source [file join $root char liberty.tcl]
    set library [liberty::parse [ngspice::read_file [file join $root build lib unstak_typ_1p20V_25C.lib] Liberty]]
    set cell [liberty::named $library cell UNSTAK_OR8_DFT_X1]
    liberty::attribute [liberty::named $cell pin CLK] min_pulse_width_high
}

proc blockTest::path_text {clock edge} {
    return "Startpoint: r\nEndpoint: g\nPath Type: max\n\n   0.0000    0.0000   clock $clock ($edge edge)\n\
   0.1000    0.1000 ^ g/A (cell)\n             0.1000   data arrival time\n\n\
   1.0000    1.0000   clock clk (rise edge)\n             1.0000   data required time\n\
             0.9000   slack (MET)\n"
}

test block-7.1 {an inverted clock's rising edge launches on the falling edge, in both orders} -body {
    list [lmap text [list [blockTest::path_text clk' rise] [blockTest::path_text clk fall]] {
        block::launch_edge [lindex [block::parse_paths $text] 0]
    }] [lmap text [list [blockTest::path_text clk rise] [blockTest::path_text clk' fall]] {
        block::launch_edge [lindex [block::parse_paths $text] 0]
    }]
} -result {{fall fall} {rise rise}}

test block-7.2 {the planted rising-edge register is the only launch found, and it is found} -constraints planted -body {
    set paths [block::parse_paths [block::read_report [file join [blockTest::planted 1.0] launch.rpt]]]
    lsort -unique [lmap launch [block::rising_launches $paths] {lindex $launch 0}]
} -result rising_reg

test block-7.3 {a path without a launch clock fails} -body {
    block::launch_edge {startpoint r clocks {{required clk rise 1.0}}}
} -returnCodes error -result {the path from r has no launch clock edge}

test block-7.4 {a domino pulse 1 ps short of min_pulse_width_high fails} -constraints planted -body {
    set high [expr {[blockTest::domino_high] - 0.001}]
    block::pulses_met [block::parse_pulses [block::read_report [file join [blockTest::planted $high] pulse.rpt]]]
} -returnCodes error -match glob -result {pulse width high at gate/CLK is * ns against * ns}

test block-7.5 {a domino pulse 1 ps over min_pulse_width_high passes} -constraints planted -body {
    set high [expr {[blockTest::domino_high] + 0.001}]
    block::pulses_met [block::parse_pulses [block::read_report [file join [blockTest::planted $high] pulse.rpt]]]
} -result {}

test block-7.6 {a pulse width report without a check fails} -body {
    block::parse_pulses "\n\n"
} -returnCodes error -result {no check in the pulse width report}

test block-7.7 {a pulse width report cut off before its slack fails} -body {
    block::parse_pulses "Pin: g/CLK\nCheck: sequential_clock_pulse_width\n             0.2149   required pulse width (high)\n             0.2140   actual pulse width\n"
} -returnCodes error -result {check 1 of the pulse width report has no slack}

test block-7.8 {a garbled pulse width line fails} -body {
    block::parse_pulses "Pin: g/CLK\nCheck: sequential_clock_pulse_width\n             0.2149   required pulse width (sideways)\n"
} -returnCodes error -result {cannot read line 3 of the pulse width report:              0.2149   required pulse width (sideways)}

test block-7.9 {a slack that disagrees with its widths fails} -body {
    block::parse_pulses "Pin: g/CLK\nCheck: sequential_clock_pulse_width\n             0.2149   required pulse width (high)\n             0.2140   actual pulse width\n             0.0009   slack (MET)\n"
} -returnCodes error -result {check 1 of the pulse width report has slack 0.0009 against -0.0009}

test block-7.10 {the worse of two pulse checks fails in either order} -body {
    set met {pin a level low required 0.3 actual 1.0 slack 0.7}
    set short {pin b level high required 0.2149 actual 0.2148 slack -0.0001}
    list [catch {block::pulses_met [list $met $short]}] [catch {block::pulses_met [list $short $met]}]
} -result {1 1}

cleanupTests

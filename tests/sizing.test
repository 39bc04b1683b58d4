package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval sizingTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests sizing]
}

source [file join $sizingTest::root char sizing.tcl]

file delete -force $sizingTest::work
file mkdir $sizingTest::work

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# HELPERS

proc sizingTest::read_case {name} {
    variable cases
    set stream [open [file join $cases $name]]
    set text [read $stream]
    close $stream
    return $text
}

proc sizingTest::results {name} {
    set results [sizing::parse_log [read_case $name]]
    sizing::require $results [sizing::case_labels 0.0966] [sizing::bench_names]
    return $results
}

proc sizingTest::worst_falls {name} {
    set results [results $name]
    list [sizing::worst $results 0.0966 unstak fall] [sizing::worst $results 0.0966 kit fall]
}

proc sizingTest::judge {name} {
    set results [results $name]
    lassign [sizing::worst $results 0.0966 unstak fall] - unstakWorst
    lassign [sizing::worst $results 0.0966 kit fall] - kitWorst
    sizing::verdict $unstakWorst $kitWorst
}

# STIMULUS

test sizing-1.2 {every delay runs from the first trigger edge to the first output edge} -body {
    set commands [sizing::bench_commands 1.2]
    list [llength $commands] [lindex $commands 0] [lindex $commands end]
} -result {4 {meas tran fall_unstak trig v(trig) val=0.6 rise=1 targ v(y_unstak) val=0.6 fall=1} {meas tran rise_kit trig v(trig) val=0.6 fall=1 targ v(y_kit) val=0.6 rise=1}}

test sizing-1.3 {each slew and input is a case of its own with that input active} -body {
    set cases [sizing::bench_cases {0.0186 0.0966} 1.2 23.4e-15 1e-12 /half]
    list [expr {[llength $cases] / 2}] [lindex $cases 20] [lindex $cases 21]
} -result {16 0.0966/c/half {vdd 1.2 load 23.4e-15 ramp 1.61e-10 active 3 maxstep 1e-12}}

test sizing-1.4 {session reloads the deck with the parameters of every case} -body {
    set script [sizing::session_script deck.sp [sizing::bench_cases 0.0966 1.2 23.4e-15 2e-12] {}]
    lrange [split $script \n] 50 57
} -result {{alterparam vdd=1.2} {alterparam load=23.4e-15} {alterparam ramp=1.61e-10} {alterparam active=7} {alterparam maxstep=2e-12} reset run {echo sizing case 0.0966/g}}

# WORST CASE

test sizing-2.1 {worst is found when delays grow from A to H for the cell and shrink for the kit} -body {
    sizingTest::worst_falls sizing_ascending.txt
} -result {{h 2.976000e-10} {a 3.093000e-10}}

test sizing-2.2 {worst is found when delays shrink from A to H for the cell and grow for the kit} -body {
    sizingTest::worst_falls sizing_descending.txt
} -result {{a 2.976000e-10} {h 3.093000e-10}}

test sizing-2.3 {rising worst is picked apart from falling worst} -body {
    set results [sizingTest::results sizing_descending.txt]
    list [sizing::worst $results 0.0966 unstak rise] [sizing::worst $results 0.0966 kit rise]
} -result {{h 2.994000e-10} {d 2.048000e-10}}

# BROKEN LOGS

test sizing-3.1 {missing measurement fails} -body {
    sizingTest::results sizing_missing.txt
} -returnCodes error -result {measurement fall_kit is missing in case 0.0966/e}

test sizing-3.2 {garbled measurement line fails} -body {
    sizingTest::results sizing_garbled.txt
} -returnCodes error -result {cannot parse measurement line: fall_unstak         =  2.24o000e-10 targ=  5.045000e-10 trig=  2.805000e-10}

test sizing-3.3 {failed measurement fails} -body {
    sizingTest::results sizing_failed.txt
} -returnCodes error -result {measurement fall_kit failed in case 0.0966/b}

test sizing-3.4 {log cut short by a crash fails} -body {
    sizingTest::results sizing_crashed.txt
} -returnCodes error -result {ngspice log ends before the end of the session}

test sizing-3.5 {missing case fails} -body {
    set results [sizing::parse_log [sizingTest::read_case sizing_ascending.txt]]
    sizing::require $results [sizing::case_labels {0.0186 0.0966}] [sizing::bench_names]
} -returnCodes error -result {case 0.0186/a is missing from the log}

test sizing-3.6 {case that appears twice fails} -body {
    sizing::parse_log "sizing case 0.0966/a\nsizing case 0.0966/a\nsizing end\n"
} -returnCodes error -result {case 0.0966/a appears twice in the log}

# VERDICT

test sizing-4.1 {cell worst 1 ps above the kit worst fails} -body {
    sizingTest::judge sizing_limit.txt
} -result FAIL

test sizing-4.2 {cell worst equal to the kit worst passes} -body {
    sizingTest::judge sizing_equal.txt
} -result PASS

# MEASUREMENT

# The pulse uses the bench slew code with a 1 ps slew, so the 50% delay of
# the RC load is 0.693 R C on both edges.
test sizing-6.1 {RC step delays match 0.693 R C within 2%} -constraints ngspice -body {
    set vdd 1.2
    set load 23.4e-15
    set names {rise_rc fall_rc}
    set cases [list step [sizing::case_parameters 0.001 $vdd $load]]
    set commands [list \
        [ngspice::delay_command rise_rc trig rise out rise $vdd] \
        [ngspice::delay_command fall_rc trig fall out fall $vdd]]
    set log [sizing::run_ngspice [file join $sizingTest::work rc_step] \
        [file join $sizingTest::cases rc_step.sp] $cases $commands]
    set results [sizing::parse_log $log]
    sizing::require $results step $names
    set expected [expr {0.693 * 10e3 * $load}]
    set outcome {}
    foreach name $names {
        set error [expr {abs([dict get $results step $name] - $expected) / $expected}]
        lappend outcome [expr {$error < 0.02 ? "within" : "off by [format %.2f [expr {100 * $error}]]%"}]
    }
    return $outcome
} -result {within within}

cleanupTests

package require tcltest 2.5

namespace eval allTests {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

source [file join $allTests::root tests runner.tcl]

proc allTests::run {} {
    variable root
    cd $root
    file mkdir [file join build tests]
    tcltest::configure {*}$::argv

    set failed 0
    foreach file [lsort [glob -nocomplain -directory tests *.test]] {
        if {[catch {uplevel #0 [list source $file]} message]} {
            puts "error in [file tail $file]: $message"
            incr failed
        }
    }
    runner::tally [runner::misses [file join tests misses]] tests/misses $failed
}

exit [expr {[allTests::run] > 0}]

package require tcltest 2.5

# Runs the study test files named on the command line. CI does not run
# them, because they judge results of studies that only make targets
# produce. The count line follows tests/all.tcl, and the misses of
# NAME.test are listed in NAME.misses beside it.

namespace eval studyRunner {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

source [file join $studyRunner::root tests runner.tcl]

proc studyRunner::run {files} {
    variable root
    if {![llength $files]} {
        puts "usage: tclsh tests/study/run.tcl FILE.test ..."
        return 1
    }
    set files [lmap file $files {file normalize $file}]
    cd $root

    set failed 0
    foreach file $files {
        if {![file isfile $file]} {
            puts "test file not found: $file"
            incr failed
            continue
        }
        if {[catch {uplevel #0 [list source $file]} message]} {
            puts "error in [file tail $file]: $message"
            incr failed
        }
    }

    set misses {}
    foreach file $files {
        set misses [dict merge $misses [runner::misses [file rootname $file].misses]]
    }
    runner::tally $misses "the study's misses file" $failed
}

# tcltest reads argv for its own options, and here it names the files.
set files $argv
set argv {}
exit [expr {[studyRunner::run $files] > 0}]

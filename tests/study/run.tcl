package require tcltest 2.5

# Runs the study test files named on the command line. CI does not run
# them, because they judge results of studies that only make targets
# produce. The count line follows tests/all.tcl, and the misses of
# NAME.test are listed in NAME.misses beside it.

namespace eval studyRunner {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable results {}
}

# Record the outcome of every test by name. The counters are read around each
# call because cleanupTests clears them at the end of every file.
rename ::tcltest::test ::tcltest::PlainTest
proc ::tcltest::test {name args} {
    variable numTests
    set passed $numTests(Passed)
    set failed $numTests(Failed)
    uplevel 1 [list ::tcltest::PlainTest $name {*}$args]
    if {$numTests(Failed) > $failed} {
        dict set ::studyRunner::results $name failed
    } elseif {$numTests(Passed) > $passed} {
        dict set ::studyRunner::results $name passed
    } else {
        dict set ::studyRunner::results $name skipped
    }
}

proc studyRunner::misses {path} {
    set misses {}
    if {![file exists $path]} {
        return $misses
    }
    set stream [open $path]
    foreach line [split [read $stream] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        regexp {^\s*(\S+)\s*(.*?)\s*$} $line - name reason
        dict set misses $name $reason
    }
    close $stream
    return $misses
}

proc studyRunner::run {files} {
    variable root
    variable results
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

    set passed 0
    set misses {}
    foreach file $files {
        set misses [dict merge $misses [misses [file rootname $file].misses]]
    }
    dict for {name outcome} $results {
        set listed [dict exists $misses $name]
        if {$outcome eq "passed" && $listed} {
            puts "listed in the study's misses but passed: $name"
            incr failed
        } elseif {$outcome eq "passed"} {
            incr passed
        } elseif {$outcome eq "failed" && $listed} {
            puts "listed miss: $name ([dict get $misses $name])"
        } elseif {$outcome eq "failed"} {
            incr failed
        } else {
            # A test that did not run is a failure, never a pass.
            puts "did not run: $name"
            incr failed
        }
    }
    dict for {name reason} $misses {
        if {![dict exists $results $name]} {
            puts "the study's misses name no test: $name"
            incr failed
        } elseif {$reason eq ""} {
            puts "tests/study/misses gives no reason for $name"
            incr failed
        }
    }

    puts "$passed passed, $failed failed"
    return $failed
}

# tcltest reads argv for its own options, and here it names the files.
set files $argv
set argv {}
exit [expr {[studyRunner::run $files] > 0}]

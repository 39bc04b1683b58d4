package require tcltest 2.5

# Shared by tests/all.tcl and tests/study/run.tcl: records every test's
# outcome by name and judges the outcomes against a list of misses.

namespace eval runner {
    variable results {}
}

# The counters are read around each call because cleanupTests clears them
# at the end of every file.
rename ::tcltest::test ::tcltest::PlainTest
proc ::tcltest::test {name args} {
    variable numTests
    set passed $numTests(Passed)
    set failed $numTests(Failed)
    uplevel 1 [list ::tcltest::PlainTest $name {*}$args]
    if {$numTests(Failed) > $failed} {
        dict set ::runner::results $name failed
    } elseif {$numTests(Passed) > $passed} {
        dict set ::runner::results $name passed
    } else {
        dict set ::runner::results $name skipped
    }
}

proc runner::misses {path} {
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

# Prints the verdicts and the count line, and returns the number of
# failures on top of failed. label names the misses in the messages.
proc runner::tally {misses label failed} {
    variable results
    set passed 0
    dict for {name outcome} $results {
        set listed [dict exists $misses $name]
        if {$outcome eq "passed" && $listed} {
            puts "listed in $label but passed: $name"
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
            puts "$label names no test: $name"
            incr failed
        } elseif {$reason eq ""} {
            puts "$label gives no reason for $name"
            incr failed
        }
    }

    puts "$passed passed, $failed failed"
    return $failed
}

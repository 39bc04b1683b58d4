package require tcltest 2.5

namespace eval runner {
    variable root [file dirname [file dirname [file normalize [info script]]]]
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

proc runner::run {} {
    variable root
    variable results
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

    set passed 0
    set misses [misses [file join tests misses]]
    dict for {name outcome} $results {
        set listed [dict exists $misses $name]
        if {$outcome eq "passed" && $listed} {
            puts "listed in tests/misses but passed: $name"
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
            puts "tests/misses names no test: $name"
            incr failed
        } elseif {$reason eq ""} {
            puts "tests/misses gives no reason for $name"
            incr failed
        }
    }

    puts "$passed passed, $failed failed"
    return $failed
}

exit [expr {[runner::run] > 0}]

package require Tcl 8.6
source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]

namespace eval block {
    variable number {-?[0-9]+(?:\.[0-9]+)?}
    variable columns {topology corner setup_slack_ns hold_slack_ns period_ns gate_delay_ns}
}

# FILES

proc block::read_report {path} {
    ngspice::read_file $path "timing report"
}

# COMPARATORS
# Each comparator is found through its wide gate, whose instances sit under
# comparator[N].row.unit.gate.NAME, so a list of cell names gives the index
# and topology of every comparator.
proc block::comparators {cells} {
    set found {}
    foreach cell $cells {
        if {![regexp {^comparator\[([0-9]+)\]\.row\.unit\.gate\.([a-z0-9_]+)\.} $cell - index name]} {
            continue
        }
        if {[dict exists $found $index] && [dict get $found $index] ne $name} {
            error "comparator $index has two wide gates, [dict get $found $index] and $name"
        }
        dict set found $index $name
    }
    if {![dict size $found]} {
        error "no comparator wide gate among the cells"
    }
    set comparators {}
    foreach index [lsort -integer [dict keys $found]] {
        lappend comparators [list $index [dict get $found $index]]
    }
    return $comparators
}

proc block::prefix {index} {
    return "comparator\[$index\].row.unit"
}

# PARASITICS
# The driver pins that report_parasitic_annotation -report_unannotated lists,
# whole or partly unannotated, with each count held against its list.
proc block::unannotated {text} {
    set pins {}
    set expected {}
    set listed 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[regexp {^\s*$} $line]} {
            continue
        }
        if {[regexp {^Found ([0-9]+) (partially )?unannotated drivers\.$} $line - count]} {
            if {$expected ne "" && $listed != $expected} {
                error "parasitic report counts $expected drivers and lists $listed"
            }
            set expected $count
            set listed 0
        } elseif {$expected ne "" && [regexp {^ (\S+)$} $line - pin]} {
            lappend pins $pin
            incr listed
        } else {
            error "cannot read line $lineNumber of the parasitic report: $line"
        }
    }
    if {$expected eq ""} {
        error "no driver count in the parasitic report"
    }
    if {$listed != $expected} {
        error "parasitic report counts $expected drivers and lists $listed"
    }
    return $pins
}

# PATHS
# Reads the full format of report_checks into one dictionary a path. Every
# line must be known, so a changed report format fails here instead of
# giving a number from the wrong line.
proc block::parse_paths {text} {
    variable number
    set paths {}
    set path {}
    set lineNumber 0
    set section none
    foreach line [split $text \n] {
        incr lineNumber
        if {[regexp {^\s*$} $line] || [regexp {^-+$} $line] || [regexp {^\s*Delay\s+Time\s+Description$} $line]} {
            continue
        }
        if {[regexp {^Startpoint: (\S+)} $line - name]} {
            if {$path ne ""} {
                lappend paths [finish_path $path [llength $paths]]
            }
            set path [dict create startpoint $name points {} clocks {}]
            set section arrival
            continue
        }
        if {$path eq ""} {
            error "cannot read line $lineNumber of the timing report: $line"
        }
        if {[regexp {^Endpoint: (\S+)} $line - name]} {
            dict set path endpoint $name
        } elseif {[regexp {^\s+\([^()]*\)$} $line]} {
            # the clocking note under a startpoint or endpoint
        } elseif {[regexp {^Path Group: (\S+)$} $line - name]} {
            dict set path group $name
        } elseif {[regexp {^Path Type: (max|min)$} $line - type]} {
            dict set path type $type
        } elseif {[regexp {^Corner: (\S+)$} $line - corner]} {
            dict set path corner $corner
        } elseif {[regexp "^\\s*($number)\\s+($number)\\s+(\[v^\])\\s+(\\S+) \\((\\S+)\\)$" $line - delay time edge pin cell]} {
            if {$section eq "arrival"} {
                dict lappend path points [list $pin $delay $time $edge $cell]
            }
        } elseif {[regexp "^\\s*($number)\\s+(\[v^\])\\s+(\\S+) \\((\\S+)\\)$" $line]} {
            # the capture clock pin, which carries no delay column
        } elseif {[regexp "^\\s*($number)\\s+($number)\\s+clock (\\S+) \\((rise|fall) edge\\)$" $line - delay time clock edge]} {
            dict lappend path clocks [list $section $clock $edge $time]
        } elseif {[regexp "^\\s*($number)\\s+($number)\\s+(clock network delay \\((propagated|ideal)\\)|clock reconvergence pessimism|clock source latency|clock uncertainty|library (setup|hold) time|(input|output) external delay)$" $line]} {
            # steps of the clock and check
        } elseif {[regexp "^\\s*($number)\\s+data arrival time$" $line - time]} {
            if {$section eq "arrival"} {
                dict set path arrival $time
                set section required
            }
        } elseif {[regexp "^\\s*($number)\\s+data required time$" $line - time]} {
            dict set path required $time
        } elseif {[regexp "^\\s*($number)\\s+slack \\((MET|VIOLATED)\\)$" $line - slack]} {
            dict set path slack $slack
            set section done
        } else {
            error "cannot read line $lineNumber of the timing report: $line"
        }
    }
    if {$path eq ""} {
        error "no path in the timing report"
    }
    lappend paths [finish_path $path [llength $paths]]
    return $paths
}

# A path is whole only with both ends, its type, its data points, both
# clock edges and a slack that agrees with its arrival and required times.
proc block::finish_path {path index} {
    foreach key {endpoint type arrival required slack} {
        if {![dict exists $path $key]} {
            error "path [expr {$index + 1}] of the timing report has no $key"
        }
    }
    set margin [expr {[dict get $path required] - [dict get $path arrival]}]
    if {[dict get $path type] eq "min"} {
        set margin [expr {-$margin}]
    }
    # Each of the three figures is rounded to 0.1 ps.
    if {abs($margin - [dict get $path slack]) > 0.00015} {
        error "path [expr {$index + 1}] of the timing report has slack [dict get $path slack] against $margin"
    }
    if {![llength [dict get $path points]]} {
        error "path [expr {$index + 1}] of the timing report has no data points"
    }
    set launch {}
    set capture {}
    foreach clock [dict get $path clocks] {
        lassign $clock section - - time
        if {$section eq "arrival" && $launch eq ""} {
            set launch $time
        } elseif {$section eq "required" && $capture eq ""} {
            set capture $time
        }
    }
    if {$launch eq "" || $capture eq ""} {
        error "path [expr {$index + 1}] of the timing report has no launch or capture clock edge"
    }
    dict set path launch $launch
    dict set path capture $capture
    return $path
}

# CLOCKED GATES
# A clocked gate's inputs must be launched on the falling edge, so that
# they settle during the reset. The launch edge is read at the clock's
# source, where a rising inverted clock (clk') is the falling edge of clk.
proc block::launch_edge {path} {
    foreach clock [dict get $path clocks] {
        lassign $clock section name edge
        if {$section ne "arrival"} {
            continue
        }
        if {[string index $name end] eq "'"} {
            set edge [dict get {rise fall fall rise} $edge]
        }
        return $edge
    }
    error "the path from [dict get $path startpoint] has no launch clock edge"
}

# Reports that OpenSTA writes for these checks, from the timing script and
# from the planted cases of the own tests alike.
proc block::launch_report {pins corner path} {
    report_checks -path_delay max -to $pins -scenes $corner \
        -group_path_count 100000 -endpoint_path_count 100000 -fields {input_pin} -digits 4 > $path
}

proc block::pulse_report {corner path} {
    report_check_types -min_pulse_width -verbose -digits 4 -scenes $corner > $path
}

# Data inputs of the cells among names that have a clock pin.
proc block::clocked_inputs {names} {
    set inputs {}
    foreach name $names {
        set pins [get_pins -of_objects [get_cells $name] -filter "direction == input"]
        if {![llength [lsearch -all -inline -exact [lmap pin $pins {get_property $pin is_clock}] 1]]} {
            continue
        }
        foreach pin $pins {
            if {![get_property $pin is_clock]} {
                lappend inputs $pin
            }
        }
    }
    return $inputs
}

# Startpoints and endpoints of every path launched on a rising edge.
proc block::rising_launches {paths} {
    set found {}
    foreach path $paths {
        if {[launch_edge $path] eq "rise"} {
            lappend found [list [dict get $path startpoint] [dict get $path endpoint]]
        }
    }
    return $found
}

# The checks of a report_check_types -min_pulse_width -verbose report, one
# dictionary a check. Every line must be known, and each slack must agree
# with its widths.
proc block::parse_pulses {text} {
    variable number
    set checks {}
    set check {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[regexp {^\s*$} $line] || [regexp {^-+$} $line] || [regexp {^\s*Delay\s+Time\s+Description$} $line]} {
            continue
        }
        if {[regexp {^Pin: (\S+)$} $line - pin]} {
            if {$check ne ""} {
                lappend checks [finish_pulse $check [llength $checks]]
            }
            set check [dict create pin $pin]
            continue
        }
        if {$check eq ""} {
            error "cannot read line $lineNumber of the pulse width report: $line"
        }
        if {[regexp {^Check: (\S+)$} $line - kind]} {
            dict set check check $kind
        } elseif {[regexp "^\\s*($number)\\s+required pulse width \\((high|low)\\)$" $line - width level]} {
            dict set check required $width
            dict set check level $level
        } elseif {[regexp "^\\s*($number)\\s+actual pulse width$" $line - width]} {
            dict set check actual $width
        } elseif {[regexp "^\\s*($number)\\s+slack \\((MET|VIOLATED)\\)$" $line - slack]} {
            dict set check slack $slack
        } elseif {[regexp "^\\s*($number)\\s+($number)\\s+(clock \\S+ \\((rise|fall) edge\\)|clock network delay \\((propagated|ideal)\\)|clock reconvergence pessimism|\\S+)$" $line]} {
            # steps of the open and close edges
        } elseif {[regexp "^\\s*($number)\\s+(open|close) edge arrival time$" $line]} {
            # arrival of each edge
        } else {
            error "cannot read line $lineNumber of the pulse width report: $line"
        }
    }
    if {$check eq ""} {
        error "no check in the pulse width report"
    }
    lappend checks [finish_pulse $check [llength $checks]]
    return $checks
}

proc block::finish_pulse {check index} {
    foreach key {check level required actual slack} {
        if {![dict exists $check $key]} {
            error "check [expr {$index + 1}] of the pulse width report has no $key"
        }
    }
    set margin [expr {[dict get $check actual] - [dict get $check required]}]
    if {abs($margin - [dict get $check slack]) > 0.00015} {
        error "check [expr {$index + 1}] of the pulse width report has slack [dict get $check slack]\
            against [format %.4f $margin]"
    }
    return $check
}

# Fails on any pulse width check with a negative slack.
proc block::pulses_met {checks} {
    foreach check $checks {
        if {[dict get $check slack] < 0} {
            error "pulse width [dict get $check level] at [dict get $check pin] is\
                [dict get $check actual] ns against [dict get $check required] ns"
        }
    }
}

# PICKING

# The path of least slack among those that end in the comparator's capture
# flip-flop; equal slacks keep the first in the report.
proc block::worst_path {paths index type} {
    set endpoint "[prefix $index].capture"
    set worst {}
    foreach path $paths {
        if {[dict get $path endpoint] ne $endpoint || [dict get $path type] ne $type} {
            continue
        }
        if {$worst eq "" || [dict get $path slack] < [dict get $worst slack]} {
            set worst $path
        }
    }
    if {$worst eq ""} {
        error "no $type path ends in $endpoint"
    }
    return $worst
}

# From the arrival at the wide gate's first input on the path to the arrival
# at its last output, so a composite gate counts its inner wires too.
proc block::gate_delay {path index} {
    set prefix "[prefix $index].gate."
    set times {}
    foreach point [dict get $path points] {
        if {[string first $prefix [lindex $point 0]] == 0} {
            lappend times [lindex $point 2]
        }
    }
    if {[llength $times] < 2} {
        error "the path to [dict get $path endpoint] does not pass through the wide gate $prefix"
    }
    return [expr {[lindex $times end] - [lindex $times 0]}]
}

# A setup path's capture edge less its launch edge.
proc block::period {path} {
    if {[dict get $path type] ne "max"} {
        error "the clock period comes from a setup path"
    }
    set period [expr {[dict get $path capture] - [dict get $path launch]}]
    if {$period <= 0} {
        error "the setup path to [dict get $path endpoint] has no positive clock period"
    }
    return $period
}

# One row a comparator, from its setup and hold reports at one corner.
proc block::row {setupPaths holdPaths index name corner} {
    set setup [worst_path $setupPaths $index max]
    set hold [worst_path $holdPaths $index min]
    return [list $name $corner \
        [format %.4f [dict get $setup slack]] [format %.4f [dict get $hold slack]] \
        [format %.4f [period $setup]] [format %.4f [gate_delay $setup $index]]]
}

# CSV

proc block::write_csv {path rows} {
    variable columns
    if {![llength $rows]} {
        error "no timing row to write"
    }
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts $stream "# Generated by block/timing.tcl (make block) from the routed comparator bank; do not edit."
    puts $stream [join $columns ,]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            close $stream
            error "timing row has [llength $row] fields: $row"
        }
        puts $stream [join $row ,]
    }
    close $stream
}

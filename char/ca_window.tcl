package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] corners.tcl]

namespace eval cawindow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell UNSTAK_NAND8_CA_X1
    variable deck [file join $root benches ca_window.sp]
    variable netlist [file join $root build sch $cell.spice]
    variable fminFile [file join $root build ca_fmin fmin.txt]
    variable run [file join $root build ca_window]
    variable report [file join $root reports ca_window.md]

    variable inputs {a b c d e f g h}
    variable evalStart 10.5e-9 ;# s, CLK rise of the measured evaluation in the deck
    variable low 0.1 ;# share of vdd below which Y reads 0
    variable high 0.9 ;# share of vdd above which Y reads 1
    variable windowHold 40e-9 ;# s, CLK high time of the plain-gating runs
    variable windowStep 20e-12 ;# s, maximum time step of the plain-gating runs
    variable holdStep 50e-9 ;# s, maximum time step of the long CLK high runs
    variable requiredMargin 1.5 ;# pulse width against each window edge
    variable agreement 2e-12 ;# s, window edge against ngspice's own crossing
}

# CASES

# Every vector that decides the cell: all inputs high, and each input low
# with both histories (low in the evaluation before, or high then and
# falling during the reset).
proc cawindow::vectors {} {
    variable inputs
    set vectors [list all [dict create low 0 history 0]]
    foreach input $inputs {
        set number [expr {[lsearch -exact $inputs $input] + 1}]
        lappend vectors ${input}_low [dict create low $number history 0]
        lappend vectors ${input}_fell [dict create low $number history 1]
    }
    return $vectors
}

proc cawindow::cases {prefix hold step} {
    set cases {}
    foreach {vector parameters} [vectors] {
        dict set parameters hold [format %.6g $hold]
        dict set parameters maxstep [format %.6g $step]
        lappend cases ${prefix}_$vector $parameters
    }
    return $cases
}

# ngspice's own crossing of the 0 level is a second reading of the window's
# lower edge. It fails where Y never falls, which is allowed.
proc cawindow::commands {folder vdd} {
    variable low
    variable evalStart
    set half [format %.6g [expr {$vdd / 2.0}]]
    set level [format %.6g [expr {$low * $vdd}]]
    list {set wr_vecnames} {set wr_singlescale} \
        "wrdata $folder/{label}.plain v(y_plain)" \
        "wrdata $folder/{label}.cell v(y_cell)" \
        "meas tran pulse_width trig v(xcell.ev) val=$half rise=2 targ v(xcell.ev) val=$half fall=2" \
        "meas tran reads_low when v(y_plain)=$level fall=1 from=[format %.6g $evalStart]" \
        "meas tran chain_reset trig v(clk) val=$half fall=1 targ v(xcell.xpulse.clkd) val=$half fall=1"
}

# WAVEFORMS

# A waveform written by wrdata with wr_vecnames: a header naming time and
# one vector, then two numbers a line with time rising.
proc cawindow::read_waveform {path} {
    set lines [split [string trim [ngspice::read_file $path waveform]] \n]
    if {![regexp {^\s*time\s+\S+\s*$} [lindex $lines 0]]} {
        error "waveform $path has no header"
    }
    set points {}
    set previous -inf
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2
            || ![string is double -strict [lindex $fields 0]]
            || ![string is double -strict [lindex $fields 1]]} {
            error "cannot parse waveform line in $path: $line"
        }
        lassign $fields time value
        if {$time < $previous} {
            error "time runs backwards in $path at $time"
        }
        set previous $time
        lappend points $time $value
    }
    if {[llength $points] < 4} {
        error "waveform $path holds fewer than two points"
    }
    return $points
}

# First time at or after start where the waveform is below level, found by
# linear interpolation, or an empty string if it never is.
proc cawindow::first_below {points level start} {
    set lastTime {}
    set lastValue {}
    foreach {time value} $points {
        if {$time >= $start} {
            if {$value < $level} {
                if {$lastTime eq "" || $lastTime < $start} {
                    return $time
                }
                return [expr {$lastTime + ($lastValue - $level) / ($lastValue - $value) * ($time - $lastTime)}]
            }
        }
        set lastTime $time
        set lastValue $value
    }
    return {}
}

proc cawindow::extreme {points from to which} {
    set found {}
    foreach {time value} $points {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$found eq "" || ($which eq "max" ? $value > $found : $value < $found)} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "no waveform point between $from and $to"
    }
    return $found
}

proc cawindow::end_time {points} {
    lindex $points end-1
}

# WINDOW

# The least CLK high time at which all inputs high read 0, and the greatest
# at which every vector with one input low still reads 1. waves is a dict
# from vector to waveform; times count from start. A vector that never
# drops below the 1 level leaves the window open at the end of its run.
proc cawindow::window {waves vdd start} {
    variable low
    variable high
    if {![dict exists $waves all]} {
        error "no waveform with all inputs high"
    }
    set fall [first_below [dict get $waves all] [expr {$low * $vdd}] $start]
    if {$fall eq ""} {
        error "all inputs high never read 0"
    }
    set greatest {}
    set limit {}
    set open 1
    dict for {vector points} $waves {
        if {$vector eq "all"} {
            continue
        }
        set drop [first_below $points [expr {$high * $vdd}] $start]
        if {$drop eq ""} {
            set drop [end_time $points]
            set isOpen 1
        } else {
            set isOpen 0
        }
        if {$greatest eq "" || $drop - $start < $greatest} {
            set greatest [expr {$drop - $start}]
            set limit $vector
            set open $isOpen
        }
    }
    if {$greatest eq ""} {
        error "no waveform with one input low"
    }
    dict create least [expr {$fall - $start}] greatest $greatest limit $limit open $open
}

proc cawindow::overlap {windows} {
    set least {}
    set greatest {}
    foreach window $windows {
        if {$least eq "" || [dict get $window least] > $least} {
            set least [dict get $window least]
        }
        if {$greatest eq "" || [dict get $window greatest] < $greatest} {
            set greatest [dict get $window greatest]
        }
    }
    list $least $greatest
}

proc cawindow::margins {window pulse} {
    list [expr {$pulse / [dict get $window least]}] [expr {[dict get $window greatest] / $pulse}]
}

# LONG CLK HIGH

# Worst output level after the pulse over the whole CLK high time: the
# highest Y with all inputs high, counted from the end of the pulse, and the
# lowest Y of the vectors with one input low, counted from CLK rising.
proc cawindow::hold_levels {waves start pulse hold} {
    set stop [expr {$start + $hold}]
    set highest [extreme [dict get $waves all] [expr {$start + $pulse}] $stop max]
    set lowest {}
    set limit {}
    dict for {vector points} $waves {
        if {$vector eq "all"} {
            continue
        }
        set value [extreme $points $start $stop min]
        if {$lowest eq "" || $value < $lowest} {
            set lowest $value
            set limit $vector
        }
    }
    list $highest $lowest $limit
}

# F_MIN

# The minimum frequency of every corner, from the f_min bench.
proc cawindow::read_fmin {path} {
    set text [ngspice::read_file $path "f_min results"]
    set fmin {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+fmin_hz\s+(\S+)\s*$} $line -> corner value]
            || ![string is double -strict $value] || $value <= 0} {
            error "cannot parse f_min line: $line"
        }
        dict set fmin $corner $value
    }
    foreach corner [corners::names] {
        if {![dict exists $fmin $corner]} {
            error "f_min of corner $corner is missing from $path"
        }
    }
    return $fmin
}

# RUN

proc cawindow::run_corner {corner hold} {
    variable run
    variable deck
    variable netlist
    variable windowHold
    variable windowStep
    variable holdStep

    set folder [file join $run $corner]
    set vdd [dict get [corners::get $corner] vdd]
    set cases [concat [cases window $windowHold $windowStep] [cases hold $hold $holdStep]]
    set header [corners::header $corner [list $netlist]]
    set script [ngspice::case_script window $deck $cases [commands $folder $vdd]]
    set log [ngspice::run $folder $script [list corner.inc $header]]
    set results [ngspice::parse_log window $log reads_low]
    ngspice::require $results [dict keys $cases] {pulse_width chain_reset}
    list $log $results
}

proc cawindow::waves {folder prefix suffix} {
    set waves {}
    foreach {vector parameters} [vectors] {
        dict set waves $vector [read_waveform [file join $folder ${prefix}_$vector.$suffix]]
    }
    return $waves
}

# Pulse width of the cell at this corner, and its spread over the vectors.
proc cawindow::pulse_widths {results prefix} {
    set widths {}
    foreach {vector parameters} [vectors] {
        lappend widths [dict get $results ${prefix}_$vector pulse_width]
    }
    set widths [lsort -real $widths]
    list [lindex $widths 0] [lindex $widths end]
}

# The lower edge found in the waveform must agree with ngspice's crossing.
proc cawindow::second_reading {window results} {
    variable evalStart
    variable agreement
    if {![dict exists $results window_all reads_low]} {
        error "ngspice found no 0 crossing with all inputs high"
    }
    set edge [expr {[dict get $results window_all reads_low] - $evalStart}]
    set difference [expr {abs($edge - [dict get $window least])}]
    if {$difference > $agreement} {
        error "lower edge [ns [dict get $window least]] ns disagrees with ngspice's [ns $edge] ns"
    }
    return $edge
}

# The long runs take far larger steps once the cell has decided. Each must
# agree with the fine run of the same vector at the end of that run.
proc cawindow::step_agreement {fine coarse vdd} {
    variable low
    dict for {vector points} $fine {
        set time [end_time $points]
        set fineLevel [lindex $points end]
        set coarseLevel [level_at [dict get $coarse $vector] $time]
        if {abs($fineLevel - $coarseLevel) > $low * $vdd} {
            error "long run of $vector reads [format %.3f $coarseLevel] V at [ns $time] ns\
                where the fine run reads [format %.3f $fineLevel] V"
        }
    }
}

proc cawindow::level_at {points time} {
    set lastTime {}
    set lastValue {}
    foreach {pointTime value} $points {
        if {$pointTime >= $time} {
            if {$lastTime eq "" || $pointTime == $time} {
                return $value
            }
            return [expr {$lastValue + ($value - $lastValue) * ($time - $lastTime) / ($pointTime - $lastTime)}]
        }
        set lastTime $pointTime
        set lastValue $value
    }
    error "waveform ends before [ns $time] ns"
}

proc cawindow::analyse {corner folder results hold} {
    variable evalStart
    set vdd [dict get [corners::get $corner] vdd]
    set window [window [waves $folder window plain] $vdd $evalStart]
    second_reading $window $results
    step_agreement [waves $folder window cell] [waves $folder hold cell] $vdd
    lassign [pulse_widths $results window] shortest longest
    set reset [dict get $results window_all chain_reset]
    lassign [hold_levels [waves $folder hold cell] $evalStart $longest $hold] highest lowest limit
    dict create corner $corner vdd $vdd window $window \
        pulse_shortest $shortest pulse_longest $longest chain_reset $reset \
        hold $hold hold_highest $highest hold_lowest $lowest hold_limit $limit
}

# VERDICT

# Both edges of the window against the shortest and the longest pulse of the
# corner, and the output over the long CLK high time.
proc cawindow::judge {result} {
    variable requiredMargin
    variable low
    variable high
    set window [dict get $result window]
    set vdd [dict get $result vdd]
    set faults {}
    set lower [expr {[dict get $result pulse_shortest] / [dict get $window least]}]
    set upper [expr {[dict get $window greatest] / [dict get $result pulse_longest]}]
    if {$lower < $requiredMargin} {
        lappend faults "pulse only [format %.2f $lower] times the least CLK high time"
    }
    if {$upper < $requiredMargin} {
        lappend faults "greatest CLK high time only [format %.2f $upper] times the pulse"
    }
    if {[dict get $result hold_highest] > $low * $vdd} {
        lappend faults "Y rises to [format %.3f [dict get $result hold_highest]] V with all inputs high"
    }
    if {[dict get $result hold_lowest] < $high * $vdd} {
        lappend faults "Y falls to [format %.3f [dict get $result hold_lowest]] V with [dict get $result hold_limit]"
    }
    list [format %.3f $lower] [format %.3f $upper] $faults
}

# REPORT

proc cawindow::ns {seconds} {
    format %.3f [expr {$seconds * 1e9}]
}

proc cawindow::report_text {results version} {
    variable cell
    variable requiredMargin
    variable low
    variable high
    variable windowHold
    variable windowStep
    variable holdStep

    lappend out "Generated by char/ca_window.tcl from benches/ca_window.sp. Edit those files, not this one."
    lappend out ""
    lappend out "# Evaluation window and evaluate pulse of $cell"
    lappend out ""
    lappend out "The schematic netlist is simulated at each sign-off corner with ideal capacitors. Every vector\
        that decides the cell is applied: all inputs high, and each input low, once low through the\
        evaluation before and once high in it and falling during the reset. Y reads 0 below\
        [expr {round($low * 100)}]% of vdd and 1 above [expr {round($high * 100)}]%."
    lappend out ""
    lappend out "The window comes from the accumulation core under plain CLK gating (EV and HOLD on CLK, RST on\
        its complement), with a CLK high time of [ns $windowHold] ns and a maximum step of\
        [format %.0f [expr {$windowStep * 1e12}]] ps. Its lower edge is the least CLK high time at which all\
        inputs high read 0, and its upper edge the greatest at which every vector with one input low still\
        reads 1. The pulse is the cell's own EV at 50% of vdd, in the same runs, and the chain reset is the\
        time from CLK falling to the delayed CLK falling at the end of the first evaluation. The cell is then held with\
        CLK high for half a period at f_min (maximum step [ns $holdStep] ns), and Y must keep reading\
        correctly from the end of the pulse to CLK falling."
    lappend out ""
    lappend out "| Corner | Window (ns) | Upper edge set by | Pulse (ns) | Pulse / lower edge | Upper edge / pulse | Chain reset (ns) | CLK high held (us) | Worst Y, all high (V) | Worst Y, one low (V) |"
    lappend out "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"
    set windows {}
    set verdict PASS
    set faultLines {}
    foreach result $results {
        set window [dict get $result window]
        lappend windows $window
        lassign [judge $result] lower upper faults
        set edge [ns [dict get $window greatest]]
        if {[dict get $window open]} {
            set edge "> $edge"
        }
        set pulse [ns [dict get $result pulse_shortest]]
        if {[dict get $result pulse_longest] - [dict get $result pulse_shortest] >= 0.5e-12} {
            append pulse " to [ns [dict get $result pulse_longest]]"
        }
        lappend out "| [dict get $result corner] | [ns [dict get $window least]] to $edge |\
            [dict get $window limit] | $pulse | $lower | $upper | [ns [dict get $result chain_reset]] |\
            [format %.3f [expr {[dict get $result hold] * 1e6}]] |\
            [format %.4f [dict get $result hold_highest]] | [format %.4f [dict get $result hold_lowest]] |"
        foreach fault $faults {
            set verdict FAIL
            lappend faultLines "- [dict get $result corner]: $fault"
        }
    }
    lassign [overlap $windows] least greatest
    lappend out ""
    if {$greatest > $least} {
        lappend out "The windows overlap from [ns $least] ns to [ns $greatest] ns."
    } else {
        lappend out "The windows do not overlap: the latest lower edge is [ns $least] ns and the earliest upper edge [ns $greatest] ns."
    }
    lappend out ""
    lappend out "Each edge must lie at least $requiredMargin times away from the pulse of its own corner,\
        and Y must read correctly over the whole CLK high time."
    lappend out ""
    lappend out "Verdict: **$verdict**."
    if {[llength $faultLines]} {
        lappend out "" {*}$faultLines
    }
    lappend out ""
    lappend out "## Run"
    lappend out ""
    lappend out "Every figure above comes from `make ca-window`, which runs `tclsh char/ca_window.tcl run CORNER`\
        for each corner and `tclsh char/ca_window.tcl report`, with $version. Session scripts, logs and\
        waveforms are kept in build/ca_window/."
    list [join $out \n]\n $verdict
}

# SCALED COMB

# Windows with every comb capacitor scaled by factor, on a copy of the
# netlist, to show what a comb that holds less than Magic extracts would do.
proc cawindow::scaled {factor} {
    variable netlist
    variable run
    variable windowHold
    if {![string is double -strict $factor] || $factor <= 0} {
        error "scale factor must be a positive number: $factor"
    }
    set text [ngspice::read_file $netlist netlist]
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(Ccomb\s+\S+\s+\S+\s+)([0-9.]+)f(\s.*)?$} $line -> head value tail]} {
            set line "$head[format %.6g [expr {$value * $factor}]]f$tail"
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "no comb capacitor found in $netlist"
    }
    set folder [file join $run scaled_$factor]
    file mkdir $folder
    set copy [file join $folder [file tail $netlist]]
    ngspice::write_file $copy [join $lines \n]

    set netlist $copy
    set run $folder
    foreach corner [corners::names] {
        lassign [run_corner $corner $windowHold] log results
        set vdd [dict get [corners::get $corner] vdd]
        if {[catch {window [waves [file join $folder $corner] window plain] $vdd $::cawindow::evalStart} window]} {
            puts "ca_window: comb x$factor, $corner: $window"
        } else {
            puts "ca_window: comb x$factor, $corner: window [ns [dict get $window least]] to\
                [ns [dict get $window greatest]] ns"
        }
    }
    return 0
}

# MAIN

proc cawindow::read_result {path} {
    set result [string trim [ngspice::read_file $path "window result"]]
    if {[catch {dict size $result}] || ![dict exists $result window]} {
        error "window result $path is not a result dict"
    }
    return $result
}

proc cawindow::main {arguments} {
    variable run
    variable netlist
    variable fminFile
    variable report

    lassign $arguments mode corner
    if {$mode eq "run"} {
        if {![file isfile $netlist]} {
            error "netlist not found: $netlist (make it with: make schematics)"
        }
        corners::get $corner
        set hold [expr {0.5 / [dict get [read_fmin $fminFile] $corner]}]
        lassign [run_corner $corner $hold] log results
        set result [analyse $corner [file join $run $corner] $results $hold]
        dict set result version [ngspice::version $log]
        ngspice::write_file [file join $run $corner result.tcl] $result\n
        lassign [judge $result] lower upper faults
        puts "ca_window: $corner window [ns [dict get $result window least]] to\
            [ns [dict get $result window greatest]] ns, pulse [ns [dict get $result pulse_shortest]] ns,\
            margins $lower and $upper"
        return 0
    }
    if {$mode eq "report"} {
        set results {}
        foreach name [corners::names] {
            lappend results [read_result [file join $run $name result.tcl]]
        }
        lassign [report_text $results [dict get [lindex $results 0] version]] text verdict
        ngspice::write_file $report $text
        puts "ca_window: $verdict, wrote $report"
        return 0
    }
    if {$mode eq "scaled"} {
        return [scaled $corner]
    }
    error "usage: ca_window.tcl run CORNER | report | scaled FACTOR"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cawindow::main $argv} status]} {
        puts stderr "ca_window: $status"
        exit 2
    }
    exit $status
}

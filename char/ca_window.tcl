package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] corners.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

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
    variable level 0.0 ;# V, V(CL) - V(CR) above which CL is above CR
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

# ngspice's own last rise of CL above CR is a second reading of the window's
# lower edge. It fails where CL never rises above CR, which is allowed.
proc cawindow::commands {folder vdd} {
    set half [format %.6g [expr {$vdd / 2.0}]]
    list {set wr_vecnames} {set wr_singlescale} \
        "let difference = v(xplain.cl) - v(xplain.cr)" \
        "wrdata $folder/{label}.plain difference" \
        "wrdata $folder/{label}.cell v(y_cell)" \
        "meas tran pulse_width trig v(xcell.ev) val=$half rise=2 targ v(xcell.ev) val=$half fall=2" \
        "meas tran enable_time trig v(clk) val=$half rise=2 targ v(xcell.clkd) val=$half rise=2" \
        "meas tran cl_above when v(xplain.cl)=v(xplain.cr) rise=last" \
        "meas tran chain_reset trig v(clk) val=$half fall=1 targ v(xcell.clkd) val=$half fall=1"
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

# First time at or after start where the waveform rises from at or below
# level to above it, by linear interpolation, or an empty string. V(CL) -
# V(CR) sits a few nV from zero, of either sign, before CLK rises, so only
# points from start on count, and a waveform above level there has not
# risen.
proc cawindow::first_rise {points level start} {
    set lastValue {}
    foreach {time value} $points {
        if {$time < $start} {
            continue
        }
        if {$lastValue ne "" && $lastValue <= $level && $value > $level} {
            return [expr {$lastTime + ($level - $lastValue) / ($value - $lastValue) * ($time - $lastTime)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return {}
}

# Least time at or after start from which the waveform stays above level to
# its end: its last rise, counted as in first_rise, or start if it is above
# level throughout. An empty string if it ends at or below level.
proc cawindow::last_rise {points level start} {
    if {[lindex $points end] <= $level} {
        return {}
    }
    set rise $start
    set lastValue {}
    foreach {time value} $points {
        if {$time < $start} {
            continue
        }
        if {$lastValue ne "" && $lastValue <= $level && $value > $level} {
            set rise [expr {$lastTime + ($level - $lastValue) / ($value - $lastValue) * ($time - $lastTime)}]
        }
        set lastTime $time
        set lastValue $value
    }
    return $rise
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

# First sample after from that the next sample does not fall below, or the
# last sample.
proc cawindow::end_of_fall {points from} {
    set lastTime {}
    set lastValue {}
    foreach {time value} $points {
        if {$time <= $from} {
            continue
        }
        if {$lastTime ne "" && $value >= $lastValue} {
            return $lastTime
        }
        set lastTime $time
        set lastValue $value
    }
    if {$lastTime eq ""} {
        error "no waveform point after $from"
    }
    return $lastTime
}

proc cawindow::end_time {points} {
    lindex $points end-1
}

# WINDOW

# The least CLK high time from which all inputs high keep CL above CR, and
# the greatest at which every vector with one input low still has CL below
# CR. waves is a dict from vector to the waveform of V(CL) - V(CR); times
# count from start. A vector that never brings CL above CR leaves the window
# open at the end of its run.
proc cawindow::window {waves start} {
    variable level
    if {![dict exists $waves all]} {
        error "no waveform with all inputs high"
    }
    set above [last_rise [dict get $waves all] $level $start]
    if {$above eq ""} {
        error "all inputs high never keep CL above CR"
    }
    set greatest {}
    set limit {}
    set open 1
    dict for {vector points} $waves {
        if {$vector eq "all"} {
            continue
        }
        set rise [first_rise $points $level $start]
        if {$rise eq ""} {
            set rise [end_time $points]
            set isOpen 1
        } else {
            set isOpen 0
        }
        if {$greatest eq "" || $rise - $start < $greatest} {
            set greatest [expr {$rise - $start}]
            set limit $vector
            set open $isOpen
        }
    }
    if {$greatest eq ""} {
        error "no waveform with one input low"
    }
    dict create least [expr {$above - $start}] greatest $greatest limit $limit open $open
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

# Worst output level over the whole CLK high time. Y only reads 0 once the
# latch, enabled by CLKD, has decided, so with all inputs high it
# is judged from the time it first reads 0, which is returned from CLK
# rising, or an empty string with no level if it never does. The rest of
# that fall is not a rise, so the highest level is taken from where Y stops
# falling. The vectors with one input low are judged from CLK rising.
proc cawindow::hold_levels {waves start hold vdd} {
    variable low
    set stop [expr {$start + $hold}]
    set points [dict get $waves all]
    set decided [first_below $points [expr {$low * $vdd}] $start]
    if {$decided eq "" || $decided > $stop} {
        set decided {}
        set highest {}
    } else {
        set highest [extreme $points [end_of_fall $points $decided] $stop max]
        set decided [expr {$decided - $start}]
    }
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
    list $decided $highest $lowest $limit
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
    set results [ngspice::parse_log window $log cl_above]
    ngspice::require $results [dict keys $cases] {pulse_width enable_time chain_reset}
    list $log $results
}

proc cawindow::waves {folder prefix suffix} {
    set waves {}
    foreach {vector parameters} [vectors] {
        dict set waves $vector [read_waveform [file join $folder ${prefix}_$vector.$suffix]]
    }
    return $waves
}

# Pulse width of the cell at this corner, or another time, and its spread
# over the vectors.
proc cawindow::pulse_widths {results prefix {name pulse_width}} {
    set widths {}
    foreach {vector parameters} [vectors] {
        lappend widths [dict get $results ${prefix}_$vector $name]
    }
    set widths [lsort -real $widths]
    list [lindex $widths 0] [lindex $widths end]
}

# The lower edge found in the waveform must agree with ngspice's crossing.
proc cawindow::second_reading {window results} {
    variable evalStart
    variable agreement
    if {![dict exists $results window_all cl_above]} {
        error "ngspice found no rise of CL above CR with all inputs high"
    }
    set edge [expr {[dict get $results window_all cl_above] - $evalStart}]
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
    set window [window [waves $folder window plain] $evalStart]
    second_reading $window $results
    step_agreement [waves $folder window cell] [waves $folder hold cell] $vdd
    lassign [pulse_widths $results window] shortest longest
    lassign [pulse_widths $results window enable_time] enableShortest enableLongest
    set reset [dict get $results window_all chain_reset]
    lassign [hold_levels [waves $folder hold cell] $evalStart $hold $vdd] decided highest lowest limit
    dict create corner $corner vdd $vdd window $window \
        pulse_shortest $shortest pulse_longest $longest enable_shortest $enableShortest \
        enable_longest $enableLongest chain_reset $reset \
        hold $hold hold_decided $decided hold_highest $highest hold_lowest $lowest hold_limit $limit
}

# VERDICT

# Both edges of the window against the shortest and the longest pulse of the
# corner, and the output over the long CLK high time. A lower edge at zero
# puts the pulse infinitely far from it.
proc cawindow::judge {result} {
    variable requiredMargin
    variable low
    variable high
    set window [dict get $result window]
    set vdd [dict get $result vdd]
    set faults {}
    set least [dict get $window least]
    set lower [expr {$least > 0 ? [dict get $result pulse_shortest] / $least : "Inf"}]
    set upper [expr {[dict get $window greatest] / [dict get $result pulse_longest]}]
    if {$lower < $requiredMargin} {
        lappend faults "pulse only [format %.2f $lower] times the least CLK high time"
    }
    if {$upper < $requiredMargin} {
        lappend faults "greatest CLK high time only [format %.2f $upper] times the pulse"
    }
    if {[dict get $result hold_decided] eq ""} {
        lappend faults "Y never reads 0 with all inputs high"
    } elseif {[dict get $result hold_highest] > $low * $vdd} {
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

# A margin over a thousand, as the lower edge near zero gives, is shown as
# such rather than as a long number.
proc cawindow::margin_text {margin} {
    if {$margin > 1000} {
        return "> 1000"
    }
    return $margin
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
        evaluation before and once high in it and falling during the reset."
    lappend out ""
    lappend out "The window comes from the accumulation core under plain CLK gating (EV on CLK, RST on its\
        complement, and CLKD held low so that the latch stays in reset), with a CLK high time of\
        [ns $windowHold] ns and a maximum step of [format %.0f [expr {$windowStep * 1e12}]] ps. It is read\
        from V(CL) - V(CR). Its lower edge is the least CLK high time from which all inputs high keep CL\
        above CR, and its upper edge the greatest at which every vector with one input low still has CL\
        below CR. A vector that never brings CL above CR leaves the window open at the end of its run. The\
        pulse is the cell's own EV at 50% of vdd, in the same runs. The enable is the time from CLK rising\
        to CLKD rising, when the latch is enabled while EV is still high, and the chain reset is the time\
        from CLK falling to CLKD falling at the end of the first evaluation."
    lappend out ""
    lappend out "The cell is then held with CLK high for half a period at f_min (maximum step [ns $holdStep] ns).\
        Y reads 0 below [expr {round($low * 100)}]% of vdd and 1 above [expr {round($high * 100)}]%. With\
        one input low, Y must read 1 from CLK rising to CLK falling. With all inputs high, Y only falls once\
        the latch has decided after its enable, so it must read 0 from the end of that fall to CLK falling.\
        The time at which it first reads 0 is given from CLK rising."
    lappend out ""
    lappend out "| Corner | Window (ns) | Upper edge set by | Pulse (ns) | Enable (ns) | Pulse / lower edge | Upper edge / pulse | Chain reset (ns) | CLK high held (us) | Y reads 0 after (ns) | Worst Y, all high (V) | Worst Y, one low (V) |"
    lappend out "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"
    set windows {}
    set verdict PASS
    set faultLines {}
    set nearZero 0
    foreach result $results {
        set window [dict get $result window]
        lappend windows $window
        lassign [judge $result] lower upper faults
        if {$lower > 1000} {
            set nearZero 1
        }
        set edge [ns [dict get $window greatest]]
        if {[dict get $window open]} {
            set edge "> $edge"
        }
        set pulse [ns [dict get $result pulse_shortest]]
        if {[dict get $result pulse_longest] - [dict get $result pulse_shortest] >= 0.5e-12} {
            append pulse " to [ns [dict get $result pulse_longest]]"
        }
        set enable [ns [dict get $result enable_shortest]]
        if {[dict get $result enable_longest] - [dict get $result enable_shortest] >= 0.5e-12} {
            append enable " to [ns [dict get $result enable_longest]]"
        }
        if {[dict get $result hold_decided] eq ""} {
            set decided never
            set highest -
        } else {
            set decided [ns [dict get $result hold_decided]]
            set highest [format %.4f [dict get $result hold_highest]]
        }
        lappend out "| [dict get $result corner] | [ns [dict get $window least]] to $edge |\
            [dict get $window limit] | $pulse | $enable | [margin_text $lower] | [margin_text $upper] |\
            [ns [dict get $result chain_reset]] | [format %.3f [expr {[dict get $result hold] * 1e6}]] |\
            $decided | $highest | [format %.4f [dict get $result hold_lowest]] |"
        foreach fault $faults {
            set verdict FAIL
            lappend faultLines "- [dict get $result corner]: $fault"
        }
    }
    lassign [overlap $windows] least greatest
    lappend out ""
    if {$nearZero} {
        lappend out "Under plain gating the replica branches put their charge on CR on the same time course as the\
            branches on CL, so with all inputs high CL passes CR within picoseconds of CLK rising, and the\
            pulse is more than a thousand times the lower edge."
        lappend out ""
    }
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
    set text [netlist::map_capacitors [ngspice::read_file $netlist netlist] \
        [list apply {{factor value} {format %.6gf [expr {$value * $factor}]}} $factor]]
    set folder [file join $run scaled_$factor]
    file mkdir $folder
    set copy [file join $folder [file tail $netlist]]
    ngspice::write_file $copy $text

    set netlist $copy
    set run $folder
    foreach corner [corners::names] {
        lassign [run_corner $corner $windowHold] log results
        if {[catch {window [waves [file join $folder $corner] window plain] $::cawindow::evalStart} window]} {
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
    foreach key {vdd pulse_shortest pulse_longest enable_shortest enable_longest hold_decided hold_highest hold_lowest
        hold_limit} {
        if {![dict exists $result $key]} {
            error "window result $path has no $key"
        }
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

package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here ngspice.tcl]
source [file join $here netlist.tcl]
source [file join $here corners.tcl]
source [file join $here cells.tcl]

namespace eval characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $root build char]

    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} ;# ns, the kit's input_net_transition index
    variable kitLoads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3} ;# pF, the kit's total_output_net_capacitance index
    variable judged {0.0966 0.0234} ;# ns, pF
    variable lead 0.1e-9 ;# s, before the first input edge
    variable settleBase 2e-9 ;# s, after each input ramp
    variable settlePerLoad 40e-12 ;# s per fF of load, after each input ramp
    variable tail 0.1e-9 ;# s, after the last window
    variable stepShare 0.0025 ;# largest time step as a share of the settling time, and at most maxStep
    variable maxStep 10e-12 ;# s
    variable settleTolerance 0.02 ;# share of the supply left at the end of a window
    variable stepTolerance 0.5e-12 ;# s, delay or slew change with the step halved

    # max_capacitance: the load where the cell's delay passes this many times
    # the kit path's, found by bisection on the load
    variable delayRatio 2.0
    variable loadRange {0.001 0.3} ;# pF
    variable loadResolution 0.001 ;# pF
    variable bisectionLimit 12
}

# PATHS AND PORTS

proc characterise::netlist {cell} {
    variable root
    file join $root build extracted $cell.spice
}

proc characterise::folder {corner cell args} {
    variable build
    file join $build $corner $cell {*}$args
}

# Port order of the cell's subcircuit in its extracted netlist.
proc characterise::ports {cell} {
    set path [netlist $cell]
    set text [ngspice::read_file $path "extracted netlist of $cell"]
    if {[catch {netlist::ports $text $cell} ports]} {
        error "$ports in $path"
    }
    return $ports
}

# Input pins in port order. They must be exactly the pins of the function.
proc characterise::inputs {cell ports} {
    set function [cells::get $cell function]
    set inputs {}
    foreach port $ports {
        if {$port ni [list $cells::output {*}$cells::supplies]} {
            lappend inputs $port
        }
    }
    foreach port [list $cells::output {*}$cells::supplies] {
        if {$port ni $ports} {
            error "cell $cell has no port $port"
        }
    }
    if {[lsort $inputs] ne [lsort [cells::function_pins $function]]} {
        error "inputs of $cell ($inputs) differ from the pins of $function"
    }
    return $inputs
}

# GRID

# Loads of the table: the kit's index points under max_capacitance, then
# max_capacitance itself.
proc characterise::grid_loads {maxCapacitance} {
    variable kitLoads
    set loads {}
    foreach load $kitLoads {
        if {$load < $maxCapacitance - 1e-9} {
            lappend loads $load
        }
    }
    if {$loads eq ""} {
        error "max_capacitance [format %.4f $maxCapacitance] pF is under the kit's smallest load"
    }
    lappend loads [format %.4g $maxCapacitance]
}

proc characterise::settle_time {load} {
    variable settleBase
    variable settlePerLoad
    expr {$settleBase + $settlePerLoad * $load * 1e3}
}

# Deck parameters of one grid point, slew in ns and load in pF.
proc characterise::case_parameters {slew load} {
    variable stepShare
    variable maxStep
    set ramp [expr {[ngspice::ramp_time $slew] * 1e-9}]
    set settle [settle_time $load]
    dict create \
        ramp [format %.6g $ramp] \
        load [format %.6g [expr {$load * 1e-12}]] \
        width [format %.6g $settle] \
        maxstep [format %.6g [expr {min($maxStep, $stepShare * $settle)}]]
}

# Times of one case: first input edge, second input edge, end of the second
# window, end of the transient.
proc characterise::case_times {parameters} {
    variable lead
    variable tail
    set ramp [dict get $parameters ramp]
    set width [dict get $parameters width]
    set first $lead
    set second [expr {$lead + $ramp + $width}]
    set end [expr {$second + $ramp + $width}]
    list $first $second $end [expr {$end + $tail}]
}

# DECK

# One deck for a cell at a corner, with every input on a source of its own
# and the load on the output. Every case alters the sources and the load and
# runs its own analysis, so the models load once per deck. With reference
# set, the kit path of the cell is simulated beside it on the same inputs.
proc characterise::deck {cell corner inputs {reference 0}} {
    set pins [string tolower $inputs]
    lappend out "Characterisation of $cell at $corner"
    lappend out ".include corner.inc"
    lappend out ""
    lappend out "Vsupply vdd 0 {vdd}"
    lappend out "Vtrig trig 0 PWL(0 0 1 0)"
    foreach pin $pins {
        lappend out "V$pin $pin 0 PWL(0 0 1 0)"
    }
    lappend out "Xcell y [join $pins] vdd 0 $cell"
    lappend out "Cload y 0 1f"
    if {$reference} {
        lappend out ""
        lappend out "Xreference y_reference [join $pins] vdd 0 reference"
        lappend out "Creference y_reference 0 1f"
        lappend out ".subckt reference Y [join $inputs] VDD VSS"
        lappend out {*}[cells::get $cell reference]
        lappend out ".ends"
    }
    lappend out ".end"
    join $out \n
}

# Commands that set up and run one case: pin makes a rising and then a
# falling ramp, the trigger copies it, and every other input sits at its
# level in state.
proc characterise::case_setup {inputs pin state parameters vdd {reference 0}} {
    lassign [case_times $parameters] first second end stop
    set ramp [dict get $parameters ramp]
    set edge [list 0 0 $first 0 [expr {$first + $ramp}] $vdd $second $vdd [expr {$second + $ramp}] 0]
    set commands [list [pwl_command trig $edge]]
    foreach input $inputs {
        if {$input eq $pin} {
            lappend commands [pwl_command [string tolower $input] $edge]
        } else {
            if {![dict exists $state $input]} {
                error "no level for input $input"
            }
            set level [expr {[dict get $state $input] * $vdd}]
            lappend commands [pwl_command [string tolower $input] [list 0 $level 1 $level]]
        }
    }
    lappend commands "alter cload [format %.6g [dict get $parameters load]]"
    if {$reference} {
        lappend commands "alter creference [format %.6g [dict get $parameters load]]"
    }
    lappend commands [format {tran 1p %.6g 0 %.6g} $stop [dict get $parameters maxstep]]
}

proc characterise::pwl_command {node points} {
    format {alter @v%s[pwl] = [ %s ]} $node [join [lmap value $points {format %.6g $value}]]
}

proc characterise::kit_cells {} {
    file join [ngspice::pdk_root] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice
}

# MEASUREMENTS

# Commands of one arc case. The first window holds the rising input edge and
# the second the falling one.
proc characterise::arc_commands {pin sense parameters vdd} {
    lassign [case_times $parameters] first second end
    lassign [cells::output_edges $sense] edge1 edge2
    set source v[string tolower $pin]
    list \
        [ngspice::delay_command delay1 trig rise y $edge1 $vdd] \
        [ngspice::slew_command slew1 y $edge1 $vdd] \
        [ngspice::delay_command delay2 trig fall y $edge2 $vdd] \
        [ngspice::slew_command slew2 y $edge2 $vdd] \
        [format {meas tran supply1 integ i(vsupply) from=%.6g to=%.6g} $first $second] \
        [format {meas tran supply2 integ i(vsupply) from=%.6g to=%.6g} $second $end] \
        [format {meas tran input1 integ i(%s) from=%.6g to=%.6g} $source $first $second] \
        [format {meas tran input2 integ i(%s) from=%.6g to=%.6g} $source $second $end] \
        [format {meas tran current0 find i(vsupply) at=%.6g} $first] \
        [format {meas tran current1 find i(vsupply) at=%.6g} $second] \
        [format {meas tran current2 find i(vsupply) at=%.6g} $end] \
        [format {meas tran level1 find v(y) at=%.6g} $second] \
        [format {meas tran level2 find v(y) at=%.6g} $end]
}

# One case of an arc session: its label, set-up and measurements.
proc characterise::arc_run {label inputs pin state sense parameters vdd} {
    list $label [case_setup $inputs $pin $state $parameters $vdd] [arc_commands $pin $sense $parameters $vdd]
}

proc characterise::arc_names {} {
    list delay1 slew1 delay2 slew2 supply1 supply2 input1 input2 \
        current0 current1 current2 level1 level2
}

# Fails unless the output has settled at its rail at the end of both windows.
proc characterise::settled {label measurements sense vdd} {
    variable settleTolerance
    set edges [cells::output_edges $sense]
    foreach window {1 2} edge $edges {
        set level [dict get $measurements level$window]
        set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
        if {abs($level - $rail) > $settleTolerance * $vdd} {
            error "output at [format %.4f $level] V, not settled at the end of window $window of case $label"
        }
    }
}

# Delay, slew and internal energy of both output edges, and the input charge
# of both input edges, in s, J and C, keyed by edge. The supply's energy in a
# window less its leakage over the window is internal, and on a rising
# output the energy that the supply puts into the load is taken off as well.
proc characterise::arc_figures {measurements sense parameters vdd} {
    lassign [case_times $parameters] first second end
    set load [dict get $parameters load]
    set figures {}
    foreach window {1 2} edge [cells::output_edges $sense] start [list $first $second] stop [list $second $end] {
        set before [dict get $measurements current[expr {$window - 1}]]
        set after [dict get $measurements current$window]
        set leakage [expr {-$vdd * ($before + $after) / 2.0 * ($stop - $start)}]
        set energy [expr {-$vdd * [dict get $measurements supply$window] - $leakage}]
        if {$edge eq "rise"} {
            set energy [expr {$energy - $load * $vdd * $vdd}]
        }
        dict set figures $edge delay [dict get $measurements delay$window]
        dict set figures $edge slew [dict get $measurements slew$window]
        dict set figures $edge energy $energy
    }
    dict set figures input rise [expr {-[dict get $measurements input1]}]
    dict set figures input fall [dict get $measurements input2]
    return $figures
}

# SIDE STATES

# Side state of each output edge with the largest delay, from figures keyed
# by state index, as a dict from edge to index.
proc characterise::slowest_states {figuresByState} {
    set chosen {}
    foreach edge {rise fall} {
        set best {}
        set worst {}
        dict for {index figures} $figuresByState {
            set delay [dict get $figures $edge delay]
            if {$best eq "" || $delay > $worst} {
                set best $index
                set worst $delay
            }
        }
        dict set chosen $edge $best
    }
    return $chosen
}

# SESSIONS

proc characterise::session {folder deckText corner cell reference steps} {
    set netlists [list [netlist $cell]]
    if {$reference} {
        lappend netlists [kit_cells]
    }
    set files [dict create deck.sp $deckText corner.inc [corners::header $corner $netlists]]
    set script [ngspice::command_script char [file join [file normalize $folder] deck.sp] $steps]
    set log [ngspice::run $folder $script $files]
    list [ngspice::parse_log char $log] [ngspice::version $log]
}

# ARCS OF ONE PIN

proc characterise::arcs {corner cell pin maxCapacitance} {
    variable slews
    variable judged
    variable stepTolerance
    set vdd [dict get [corners::get $corner] vdd]
    set inputs [inputs $cell [ports $cell]]
    set function [cells::get $cell function]
    if {$pin ni $inputs} {
        error "$pin is not an input of $cell"
    }
    set sense [cells::sense $function $inputs $pin]
    set states [cells::side_states $function $inputs $pin]
    set loads [grid_loads $maxCapacitance]
    set deckText [deck $cell $corner $inputs]
    set folder [folder $corner $cell $pin]

    # side state of each edge, from the judged point
    set chosen {rise 0 fall 0}
    if {[llength $states] > 1} {
        set parameters [case_parameters {*}$judged]
        set runs {}
        set index 0
        foreach state $states {
            lappend runs [arc_run state$index $inputs $pin $state $sense $parameters $vdd]
            incr index
        }
        lassign [session [file join $folder states] $deckText $corner $cell 0 $runs] results
        ngspice::require $results [lmap run $runs {lindex $run 0}] [arc_names]
        set byState {}
        set index 0
        foreach state $states {
            dict set byState $index [arc_figures [dict get $results state$index] $sense $parameters $vdd]
            incr index
        }
        set chosen [slowest_states $byState]
    }

    # grid, and the judged, fastest and slowest points again at half the step
    set runs {}
    set labels {}
    set halves {}
    foreach index [lsort -unique [dict values $chosen]] {
        set state [lindex $states $index]
        foreach slew $slews {
            foreach load $loads {
                set parameters [case_parameters $slew $load]
                set label $index/$slew/$load
                lappend labels $label
                lappend runs [arc_run $label $inputs $pin $state $sense $parameters $vdd]
            }
        }
        foreach point [list $judged [list [lindex $slews 0] [lindex $loads 0]] \
            [list [lindex $slews end] [lindex $loads end]]] {
            set parameters [case_parameters {*}$point]
            dict set parameters maxstep [format %.6g [expr {[dict get $parameters maxstep] / 2.0}]]
            set label $index/[join $point /]
            if {"$label/half" ni [lmap run $runs {lindex $run 0}]} {
                lappend runs [arc_run $label/half $inputs $pin $state $sense $parameters $vdd]
                lappend halves $label
            }
        }
    }
    lassign [session [file join $folder grid] $deckText $corner $cell 0 $runs] results version
    ngspice::require $results [lmap run $runs {lindex $run 0}] [arc_names]
    foreach label $labels {
        settled $label [dict get $results $label] $sense $vdd
    }
    set stepCheck [ngspice::step_change $results $halves /half {delay1 slew1 delay2 slew2}]
    ngspice::step_settled $stepCheck $stepTolerance

    # tables in ns and pJ, input charge in pF over the swing
    set tables {}
    foreach edge {rise fall} {
        set index [dict get $chosen $edge]
        foreach slew $slews {
            set delays {}
            set transitions {}
            set energies {}
            foreach load $loads {
                set figures [arc_figures [dict get $results $index/$slew/$load] $sense \
                    [case_parameters $slew $load] $vdd]
                lappend delays [expr {[dict get $figures $edge delay] * 1e9}]
                lappend transitions [expr {[dict get $figures $edge slew] * 1e9}]
                lappend energies [expr {[dict get $figures $edge energy] * 1e12}]
            }
            dict lappend tables cell_$edge $delays
            dict lappend tables ${edge}_transition $transitions
            dict lappend tables ${edge}_power $energies
        }
    }
    set capacitance {}
    foreach inputEdge {rise fall} outputEdge [cells::output_edges $sense] {
        set index [dict get $chosen $outputEdge]
        set figures [arc_figures [dict get $results $index/[join $judged /]] $sense \
            [case_parameters {*}$judged] $vdd]
        set value [expr {[dict get $figures input $inputEdge] / $vdd * 1e12}]
        if {$value <= 0} {
            error "input charge of pin $pin on its $inputEdge edge is not positive"
        }
        dict set capacitance $inputEdge $value
    }

    set sides {}
    foreach edge {rise fall} {
        dict set sides $edge [lindex $states [dict get $chosen $edge]]
    }
    dict create cell $cell pin $pin corner $corner sense $sense \
        max_capacitance $maxCapacitance side_states $sides candidates [llength $states] \
        slews $slews loads $loads tables $tables \
        rise_capacitance [dict get $capacitance rise] fall_capacitance [dict get $capacitance fall] \
        step $stepCheck version $version
}

# MAX_CAPACITANCE

# Delays of the cell and of the kit path for the given pins at one load,
# as a dict from path, edge and pin to a delay in s.
proc characterise::path_delays {corner cell inputs pins load folder} {
    variable judged
    set vdd [dict get [corners::get $corner] vdd]
    set function [cells::get $cell function]
    set parameters [case_parameters [lindex $judged 0] $load]
    set runs {}
    foreach pin $pins {
        set sense [cells::sense $function $inputs $pin]
        set state [lindex [cells::side_states $function $inputs $pin] 0]
        lassign [cells::output_edges $sense] edge1 edge2
        lappend runs [list $pin [case_setup $inputs $pin $state $parameters $vdd 1] [list \
            [ngspice::delay_command cell1 trig rise y $edge1 $vdd] \
            [ngspice::delay_command cell2 trig fall y $edge2 $vdd] \
            [ngspice::delay_command reference1 trig rise y_reference $edge1 $vdd] \
            [ngspice::delay_command reference2 trig fall y_reference $edge2 $vdd]]]
    }
    set deckText [deck $cell $corner $inputs 1]
    lassign [session $folder $deckText $corner $cell 1 $runs] results
    ngspice::require $results $pins {cell1 cell2 reference1 reference2}
    set delays {}
    foreach pin $pins {
        set sense [cells::sense $function $inputs $pin]
        foreach window {1 2} edge [cells::output_edges $sense] {
            foreach path {cell reference} {
                dict set delays $path $edge $pin [dict get $results $pin $path$window]
            }
        }
    }
    return $delays
}

# Pin with the largest delay of each path and edge.
proc characterise::worst_pins {delays} {
    set worst {}
    foreach path {cell reference} {
        foreach edge {rise fall} {
            set best {}
            dict for {pin delay} [dict get $delays $path $edge] {
                if {$best eq "" || $delay > $largest} {
                    set best $pin
                    set largest $delay
                }
            }
            dict set worst $path $edge $best
        }
    }
    return $worst
}

# Delay of each path and edge on its worst pin.
proc characterise::worst_delays {delays worst} {
    set result {}
    dict for {path edges} $worst {
        dict for {edge pin} $edges {
            dict set result $path $edge [dict get $delays $path $edge $pin]
        }
    }
    return $result
}

# The cell's worst delay of one edge at the judged point, against the kit
# path's, as PASS or FAIL with both delays.
proc characterise::against_reference {result edge} {
    set cell [dict get $result judged_delays cell $edge]
    set reference [dict get $result judged_delays reference $edge]
    list [expr {$cell <= $reference ? "PASS" : "FAIL"}] $cell $reference
}

# Largest ratio over both edges of the cell's worst delay to the kit
# path's worst delay.
proc characterise::delay_ratio {delays} {
    set ratio 0.0
    foreach edge {rise fall} {
        set cell [tcl::mathfunc::max {*}[dict values [dict get $delays cell $edge]]]
        set reference [tcl::mathfunc::max {*}[dict values [dict get $delays reference $edge]]]
        set ratio [expr {max($ratio, $cell / $reference)}]
    }
    return $ratio
}

# Load where ratioCommand, called with a load in pF, passes the delay
# ratio, by regula falsi with the Illinois step, which keeps the crossing
# bracketed. Returns the largest load found at or under the ratio, and the
# loads and ratios tried.
proc characterise::bisect_load {ratioCommand} {
    variable delayRatio
    variable loadRange
    variable loadResolution
    variable bisectionLimit
    lassign $loadRange low high
    set tried {}
    set highExcess [expr {[{*}$ratioCommand $high] - $delayRatio}]
    lappend tried $high [expr {$highExcess + $delayRatio}]
    if {$highExcess <= 0} {
        return [list $high $tried]
    }
    set lowExcess [expr {[{*}$ratioCommand $low] - $delayRatio}]
    lappend tried $low [expr {$lowExcess + $delayRatio}]
    if {$lowExcess > 0} {
        error "delay is [format %.2f [expr {$lowExcess + $delayRatio}]] times the kit path's\
            already at [format %.4f $low] pF"
    }
    set count 0
    set kept {}
    while {$high - $low > $loadResolution} {
        if {[incr count] > $bisectionLimit} {
            error "search for max_capacitance undecided after $bisectionLimit steps"
        }
        set next [expr {$low - $lowExcess * ($high - $low) / ($highExcess - $lowExcess)}]
        # a point that would leave the bracket all but unchanged moves inwards
        set next [expr {min(max($next, $low + $loadResolution / 2.0), $high - $loadResolution / 2.0)}]
        set excess [expr {[{*}$ratioCommand $next] - $delayRatio}]
        lappend tried $next [expr {$excess + $delayRatio}]
        if {$excess <= 0} {
            set low $next
            set lowExcess $excess
            if {$kept eq "low"} {
                set highExcess [expr {$highExcess / 2.0}]
            }
            set kept low
        } else {
            set high $next
            set highExcess $excess
            if {$kept eq "high"} {
                set lowExcess [expr {$lowExcess / 2.0}]
            }
            set kept high
        }
    }
    list $low $tried
}

proc characterise::ratio_at {corner cell inputs pins base load} {
    set folder [file join $base [format load_%.5f $load]]
    delay_ratio [path_delays $corner $cell $inputs $pins $load $folder]
}

proc characterise::max_capacitance {corner cell} {
    variable judged
    variable delayRatio
    set inputs [inputs $cell [ports $cell]]
    set base [folder $corner $cell max_capacitance]

    set delays [path_delays $corner $cell $inputs $inputs [lindex $judged 1] [file join $base judged]]
    set worst [worst_pins $delays]
    set judgedDelays [worst_delays $delays $worst]
    set pins [lsort -unique [concat {*}[lmap {path edges} $worst {dict values $edges}]]]

    set command [list characterise::ratio_at $corner $cell $inputs $pins $base]
    lassign [bisect_load $command] load tried

    # every pin at the rounded load
    set load [expr {floor($load * 1e4) / 1e4}]
    set delays [path_delays $corner $cell $inputs $inputs $load [file join $base check]]
    set ratio [delay_ratio $delays]
    if {$ratio > $delayRatio} {
        error "at [format %.4f $load] pF the delay over every pin is [format %.3f $ratio] times the kit path's"
    }
    dict create cell $cell corner $corner max_capacitance $load ratio $ratio \
        worst_pins $worst judged_delays $judgedDelays tried $tried about [cells::get $cell about]
}

# LEAKAGE

# Leakage power of every input state, in W, keyed by the state as a string
# of 0 and 1 in input order.
proc characterise::leakage {corner cell} {
    set vdd [dict get [corners::get $corner] vdd]
    set inputs [inputs $cell [ports $cell]]
    set pins [string tolower $inputs]
    lappend out "Leakage of $cell at $corner"
    lappend out ".include corner.inc"
    lappend out "Vsupply vdd 0 {vdd}"
    foreach pin $pins {
        lappend out "V$pin $pin 0 0"
    }
    lappend out "Xcell y [join $pins] vdd 0 $cell"
    lappend out ".end"
    set steps {}
    set count [llength $inputs]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [format %0${count}b $code]
        set setup {}
        foreach pin $pins value [split $state ""] {
            lappend setup [format {alter v%s dc=%.6g} $pin [expr {$value * $vdd}]]
        }
        lappend setup op
        lappend steps [list $state $setup {{let leakage = -vsupply#branch} {print leakage}}]
    }
    lassign [session [folder $corner $cell leakage] [join $out \n] $corner $cell 0 $steps] results version
    ngspice::require $results [lmap step $steps {lindex $step 0}] leakage
    set powers {}
    dict for {state measurements} $results {
        dict set powers $state [expr {$vdd * [dict get $measurements leakage]}]
    }
    dict create cell $cell corner $corner inputs $inputs power $powers version $version
}

# MAIN

proc characterise::write_result {path result} {
    set lines [list "# Written by char/characterise.tcl; do not edit."]
    dict for {key value} $result {
        lappend lines [list $key $value]
    }
    ngspice::write_file $path [join $lines \n]\n
}

proc characterise::read_result {path what} {
    set text [ngspice::read_file $path $what]
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "cannot read line of $path: $line"
        }
        dict set result {*}$line
    }
    return $result
}

proc characterise::main {arguments} {
    lassign $arguments command corner cell pin
    switch -- $command {
        pins {
            puts [cells::function_pins [cells::get [lindex $arguments 1] function]]
        }
        max_capacitance {
            corners::get $corner
            set result [max_capacitance $corner $cell]
            write_result [folder $corner $cell max_capacitance.tcl] $result
            puts "characterise: $cell $corner max_capacitance\
                [format %.1f [expr {[dict get $result max_capacitance] * 1e3}]] fF"
        }
        leakage {
            corners::get $corner
            write_result [folder $corner $cell leakage.tcl] [leakage $corner $cell]
        }
        arcs {
            corners::get $corner
            set limit [read_result [folder $corner $cell max_capacitance.tcl] "max_capacitance of $cell"]
            set result [arcs $corner $cell $pin [dict get $limit max_capacitance]]
            write_result [folder $corner $cell arcs_$pin.tcl] $result
        }
        default {
            error "usage: characterise.tcl pins CELL | max_capacitance CORNER CELL | leakage CORNER CELL | arcs CORNER CELL PIN"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {characterise::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}

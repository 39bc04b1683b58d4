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
    variable resetLead 0.6e-9 ;# s, the same where a reset pin rises from 0.1 to 0.15 ns
    variable leakageSettle 40e-9 ;# s, after the clock rises, leakage averaged over the last tenth
    variable settleBase 2e-9 ;# s, after each input ramp
    variable settlePerLoad 40e-12 ;# s per fF of load, after each input ramp
    variable tail 0.1e-9 ;# s, after the last window
    variable stepShare 0.0025 ;# largest time step as a share of the settling time, and at most maxStep
    variable maxStep 10e-12 ;# s
    variable settleTolerance 0.02 ;# share of the supply left at the end of a window
    variable stepTolerance 0.5e-12 ;# s, delay or slew change with the step halved
    variable stateLimit 16 ;# side states of one pin simulated at the judged point
    variable capacitanceWindow {0.1 0.9} ;# shares of the input swing over which the pin's charge is taken
    variable gridWindows 3 ;# input edges of a grid case, the third for the energy of a repeated edge

    # constraints and pulse widths of clocked cells, at the judged slew and load
    variable constraintLead 1e-9 ;# s, from the start to the evaluating edge
    variable constraintTail 1e-9 ;# s, after the falling clock edge
    variable constraintRange 0.5e-9 ;# s, each way from the clock edge
    variable constraintResolution 1e-12 ;# s
    variable constraintSlews {0.0186 0.0966} ;# ns, on the clock and the input together
    variable constraintStep 2.5e-12 ;# s, largest time step
    variable searchLimit 12
    variable correctShare 0.1 ;# of the supply, from the right rail
    variable pushout 0.1 ;# share by which setup may slow the evaluating edge

    # max_capacitance: the load where the cell's delay passes this many times
    # the kit path's, found by bisection on the load
    variable delayRatio 2.0
    variable loadRange {0.001 0.3} ;# pF
    variable loadResolution 0.001 ;# pF
    variable bisectionLimit 12
}

# PATHS AND PORTS

# The extracted netlist, or the one that the cell's entry names.
proc characterise::netlist {cell} {
    variable root
    if {[dict exists $cells::table $cell netlist]} {
        return [dict get $cells::table $cell netlist]
    }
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

# Deck net of each port of a cell whose inputs are given: the output, the
# supplies and one net per input, named after the pin.
proc characterise::nets {inputs} {
    set nets [dict create $cells::output y VDD vdd VSS vss]
    foreach pin $inputs {
        dict set nets $pin [string tolower $pin]
    }
    return $nets
}

# Instance line of a subcircuit, each port wired to its net by name.
proc characterise::instance {name cell ports nets} {
    set wired {}
    foreach port $ports {
        if {![dict exists $nets $port]} {
            error "port $port of $cell has no net in the deck"
        }
        lappend wired [dict get $nets $port]
    }
    foreach port [dict keys $nets] {
        if {$port ni $ports} {
            error "cell $cell has no port $port"
        }
    }
    return "$name [join $wired] $cell"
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

# Deck parameters of one grid point, slew in ns and load in pF. A reset pin
# starts low and rises before the first input edge, so that a clocked cell
# evaluates from a reset state and not from whichever state the operating
# point finds.
proc characterise::case_parameters {slew load {reset {}} {windows 2}} {
    variable stepShare
    variable maxStep
    variable lead
    variable resetLead
    set ramp [expr {[ngspice::ramp_time $slew] * 1e-9}]
    set settle [settle_time $load]
    dict create \
        ramp [format %.6g $ramp] \
        load [format %.6g [expr {$load * 1e-12}]] \
        width [format %.6g $settle] \
        maxstep [format %.6g [expr {min($maxStep, $stepShare * $settle)}]] \
        lead [format %.6g [expr {$reset eq "" ? $lead : $resetLead}]] \
        reset $reset windows $windows
}

# The pin that a case of pin on a clocked cell must raise first.
proc characterise::reset_pin {cell pin} {
    set clock [cells::clock $cell]
    if {$clock eq "" || $pin eq $clock} {
        return {}
    }
    return $clock
}

# Times of one case: the start of each window, which is its input edge, the
# end of the last window and the end of the transient. The input rises in
# odd windows and falls in even ones.
proc characterise::case_times {parameters} {
    variable tail
    set ramp [dict get $parameters ramp]
    set width [dict get $parameters width]
    set starts {}
    set time [dict get $parameters lead]
    for {set window 0} {$window < [dict get $parameters windows]} {incr window} {
        lappend starts $time
        set time [expr {$time + $ramp + $width}]
    }
    list $starts $time [expr {$time + $tail}]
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
    lappend out "Vground vss 0 0"
    lappend out "Vtrig trig 0 PWL(0 0 1 0)"
    foreach pin $pins {
        lappend out "V$pin $pin 0 PWL(0 0 1 0)"
    }
    lappend out [instance Xcell $cell [ports $cell] [nets $inputs]]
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

# Commands that set up and run one case: pin ramps up and down in turn, one
# ramp per window, the trigger copies it, and every other input sits at its
# level in state.
proc characterise::case_setup {inputs pin state parameters vdd {reference 0}} {
    lassign [case_times $parameters] starts end stop
    set ramp [dict get $parameters ramp]
    set edge {0 0}
    set level 0
    foreach start $starts {
        set next [expr {$vdd - $level}]
        lappend edge $start $level [expr {$start + $ramp}] $next
        set level $next
    }
    set commands [list [pwl_command trig $edge]]
    foreach input $inputs {
        if {$input eq $pin} {
            lappend commands [pwl_command [string tolower $input] $edge]
        } elseif {$input eq [dict get $parameters reset]} {
            lappend commands [pwl_command [string tolower $input] [list 0 0 0.1e-9 0 0.15e-9 $vdd 1 $vdd]]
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

# Output edge of the rising and of the falling input window of an arc. A
# data input of a clocked cell moves the output only one way while the clock
# is active, so its second window keeps the output where the first left it.
proc characterise::windows {cell pin sense} {
    set edges [cells::output_edges $sense]
    set clock [cells::clock $cell]
    if {$clock ne "" && $pin ne $clock} {
        return [list [lindex $edges 0] {}]
    }
    return $edges
}

# Output edge of every window of a case of count windows, where the input
# edges repeat the first two windows. A window without an output edge is
# empty.
proc characterise::window_edges {windows count} {
    lassign $windows edge1 edge2
    set edges {}
    for {set window 0} {$window < $count} {incr window} {
        if {$window % 2 == 0 && $window > 0 && $edge2 eq ""} {
            lappend edges {}
        } else {
            lappend edges [lindex $windows [expr {$window % 2}]]
        }
    }
    return $edges
}

# Window of each output edge whose energy is taken, the last that makes the
# edge, so that a window after the first starts from the state that the
# cell's own switching left and not from the operating point.
proc characterise::energy_windows {edges} {
    set chosen {}
    set window 0
    foreach edge $edges {
        incr window
        if {$edge ne ""} {
            dict set chosen $edge $window
        }
    }
    return $chosen
}

# Commands of one arc case. Delays and slews come from the first two
# windows, the rising and the falling input edge after the operating point.
proc characterise::arc_commands {pin windows parameters vdd} {
    lassign [case_times $parameters] starts end
    set stops [concat [lrange $starts 1 end] $end]
    lassign $windows edge1 edge2
    set source v[string tolower $pin]
    set commands [list \
        [ngspice::delay_command delay1 trig rise y $edge1 $vdd] \
        [ngspice::slew_command slew1 y $edge1 $vdd]]
    if {$edge2 ne ""} {
        lappend commands \
            [ngspice::delay_command delay2 trig fall y $edge2 $vdd] \
            [ngspice::slew_command slew2 y $edge2 $vdd]
    }
    set window 0
    foreach start $starts stop $stops {
        incr window
        lappend commands \
            [format {meas tran supply%d integ i(vsupply) from=%.6g to=%.6g} $window $start $stop] \
            [format {meas tran ground%d integ i(vground) from=%.6g to=%.6g} $window $start $stop] \
            [format {meas tran level%d find v(y) at=%.6g} $window $stop]
    }
    foreach window {1 2} start [lrange $starts 0 1] {
        lassign [input_window $start $parameters] from to
        lappend commands [format {meas tran input%d integ i(%s) from=%.6g to=%.6g} $window $source $from $to]
    }
    lappend commands {meas tran current0 find i(vsupply) at=0} {meas tran sink0 find i(vground) at=0}
}

# Times where an input ramp that starts at start crosses the lower and the
# upper threshold of the pin capacitance window.
proc characterise::input_window {start parameters} {
    variable capacitanceWindow
    set ramp [dict get $parameters ramp]
    lmap share $capacitanceWindow {expr {$start + $share * $ramp}}
}

# One case of an arc session: its label, set-up and measurements.
proc characterise::arc_run {label inputs pin state windows parameters vdd} {
    list $label [case_setup $inputs $pin $state $parameters $vdd] [arc_commands $pin $windows $parameters $vdd]
}

# Delays and slews of the windows that have an output edge
proc characterise::timing_names {windows} {
    set names {delay1 slew1}
    if {[lindex $windows 1] ne ""} {
        lappend names delay2 slew2
    }
    return $names
}

proc characterise::arc_names {windows count} {
    set names [concat [timing_names $windows] {input1 input2 current0 sink0}]
    for {set window 1} {$window <= $count} {incr window} {
        lappend names supply$window ground$window level$window
    }
    return $names
}

# Edge of the output at the end of each window, where a window without an
# edge keeps the edge before it.
proc characterise::final_edges {edges} {
    set finals {}
    set last {}
    foreach edge $edges {
        if {$edge ne ""} {
            set last $edge
        }
        lappend finals $last
    }
    return $finals
}

# Fails unless the output has settled at its rail at the end of every window.
proc characterise::settled {label measurements edges vdd} {
    variable settleTolerance
    set window 0
    foreach edge [final_edges $edges] {
        incr window
        set level [dict get $measurements level$window]
        set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
        if {abs($level - $rail) > $settleTolerance * $vdd} {
            error "output at [format %.4f $level] V, not settled at the end of window $window of case $label"
        }
    }
}

# Delay, slew and internal energy of each output edge, in s and J, and the
# input's charge on both edges over the capacitance window, in C, keyed by
# edge. The energy that the supply delivers and the energy that the ground
# takes (the supply voltage times the charge into ground) are each taken
# less the leakage of the operating point over the window. Internal energy
# is their mean less half the load's C V^2, so that a rising and a falling
# output each carry half of what the cell spends over a cycle.
proc characterise::arc_figures {measurements windows parameters vdd} {
    lassign [case_times $parameters] starts end
    set stops [concat [lrange $starts 1 end] $end]
    set load [dict get $parameters load]
    set figures {}
    foreach window {1 2} edge $windows {
        if {$edge ne ""} {
            dict set figures $edge delay [dict get $measurements delay$window]
            dict set figures $edge slew [dict get $measurements slew$window]
        }
    }
    set edges [window_edges $windows [llength $starts]]
    dict for {edge window} [energy_windows $edges] {
        set span [expr {[lindex $stops $window-1] - [lindex $starts $window-1]}]
        set supply [expr {-$vdd * ([dict get $measurements supply$window]
            - [dict get $measurements current0] * $span)}]
        set ground [expr {$vdd * ([dict get $measurements ground$window]
            - [dict get $measurements sink0] * $span)}]
        dict set figures $edge supply $supply
        dict set figures $edge ground $ground
        dict set figures $edge energy [expr {($supply + $ground) / 2.0 - $load * $vdd * $vdd / 2.0}]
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
        if {![dict exists [lindex [dict values $figuresByState] 0] $edge]} {
            continue
        }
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
    variable capacitanceWindow
    variable judged
    variable stepTolerance
    variable stateLimit
    variable gridWindows
    set vdd [dict get [corners::get $corner] vdd]
    set inputs [inputs $cell [ports $cell]]
    set function [cells::get $cell function]
    if {$pin ni $inputs} {
        error "$pin is not an input of $cell"
    }
    set sense [cells::sense $function $inputs $pin]
    set windows [windows $cell $pin $sense]
    set states [cells::sample_states [cells::side_states $function $inputs $pin] $stateLimit]
    set loads [grid_loads $maxCapacitance]
    set deckText [deck $cell $corner $inputs]
    set folder [folder $corner $cell $pin]
    set reset [reset_pin $cell $pin]

    # side state of each edge, from the judged point
    set chosen {}
    foreach edge $windows {
        if {$edge ne ""} {
            dict set chosen $edge 0
        }
    }
    if {[llength $states] > 1} {
        set parameters [case_parameters {*}$judged $reset]
        set runs {}
        set index 0
        foreach state $states {
            lappend runs [arc_run state$index $inputs $pin $state $windows $parameters $vdd]
            incr index
        }
        lassign [session [file join $folder states] $deckText $corner $cell 0 $runs] results
        ngspice::require $results [lmap run $runs {lindex $run 0}] [arc_names $windows 2]
        set byState {}
        set index 0
        foreach state $states {
            dict set byState $index [arc_figures [dict get $results state$index] $windows $parameters $vdd]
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
                set parameters [case_parameters $slew $load $reset $gridWindows]
                set label $index/$slew/$load
                lappend labels $label
                lappend runs [arc_run $label $inputs $pin $state $windows $parameters $vdd]
            }
        }
        foreach point [list $judged [list [lindex $slews 0] [lindex $loads 0]] \
            [list [lindex $slews end] [lindex $loads end]]] {
            set parameters [case_parameters {*}$point $reset $gridWindows]
            dict set parameters maxstep [format %.6g [expr {[dict get $parameters maxstep] / 2.0}]]
            set label $index/[join $point /]
            if {"$label/half" ni [lmap run $runs {lindex $run 0}]} {
                lappend runs [arc_run $label/half $inputs $pin $state $windows $parameters $vdd]
                lappend halves $label
            }
        }
    }
    lassign [session [file join $folder grid] $deckText $corner $cell 0 $runs] results version
    ngspice::require $results [lmap run $runs {lindex $run 0}] [arc_names $windows $gridWindows]
    foreach label $labels {
        settled $label [dict get $results $label] [window_edges $windows $gridWindows] $vdd
    }
    set stepCheck [ngspice::step_change $results $halves /half [timing_names $windows]]
    ngspice::step_settled $stepCheck $stepTolerance

    # tables in ns and pJ, pin capacitance in pF over the capacitance window
    set tables {}
    dict for {edge index} $chosen {
        foreach slew $slews {
            set delays {}
            set transitions {}
            set energies {}
            foreach load $loads {
                set figures [arc_figures [dict get $results $index/$slew/$load] $windows \
                    [case_parameters $slew $load $reset $gridWindows] $vdd]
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
    set swing [expr {[lindex $capacitanceWindow 1] - [lindex $capacitanceWindow 0]}]
    foreach inputEdge {rise fall} outputEdge [final_edges $windows] {
        set index [dict get $chosen $outputEdge]
        set figures [arc_figures [dict get $results $index/[join $judged /]] $windows \
            [case_parameters {*}$judged $reset $gridWindows] $vdd]
        set value [expr {[dict get $figures input $inputEdge] / ($swing * $vdd) * 1e12}]
        if {$value <= 0} {
            error "input charge of pin $pin on its $inputEdge edge is not positive"
        }
        dict set capacitance $inputEdge $value
    }

    set sides {}
    dict for {edge index} $chosen {
        dict set sides $edge [lindex $states $index]
    }
    dict create cell $cell pin $pin corner $corner sense $sense windows $windows \
        max_capacitance $maxCapacitance side_states $sides candidates [llength $states] \
        slews $slews loads $loads tables $tables \
        rise_capacitance [dict get $capacitance rise] fall_capacitance [dict get $capacitance fall] \
        step $stepCheck version $version
}

# MAX_CAPACITANCE

# Delays of the cell and of the kit path for the given pins at one load,
# as a dict from path, edge and pin to a delay in s. The kit path has no
# clock, so a clock pin times the cell alone, and a data pin of a clocked
# cell times only the output edge that it can make.
proc characterise::path_delays {corner cell inputs pins load folder} {
    variable judged
    set vdd [dict get [corners::get $corner] vdd]
    set function [cells::get $cell function]
    set clock [cells::clock $cell]
    set runs {}
    set measured {}
    foreach pin $pins {
        set parameters [case_parameters [lindex $judged 0] $load [reset_pin $cell $pin]]
        set sense [cells::sense $function $inputs $pin]
        set state [lindex [cells::side_states $function $inputs $pin] 0]
        set commands {}
        foreach window {1 2} edge [windows $cell $pin $sense] \
            reference [cells::output_edges $sense] input {rise fall} {
            if {$edge ne ""} {
                lappend commands [ngspice::delay_command cell$window trig $input y $edge $vdd]
                dict lappend measured $pin cell $window $edge
            }
            if {$pin ne $clock} {
                lappend commands [ngspice::delay_command reference$window trig $input y_reference $reference $vdd]
                dict lappend measured $pin reference $window $reference
            }
        }
        lappend runs [list $pin [case_setup $inputs $pin $state $parameters $vdd 1] $commands]
    }
    set deckText [deck $cell $corner $inputs 1]
    lassign [session $folder $deckText $corner $cell 1 $runs] results
    set delays {}
    dict for {pin entries} $measured {
        foreach {path window edge} $entries {
            ngspice::require $results [list $pin] [list $path$window]
            dict set delays $path $edge $pin [dict get $results $pin $path$window]
        }
    }
    return $delays
}

# Pin of the largest delay in a dict from pin to delay; of equal delays the
# first is kept.
proc characterise::slowest_pin {delays} {
    set slowest {}
    dict for {pin delay} $delays {
        if {$slowest eq "" || $delay > $largest} {
            set slowest $pin
            set largest $delay
        }
    }
    if {$slowest eq ""} {
        error "no delay to pick the slowest pin from"
    }
    return $slowest
}

# Pin with the largest delay of each path and edge.
proc characterise::worst_pins {delays} {
    set worst {}
    foreach path {cell reference} {
        foreach edge {rise fall} {
            dict set worst $path $edge [slowest_pin [dict get $delays $path $edge]]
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

# CLOCKED CELLS

# Commands of a case that starts from the DC operating point with every
# input at its level in levels, then moves each input of toggles through
# the times given for it, each the 50% point of a ramp of slew in ns.
proc characterise::sequence_setup {inputs levels toggles stop vdd slew} {
    variable judged
    variable constraintStep
    set ramp [expr {[ngspice::ramp_time $slew] * 1e-9}]
    set commands {}
    foreach input $inputs {
        if {![dict exists $levels $input]} {
            error "no level for input $input"
        }
        set level [dict get $levels $input]
        set points [list 0 [expr {$level * $vdd}]]
        set last 0.0
        if {[dict exists $toggles $input]} {
            foreach time [dict get $toggles $input] {
                if {$time - $ramp / 2.0 <= $last} {
                    error "input $input moves again before its last ramp has ended"
                }
                lappend points [expr {$time - $ramp / 2.0}] [expr {$level * $vdd}]
                set level [expr {1 - $level}]
                lappend points [expr {$time + $ramp / 2.0}] [expr {$level * $vdd}]
                set last [expr {$time + $ramp / 2.0}]
            }
        }
        if {$last >= $stop} {
            error "input $input moves after the end of the case"
        }
        lappend commands [pwl_command [string tolower $input] $points]
    }
    lappend commands "alter cload [format %.6g [expr {[lindex $judged 1] * 1e-12}]]"
    lappend commands [format {tran 1p %.6g 0 %.6g} $stop $constraintStep]
}

# Whether the output read correctly in one case. A high output must be
# within the share of the supply of its rail at the capture point, and with
# a nominal delay also cross the middle no later than (1 + pushout) times
# it. A low output must stay within that share of ground from the clock edge
# that starts the evaluation to the end of the case. A delay that ngspice
# could not measure means the output never crossed.
proc characterise::case_correct {expected measurements vdd {nominal {}}} {
    variable correctShare
    variable pushout
    switch -- $expected {
        high {set names captured}
        low {set names peak}
        default {error "expected output must be high or low: $expected"}
    }
    foreach name $names {
        if {![dict exists $measurements $name]} {
            error "measurement $name is missing"
        }
        if {![string is double -strict [dict get $measurements $name]]} {
            error "cannot read measurement $name: [dict get $measurements $name]"
        }
    }
    if {$expected eq "low"} {
        return [expr {[dict get $measurements peak] <= $correctShare * $vdd}]
    }
    if {[dict get $measurements captured] < (1 - $correctShare) * $vdd} {
        return 0
    }
    if {$nominal eq ""} {
        return 1
    }
    if {![dict exists $measurements delay]} {
        return 0
    }
    if {![string is double -strict [dict get $measurements delay]]} {
        error "cannot read measurement delay: [dict get $measurements delay]"
    }
    expr {[dict get $measurements delay] <= (1 + $pushout) * $nominal}
}

# Smallest value that judge, called with a value, finds correct, by
# bisection between low, where it must be wrong, and high, where it must be
# correct. Returns that value and every value tried with its verdict.
proc characterise::bisect {judge low high resolution limit} {
    set tried {}
    set verdict [{*}$judge $high]
    lappend tried $high $verdict
    if {!$verdict} {
        error "wrong already at the upper end of the search, [format %.4g $high]"
    }
    set verdict [{*}$judge $low]
    lappend tried $low $verdict
    if {$verdict} {
        error "still correct at the lower end of the search, [format %.4g $low]"
    }
    set count 0
    while {$high - $low > $resolution} {
        if {[incr count] > $limit} {
            error "search undecided after $limit steps"
        }
        set middle [expr {($low + $high) / 2.0}]
        set verdict [{*}$judge $middle]
        lappend tried $middle $verdict
        if {$verdict} {
            set high $middle
        } else {
            set low $middle
        }
    }
    list $high $tried
}

# Timing of the cases: the evaluating clock edge, the clock's falling edge
# and the end of the case, for an evaluate phase of width.
proc characterise::clock_times {width} {
    variable constraintLead
    variable constraintTail
    set rise $constraintLead
    set fall [expr {$rise + $width}]
    list $rise $fall [expr {$fall + $constraintTail}]
}

# Runs one case in an open session and judges it.
proc characterise::judge_case {session vdd label setup commands expected {nominal {}}} {
    set measurements [ngspice::session_case $session char $label $setup $commands delay]
    case_correct $expected $measurements $vdd $nominal
}

proc characterise::high_commands {rise capture vdd} {
    list [ngspice::delay_command delay clk rise y rise $vdd] \
        [format {meas tran captured find v(y) at=%.6g} $capture]
}

proc characterise::low_commands {rise stop} {
    list [format {meas tran peak max v(y) from=%.6g to=%.6g} $rise $stop]
}

# One setup or hold case of a data pin. offset is the time by which the
# input moves before the evaluating edge (setup) or after the falling edge
# (hold), in s.
proc characterise::constraint_case {context kind edge offset} {
    set inputs [dict get $context inputs]
    set clock [dict get $context clock]
    set pin [dict get $context pin]
    set vdd [dict get $context vdd]
    switch -- $kind {
        setup {set width [dict get $context setup_width]}
        hold {set width [dict get $context hold_width]}
        default {error "constraint must be setup or hold: $kind"}
    }
    lassign [clock_times $width] rise fall stop
    set levels [dict get $context levels]
    dict set levels $clock 0
    dict set levels $pin [expr {$edge eq "fall"}]
    set moves [expr {$kind eq "setup" ? $rise - $offset : $fall + $offset}]
    set toggles [list $clock [list $rise $fall] $pin [list $moves]]
    set setup [sequence_setup $inputs $levels $toggles $stop $vdd [dict get $context slew]]
    # a rising input that lands in the evaluation makes the output high, a
    # falling one leaves it low
    if {($kind eq "setup") == ($edge eq "rise")} {
        set expected high
        set commands [high_commands $rise $fall $vdd]
    } else {
        set expected low
        set commands [low_commands $rise $stop]
    }
    list $setup $commands $expected
}

proc characterise::judge_constraint {session context kind edge nominal offset} {
    lassign [constraint_case $context $kind $edge $offset] setup commands expected
    set label $kind/$edge/[dict get $context slew]/[format %.6g [expr {$offset * 1e12}]]
    set reference [expr {$kind eq "setup" && $edge eq "rise" ? $nominal : ""}]
    judge_case $session [dict get $context vdd] $label $setup $commands $expected $reference
}

# Evaluation with the pin high from the start and an evaluate phase of
# width, read at the falling clock edge.
proc characterise::high_pulse_case {context width} {
    set clock [dict get $context clock]
    set pin [dict get $context pin]
    lassign [clock_times $width] rise fall stop
    set levels [dict get $context levels]
    dict set levels $clock 0
    dict set levels $pin 1
    set setup [sequence_setup [dict get $context inputs] $levels [list $clock [list $rise $fall]] \
        $stop [dict get $context vdd] [dict get $context slew]]
    list $setup [high_commands $rise $fall [dict get $context vdd]] high
}

# An evaluation that makes the output high, a precharge of width during
# which the pin falls with the clock, and an evaluation that must stay low
# from its first edge.
proc characterise::low_pulse_case {context width} {
    set clock [dict get $context clock]
    set pin [dict get $context pin]
    lassign [clock_times [dict get $context setup_width]] rise fall
    set again [expr {$fall + $width}]
    set stop [expr {$again + [dict get $context setup_width]}]
    set levels [dict get $context levels]
    dict set levels $clock 0
    dict set levels $pin 1
    set toggles [list $clock [list $rise $fall $again] $pin [list $fall]]
    set setup [sequence_setup [dict get $context inputs] $levels $toggles $stop \
        [dict get $context vdd] [dict get $context slew]]
    list $setup [low_commands $again $stop] low
}

proc characterise::judge_pulse {session context level width} {
    lassign [${level}_pulse_case $context $width] setup commands expected
    set label pulse/$level/[format %.6g [expr {$width * 1e12}]]
    judge_case $session [dict get $context vdd] $label $setup $commands $expected
}

# Inputs, levels and widths shared by the cases of a clocked cell's data pin.
proc characterise::clock_context {corner cell pin} {
    variable judged
    set clock [cells::clock $cell]
    if {$clock eq ""} {
        error "$cell has no clock"
    }
    set inputs [inputs $cell [ports $cell]]
    if {$pin ni $inputs || $pin eq $clock} {
        error "$pin is not a data input of $cell"
    }
    set function [cells::get $cell function]
    set states [cells::side_states $function $inputs $pin]
    if {[llength $states] != 1} {
        error "data pin $pin of $cell decides the output under [llength $states] states, not one"
    }
    dict create inputs $inputs clock $clock pin $pin levels [lindex $states 0] \
        vdd [dict get [corners::get $corner] vdd] slew [lindex $judged 0] \
        setup_width [settle_time [lindex $judged 1]]
}

proc characterise::clock_session {corner cell inputs folder} {
    set files [dict create deck.sp [deck $cell $corner $inputs] \
        corner.inc [corners::header $corner [list [netlist $cell]]]]
    ngspice::open_session $folder [file join [file normalize $folder] deck.sp] $files
}

# Shortest evaluate and precharge phases, on the data pin whose evaluation
# is slowest.
proc characterise::pulse {corner cell} {
    variable constraintRange
    variable constraintResolution
    variable searchLimit
    set inputs [inputs $cell [ports $cell]]
    set clock [cells::clock $cell]
    set pins [lsearch -all -inline -not -exact $inputs $clock]
    set session [clock_session $corner $cell $inputs [folder $corner $cell pulse]]
    try {
        set delays {}
        foreach pin $pins {
            set context [clock_context $corner $cell $pin]
            lassign [high_pulse_case $context [dict get $context setup_width]] setup commands
            set measurements [ngspice::session_case $session char slowest/$pin $setup $commands]
            ngspice::require [list $pin $measurements] [list $pin] {delay captured}
            dict set delays $pin [dict get $measurements delay]
        }
        set slowest [slowest_pin $delays]
        set context [clock_context $corner $cell $slowest]
        # the shortest phase that leaves both clock ramps whole
        set shortest [expr {[ngspice::ramp_time [lindex $characterise::judged 0]] * 1e-9 + $constraintResolution}]
        set result [dict create cell $cell corner $corner pin $slowest delays $delays]
        foreach level {high low} {
            lassign [bisect [list characterise::judge_pulse $session $context $level] \
                $shortest [expr {4 * $constraintRange}] $constraintResolution $searchLimit] width tried
            dict set result $level $width
            dict set result tried_$level $tried
        }
    } finally {
        ngspice::close_session $session
    }
    return $result
}

# Setup to the evaluating edge and hold from the falling edge, for a rising
# and a falling input, each at the boundary where the output stops reading
# correctly, and the largest over the slews of constraintSlews. Setup cases
# evaluate over the settling time, and hold cases over the shortest evaluate
# phase, so that the hold holds for every legal clock.
proc characterise::constraints {corner cell pin pulse} {
    variable constraintRange
    variable constraintResolution
    variable constraintSlews
    variable searchLimit
    set context [clock_context $corner $cell $pin]
    dict set context hold_width [dict get $pulse high]
    set session [clock_session $corner $cell [dict get $context inputs] [folder $corner $cell constraints_$pin]]
    set result [dict create cell $cell corner $corner pin $pin slews $constraintSlews]
    try {
        foreach slew $constraintSlews {
            dict set context slew $slew
            lassign [constraint_case $context setup rise $constraintRange] setup commands
            set measurements [ngspice::session_case $session char nominal/$slew $setup $commands]
            ngspice::require [list nominal $measurements] nominal {delay captured}
            set nominal [dict get $measurements delay]
            dict set result nominal $slew $nominal
            foreach kind {setup hold} {
                foreach edge {rise fall} {
                    lassign [bisect [list characterise::judge_constraint $session $context $kind $edge $nominal] \
                        [expr {-$constraintRange}] $constraintRange $constraintResolution $searchLimit] value tried
                    dict set result by_slew $slew ${kind}_$edge $value
                    dict set result tried $slew ${kind}_$edge $tried
                }
            }
        }
    } finally {
        ngspice::close_session $session
    }
    dict merge $result [largest_constraints [dict get $result by_slew]]
}

# The largest value of each constraint over the slews, from a dict of
# slews to constraints.
proc characterise::largest_constraints {bySlew} {
    set largest {}
    foreach name {setup_rise setup_fall hold_rise hold_fall} {
        set values {}
        dict for {slew constraints} $bySlew {
            if {![dict exists $constraints $name]} {
                error "no $name at slew $slew"
            }
            lappend values [dict get $constraints $name]
        }
        if {![llength $values]} {
            error "no constraint at any slew"
        }
        dict set largest $name [tcl::mathfunc::max {*}$values]
    }
    return $largest
}

# LEAKAGE

# Leakage power of every input state, in W, keyed by the state as a string
# of 0 and 1 in input order. It is the power that every source delivers to
# the cell, so the current that a high input draws from its driver counts
# as the kit's Liberty counts it. With the clock of a clocked cell high, the
# operating point may find a dynamic node that no evaluation leaves, so
# those states start reset, raise the clock and are read once settled.
proc characterise::leakage {corner cell} {
    variable leakageSettle
    set vdd [dict get [corners::get $corner] vdd]
    set inputs [inputs $cell [ports $cell]]
    set clock [string tolower [cells::clock $cell]]
    set pins [string tolower $inputs]
    lappend out "Leakage of $cell at $corner"
    lappend out ".include corner.inc"
    lappend out "Vsupply vdd 0 {vdd}"
    lappend out "Vground vss 0 0"
    foreach pin $pins {
        if {$pin eq $clock} {
            lappend out "V$pin $pin 0 PWL(0 0 1 0)"
        } else {
            lappend out "V$pin $pin 0 0"
        }
    }
    lappend out [instance Xcell $cell [ports $cell] [nets $inputs]]
    lappend out ".end"
    set sources [list [list vdd vsupply] [list vss vground]]
    foreach pin $pins {
        lappend sources [list $pin v$pin]
    }
    set steps {}
    set count [llength $inputs]
    set stop [format %.6g $leakageSettle]
    set from [format %.6g [expr {$leakageSettle * 0.9}]]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [format %0${count}b $code]
        set setup {}
        set settled 0
        foreach pin $pins value [split $state ""] {
            set level [format %.6g [expr {$value * $vdd}]]
            if {$pin ne $clock} {
                lappend setup [format {alter v%s dc=%s} $pin $level]
            } elseif {$value} {
                lappend setup [pwl_command $pin [list 0 0 0.1e-9 0 0.15e-9 $vdd 1 $vdd]]
                set settled 1
            } else {
                lappend setup [pwl_command $pin {0 0 1 0}]
            }
        }
        if {$settled} {
            lappend setup "tran 10p $stop 0 50p"
            set terms [lmap source $sources {format {v(%s)*i(%s)} {*}$source}]
            set commands [list "let delivered = -([join $terms +])" \
                "meas tran leakage avg delivered from=$from to=$stop"]
        } else {
            lappend setup op
            set terms [lmap source $sources {format {v(%s)*%s#branch} {*}$source}]
            set commands [list "let leakage = -([join $terms +])" {print leakage}]
        }
        lappend steps [list $state $setup $commands]
    }
    lassign [session [folder $corner $cell leakage] [join $out \n] $corner $cell 0 $steps] results version
    ngspice::require $results [lmap step $steps {lindex $step 0}] leakage
    set powers {}
    dict for {state measurements} $results {
        dict set powers $state [dict get $measurements leakage]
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
        data_pins {
            set cell [lindex $arguments 1]
            set clock [cells::clock $cell]
            if {$clock ne ""} {
                puts [lsearch -all -inline -not -exact [cells::function_pins [cells::get $cell function]] $clock]
            }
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
        pulse {
            corners::get $corner
            set result [pulse $corner $cell]
            write_result [folder $corner $cell pulse.tcl] $result
            puts "characterise: $cell $corner min_pulse_width_high\
                [format %.1f [expr {[dict get $result high] * 1e12}]] ps,\
                min_pulse_width_low [format %.1f [expr {[dict get $result low] * 1e12}]] ps"
        }
        constraints {
            corners::get $corner
            set pulse [read_result [folder $corner $cell pulse.tcl] "pulse widths of $cell"]
            set result [constraints $corner $cell $pin $pulse]
            write_result [folder $corner $cell constraints_$pin.tcl] $result
        }
        default {
            error "usage: characterise.tcl pins CELL | data_pins CELL | max_capacitance CORNER CELL\
                | leakage CORNER CELL | arcs CORNER CELL PIN | pulse CORNER CELL | constraints CORNER CELL PIN"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {characterise::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}

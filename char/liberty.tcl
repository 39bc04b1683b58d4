package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here characterise.tcl]

namespace eval liberty {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sampleLimit 18 ;# leakage states written per cell, 2n for n inputs
}

# NUMBERS

proc liberty::number {value} {
    format %.6g $value
}

proc liberty::row {values} {
    join [lmap value $values {number $value}] ", "
}

# Area from the SIZE line of the cell's LEF, in um2.
proc liberty::area {cell lef} {
    set text [ngspice::read_file $lef "LEF of $cell"]
    if {![regexp "MACRO $cell\\s.*?\\sSIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text -> width height]} {
        error "no SIZE of $cell in $lef"
    }
    if {![string is double -strict $width] || ![string is double -strict $height]} {
        error "cannot read SIZE of $cell in $lef"
    }
    expr {$width * $height}
}

# LEAKAGE

# States written as leakage_power groups, as strings of 0 and 1 in input
# order: every state up to four inputs, else all high, all low, each input
# low alone, and the first k inputs low for k from 2 to n-1.
proc liberty::leakage_sample {count} {
    variable sampleLimit
    if {$count <= 4} {
        set states {}
        for {set code 0} {$code < (1 << $count)} {incr code} {
            lappend states [format %0${count}b $code]
        }
        return $states
    }
    set high [string repeat 1 $count]
    set states [list $high [string repeat 0 $count]]
    for {set index 0} {$index < $count} {incr index} {
        lappend states [string replace $high $index $index 0]
    }
    for {set low 2} {$low < $count} {incr low} {
        lappend states [string repeat 0 $low][string repeat 1 [expr {$count - $low}]]
    }
    if {[llength $states] > $sampleLimit} {
        error "$count inputs give [llength $states] sampled leakage states, more than $sampleLimit"
    }
    return $states
}

proc liberty::state_when {inputs state} {
    set values {}
    foreach pin $inputs value [split $state ""] {
        dict set values $pin $value
    }
    cells::when $values
}

# Mean over every state, in W.
proc liberty::mean_leakage {powers count} {
    if {[dict size $powers] != (1 << $count)} {
        error "leakage has [dict size $powers] states, not [expr {1 << $count}]"
    }
    expr {[tcl::mathop::+ {*}[dict values $powers]] / double([dict size $powers])}
}

# HEADER

proc liberty::corner_text {corner} {
    set values [corners::get $corner]
    format "mos_%s models (cornerMOSlv.lib), %s V, %s C" \
        [dict get $values process] [dict get $values vdd] [dict get $values temp]
}

# Header lines of a clocked cell: how its arcs, constraints and pulse
# widths were taken.
proc liberty::clocked_text {cell clock pulse} {
    set limit $characterise::stateLimit
    set share [number [expr {$characterise::correctShare * 100}]]
    lappend out "   $clock is a clock. Its rising_edge arc is the evaluation and its falling_edge arc the reset,"
    lappend out "   both taken with the inputs held, in the slowest of at most $limit side states: every state"
    lappend out "   with the fewest inputs high and the first in counting order of each other count."
    lappend out "   Each data input has a rising arc only, taken with $clock high after a reset, because"
    lappend out "   the output keeps its level when the input falls while $clock is high."
    lappend out "   Setup to the rising and hold from the falling edge of $clock, and the pulse widths, are"
    lappend out "   scalars found by bisection to [number [expr {$characterise::constraintResolution * 1e12}]] ps into\
        the judged load, with a largest time step of"
    lappend out "   [number [expr {$characterise::constraintStep * 1e12}]] ps. Setup and hold are the largest over\
        slews of [join $characterise::constraintSlews { and }] ns on $clock and the input"
    lappend out "   together, and the pulse widths are taken at the judged slew. Slower slews are not covered."
    lappend out "   A value is the last correct one, where a high Y must be within $share% of"
    lappend out "   the supply at the falling edge of $clock and, for a rising setup, cross the middle no more than"
    lappend out "   [number [expr {$characterise::pushout * 100}]]% after its delay with the input settled, and a low Y\
        must stay within $share% of ground"
    lappend out "   from the rising edge of $clock to [number [expr {$characterise::constraintTail * 1e9}]] ns after\
        the falling one. Setup cases evaluate for the settling time"
    lappend out "   of the judged load. Hold cases evaluate for min_pulse_width_high, so that the hold holds"
    lappend out "   for any legal clock. min_pulse_width_high is the shortest evaluation that brings Y high"
    lappend out "   with input [dict get $pulse pin] alone high, the slowest, and min_pulse_width_low the shortest\
        reset after which"
    lappend out "   an evaluation with every input low keeps Y low."
    return $out
}

proc liberty::header {corner cells results version} {
    set kitSlews [join $characterise::slews ", "]
    lappend out "/* Generated by char/liberty.tcl from the characterisation of char/characterise.tcl; do not edit."
    lappend out ""
    lappend out "   Corner: [corner_text $corner]. Every figure is simulated with $version on the netlist"
    lappend out "   that signoff extract writes (build/extracted/CELL.spice), with one thread per run."
    lappend out ""
    lappend out "   Delays run between the 50% points of input and output, and slews between 20% and 80%,"
    lappend out "   as in the kit's sg13g2_stdcell Liberty. Inputs are ideal ramps whose 20 to 80% time is"
    lappend out "   the index slew, so the whole ramp lasts the slew over 0.6. Each case starts from the DC"
    lappend out "   operating point with the input low, ramps it up, waits until the output has settled"
    lassign $characterise::judged judgedSlew judgedLoad
    lappend out "   within 2% of its rail and ramps it down again. Halving the time step at the judged point"
    lappend out "   (input slew $judgedSlew ns, load $judgedLoad pF) and at the grid's fastest and slowest"
    lappend out "   points moves no delay or slew by more than [format %.1f [expr {$characterise::stepTolerance * 1e12}]] ps."
    lappend out ""
    lappend out "   Grid: the kit's seven input slews ($kitSlews ns),"
    lappend out "   and the kit's loads under each cell's max_capacitance followed by max_capacitance itself."
    lappend out "   No grid point is cut for the CI budget. max_capacitance is the load where the worst delay"
    lappend out "   of either edge passes [number $characterise::delayRatio] times the worst delay of the kit path of the same"
    lappend out "   function, at an input slew of $judgedSlew ns. It is found by regula falsi to within"
    lappend out "   [number [expr {$characterise::loadResolution * 1e3}]] fF, rounded down to 0.1 fF and simulated again on every pin."
    lappend out ""
    lappend out "   Side states: each arc is simulated in the slowest side state that it allows. Where an"
    lappend out "   input decides the output under more than one state of the others, every such state is"
    lappend out "   simulated at the judged point and the slowest is kept for each output edge."
    lappend out ""
    lappend out "   Internal energy (pJ) of an output edge is the mean of the energy that VDD delivers and"
    lappend out "   the energy that VSS takes (VDD times the charge into VSS) over the window of its input"
    lappend out "   edge, each less the operating point's leakage over the window, less half the load's"
    lappend out "   C V^2. A rising and a falling output therefore each carry about half of the cell's energy"
    lappend out "   over a cycle. The input's first edge is repeated after its second, and each output edge"
    lappend out "   is read in its last window, which starts from the state that the cell's switching left."
    lassign $characterise::capacitanceWindow low high
    lappend out "   Pin capacitance is the charge that the input source delivers while the input moves from"
    lappend out "   [expr {round($low * 100)}]% to [expr {round($high * 100)}]% of its swing, over that part of the swing, at the judged point on"
    lappend out "   each edge. capacitance is the mean of rise_capacitance and fall_capacitance."
    lappend out "   Leakage is the power that every source delivers to the cell in a steady input state:"
    lappend out "   the supply and each input driver, so the gate current of a high input counts."
    lappend out "   cell_leakage_power is the mean over every input state, and the leakage_power groups give"
    lappend out "   a sample: every state up to four inputs, else all inputs high, all low, each input low"
    lappend out "   alone, and the first k inputs low for k from 2 to n-1."
    foreach cell $cells {
        set limit [dict get $results $cell max_capacitance]
        set first [dict get $results $cell arcs [lindex [dict get $results $cell inputs] 0]]
        set candidates [dict get $first candidates]
        lappend out ""
        lappend out "   $cell: max_capacitance [number [dict get $limit max_capacitance]] pF against\
            [dict get $limit about], grid [llength [dict get $first slews]] slews by\
            [llength [dict get $first loads]] loads."
        set counts [lsort -unique [lmap {pin arc} [dict get $results $cell arcs] {dict get $arc candidates}]]
        if {$counts eq "1"} {
            lappend out "   Every input decides Y under one side state only, so no arc carries a when."
        } else {
            lappend out "   Inputs decide Y under [join $counts " or "] simulated side states, and the slowest is kept."
        }
        set clock [cells::clock $cell]
        if {$clock ne ""} {
            lappend out {*}[clocked_text $cell $clock [dict get $results $cell pulse]]
        }
    }
    lappend out "*/"
    join $out \n
}

# GROUPS

proc liberty::table {name template slews loads rows indent} {
    set pad [string repeat " " $indent]
    lappend out "$pad$name ($template) \{"
    lappend out "$pad  index_1 (\"[row $slews]\");"
    lappend out "$pad  index_2 (\"[row $loads]\");"
    lappend out "$pad  values ( \\"
    set lines {}
    foreach values $rows {
        lappend lines "$pad    \"[row $values]\""
    }
    lappend out [join $lines ", \\\n"]
    lappend out "$pad  );"
    lappend out "$pad\}"
    join $out \n
}

proc liberty::template_name {kind slews loads} {
    return ${kind}_[llength $slews]x[llength $loads]
}

# A timing or internal_power group of one input's arc, with its tables.
proc liberty::arc_group {group pin arc kind names attributes} {
    set slews [dict get $arc slews]
    set loads [dict get $arc loads]
    set template [template_name $kind $slews $loads]
    lappend out "      $group () \{"
    lappend out "        related_pin : \"$pin\";"
    foreach attribute $attributes {
        lappend out "        $attribute"
    }
    foreach name $names {
        if {[dict exists $arc tables $name]} {
            lappend out [table $name $template $slews $loads [dict get $arc tables $name] 8]
        }
    }
    lappend out "      \}"
    join $out \n
}

proc liberty::scalar {name value indent} {
    set pad [string repeat " " $indent]
    join [list "$pad$name (scalar) \{" "$pad  values (\"[number $value]\");" "$pad\}"] \n
}

# setup_rising and hold_falling groups of a clocked cell's data pin, in ns.
proc liberty::constraint_groups {clock constraints} {
    foreach {kind type} {setup setup_rising hold hold_falling} {
        lappend out "      timing () \{"
        lappend out "        related_pin : \"$clock\";"
        lappend out "        timing_type : $type;"
        foreach edge {rise fall} {
            lappend out [scalar ${edge}_constraint [expr {[dict get $constraints ${kind}_$edge] * 1e9}] 8]
        }
        lappend out "      \}"
    }
    join $out \n
}

# Timing groups of one input's arcs on the output. A clock pin gets the
# evaluating edge and the reset edge as two groups.
proc liberty::timing_groups {pin arc clock} {
    if {$pin ne $clock} {
        return [arc_group timing $pin $arc delay {cell_rise rise_transition cell_fall fall_transition} \
            [list "timing_sense : [dict get $arc sense];" "timing_type : combinational;"]]
    }
    if {[dict get $arc sense] ne "positive_unate"} {
        error "clock $pin evaluates on its falling edge, which is not written"
    }
    join [list \
        [arc_group timing $pin $arc delay {cell_rise rise_transition} {"timing_type : rising_edge;"}] \
        [arc_group timing $pin $arc delay {cell_fall fall_transition} {"timing_type : falling_edge;"}]] \n
}

proc liberty::cell_group {cell result area} {
    set inputs [dict get $result inputs]
    set leakage [dict get $result leakage power]
    set limit [dict get $result max_capacitance max_capacitance]
    lappend out "  cell ($cell) \{"
    lappend out "    area : [number $area];"
    lappend out "    cell_footprint : \"[cells::get $cell footprint]\";"
    lappend out "    cell_leakage_power : [number [expr {[mean_leakage $leakage [llength $inputs]] * 1e12}]];"
    foreach state [leakage_sample [llength $inputs]] {
        if {![dict exists $leakage $state]} {
            error "no leakage for state $state of $cell"
        }
        lappend out "    leakage_power () \{"
        lappend out "      value : [number [expr {[dict get $leakage $state] * 1e12}]];"
        lappend out "      when : \"[state_when $inputs $state]\";"
        lappend out "    \}"
    }
    lappend out "    pin ($cells::output) \{"
    lappend out "      direction : \"output\";"
    lappend out "      function : \"[cells::get $cell function]\";"
    lappend out "      min_capacitance : [number [lindex $characterise::kitLoads 0]];"
    lappend out "      max_capacitance : [number $limit];"
    set clock [cells::clock $cell]
    foreach pin $inputs {
        lappend out [timing_groups $pin [dict get $result arcs $pin] $clock]
    }
    foreach pin $inputs {
        lappend out [arc_group internal_power $pin [dict get $result arcs $pin] energy {rise_power fall_power} {}]
    }
    lappend out "    \}"
    foreach pin $inputs {
        set arc [dict get $result arcs $pin]
        set rise [dict get $arc rise_capacitance]
        set fall [dict get $arc fall_capacitance]
        lappend out "    pin ($pin) \{"
        if {$pin eq $clock} {
            lappend out "      clock : true;"
        }
        lappend out "      direction : \"input\";"
        lappend out "      max_transition : [number [lindex $characterise::slews end]];"
        lappend out "      capacitance : [number [expr {($rise + $fall) / 2.0}]];"
        lappend out "      rise_capacitance : [number $rise];"
        lappend out "      fall_capacitance : [number $fall];"
        if {$pin eq $clock} {
            set pulse [dict get $result pulse]
            lappend out "      min_pulse_width_high : [number [expr {[dict get $pulse high] * 1e9}]];"
            lappend out "      min_pulse_width_low : [number [expr {[dict get $pulse low] * 1e9}]];"
        } elseif {$clock ne ""} {
            lappend out [constraint_groups $clock [dict get $result constraints $pin]]
        }
        lappend out "    \}"
    }
    lappend out "  \}"
    join $out \n
}

proc liberty::library {corner cells results version} {
    set values [corners::get $corner]
    set name unstak_$corner
    lappend out [header $corner $cells $results $version]
    lappend out "library ($name) \{"
    lappend out "  comment : \"Unstak wide fan-in cells, characterised with $version\";"
    lappend out "  delay_model : table_lookup;"
    lappend out "  capacitive_load_unit (1,pf);"
    lappend out "  current_unit : \"1uA\";"
    lappend out "  leakage_power_unit : \"1pW\";"
    lappend out "  pulling_resistance_unit : \"1kohm\";"
    lappend out "  time_unit : \"1ns\";"
    lappend out "  voltage_unit : \"1V\";"
    lappend out "  default_cell_leakage_power : 0;"
    lappend out "  default_fanout_load : 1;"
    lappend out "  default_inout_pin_cap : 0.006;"
    lappend out "  default_input_pin_cap : 0.006;"
    lappend out "  default_leakage_power_density : 0;"
    lappend out "  default_max_transition : [number [lindex $characterise::slews end]];"
    lappend out "  default_output_pin_cap : 0;"
    foreach kind {input_threshold_pct output_threshold_pct} {
        foreach edge {fall rise} {
            lappend out "  ${kind}_$edge : 50;"
        }
    }
    lappend out "  nom_process : 1;"
    lappend out "  nom_temperature : [dict get $values temp];"
    lappend out "  nom_voltage : [dict get $values vdd];"
    lappend out "  slew_derate_from_library : 1;"
    foreach {bound value} {lower 20 upper 80} {
        foreach edge {fall rise} {
            lappend out "  slew_${bound}_threshold_pct_$edge : $value;"
        }
    }
    lappend out "  operating_conditions ($name) \{"
    lappend out "    process : 1;"
    lappend out "    temperature : [dict get $values temp];"
    lappend out "    voltage : [dict get $values vdd];"
    lappend out "  \}"
    lappend out "  default_operating_conditions : $name;"
    set templates {}
    foreach cell $cells {
        set arc [dict get $results $cell arcs [lindex [dict get $results $cell inputs] 0]]
        set slews [dict get $arc slews]
        set loads [dict get $arc loads]
        foreach {kind group first second} {
            delay lu_table_template input_net_transition total_output_net_capacitance
            energy power_lut_template input_transition_time total_output_net_capacitance
        } {
            set template [template_name $kind $slews $loads]
            if {$template in $templates} {
                continue
            }
            lappend templates $template
            lappend out "  $group ($template) \{"
            lappend out "    variable_1 : $first;"
            lappend out "    variable_2 : $second;"
            lappend out "    index_1 (\"[row $slews]\");"
            lappend out "    index_2 (\"[row $loads]\");"
            lappend out "  \}"
        }
    }
    foreach cell $cells {
        lappend out [cell_group $cell [dict get $results $cell] [dict get $results $cell area]]
    }
    lappend out "\}"
    join $out \n
}

# READING

# Tokens of a Liberty text: quoted strings, the marks ( ) { } : ; , and words.
proc liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        if {![regexp -start $position {\A\s*(?:("[^"]*")|([(){}:;,])|([^\s(){}:;,"]+))} $text match quoted mark word]} {
            if {[regexp -start $position {\A\s*\Z} $text]} {
                break
            }
            error "cannot read Liberty near: [string range $text $position [expr {$position + 40}]]"
        }
        if {$quoted ne ""} {
            lappend tokens [list string [string range $quoted 1 end-1]]
        } elseif {$mark ne ""} {
            lappend tokens [list mark $mark]
        } else {
            lappend tokens [list word $word]
        }
        incr position [string length $match]
    }
    return $tokens
}

# A Liberty text as a group, a list of the group's type, its arguments and
# its statements. A statement is {attribute NAME VALUE}, {complex NAME ARGS}
# or {group TYPE ARGS STATEMENTS}.
proc liberty::parse {text} {
    set tokens [tokens $text]
    set index 0
    set statements [parse_statements $tokens index]
    if {$index != [llength $tokens]} {
        error "cannot read Liberty: text after the last group"
    }
    if {[llength $statements] != 1 || [lindex $statements 0 0] ne "group"} {
        error "cannot read Liberty: the text is not one group"
    }
    lrange [lindex $statements 0] 1 end
}

proc liberty::expect {tokens indexVariable mark} {
    upvar 1 $indexVariable index
    set token [lindex $tokens $index]
    if {$token ne [list mark $mark]} {
        error "cannot read Liberty: expected \"$mark\" but found \"[lindex $token 1]\""
    }
    incr index
}

proc liberty::parse_statements {tokens indexVariable} {
    upvar 1 $indexVariable index
    set statements {}
    while {$index < [llength $tokens] && [lindex $tokens $index] ne [list mark \}]} {
        lassign [lindex $tokens $index] kind name
        if {$kind ne "word"} {
            error "cannot read Liberty: a statement starts with \"$name\""
        }
        incr index
        lassign [lindex $tokens $index] kind mark
        if {$mark eq ":" && $kind eq "mark"} {
            incr index
            set value {}
            while {$index < [llength $tokens] && [lindex $tokens $index] ne [list mark \;]} {
                lassign [lindex $tokens $index] kind text
                if {$kind eq "mark"} {
                    error "cannot read Liberty: \"$text\" in the value of $name"
                }
                lappend value $text
                incr index
            }
            expect $tokens index ";"
            lappend statements [list attribute $name [join $value " "]]
        } elseif {$mark eq "(" && $kind eq "mark"} {
            incr index
            set arguments {}
            set current {}
            while {[lindex $tokens $index] ne [list mark )]} {
                if {$index >= [llength $tokens]} {
                    error "cannot read Liberty: $name ( is never closed"
                }
                lassign [lindex $tokens $index] kind text
                if {$kind eq "mark" && $text eq ","} {
                    lappend arguments [join $current " "]
                    set current {}
                } elseif {$kind eq "mark"} {
                    error "cannot read Liberty: \"$text\" in the arguments of $name"
                } else {
                    lappend current $text
                }
                incr index
            }
            if {$current ne "" || $arguments ne ""} {
                lappend arguments [join $current " "]
            }
            incr index
            if {[lindex $tokens $index] eq [list mark \{]} {
                incr index
                set body [parse_statements $tokens index]
                expect $tokens index "\}"
                lappend statements [list group $name $arguments $body]
            } else {
                expect $tokens index ";"
                lappend statements [list complex $name $arguments]
            }
        } else {
            error "cannot read Liberty: $name is followed by \"$mark\""
        }
    }
    return $statements
}

# Groups of one type among a group's statements, each as type, arguments
# and statements.
proc liberty::groups {group type} {
    set found {}
    foreach statement [lindex $group 2] {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $type} {
            lappend found [lrange $statement 1 end]
        }
    }
    return $found
}

# The one group of a type whose argument is name.
proc liberty::named {group type name} {
    foreach found [groups $group $type] {
        if {[lindex $found 1] eq [list $name]} {
            return $found
        }
    }
    error "no $type $name in [lindex $group 0] ([join [lindex $group 1] ,])"
}

proc liberty::attribute {group name} {
    foreach statement [lindex $group 2] {
        if {[lindex $statement 0] eq "attribute" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    error "no $name in [lindex $group 0] ([join [lindex $group 1] ,])"
}

proc liberty::complex {group name} {
    foreach statement [lindex $group 2] {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    error "no $name in [lindex $group 0] ([join [lindex $group 1] ,])"
}

# Index and values of a table group as two lists of numbers and a list of
# rows.
proc liberty::table_values {table} {
    set numbers {}
    foreach name {index_1 index_2} {
        set text [lindex [complex $table $name] 0]
        lappend numbers [numbers $text "$name of [lindex $table 0]"]
    }
    set rows {}
    foreach text [complex $table values] {
        set values [numbers $text "values of [lindex $table 0]"]
        if {[llength $values] != [llength [lindex $numbers 1]]} {
            error "a row of [lindex $table 0] has [llength $values] values for [llength [lindex $numbers 1]] loads"
        }
        lappend rows $values
    }
    if {[llength $rows] != [llength [lindex $numbers 0]]} {
        error "[lindex $table 0] has [llength $rows] rows for [llength [lindex $numbers 0]] slews"
    }
    list {*}$numbers $rows
}

proc liberty::numbers {text what} {
    set values {}
    foreach item [split $text ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "cannot read a number in $what: $item"
        }
        lappend values $item
    }
    return $values
}

# Value of a table at one slew and load, by linear interpolation along each
# index. A point outside the index fails.
proc liberty::lookup {table slew load} {
    lassign [table_values $table] slews loads rows
    lassign [bracket $slews $slew] row1 row2 rowShare
    lassign [bracket $loads $load] column1 column2 columnShare
    set value 0.0
    foreach row [list $row1 $row2] rowWeight [list [expr {1 - $rowShare}] $rowShare] {
        foreach column [list $column1 $column2] columnWeight [list [expr {1 - $columnShare}] $columnShare] {
            set value [expr {$value + $rowWeight * $columnWeight * [lindex $rows $row $column]}]
        }
    }
    return $value
}

proc liberty::bracket {index value} {
    set last [expr {[llength $index] - 1}]
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        error "$value lies outside the index [join $index {, }]"
    }
    for {set position 0} {$position < $last} {incr position} {
        set low [lindex $index $position]
        set high [lindex $index $position+1]
        if {$value <= $high} {
            return [list $position [expr {$position + 1}] [expr {($value - $low) / double($high - $low)}]]
        }
    }
    list $last $last 0.0
}

# RESULTS

proc liberty::results {corner cells} {
    variable root
    set results {}
    set versions {}
    foreach cell $cells {
        set folder [characterise::folder $corner $cell]
        set limit [characterise::read_result [file join $folder max_capacitance.tcl] "max_capacitance of $cell at $corner"]
        set leakage [characterise::read_result [file join $folder leakage.tcl] "leakage of $cell at $corner"]
        set inputs [dict get $leakage inputs]
        dict set results $cell inputs $inputs
        dict set results $cell max_capacitance $limit
        dict set results $cell leakage $leakage
        dict set results $cell area [area $cell [file join $root build lef $cell.lef]]
        lappend versions [dict get $leakage version]
        set clock [cells::clock $cell]
        foreach pin $inputs {
            set arc [characterise::read_result [file join $folder arcs_$pin.tcl] "arcs of pin $pin of $cell at $corner"]
            if {[dict get $arc max_capacitance] != [dict get $limit max_capacitance]} {
                error "arcs of pin $pin of $cell were taken for another max_capacitance"
            }
            dict set results $cell arcs $pin $arc
            lappend versions [dict get $arc version]
            if {$clock ne "" && $pin ne $clock} {
                dict set results $cell constraints $pin [characterise::read_result \
                    [file join $folder constraints_$pin.tcl] "constraints of pin $pin of $cell at $corner"]
            }
        }
        if {$clock ne ""} {
            dict set results $cell pulse [characterise::read_result [file join $folder pulse.tcl] \
                "pulse widths of $cell at $corner"]
        }
    }
    set versions [lsort -unique $versions]
    if {[llength $versions] != 1} {
        error "results come from more than one ngspice: $versions"
    }
    list $results [lindex $versions 0]
}

proc liberty::main {arguments} {
    variable root
    lassign $arguments corner
    corners::get $corner
    set cells [lrange $arguments 1 end]
    if {$cells eq ""} {
        error "usage: liberty.tcl CORNER CELL ..."
    }
    lassign [results $corner $cells] results version
    set path [file join $root build lib unstak_$corner.lib]
    ngspice::write_file $path [library $corner $cells $results $version]\n
    puts "liberty: wrote $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {liberty::main $argv} message]} {
        puts stderr "liberty: $message"
        exit 1
    }
}

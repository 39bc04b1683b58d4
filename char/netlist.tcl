package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval netlist {}

# PORTS

proc netlist::ports {text cell} {
    foreach line [ngspice::logical_lines $text] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> ports]} {
            return [split [regsub -all {\s+} [string trim $ports] " "] " "]
        }
    }
    error "no subcircuit $cell"
}

# DEVICES

proc netlist::subcircuits {text} {
    set subcircuits {}
    set current {}
    foreach line [ngspice::logical_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt"} {
            set current [string tolower [lindex $fields 1]]
            dict set subcircuits $current {}
        } elseif {$keyword eq ".ends"} {
            set current {}
        } elseif {$current ne "" && [string index $keyword 0] ne "."} {
            dict lappend subcircuits $current $line
        }
    }
    return $subcircuits
}

proc netlist::element_line {text name} {
    set matches {}
    dict for {subcircuit lines} [subcircuits $text] {
        foreach line $lines {
            if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $name]} {
                lappend matches $line
            }
        }
    }
    if {[llength $matches] == 0} {
        error "device $name not found in the netlist"
    }
    if {[llength $matches] > 1} {
        error "device $name appears [llength $matches] times in the netlist"
    }
    lindex $matches 0
}

# nodes, model and parameters
proc netlist::instance_fields {line} {
    set fields [regexp -all -inline {\S+} $line]
    set positional {}
    set parameters {}
    foreach field $fields {
        if {[regexp {^(\w+)=(.*)$} $field -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters]} {
            error "cannot parse instance line: $line"
        } else {
            lappend positional $field
        }
    }
    if {[llength $positional] < 3} {
        error "cannot parse instance line: $line"
    }
    list [lrange $positional 1 end-1] [lindex $positional end] $parameters
}

proc netlist::mos_size {line} {
    set name [lindex [regexp -all -inline {\S+} $line] 0]
    lassign [instance_fields $line] nodes model parameters
    set size [dict create model $model]
    foreach key {w l ng m} {
        if {![dict exists $parameters $key]} {
            error "device $name has no $key"
        }
        set text [dict get $parameters $key]
        if {[catch {ngspice::value $text} value] || $value <= 0} {
            error "cannot parse $key of device $name: $text"
        }
        dict set size $key $value
    }
    return $size
}

# Transistors of the top cell with their paths. A transistor is an X line
# whose model is no subcircuit of the netlist, or an M line.
proc netlist::flat_devices {text top} {
    set subcircuits [subcircuits $text]
    if {![dict exists $subcircuits [string tolower $top]]} {
        error "subcircuit $top not found in the netlist"
    }
    flatten $subcircuits [string tolower $top] {} 0
}

proc netlist::flatten {subcircuits name path depth} {
    if {$depth > 8} {
        error "subcircuits nest too deep at $path"
    }
    set devices {}
    foreach line [dict get $subcircuits $name] {
        set instance [lindex [regexp -all -inline {\S+} $line] 0]
        set kind [string tolower [string index $instance 0]]
        if {$kind eq "c" || $kind eq "r" || $kind eq "v"} {
            continue
        }
        if {$kind ne "x" && $kind ne "m"} {
            error "unexpected element in $name: $line"
        }
        lassign [instance_fields $line] nodes model parameters
        set lower [string tolower $model]
        if {$kind eq "x" && [dict exists $subcircuits $lower]} {
            lappend devices {*}[flatten $subcircuits $lower $path$instance. [expr {$depth + 1}]]
        } else {
            lappend devices [list $path$instance [mos_size $line]]
        }
    }
    return $devices
}

# Only one raw line is rewritten, so a continued device line is refused.
proc netlist::raw_line_index {lines name} {
    set found {}
    set index 0
    foreach line $lines {
        if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $name]} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] == 0} {
        error "device $name not found in the netlist"
    }
    if {[llength $found] > 1} {
        error "device $name appears [llength $found] times in the netlist"
    }
    set index [lindex $found 0]
    if {[string index [string trimleft [lindex $lines [expr {$index + 1}]]] 0] eq "+"} {
        error "device $name continues over several lines and cannot be rewritten"
    }
    return $index
}

proc netlist::resize {text name size} {
    set lines [split $text \n]
    set index [raw_line_index $lines $name]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    foreach key {w l ng m} {
        set position [lsearch -regexp -nocase $fields "^$key="]
        if {$position < 0} {
            error "device $name has no $key"
        }
        lset fields $position $key=[format %.6g [dict get $size $key]]
    }
    lset lines $index [join $fields]
    join $lines \n
}

# CAPACITORS

# Every capacitor line with its value in fF, the value rewritten by command,
# which takes the number and returns the new value's text. A capacitor line
# without a value in fF fails, and so does a netlist without one.
proc netlist::map_capacitors {text command} {
    set count 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(C\S*\s+\S+\s+\S+\s+)([0-9.]+(?:e-?[0-9]+)?)f(\s.*)?$} $line -> head value tail]} {
            set line "$head[{*}$command $value]$tail"
            incr count
        } elseif {[regexp -nocase {^C} $line]} {
            error "cannot scale capacitor line: $line"
        }
        lappend lines $line
    }
    if {!$count} {
        error "no capacitor to scale in the netlist"
    }
    join $lines \n
}

# FLATTENING

# One subcircuit with the top cell's ports, in the form of an extraction:
# nets below the top named by their instance path joined with "_"
# (xcore_xbranch_a_PLATE), transistors renumbered X0, X1, ..., and every
# capacitor, its value times its m, a line "Cw<n> NET1 NET2 <farads>".
proc netlist::flat_text {text top} {
    set subcircuits [subcircuits $text]
    set headers {}
    foreach line [ngspice::logical_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt]} {
            dict set headers [string tolower [lindex $fields 1]] [lrange $fields 2 end]
        }
    }
    set key [string tolower $top]
    if {![dict exists $subcircuits $key]} {
        error "subcircuit $top not found in the netlist"
    }
    set ports [dict get $headers $key]
    set nets {}
    foreach port $ports {
        dict set nets [string tolower $port] $port
    }
    lassign [flat_lines $subcircuits $headers $key {} $nets 0] devices capacitors
    set lines [list "* $top, flattened from its schematic netlist" ".subckt $top [join $ports]"]
    set index 0
    foreach device $devices {
        lassign $device kind fields
        lappend lines [join [concat [list [string toupper $kind]$index] $fields]]
        incr index
    }
    set index 0
    foreach capacitor $capacitors {
        lassign $capacitor first second farads
        lappend lines "Cw$index $first $second [format %.6g $farads]"
        incr index
    }
    lappend lines ".ends $top"
    return [join $lines \n]\n
}

# nets maps each formal port, in lower case, to the net of the flat text
proc netlist::flat_lines {subcircuits headers name path nets depth} {
    if {$depth > 8} {
        error "subcircuits nest too deep at $path"
    }
    set devices {}
    set capacitors {}
    foreach line [dict get $subcircuits $name] {
        set fields [regexp -all -inline {\S+} $line]
        set instance [lindex $fields 0]
        set kind [string tolower [string index $instance 0]]
        if {$kind eq "c"} {
            lassign [capacitor_fields $line] first second farads
            lappend capacitors [list [flat_net $nets $path $first] [flat_net $nets $path $second] $farads]
            continue
        }
        if {$kind ne "x" && $kind ne "m"} {
            error "cannot flatten element of $name: $line"
        }
        lassign [instance_fields $line] nodes model
        set mapped [lmap node $nodes {flat_net $nets $path $node}]
        set lower [string tolower $model]
        if {$kind eq "x" && [dict exists $subcircuits $lower]} {
            set formal [dict get $headers $lower]
            if {[llength $formal] != [llength $mapped]} {
                error "$instance connects [llength $mapped] nets to the [llength $formal] ports of $model"
            }
            set inner {}
            foreach port $formal net $mapped {
                dict set inner [string tolower $port] $net
            }
            lassign [flat_lines $subcircuits $headers $lower $path${instance}_ $inner [expr {$depth + 1}]] \
                below belowCapacitors
            lappend devices {*}$below
            lappend capacitors {*}$belowCapacitors
        } else {
            lappend devices [list $kind [concat $mapped [lrange $fields [expr {[llength $nodes] + 1}] end]]]
        }
    }
    list $devices $capacitors
}

# Node 0 is global; every other net is a port or local to its instance.
proc netlist::flat_net {nets path net} {
    if {$net eq "0"} {
        return 0
    }
    set key [string tolower $net]
    if {[dict exists $nets $key]} {
        return [dict get $nets $key]
    }
    return $path$net
}

# both nodes and the value in farads, times m
proc netlist::capacitor_fields {line} {
    set fields [regexp -all -inline {\S+} $line]
    set name [lindex $fields 0]
    if {[llength $fields] < 4 || [string match *=* [lindex $fields 3]]} {
        error "capacitor $name has no value"
    }
    if {[catch {ngspice::value [lindex $fields 3]} value] || $value <= 0} {
        error "cannot parse the value of capacitor $name: [lindex $fields 3]"
    }
    foreach field [lrange $fields 4 end] {
        if {![regexp -nocase {^m=(.*)$} $field -> text]} {
            error "cannot parse capacitor line: $line"
        }
        if {[catch {ngspice::value $text} multiplier] || $multiplier <= 0} {
            error "cannot parse m of capacitor $name: $text"
        }
        set value [expr {$value * $multiplier}]
    }
    list [lindex $fields 1] [lindex $fields 2] $value
}

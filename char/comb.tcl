package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval comb {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell UNSTAK_COMB_PROBE
    variable netlist [file join $root build extracted $cell.spice]
    variable plan [file join $root build comb $cell.plan]
    variable nets {BRANCH CL}
    variable tolerance 0.20

    # Magic's tech file gives no permittivity. 4.1 is the ER of the oxide
    # around Metal1 and Metal2 (ox1, ox2) in the kit's
    # libs.tech/parasitics/itf/sg13g2_typ.itf.
    variable relativePermittivity 4.1
    variable vacuumPermittivity 8.8541878e-18 ;# F/um

    # Magic layer name and the CIF layer whose render line holds its height
    variable layers {metal1 MET1 metal2 MET2}

    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

# FILES


proc comb::read_plan {path} {
    set plan [ngspice::read_file $path "comb plan"]
    if {[catch {dict size $plan}]} {
        error "comb plan $path is not a dict"
    }
    foreach key {bbox fingers run end_gap metal1 metal2 overlap_area} {
        if {![dict exists $plan $key]} {
            error "comb plan $path has no $key"
        }
    }
    return $plan
}

# NETLIST



# Sum of every capacitor between the two nets, in F. SPICE names are case
# blind, and either net may come first.
proc comb::coupling {text first second} {
    set wanted [lsort [list [string tolower $first] [string tolower $second]]]
    set total 0.0
    set found 0
    foreach line [ngspice::logical_lines $text] {
        if {[string tolower [string index $line 0]] ne "c"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            error "cannot parse capacitor line: $line"
        }
        lassign $fields - plus minus valueText
        if {[catch {ngspice::value $valueText} value]} {
            error "cannot parse capacitor line: $line"
        }
        if {[lsort [list [string tolower $plus] [string tolower $minus]]] eq $wanted} {
            set total [expr {$total + $value}]
            incr found
        }
    }
    if {$found == 0} {
        error "no capacitor between $first and $second in the extracted netlist"
    }
    if {$total <= 0} {
        error "capacitance between $first and $second is not positive: $total"
    }
    return $total
}

# TECH FILE

# Text of a Magic tech file with its include lines replaced by the files
# they name, looked up next to the including file.
proc comb::tech_text {path {depth 0}} {
    if {$depth > 8} {
        error "tech file includes nest too deep at $path"
    }
    set text [ngspice::read_file $path "tech file"]
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*include\s+(\S+)\s*$} $line -> name]} {
            set included [file join [file dirname $path] $name]
            if {![file isfile $included] && [file isfile $included.tech]} {
                set included $included.tech
            }
            lappend out [tech_text $included [expr {$depth + 1}]]
        } else {
            lappend out $line
        }
    }
    return [join $out \n]
}

# Lines of the first style in the cifoutput section, the style that Magic
# writes GDS with.
proc comb::output_style {text} {
    set inside 0
    set styles 0
    set lines {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {!$inside} {
            if {$trimmed eq "cifoutput"} {
                set inside 1
            }
            continue
        }
        if {$trimmed eq "end"} {
            break
        }
        if {[regexp {^style\s} $trimmed]} {
            incr styles
            continue
        }
        if {$styles == 1} {
            lappend lines $trimmed
        }
    }
    if {!$inside} {
        error "tech file has no cifoutput section"
    }
    if {$styles == 0} {
        error "cifoutput section of the tech file has no style"
    }
    return $lines
}

# Height of the bottom face and thickness of each metal, in um, from the
# render lines of the output style.
proc comb::layer_stack {text} {
    variable layers
    variable number
    set style [output_style $text]
    set stack {}
    foreach {layer cifLayer} $layers {
        set found 0
        foreach line $style {
            set fields [regexp -all -inline {\S+} $line]
            if {[lindex $fields 0] ne "render" || [lindex $fields 1] ne $cifLayer} {
                continue
            }
            lassign $fields - - - height thickness
            if {[llength $fields] != 5
                || ![regexp "^$number\$" $height] || ![regexp "^$number\$" $thickness]} {
                error "cannot parse render line: $line"
            }
            if {$thickness <= 0} {
                error "render line gives $cifLayer no thickness: $line"
            }
            dict set stack $layer [dict create height [expr {double($height)}] thickness [expr {double($thickness)}]]
            set found 1
            break
        }
        if {!$found} {
            error "cifoutput section of the tech file has no render line for $cifLayer"
        }
    }
    return $stack
}

# HAND VALUE

# Parallel plates only, in F: the sidewalls across every finger gap and
# between every finger tip and the opposite spine on each layer, and the
# Metal1 to Metal2 overlap when the plan has one.
proc comb::hand_value {plan stack} {
    variable relativePermittivity
    variable vacuumPermittivity
    set permittivity [expr {$relativePermittivity * $vacuumPermittivity}]
    set run [dict get $plan run]
    set endGap [dict get $plan end_gap]

    set total 0.0
    foreach layer {metal1 metal2} {
        set fingers [dict get $plan $layer]
        set thickness [dict get $stack $layer thickness]
        set sides [expr {[dict get $fingers gaps] * $run / [dict get $fingers space]}]
        set tips [expr {[dict get $fingers tips] * [dict get $fingers width] / $endGap}]
        set total [expr {$total + $permittivity * $thickness * ($sides + $tips)}]
    }

    set area [dict get $plan overlap_area]
    if {$area > 0} {
        set top1 [expr {[dict get $stack metal1 height] + [dict get $stack metal1 thickness]}]
        set distance [expr {[dict get $stack metal2 height] - $top1}]
        if {$distance <= 0} {
            error "Metal2 does not sit above Metal1 in the tech file: distance $distance um"
        }
        set total [expr {$total + $permittivity * $area / $distance}]
    }
    return $total
}

# VERDICT

proc comb::ratio {extracted hand} {
    expr {$extracted / $hand}
}

proc comb::verdict {extracted hand tolerance} {
    set ratio [ratio $extracted $hand]
    expr {abs($ratio - 1.0) <= $tolerance + 1e-12 ? "PASS" : "FAIL"}
}

proc comb::area {plan} {
    lassign [dict get $plan bbox] x1 y1 x2 y2
    expr {($x2 - $x1) * ($y2 - $y1)}
}

# fF per um2 of the bounding box
proc comb::density {capacitance plan} {
    expr {$capacitance * 1e15 / [area $plan]}
}

proc comb::femtofarads {farads} {
    format %.3f [expr {$farads * 1e15}]
}

# MAIN

proc comb::main {} {
    variable cell
    variable netlist
    variable plan
    variable nets
    variable tolerance

    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]

    set comb [read_plan $plan]
    set extracted [coupling [ngspice::read_file $netlist "extracted netlist (make it with: make comb)"] {*}$nets]
    set stack [layer_stack [tech_text $tech]]
    set hand [hand_value $comb $stack]
    set result [verdict $extracted $hand $tolerance]

    puts "comb: $cell, [dict get $comb fingers] fingers, stacking [dict get $comb stacking],\
        [format %.2f [area $comb]] um2"
    puts "comb: extracted [femtofarads $extracted] fF, hand [femtofarads $hand] fF,\
        ratio [format %.3f [ratio $extracted $hand]]"
    puts "comb: density [format %.3f [density $extracted $comb]] fF/um2 extracted,\
        [format %.3f [density $hand $comb]] fF/um2 by the parallel plates"
    if {$result ne "PASS"} {
        puts "comb: FAIL, the extracted value is not within [expr {round($tolerance * 100)}]% of the hand value"
        return 1
    }
    puts "comb: PASS"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {comb::main} status]} {
        puts stderr "comb: $status"
        exit 2
    }
    exit $status
}

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] comb.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval cacomb {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell UNSTAK_NAND8_CA_X1
    variable probe UNSTAK_COMB_PROBE
    variable probeNets {BRANCH CL}
    variable tolerance 0.10

    # A plate's coupling to a sense node that none of its combs names must
    # stay under this share of the hand sum of its combs. The sense nodes are
    # the top nets of the combs other than the supplies.
    variable strayShare 0.10
    variable supplies {VDD VSS}

    # Combs that fail on the cell as drawn, because their plate's wiring
    # couples to the comb's top net beside the comb. The hand sum holds the
    # comb alone, and no plate's wiring serves as a baseline to subtract.
    variable knownMisses {xcore.Chigh_dummy}
}

proc cacomb::default_inputs {} {
    variable root
    variable cell
    variable probe
    dict create \
        netlist [file join $root build ca_names $cell.spice] \
        plan [file join $root build comb $cell.plan] \
        schematic [file join $root build sch $cell.spice] \
        tech {} \
        probe_netlist [file join $root build extracted $probe.spice] \
        probe_plan [file join $root build comb $probe.plan] \
        report [file join $root reports ca_combs.md]
}

# INPUTS

# Comb lines of a plan file, each a dict of its line number, capacitor,
# bottom and top net, designed value in fF and plan
proc cacomb::read_plan {text} {
    set combs {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 6 || [lindex $line 0] ne "comb"} {
            error "cannot parse comb plan line $number: $line"
        }
        lassign $line - capacitor bottom top designed plan
        if {![regexp "^$comb::number\$" $designed] || $designed <= 0} {
            error "comb plan line $number gives the designed value of $capacitor as '$designed'"
        }
        if {[string equal -nocase $bottom $top]} {
            error "comb plan line $number joins $bottom to itself"
        }
        if {[catch {dict size $plan}]} {
            error "comb plan line $number holds no plan dict for $capacitor"
        }
        lappend combs [dict create line $number capacitor $capacitor bottom $bottom top $top \
            designed [expr {double($designed)}] plan $plan]
    }
    if {[llength $combs] == 0} {
        error "comb plan holds no comb line"
    }
    return $combs
}

# Capacitors of the simulation schematic below the top cell, each with its
# path (xcore.Chigh), its nets as the flat extracted netlist names them
# (xcore_HIGH_PLATE) and its value in fF
proc cacomb::schematic_capacitors {text top} {
    set subcircuits [netlist::subcircuits $text]
    if {![dict exists $subcircuits [string tolower $top]]} {
        error "subcircuit $top not found in the simulation schematic"
    }
    set nets {}
    foreach port [netlist::ports $text $top] {
        dict set nets [string tolower $port] $port
    }
    set capacitors [capacitors_below $text $subcircuits [string tolower $top] {} {} $nets 0]
    if {[llength $capacitors] == 0} {
        error "simulation schematic of $top holds no capacitor"
    }
    return $capacitors
}

# nets maps each port of the subcircuit, in lower case, to its flat net
proc cacomb::capacitors_below {text subcircuits name path prefix nets depth} {
    if {$depth > 8} {
        error "subcircuits nest too deep at $path"
    }
    set capacitors {}
    foreach line [dict get $subcircuits $name] {
        set instance [lindex [regexp -all -inline {\S+} $line] 0]
        switch -- [string tolower [string index $instance 0]] {
            c {
                lassign [netlist::instance_fields $line] nodes valueText parameters
                if {[llength $nodes] != 2 || [catch {ngspice::value $valueText} value]} {
                    error "cannot parse schematic capacitor line: $line"
                }
                if {[dict exists $parameters m]} {
                    set value [expr {$value * [ngspice::value [dict get $parameters m]]}]
                }
                lappend capacitors [dict create path $path$instance \
                    nets [lmap node $nodes {flat_net $nets $prefix $node}] value [expr {$value * 1e15}]]
            }
            x {
                lassign [netlist::instance_fields $line] nodes model
                if {![dict exists $subcircuits [string tolower $model]]} {
                    continue
                }
                set ports [netlist::ports $text $model]
                if {[llength $ports] != [llength $nodes]} {
                    error "instance $path$instance gives [llength $nodes] nets to the [llength $ports] ports of $model"
                }
                set inner {}
                foreach port $ports node $nodes {
                    dict set inner [string tolower $port] [flat_net $nets $prefix $node]
                }
                lappend capacitors {*}[capacitors_below $text $subcircuits [string tolower $model] \
                    $path$instance. $prefix${instance}_ $inner [expr {$depth + 1}]]
            }
        }
    }
    return $capacitors
}

proc cacomb::flat_net {nets prefix node} {
    if {[dict exists $nets [string tolower $node]]} {
        return [dict get $nets [string tolower $node]]
    }
    if {$node eq "0"} {
        return 0
    }
    return $prefix$node
}

# Capacitor table of the cell's subcircuit, which must be closed
proc cacomb::extracted_table {text cell} {
    set state before
    foreach line [ngspice::logical_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$state eq "before" && $keyword eq ".subckt" && [string equal -nocase [lindex $fields 1] $cell]} {
            set state inside
        } elseif {$state eq "inside" && $keyword eq ".ends"} {
            set state closed
        } elseif {$state eq "inside" && $keyword eq ".subckt"} {
            break
        }
    }
    if {$state eq "before"} {
        error "extracted netlist holds no subcircuit $cell"
    }
    if {$state ne "closed"} {
        error "subcircuit $cell of the extracted netlist has no .ends"
    }
    comb::capacitor_table $text
}

# CHECK

# Two nets for comparison, with the supplies taken as one net so that a
# dummy comb may end on either
proc cacomb::net_pair {first second} {
    variable supplies
    lmap net [comb::pair $first $second] {
        expr {[lsearch -exact -nocase $supplies $net] >= 0 ? "supply" : $net}
    }
}

proc cacomb::calibrate {inputs coefficients} {
    variable probe
    variable probeNets
    variable tolerance
    if {![file isfile [dict get $inputs probe_plan]]} {
        error "comb plan of $probe not found: [dict get $inputs probe_plan]"
    }
    set plan [comb::read_plan [dict get $inputs probe_plan]]
    set netlist [ngspice::read_file [dict get $inputs probe_netlist] "extracted netlist of $probe"]
    set extracted [comb::coupling $netlist {*}$probeNets]
    set terms [comb::magic_terms $plan $coefficients]
    set hand [comb::magic_value $plan $coefficients]
    dict create cell $probe nets $probeNets terms $terms hand $hand extracted $extracted \
        ratio [comb::ratio $extracted $hand] verdict [comb::verdict $extracted $hand $tolerance]
}

# Combs that share a spine, such as a dummy comb and the half comb beside
# it, each draw their own Metal2 on it, so the spine carries the higher of
# the two. A plan without two spine lengths is left for the hand sum to
# reject.
proc cacomb::shared_spines {combs} {
    set number $::comb::number
    set tops {}
    set spines {}
    foreach comb $combs {
        set plan [dict get $comb plan]
        set lengths {}
        if {[dict exists $plan spine_metal2]} {
            set lengths [dict get $plan spine_metal2]
        }
        if {[llength $lengths] != 2 || [lsearch -not -regexp $lengths "^$number\$"] >= 0} {
            lappend spines {}
            continue
        }
        set boxes {}
        if {[dict exists $plan nets] && ![catch {dict size [dict get $plan nets]} count] && $count == 2} {
            dict for {net box} [dict get $plan nets] {
                if {[llength $box] == 4 && [lsearch -not -regexp $box "^$number\$"] < 0} {
                    lappend boxes [list [string tolower $net] {*}[lmap value $box {format %.3f $value}]]
                }
            }
        }
        if {[llength $boxes] != 2} {
            error "comb [dict get $comb capacitor]: the plan gives no box for each of its two spines"
        }
        set boxes [lsort -real -index 1 $boxes]
        foreach box $boxes length $lengths {
            set top [expr {[lindex $box 2] + $length}]
            if {![dict exists $tops $box] || $top > [dict get $tops $box]} {
                dict set tops $box $top
            }
        }
        lappend spines $boxes
    }
    lmap comb $combs boxes $spines {
        if {[llength $boxes]} {
            dict set comb plan spine_metal2 [lmap box $boxes {
                format %.3f [expr {[dict get $tops $box] - [lindex $box 2]}]
            }]
        }
        set comb
    }
}

proc cacomb::load {inputs} {
    variable cell
    set coefficients [comb::magic_coefficients [comb::tech_text [dict get $inputs tech]]]
    dict create \
        coefficients $coefficients \
        combs [read_plan [ngspice::read_file [dict get $inputs plan] "comb plan"]] \
        capacitors [schematic_capacitors [ngspice::read_file [dict get $inputs schematic] "simulation schematic"] $cell] \
        table [extracted_table [ngspice::read_file [dict get $inputs netlist] "extracted netlist"] $cell] \
        probe [calibrate $inputs $coefficients]
}

proc cacomb::probe_faults {probe} {
    if {[dict get $probe verdict] eq "PASS"} {
        return {}
    }
    list "the hand sum of [dict get $probe cell] is [format %.3f [dict get $probe ratio]] times off its extraction"
}

proc cacomb::plan_faults {combs capacitors} {
    set faults {}
    foreach capacitor $capacitors {
        set path [dict get $capacitor path]
        set lines [lmap comb $combs {
            if {![string equal -nocase [dict get $comb capacitor] $path]} continue
            dict get $comb line
        }]
        if {[llength $lines] == 0} {
            lappend faults "schematic capacitor $path has no comb line"
        } elseif {[llength $lines] > 1} {
            lappend faults "schematic capacitor $path has comb lines [join $lines {, }]"
        }
    }
    foreach comb $combs {
        set name [dict get $comb capacitor]
        set found [lsearch -inline -exact -nocase -index 1 $capacitors $name]
        if {$found eq ""} {
            lappend faults "comb line [dict get $comb line] names $name, which is no capacitor of the schematic"
            continue
        }
        if {[net_pair [dict get $comb bottom] [dict get $comb top]] ne [net_pair {*}[dict get $found nets]]} {
            lappend faults "comb $name joins [dict get $comb bottom] and [dict get $comb top],\
                but the schematic capacitor joins [join [dict get $found nets] { and }]"
        }
        set value [dict get $found value]
        if {abs([dict get $comb designed] - $value) > 1e-6 * $value} {
            lappend faults "comb $name is designed for [dict get $comb designed] fF, but the schematic has [format %g $value] fF"
        }
    }
    return $faults
}

# Nets that some capacitor of the extracted table names, in lower case
proc cacomb::known_nets {table} {
    set known {}
    foreach key [dict keys $table] {
        dict set known [lindex $key 0] 1
        dict set known [lindex $key 1] 1
    }
    return $known
}

# Each comb with its hand sum, the trunk's part of it, extraction, ratio and
# fault, empty when it passes
proc cacomb::comb_rows {combs table coefficients} {
    variable tolerance
    set known [known_nets $table]
    lmap comb [shared_spines $combs] {
        set name [dict get $comb capacitor]
        if {[catch {comb::magic_terms [dict get $comb plan] $coefficients} terms]} {
            error "comb $name: $terms"
        }
        set hand 0.0
        set trunk 0.0
        dict for {term value} $terms {
            set hand [expr {$hand + $value}]
            if {[string match trunk_* $term]} {
                set trunk [expr {$trunk + $value}]
            }
        }
        set extracted [comb::table_coupling $table [dict get $comb bottom] [dict get $comb top]]
        set ratio [comb::ratio $extracted $hand]
        set absent [lmap net [list [dict get $comb bottom] [dict get $comb top]] {
            if {[dict exists $known [string tolower $net]]} continue
            set net
        }]
        set fault {}
        if {[llength $absent]} {
            set fault "comb $name: the extracted netlist has no capacitor on [join $absent { or }] (missing branch)"
        } elseif {$extracted <= 0} {
            set fault "comb $name has no capacitor between [dict get $comb bottom]\
                and [dict get $comb top] (missing branch)"
        } elseif {[comb::verdict $extracted $hand $tolerance] ne "PASS"} {
            set fault "comb $name extracts [format %.3f $ratio] times its hand sum"
        }
        dict merge $comb [dict create hand $hand trunk $trunk extracted $extracted ratio $ratio fault $fault]
    }
}

# Coupling of each plate to every sense node that none of its combs names,
# with its limit and fault
proc cacomb::stray_rows {rows table} {
    variable strayShare
    variable supplies
    set known [known_nets $table]
    set sense {}
    set plates {}
    foreach row $rows {
        set top [dict get $row top]
        if {[lsearch -exact -nocase $supplies $top] < 0 && [lsearch -exact -nocase $sense $top] < 0} {
            lappend sense $top
        }
        set plate [string tolower [dict get $row bottom]]
        if {![dict exists $plates $plate]} {
            dict set plates $plate [dict create name [dict get $row bottom] tops {} hand 0.0]
        }
        dict set plates $plate tops [linsert [dict get $plates $plate tops] end [string tolower $top]]
        dict set plates $plate hand [expr {[dict get $plates $plate hand] + [dict get $row hand]}]
    }
    set strays {}
    dict for {plate entry} $plates {
        foreach node $sense {
            if {[string tolower $node] in [dict get $entry tops]} {
                continue
            }
            # A plate that the extraction does not hold has failed as a
            # missing branch already, and its coupling is unknown.
            set stray {}
            if {[dict exists $known $plate]} {
                set stray [comb::table_coupling $table $plate $node]
            }
            set limit [expr {$strayShare * [dict get $entry hand]}]
            set fault {}
            if {$stray ne "" && $stray > $limit} {
                set fault "[dict get $entry name] couples [comb::femtofarads $stray] fF to $node,\
                    more than [expr {round($strayShare * 100)}]% of the hand sum of its combs"
            }
            lappend strays [dict create plate [dict get $entry name] node $node stray $stray limit $limit fault $fault]
        }
    }
    return $strays
}

proc cacomb::check {inputs} {
    set loaded [load $inputs]
    set probe [dict get $loaded probe]
    set planFaults [plan_faults [dict get $loaded combs] [dict get $loaded capacitors]]
    set rows [comb_rows [dict get $loaded combs] [dict get $loaded table] [dict get $loaded coefficients]]
    set strays [stray_rows $rows [dict get $loaded table]]

    set faults [concat [probe_faults $probe] $planFaults]
    foreach entry [concat $rows $strays] {
        if {[dict get $entry fault] ne ""} {
            lappend faults [dict get $entry fault]
        }
    }
    dict create coefficients [dict get $loaded coefficients] probe $probe rows $rows strays $strays \
        plan_faults $planFaults faults $faults verdict [expr {[llength $faults] ? "FAIL" : "PASS"}]
}

# OUTPUT

proc cacomb::print {result} {
    set probe [dict get $result probe]
    puts [format "ca_comb: %-24s %-24s %-12s %8s %8s %8s %9s %6s" capacitor "bottom net" "top net" \
        designed trunk hand extracted ratio]
    foreach row [dict get $result rows] {
        puts [format "ca_comb: %-24s %-24s %-12s %8.3f %8s %8s %9s %6.3f" [dict get $row capacitor] \
            [dict get $row bottom] [dict get $row top] [dict get $row designed] [comb::femtofarads [dict get $row trunk]] \
            [comb::femtofarads [dict get $row hand]] [comb::femtofarads [dict get $row extracted]] [dict get $row ratio]]
    }
    foreach stray [dict get $result strays] {
        puts "ca_comb: stray [dict get $stray plate] to [dict get $stray node] [stray_text $stray],\
            limit [comb::femtofarads [dict get $stray limit]] fF"
    }
    puts "ca_comb: probe [dict get $probe cell] hand [comb::femtofarads [dict get $probe hand]] fF,\
        extracted [comb::femtofarads [dict get $probe extracted]] fF, ratio [format %.4f [dict get $probe ratio]]"
    foreach fault [dict get $result faults] {
        puts "ca_comb: $fault"
    }
    puts "ca_comb: [dict get $result verdict]"
}

# Failing rows that are known misses
proc cacomb::known_misses {result} {
    variable knownMisses
    lmap row [dict get $result rows] {
        if {[dict get $row fault] eq "" || [lsearch -exact -nocase $knownMisses [dict get $row capacitor]] < 0} {
            continue
        }
        set row
    }
}

proc cacomb::stray_text {stray} {
    if {[dict get $stray stray] eq ""} {
        return "no net"
    }
    return "[comb::femtofarads [dict get $stray stray]] fF"
}

proc cacomb::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""
        && [string first [file normalize $::env(PDK_ROOT)]/ $path] == 0} {
        return "\$PDK_ROOT/[string range $path [string length [file normalize $::env(PDK_ROOT)]/] end]"
    }
    return $path
}

proc cacomb::report_text {inputs result} {
    variable cell
    variable tolerance
    variable strayShare
    set coefficients [dict get $result coefficients]
    set probe [dict get $result probe]
    set percent [expr {round($tolerance * 100)}]

    lappend out "Generated by char/ca_comb.tcl from [shown [dict get $inputs netlist]],\
        [shown [dict get $inputs plan]], [shown [dict get $inputs schematic]], the probe's\
        [shown [dict get $inputs probe_plan]] and [shown [dict get $inputs probe_netlist]], and the extract\
        section of [shown [dict get $inputs tech]]. Edit those files, not this one."
    lappend out "" "# Comb couplings of $cell" ""
    lappend out "LVS cannot see the combs, so this check proves them on the extracted netlist.\
        The extracted value of a comb is the sum of every capacitor between its two nets. Its hand sum\
        adds Magic's own terms over the geometry of the comb's plan: the sidewalls across the finger gaps,\
        from each tip to the opposite spine and from spine to spine between the fingers,\
        Metal2 over Metal1 of the other net, and the fringe of Metal2 edges onto Metal1 of the other net.\
        Where a spine has no Metal2, the edges that face it couple to nothing on Metal2 and their fringe\
        runs on over its Metal1. Two combs that share a spine both draw Metal2 on it, so the spine carries\
        the higher of the two. A comb passes when its extracted value lies within $percent% of its hand sum." ""
    lappend out "Where the Metal2 trunk above a comb carries the comb's own sense node, the hand sum also adds\
        the trunk's terms to the plate as Magic finds them: the sidewall to the plate's Metal2 below, the\
        fringe of the trunk and of the spine's riser onto the plate's Metal1, and the fringe of the plate's top\
        Metal1 edge onto the trunk. A trunk piece on the other sense node adds nothing, and the Metal3 trunk and\
        its risers are left out." ""
    lappend out "The coefficients come from extract style [dict get $coefficients style] of the tech file.\
        A sidewall of run L across a gap s couples c L / (s + offset), and Magic applies the offset in whole\
        lambda of [dict get $coefficients lambda] um, cut toward zero." ""
    lappend out "| Coefficient | Metal1 | Metal2 |" "| --- | ---: | ---: |"
    foreach {label key format} {"sidewall c (aF)" sidewall %g "offset in the tech file (um)" written_offset %.3f
        "offset as Magic applies it (um)" offset %.3f} {
        lappend out "| $label | [format $format [dict get $coefficients metal1 $key]]\
            | [format $format [dict get $coefficients metal2 $key]] |"
    }
    lappend out "| fringe onto the other layer (aF/um) | [dict get $coefficients fringe_up]\
        | [dict get $coefficients fringe_down] |"
    lappend out "" "Metal2 over Metal1 adds [dict get $coefficients overlap] aF/um2. The fringe multiplier is\
        [format %g [dict get $coefficients multiplier]] per um, and the side halo is [dict get $coefficients halo] um."
    lappend out "" "The same sum gives [comb::femtofarads [dict get $probe hand]] fF for the probe comb [dict get $probe cell],\
        whose extraction holds [comb::femtofarads [dict get $probe extracted]] fF\
        (ratio [format %.4f [dict get $probe ratio]])." ""

    lappend out "| Capacitor | Bottom net | Top net | Designed (fF) | Trunk (fF) | Hand (fF) | Extracted (fF) | Ratio |"
    lappend out "| --- | --- | --- | ---: | ---: | ---: | ---: | ---: |"
    foreach row [dict get $result rows] {
        lappend out "| [dict get $row capacitor] | [dict get $row bottom] | [dict get $row top]\
            | [format %.3f [dict get $row designed]] | [comb::femtofarads [dict get $row trunk]]\
            | [comb::femtofarads [dict get $row hand]] | [comb::femtofarads [dict get $row extracted]]\
            | [format %.3f [dict get $row ratio]] |"
    }

    lappend out "" "A comb drawn to the wrong sense node leaves its plate coupled to the other one.\
        The coupling of each plate to a sense node that none of its combs names must stay under\
        [expr {round($strayShare * 100)}]% of the hand sum of its combs. This coupling is taken from the\
        extraction alone, so the part that the other node's trunk adds above a comb has no hand term." ""
    lappend out "| Plate | Sense node | Coupling | Limit (fF) |" "| --- | --- | ---: | ---: |"
    foreach stray [dict get $result strays] {
        lappend out "| [dict get $stray plate] | [dict get $stray node] | [stray_text $stray]\
            | [comb::femtofarads [dict get $stray limit]] |"
    }

    lappend out "" "## Result" ""
    if {[dict get $result verdict] eq "PASS"} {
        lappend out "PASS. Every comb is present between its nets and within $percent% of its hand sum."
    } else {
        lappend out "FAIL:" ""
        foreach fault [dict get $result faults] {
            lappend out "- $fault"
        }
        foreach row [known_misses $result] {
            lappend out "" "[dict get $row capacitor] is a known miss, because [dict get $row bottom]\
                couples a further [comb::femtofarads [expr {[dict get $row extracted] - [dict get $row hand]}]] fF\
                to [dict get $row top] through the wiring around the comb, which the hand sum does not hold."
        }
    }
    join $out \n
}

# MAIN

proc cacomb::parse_arguments {arguments} {
    set mode cell
    if {[llength $arguments] % 2 == 1} {
        set arguments [lassign $arguments mode]
    }
    if {$mode ni {cell probe}} {
        error "usage: tclsh char/ca_comb.tcl ?cell|probe? ?--netlist|--plan|--schematic|--tech|--probe-netlist|--probe-plan|--report path ...?"
    }
    set inputs [default_inputs]
    foreach {option path} $arguments {
        set key [string map {- _} [string range $option 2 end]]
        if {[string range $option 0 1] ne "--" || ![dict exists $inputs $key]} {
            error "unknown option $option"
        }
        dict set inputs $key $path
    }
    if {[dict get $inputs tech] eq ""} {
        dict set inputs tech [file join [ngspice::pdk_root] ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
    }
    list $mode $inputs
}

proc cacomb::main {arguments} {
    lassign [parse_arguments $arguments] mode inputs

    if {$mode eq "probe"} {
        set coefficients [comb::magic_coefficients [comb::tech_text [dict get $inputs tech]]]
        set probe [calibrate $inputs $coefficients]
        dict for {name value} [dict get $probe terms] {
            puts [format "ca_comb: %-15s %8s fF" $name [comb::femtofarads $value]]
        }
        puts "ca_comb: [dict get $probe cell] hand [comb::femtofarads [dict get $probe hand]] fF,\
            extracted [comb::femtofarads [dict get $probe extracted]] fF, ratio [format %.4f [dict get $probe ratio]]"
        puts "ca_comb: [dict get $probe verdict]"
        return [expr {[dict get $probe verdict] eq "PASS" ? 0 : 1}]
    }

    set result [check $inputs]
    print $result
    ngspice::write_file [dict get $inputs report] [report_text $inputs $result]\n
    return [expr {[dict get $result verdict] eq "PASS" ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cacomb::main $argv} status]} {
        puts stderr "ca_comb: $status"
        exit 2
    }
    exit $status
}

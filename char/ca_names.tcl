package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

# LVS cannot tell the replica branches of UNSTAK_NAND8_CA_X1 apart, so the
# extracted netlist keeps layout names for their plates and drains. This
# copy gives them the schematic's names, found from the devices: a replica
# plate is cleared by RST and driven by a follower whose gate is VDD, and
# the high half's plate is the one that carries the dummy comb to a supply.

namespace eval canames {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell UNSTAK_NAND8_CA_X1
    variable source [file join $root build extracted $cell.spice]
    variable target [file join $root build ca_names $cell.spice]
    variable replicas 7
    variable dummy_margin 0.15e-15 ;# F, half the schematic's 0.3 fF dummy comb
}

# PARSING

proc canames::devices {text} {
    set devices {}
    foreach line [ngspice::logical_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^x} [lindex $fields 0]]} continue
        if {[llength $fields] < 6} {
            error "cannot parse device line: $line"
        }
        set model [string tolower [lindex $fields 5]]
        if {![string match sg13_lv_* $model]} continue
        lappend devices [dict create name [lindex $fields 0] model $model \
            drain [string tolower [lindex $fields 1]] gate [string tolower [lindex $fields 2]] \
            source [string tolower [lindex $fields 3]]]
    }
    if {![llength $devices]} {
        error "no transistor in the extracted netlist"
    }
    return $devices
}

# Capacitance from each net to the supplies, in F
proc canames::supply_coupling {text} {
    set coupling {}
    foreach line [ngspice::logical_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        if {![regexp -nocase {^c} [lindex $fields 0]]} continue
        if {[llength $fields] < 4 || [catch {ngspice::value [lindex $fields 3]} value]} {
            error "cannot parse capacitor line: $line"
        }
        set a [string tolower [lindex $fields 1]]
        set b [string tolower [lindex $fields 2]]
        foreach {net other} [list $a $b $b $a] {
            if {$other in {vdd vss}} {
                set sum [expr {[dict exists $coupling $net] ? [dict get $coupling $net] : 0.0}]
                dict set coupling $net [expr {$sum + $value}]
            }
        }
    }
    return $coupling
}

# FINDING THE REPLICA BRANCHES

# {plate drain} of every branch whose follower's gate is VDD
proc canames::replica_branches {devices} {
    set branches {}
    foreach clear $devices {
        if {[dict get $clear model] ne "sg13_lv_nmos" || [dict get $clear gate] ne "rst"} continue
        set ends [list [dict get $clear drain] [dict get $clear source]]
        if {"vss" ni $ends} continue
        set plate [lindex [lsearch -inline -all -not -exact $ends vss] 0]
        if {$plate eq "" || [string match *_cl $plate] || [string match *_cr $plate]} continue
        set followers {}
        foreach device $devices {
            if {[dict get $device model] ne "sg13_lv_nmos" || [dict get $device gate] eq "rst"} continue
            set pair [list [dict get $device drain] [dict get $device source]]
            if {$plate in $pair} {
                lappend followers [list [dict get $device gate] [lsearch -inline -not -exact $pair $plate]]
            }
        }
        if {[llength $followers] != 1} {
            error "plate $plate has [llength $followers] followers, not one"
        }
        lassign [lindex $followers 0] gate drain
        if {$gate eq "vdd"} {
            lappend branches [list $plate $drain]
        }
    }
    return $branches
}

# x of a layout net name net_X_XX_Y_YY, which Magic gives from the net's
# lower left point
proc canames::layout_x {name} {
    if {![regexp {^net_(\d+)_(\d+)_\d+_\d+$} $name -> whole fraction]} {
        error "cannot read a place from the layout net name $name"
    }
    expr {double("$whole.$fraction")}
}

# Schematic names for the replica branches: the high half by its dummy
# comb, the full replicas from left to right by their plates' places.
proc canames::assign {text {replicas {}}} {
    variable dummy_margin
    if {$replicas eq ""} {set replicas $canames::replicas}
    set branches [replica_branches [devices $text]]
    if {[llength $branches] != $replicas + 1} {
        error "found [llength $branches] branches with a follower on VDD, expected [expr {$replicas + 1}]"
    }
    set coupling [supply_coupling $text]
    set ranked [lsort -real -decreasing -index 1 [lmap branch $branches {
        set plate [lindex $branch 0]
        list $branch [expr {[dict exists $coupling $plate] ? [dict get $coupling $plate] : 0.0}]
    }]]
    lassign [lindex $ranked 0] high high_coupling
    set next_coupling [lindex $ranked 1 1]
    if {$high_coupling - $next_coupling < $dummy_margin} {
        error "no plate stands out by its dummy comb: [format %.3g $high_coupling] F against [format %.3g $next_coupling] F"
    }
    set names [dict create [lindex $high 0] xcore_high_plate [lindex $high 1] xcore_high_drain]
    set index 0
    set placed [lmap item [lrange $ranked 1 end] {
        set branch [lindex $item 0]
        list $branch [layout_x [lindex $branch 0]]
    }]
    foreach branch [lmap item [lsort -real -index 1 $placed] {lindex $item 0}] {
        incr index
        dict set names [lindex $branch 0] xcore_xreplica_${index}_plate
        dict set names [lindex $branch 1] xcore_xreplica_${index}_drain
    }
    return $names
}

proc canames::rename {text names} {
    set existing {}
    foreach line [ngspice::logical_lines $text] {
        foreach field [lrange [regexp -all -inline {\S+} $line] 1 end] {
            dict set existing [string tolower $field] 1
        }
    }
    dict for {old new} $names {
        if {$old ne $new && [dict exists $existing $new]} {
            error "net $new exists already in the extracted netlist"
        }
    }
    set out {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^[xc]} [lindex $fields 0]]} {
            set fields [lmap field $fields {
                set key [string tolower $field]
                expr {[dict exists $names $key] ? [dict get $names $key] : $field}
            }]
            set line [join $fields]
        }
        lappend out $line
    }
    join $out \n
}

proc canames::main {} {
    variable source
    variable target
    set text [ngspice::read_file $source "extracted netlist (make it with: make extract)"]
    set names [assign $text]
    file mkdir [file dirname $target]
    ngspice::write_file $target [rename $text $names]
    dict for {old new} $names {
        puts "names: $old -> $new"
    }
    puts "names: wrote $target"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {canames::main} message]} {
        puts stderr "names: $message"
        exit 1
    }
}

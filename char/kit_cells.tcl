package require Tcl 8.6
set here [file dirname [file normalize [info script]]]
source [file join $here characterise.tcl]
source [file join $here liberty.tcl]

# Kit cells that the characteriser runs on from the kit's own SPICE netlist,
# each with the input whose arcs are compared.
namespace eval kitcells {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable report [file join $root reports kit_cells.md]
    variable corner typ_1p20V_25C
    variable cells {
        sg13g2_inv_1 {function !A pin A}
        sg13g2_nand2_1 {function !(A&B) pin A}
        sg13g2_nor2_1 {function !(A|B) pin A}
        sg13g2_nand4_1 {function !(A&B&C&D) pin A}
    }
    variable tables {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    variable maxCapacitance 0.3 ;# pF, the kit's largest load, so the grid is the kit's
}

proc kitcells::entry {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no kit cell $cell in the comparison"
    }
    dict get $cells $cell
}

# MEASUREMENT

proc kitcells::measure {cell} {
    variable corner
    variable maxCapacitance
    set entry [entry $cell]
    dict set cells::table $cell [dict create function [dict get $entry function] footprint {} \
        reference {} about {} netlist [characterise::kit_cells]]
    dict create arcs [characterise::arcs $corner $cell [dict get $entry pin] $maxCapacitance] \
        leakage [characterise::leakage $corner $cell]
}

# COMPARISON

# Geometric mean, least and largest of a list of positive ratios.
proc kitcells::spread {ratios} {
    if {![llength $ratios]} {
        error "no ratio to summarise"
    }
    set sum 0.0
    foreach ratio $ratios {
        if {$ratio <= 0} {
            error "ratio [format %.4g $ratio] is not positive"
        }
        set sum [expr {$sum + log($ratio)}]
    }
    list [expr {exp($sum / [llength $ratios])}] [tcl::mathfunc::min {*}$ratios] [tcl::mathfunc::max {*}$ratios]
}

# Ratios of our table to the kit's at every point of our grid.
proc kitcells::table_ratios {ours kitTable slews loads} {
    set ratios {}
    foreach slew $slews row $ours {
        foreach load $loads value $row {
            set kit [liberty::lookup $kitTable $slew $load]
            if {$kit <= 0} {
                error "kit value [format %.4g $kit] at $slew ns and $load pF is not positive"
            }
            lappend ratios [expr {$value / $kit}]
        }
    }
    return $ratios
}

# The kit's timing or internal power group of pin Y for one input.
proc kitcells::kit_group {cellGroup kind pin} {
    foreach group [liberty::groups [liberty::named $cellGroup pin Y] $kind] {
        if {[liberty::attribute $group related_pin] eq $pin} {
            return $group
        }
    }
    error "[lindex $cellGroup 1] has no $kind group for pin $pin"
}

proc kitcells::kit_table {cellGroup name pin} {
    set kind [expr {[string match *_power $name] ? "internal_power" : "timing"}]
    set tables [liberty::groups [kit_group $cellGroup $kind $pin] $name]
    if {[llength $tables] != 1} {
        error "[lindex $cellGroup 1] has [llength $tables] $name tables for pin $pin"
    }
    lindex $tables 0
}

# Ratios of ours to the kit's for every table, for the energy of a whole
# cycle, for both pin capacitances and for the mean leakage.
proc kitcells::compare {result cellGroup} {
    variable tables
    set arcs [dict get $result arcs]
    set pin [dict get $arcs pin]
    set slews [dict get $arcs slews]
    set loads [dict get $arcs loads]
    set comparison {}
    foreach name $tables {
        dict set comparison $name [spread [table_ratios [dict get $arcs tables $name] \
            [kit_table $cellGroup $name $pin] $slews $loads]]
    }
    set cycle {}
    set ours [lmap rise [dict get $arcs tables rise_power] fall [dict get $arcs tables fall_power] {
        lmap a $rise b $fall {expr {$a + $b}}
    }]
    set riseTable [kit_table $cellGroup rise_power $pin]
    set fallTable [kit_table $cellGroup fall_power $pin]
    foreach slew $slews row $ours {
        foreach load $loads value $row {
            lappend cycle [expr {$value / ([liberty::lookup $riseTable $slew $load] + [liberty::lookup $fallTable $slew $load])}]
        }
    }
    dict set comparison cycle_energy [spread $cycle]
    set pinGroup [liberty::named $cellGroup pin $pin]
    foreach name {rise_capacitance fall_capacitance} {
        dict set comparison $name [expr {[dict get $arcs $name] / [liberty::attribute $pinGroup $name]}]
    }
    set powers [dict values [dict get $result leakage power]]
    set leakage [expr {[tcl::mathop::+ {*}$powers] / double([llength $powers]) * 1e12}]
    dict set comparison leakage [expr {$leakage / [liberty::attribute $cellGroup cell_leakage_power]}]
    return $comparison
}

proc kitcells::kit_library {} {
    variable corner
    file join [ngspice::pdk_root] ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib
}

proc kitcells::result_path {cell} {
    variable corner
    characterise::folder $corner kit $cell.tcl
}

proc kitcells::report_text {} {
    variable cells
    variable corner
    variable tables
    set library [liberty::parse [ngspice::read_file [kit_library] "kit Liberty of $corner"]]
    lappend out "Generated by char/kit_cells.tcl from its runs of the characteriser on kit cells (make kit-cells) and the kit's sg13g2_stdcell Liberty. Edit those, not this file."
    lappend out ""
    lappend out "# The characteriser on kit cells"
    lappend out ""
    lappend out "The characteriser runs unchanged on kit cells from the kit's own SPICE netlist at $corner, on the kit's\
        seven slews and seven loads, and its figures are divided by the kit's Liberty of the same corner. A table\
        gives the geometric mean of the ratio over the 49 points, then the least and the largest. The energy of\
        a cycle is rise_power plus fall_power. Leakage is the mean over every input state against the kit's\
        cell_leakage_power."
    lappend out ""
    lappend out "| Cell | Input | Figure | Ratio (mean) | Least | Largest |"
    lappend out "| --- | --- | --- | ---: | ---: | ---: |"
    dict for {cell entry} $cells {
        set result [characterise::read_result [result_path $cell] "characterisation of $cell"]
        set comparison [compare $result [liberty::named $library cell $cell]]
        set pin [dict get $entry pin]
        foreach name [concat $tables cycle_energy] {
            lappend out [format "| %s | %s | %s | %.3f | %.3f | %.3f |" $cell $pin $name {*}[dict get $comparison $name]]
        }
        foreach name {rise_capacitance fall_capacitance leakage} {
            lappend out [format "| %s | %s | %s | %.3f | | |" $cell $pin $name [dict get $comparison $name]]
        }
    }
    join $out \n
}

proc kitcells::main {arguments} {
    variable report
    set arguments [lassign $arguments command cell]
    switch -- $command {
        measure {
            characterise::write_result [result_path $cell] [measure $cell]
        }
        report {
            ngspice::write_file $report [report_text]\n
            puts "kit_cells: wrote $report"
        }
        names {
            variable cells
            puts [dict keys $cells]
        }
        default {
            error "usage: kit_cells.tcl measure CELL | report | names"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kitcells::main $argv} message]} {
        puts stderr "kit_cells: $message"
        exit 1
    }
}

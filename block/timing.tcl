source [file join [file dirname [file normalize [info script]]] report.tcl]

# INPUTS
foreach name {BLOCK_RESULTS BLOCK_VIEWS BLOCK_TIMING BLOCK_CSV PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set results $::env(BLOCK_RESULTS)
set views $::env(BLOCK_VIEWS)
set timing $::env(BLOCK_TIMING)
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
set corners {typ_1p20V_25C slow_1p08V_125C}
set csv $::env(BLOCK_CSV)

foreach path [list $results/6_final.v $results/6_final.spef $results/6_final.sdc] {
    if {![file exists $path]} {
        error "no $path from the flow"
    }
}

# LIBRARIES AND DESIGN
define_corners {*}$corners
foreach corner $corners {
    foreach library [list $kit/sg13g2_stdcell_$corner.lib $views/lib/unstak_$corner.lib] {
        if {![file exists $library]} {
            error "no Liberty $library"
        }
        read_liberty -corner $corner $library
    }
}
read_verilog $results/6_final.v
link_design unstak_bank
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc

# PARASITICS
# Only a driver without loads, such as a spare Q or a clock tree's dummy
# load, may lack parasitics.
file mkdir $timing
report_parasitic_annotation -report_unannotated > $timing/parasitics.rpt
foreach name [block::unannotated [block::read_report $timing/parasitics.rpt]] {
    # An unconnected pin's net comes back as the string NULL.
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net ni {"" NULL} && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
        error "no parasitics on the net that $name drives"
    }
}

# COMPARATORS
set cells {}
foreach cell [get_cells *] {
    lappend cells [get_full_name $cell]
}
set comparators [block::comparators $cells]
set captures {}
foreach comparator $comparators {
    # brackets taken literally, not as a pattern
    set name [string map {[ \\[ ] \\]} "[block::prefix [lindex $comparator 0]].capture/D"]
    set pin [get_pins -quiet $name]
    if {[llength $pin] != 1} {
        error "no capture flip-flop for comparator $comparator"
    }
    lappend captures $pin
}

# CLOCKED GATES
# Data inputs of the wide gates that have a clock pin.
set gates {}
foreach cell [get_cells *] {
    if {[regexp {^comparator\[[0-9]+\]\.row\.unit\.gate\.} [get_full_name $cell]]} {
        lappend gates [get_full_name $cell]
    }
}
set clockedInputs [block::clocked_inputs $gates]

foreach corner $corners {
    if {[llength $clockedInputs]} {
        block::launch_report $clockedInputs $corner $timing/launch_$corner.rpt
        set launches [block::rising_launches [block::parse_paths [block::read_report $timing/launch_$corner.rpt]]]
        if {[llength $launches]} {
            error "a rising-edge register drives a clocked gate's input at $corner: [join [lindex $launches 0] { to }]"
        }
    }
    block::pulse_report $corner $timing/pulse_$corner.rpt
    block::pulses_met [block::parse_pulses [block::read_report $timing/pulse_$corner.rpt]]
}

# REPORTS
# A comparator is timed at its capture flip-flop, the one endpoint whose paths
# cross its wide gate; its key and tag registers time only the ports.
set rows {}
foreach corner $corners {
    foreach {check delay} {setup max hold min} {
        report_checks -path_delay $delay -to $captures -scenes $corner \
            -group_path_count 1000 -endpoint_path_count 1 -fields {input_pin} -digits 4 \
            > $timing/${check}_$corner.rpt
    }
    set setupPaths [block::parse_paths [block::read_report $timing/setup_$corner.rpt]]
    set holdPaths [block::parse_paths [block::read_report $timing/hold_$corner.rpt]]
    foreach comparator $comparators {
        lassign $comparator index name
        lappend rows [block::row $setupPaths $holdPaths $index $name $corner]
    }
}

block::write_csv $csv $rows
puts "wrote $csv with [llength $rows] rows"

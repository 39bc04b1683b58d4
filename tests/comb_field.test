package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval combFieldTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests comb_field]
    variable script [file join $root char comb_field.py]

    # ER of the oxide between the plates, their width and the gap, in the
    # plates case files
    variable plateER 7.0
    variable plateWidth 1.5
    variable plateGap 0.01
    variable vacuumPermittivity 8.8541878 ;# aF/um
}

file delete -force $combFieldTest::work
file mkdir $combFieldTest::work

# HELPERS

# Exit code and the merged output of the solver.
proc combFieldTest::run {args} {
    variable script
    if {[catch {exec $::env(PYTHON_EXE) $script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# Exit code and the last line of the output.
proc combFieldTest::failure {outcome} {
    lassign $outcome code output
    list $code [lindex [split $output \n] end]
}

proc combFieldTest::plates {plan args} {
    variable cases
    run --single --itf [file join $cases comb_field_plates.itf] \
        --plan [file join $cases $plan] --margin 0.5 {*}$args
}

proc combFieldTest::coupling {outcome} {
    lassign $outcome code output
    if {$code != 0} {
        error "solver exited with $code: $output"
    }
    if {![regexp {coupling ([0-9.eE+-]+) aF/um per pitch pair} $output -> value]} {
        error "no coupling in the solver output: $output"
    }
    return $value
}

# eps A / d over the periodic cell: two plates per pitch pair
proc combFieldTest::plate_value {} {
    variable plateER
    variable plateWidth
    variable plateGap
    variable vacuumPermittivity
    expr {$plateER * $vacuumPermittivity * 2 * $plateWidth / $plateGap}
}

# PARALLEL PLATES

test comb_field-1.1 {plates 0.01 um apart match eps A over d within 3%} -body {
    set value [combFieldTest::coupling [combFieldTest::plates comb_field_plates.plan]]
    set error [expr {($value - [combFieldTest::plate_value]) / [combFieldTest::plate_value]}]
    expr {abs($error) < 0.03 ? "within" : "off by [format %.2f [expr {100 * $error}]]%"}
} -result within

test comb_field-1.2 {plates with the nets swapped give the same capacitance} -body {
    set forward [combFieldTest::coupling [combFieldTest::plates comb_field_plates.plan]]
    set swapped [combFieldTest::coupling [combFieldTest::plates comb_field_plates.plan --swap]]
    expr {abs($swapped - $forward) / $forward < 1e-6 ? "same" : "$forward against $swapped"}
} -result same

# The stack lines come before the solve, which one iteration cuts short.
test comb_field-1.3 {each conductor sits at the bottom of the dielectric listed above it} -body {
    lassign [combFieldTest::plates comb_field_plates.plan --limit 1] code output
    regexp -all -inline {Metal[12] \S+ to \S+ um in \S+ \(ER \S+\)} $output
} -result {{Metal1 1.0000 to 1.0100 um in ox1 (ER 7)} {Metal2 1.0200 to 1.0300 um in ox2 (ER 4)}}

# BROKEN INPUTS

test comb_field-2.1 {ITF file without Metal2 fails} -body {
    combFieldTest::failure [combFieldTest::run --single \
        --itf [file join $combFieldTest::cases comb_field_nometal2.itf] \
        --plan [file join $combFieldTest::cases comb_field_plates.plan]]
} -match glob -result {2 {comb field: ITF file */comb_field_nometal2.itf has no CONDUCTOR Metal2}}

test comb_field-2.2 {plan with an unmatched brace fails} -body {
    combFieldTest::failure [combFieldTest::plates comb_field_garbled.plan]
} -match glob -result {2 {comb field: comb plan */comb_field_garbled.plan has an unmatched open brace}}

test comb_field-2.3 {plan with a garbled width fails} -body {
    combFieldTest::failure [combFieldTest::plates comb_field_badnumber.plan]
} -match glob -result {2 {comb field: cannot parse metal1 width in comb plan */comb_field_badnumber.plan:*'1.5o0'}}

test comb_field-2.4 {missing plan fails} -body {
    combFieldTest::failure [combFieldTest::plates [file join $combFieldTest::work absent.plan]]
} -match glob -result {2 {comb field: comb plan not found: */absent.plan}}

test comb_field-2.5 {top boundary off the grid fails} -body {
    combFieldTest::failure [combFieldTest::plates comb_field_plates.plan --grid 0.004]
} -result {2 {comb field: top boundary at 1.53 um is off the 0.004 um grid}}

test comb_field-2.6 {dielectric interface off the grid fails} -body {
    combFieldTest::failure [combFieldTest::run --single \
        --itf [file join $combFieldTest::cases comb_field_plates.itf] \
        --plan [file join $combFieldTest::cases comb_field_plates.plan] --margin 0.49 --grid 0.008]
} -result {2 {comb field: bottom of dielectric ox2 at 1.02 um is off the 0.008 um grid}}

# SOLVE LIMIT AND CHECK MODE

test comb_field-3.1 {solve that stops at its iteration limit fails} -body {
    lassign [combFieldTest::plates comb_field_plates.plan --limit 3] code output
    set pattern {solve stopped at its limit of 3 iterations with residual \S+, above the tolerance 1e-09}
    list $code [regexp $pattern $output] [regexp {coupling} $output]
} -result {2 1 0}

test comb_field-3.2 {check mode on a kit folder without the ITF file fails without a pass} -body {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [file join $combFieldTest::work nokit]
    try {
        lassign [combFieldTest::run --check] code output
    } finally {
        unset ::env(PDK_ROOT)
        array set ::env $saved
    }
    set pattern {*ITF file not found: */nokit/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf}
    list $code [string match $pattern $output] [regexp {PASS|aF/um|fF} $output]
} -result {2 1 0}

cleanupTests

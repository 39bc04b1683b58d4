# Run by Magic: magic -dnull -noconsole -rcfile <kit magicrc> benches/comb/UNSTAK_COMB_PROBE.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {base wiring capacitor} {
    source [file join $root layout $part.tcl]
}

if {[catch {
    set cell UNSTAK_COMB_PROBE
    # STACKING=same draws the stacking that lost, for comparison only
    set stacking other
    if {[info exists env(STACKING)] && $env(STACKING) ne ""} {
        set stacking $env(STACKING)
    }
    load $cell -force
    select top cell
    erase *

    set plan [unstak::comb 0 0 4.8 3.0 BRANCH CL $stacking]

    # ports on the first Metal1 finger of each net
    lassign [dict get $plan bbox] left bottom right top
    set middle [expr {($bottom + $top) / 2.0}]
    set centre [expr {$left + [dict get $plan metal1 width] / 2.0}]
    unstak::pin_label BRANCH 1 $centre $middle inout signal
    unstak::pin_label CL 2 [expr {$centre + [dict get $plan pitch]}] $middle inout signal

    set directory [file join $root build mag]
    file mkdir $directory
    save [file join $directory $cell.mag]

    # plan for char/comb.tcl
    set directory [file join $root build comb]
    file mkdir $directory
    set stream [open [file join $directory $cell.plan] w]
    dict for {key value} $plan {
        puts $stream [list $key $value]
    }
    close $stream
} message]} {
    puts stderr "comb probe: $message\n$::errorInfo"
    exit 1
}
quit -noprompt

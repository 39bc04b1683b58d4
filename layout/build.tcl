# Run by Magic: magic -dnull -noconsole -rcfile <kit magicrc> layout/build.tcl
# with CELL set to the cell name; writes build/mag/CELL.mag.

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {base frame devices wiring capacitor} {
    source [file join $root layout $part.tcl]
}

if {[catch {
    unstak::load_template [file join $root tech template.tcl]
    set cell $env(CELL)
    source [file join $root cells $cell $cell.tcl]
    unstak::cell_end [file join $root build mag]
} message]} {
    puts stderr "layout: $message\n$::errorInfo"
    exit 1
}
quit -noprompt

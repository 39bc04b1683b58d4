# Run by Magic with CELL set: writes build/lef/raw/CELL.lef from build/mag/CELL.mag.

set root [file dirname [file dirname [file normalize [info script]]]]
if {[catch {
    set cell $env(CELL)
    set directory [file join $root build lef raw]
    file mkdir $directory
    load [file join $root build mag $cell]
    lef write [file join $directory $cell.lef]
} message]} {
    puts stderr "lef: $message"
    exit 1
}
quit -noprompt

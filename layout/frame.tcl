# ROW FRAME
#
# Boundary, Metal1 rails, a tap under each rail with one contact per site,
# NWell and the pSD bands. pSD is given to Magic as mask hints, because
# Magic derives the implant from the diffusion and would leave gaps at the
# cell sides that the kit's cells fill.

proc unstak::cell_begin {name sites} {
    variable cell
    variable width
    set cell $name
    set width [snap [expr {$sites * [row site]}]]
    load $name -force
    select top cell
    erase *
    draw_frame
}

proc unstak::draw_frame {} {
    variable width
    set height [row height]
    set half_rail [expr {[row rail_width] / 2.0}]

    # rails
    foreach centre [list [row vss_rail_y] [row vdd_rail_y]] {
        paint_rect m1 0 [expr {$centre - $half_rail}] $width [expr {$centre + $half_rail}]
    }

    # well and taps
    set overhang [row nwell_side]
    paint_rect nwell -$overhang [row nwell_bottom] [expr {$width + $overhang}] [row nwell_top]
    set inset [row tap_inset]
    paint_rect psd $inset [row vss_tap_bottom] [expr {$width - $inset}] [row vss_tap_top]
    paint_rect nsd $inset [row vdd_tap_bottom] [expr {$width - $inset}] [row vdd_tap_top]
    tap_contacts psc [row vss_rail_y]
    tap_contacts nsc [row vdd_rail_y]

    # implant
    set side [row psd_side]
    set hints {}
    foreach band {low high} {
        lappend hints -$side [row psd_${band}_bottom] \
            [expr {$width + $side}] [row psd_${band}_top]
    }
    set units [units]
    units microns
    property MASKHINTS_PSD {*}[lmap value $hints {snap $value}]
    units {*}$units
}

proc unstak::tap_contacts {type y} {
    variable width
    set site [row site]
    set half [expr {[rule cont_size] / 2.0}]
    set sites [expr {int(round($width / $site))}]
    for {set index 0} {$index < $sites} {incr index} {
        paint_centred $type [expr {($index + 0.5) * $site}] $y $half $half
    }
}

# CELL PROPERTIES AND OUTPUT

proc unstak::cell_end {directory} {
    variable cell
    variable width
    set units [units]
    units microns
    property FIXED_BBOX "0 0 $width [row height]"
    units {*}$units
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
    file mkdir $directory
    save [file join $directory $cell.mag]
}

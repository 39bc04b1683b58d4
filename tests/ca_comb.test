package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval caCombTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests ca_comb]

    # two fingers a layer on 0.8 by 2.0 um, Metal2 0.05 um inside Metal1
    variable plan {
        bbox {0.000 0.000 0.800 2.000}
        stacking other
        fingers 2
        pitch 0.500
        spine 0.300
        finger_length 1.100
        run 0.800
        end_gap 0.300
        metal1 {width 0.300 space 0.200 gaps 1 tips 2}
        metal2 {width 0.200 space 0.300 gaps 1 tips 2}
        overlap_area 0.3200
    }
}

source [file join $caCombTest::root char ca_comb.tcl]

file delete -force $caCombTest::work
file mkdir $caCombTest::work

# HELPERS

proc caCombTest::case {name} {
    variable cases
    file join $cases $name
}

proc caCombTest::coefficients {{name ca_comb_magic.tech}} {
    comb::magic_coefficients [comb::tech_text [case $name]]
}

proc caCombTest::attofarads {farads} {
    format %.4f [expr {$farads * 1e18}]
}

# Inputs of the cell check from the test cases, with the given ones replaced
proc caCombTest::inputs {args} {
    variable work
    set inputs [dict create \
        netlist [case ca_comb_good.spice] \
        plan [case ca_comb.plan] \
        schematic [case ca_comb_schematic.spice] \
        tech [case ca_comb_magic.tech] \
        probe_netlist [case ca_comb_probe.spice] \
        probe_plan [case ca_comb_probe.plan] \
        report [file join $work ca_combs.md]]
    foreach {key name} $args {
        dict set inputs $key [case $name]
    }
    return $inputs
}

proc caCombTest::check {args} {
    set result [cacomb::check [inputs {*}$args]]
    list [dict get $result verdict] [dict get $result faults]
}

proc caCombTest::options {args} {
    set options {}
    dict for {key path} [inputs {*}$args] {
        lappend options --[string map {_ -} $key] $path
    }
    return $options
}

proc caCombTest::exit_status {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $caCombTest::root char ca_comb.tcl] \
            {*}[options {*}$args] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return $status
}

# MAGIC COEFFICIENTS

test ca-comb-1.1 {coefficients come from the first style in its first variant} -body {
    set coefficients [caCombTest::coefficients]
    lmap key {style lambda halo metal1 metal2 overlap fringe_down fringe_up multiplier} {
        dict get $coefficients $key
    }
} -result {ngspice() 0.01 8.0 {sidewall 20.0 offset -0.05 written_offset -0.057}\
    {sidewall 30.0 offset -0.03 written_offset -0.033} 50.0 40.0 25.0 1.0}

test ca-comb-1.2 {a sidewall offset is cut toward zero to whole lambda} -body {
    lmap {offset lambda} {-0.057 0.01 0.057 0.01 -0.033 0.01 0.06 0.01 -0.057 0.005 0.0 0.01} {
        format %.3f [comb::magic_offset $offset $lambda]
    }
} -result {-0.050 0.050 -0.030 0.060 -0.055 0.000}

test ca-comb-1.3 {the kit's default extract style gives the coefficients that Magic uses} -body {
    set coefficients [comb::magic_coefficients [comb::tech_text \
        [file join [ngspice::pdk_root] ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]]]
    lmap key {style lambda halo metal1 metal2 overlap fringe_down fringe_up} {
        dict get $coefficients $key
    }
} -result {ngspice() 0.01 8.0 {sidewall 28.735 offset -0.05 written_offset -0.057}\
    {sidewall 40.981 offset -0.03 written_offset -0.033} 67.225 49.543 31.073}

test ca-comb-1.4 {a missing fringe coefficient fails} -body {
    caCombTest::coefficients ca_comb_nofringe.tech
} -returnCodes error -result {extract style ngspice of the tech file has no 'defaultsideoverlap allm1 metal1 allm2 metal2' line}

test ca-comb-1.5 {a coefficient given twice in the default variant fails} -body {
    caCombTest::coefficients ca_comb_twice.tech
} -returnCodes error -result {extract style ngspice() of the tech file has 2 'defaultsidewall allm1 metal1' lines}

test ca-comb-1.6 {an extract style in lambda units fails} -body {
    caCombTest::coefficients ca_comb_lambda.tech
} -returnCodes error -result {extract style ngspice of the tech file does not give its values in microns}

test ca-comb-1.7 {a garbled coefficient fails} -body {
    caCombTest::coefficients ca_comb_garbled.tech
} -returnCodes error -result {cannot parse tech file line: defaultsidewall allm2 metal2 3O.0 -0.033}

test ca-comb-1.8 {a tech file without an extract section fails} -body {
    caCombTest::coefficients ca_comb_cifout.tech
} -returnCodes error -result {tech file has no extract section}

# HAND SUM

# Test coefficients, offsets -0.05 and -0.03, multiplier 1.0, spine to spine
# 1.1 + 0.3 = 1.4 um, f(a, b) = 0.6366 (atan b - atan a):
#   Metal1 fingers 1 x 0.8 x 20 / 0.15 = 106.6667, tips 2 x 0.3 x 20 / 0.25 = 48,
#     spines (0.8 - 0.6) x 20 / 1.35 = 2.9630
#   Metal2 fingers 1 x 0.8 x 30 / 0.27 = 88.8889, tips 2 x 0.2 x 30 / 0.27 = 44.4444,
#     spines (0.8 - 0.4) x 30 / 1.37 = 8.7591
#   overlap 0.32 x 50 = 16
#   fringe: 40 x 2 x 2 x 0.8 x f(0, 0.05) = 4.0708, (40 x 2 + 25 x 2) x 0.2 x f(0, 0.3) = 4.8241,
#     40 x 2 x 2 x 0.05 x f(0.3, 1.4) = 3.3566
#   sum 327.9736 aF
test ca-comb-2.1 {hand sum of a small plan against the hand-worked terms} -body {
    set terms [comb::magic_terms $caCombTest::plan [caCombTest::coefficients]]
    list [dict map {name value} $terms {caCombTest::attofarads $value}] \
        [caCombTest::attofarads [comb::magic_value $caCombTest::plan [caCombTest::coefficients]]]
} -result {{metal1_fingers 106.6667 metal1_tips 48.0000 metal1_spines 2.9630 metal2_fingers 88.8889\
    metal2_tips 44.4444 metal2_spines 8.7591 overlap 16.0000 fringe_fingers 4.0708 fringe_tips 4.8241\
    fringe_spines 3.3566} 327.9736}

# Same stacking: no overlap and no tip fringe, and the Metal2 edges reach the
# next Metal1 finger from 0.25 to 0.3 um, 40 x 2 x 1 x 0.8 x f(0.25, 0.3) = 1.8936,
# so 327.9736 - 16 - 4.0708 - 4.8241 + 1.8936 = 304.9723 aF.
test ca-comb-2.2 {hand sum of the same plan with both layers of a finger on one net} -body {
    set plan $caCombTest::plan
    dict set plan stacking same
    dict set plan overlap_area 0.0
    caCombTest::attofarads [comb::magic_value $plan [caCombTest::coefficients]]
} -result 304.9723

# Horizontal, as unstak::hcomb draws it, with both spines' Metal2 up to the
# top finger's, 0.1 um short of the top: Metal2 flush with the lower edge of
# Metal1, so Metal2 spines (0.8 - 0.1 - 0.4) x 30 / 1.37 = 6.5693, fringe
# fingers 40 x 0.8 x 2 x (f(0, 0) + f(0, 0.1)) = 4.0607, fringe spines
# 40 x (0.3 - 0.2) x f(0.3, 1.4) = 1.6783, and 327.9736 - 8.7591 - 4.0708
# - 3.3566 + 6.5693 + 4.0607 + 1.6783 = 324.0954 aF.
proc caCombTest::horizontal {left right {pieces {}}} {
    variable plan
    set horizontal $plan
    dict set horizontal orientation horizontal
    dict set horizontal bbox {0.000 0.000 2.000 0.800}
    dict set horizontal spine_metal2 [list $left $right]
    dict set horizontal nets {BOT {0.000 0.000 0.300 0.800} TOP {1.700 0.000 2.000 0.800}}
    dict set horizontal trunk [list y {1.100 1.300} pieces $pieces]
    return $horizontal
}

test ca-comb-2.3 {hand sum of the small plan drawn horizontally} -body {
    caCombTest::attofarads [comb::magic_value [caCombTest::horizontal 0.700 0.700] [caCombTest::coefficients]]
} -result 324.0954

test ca-comb-2.4 {a plan of another orientation fails} -body {
    set plan $caCombTest::plan
    dict set plan orientation diagonal
    comb::magic_value $plan [caCombTest::coefficients]
} -returnCodes error -result {comb plan has orientation 'diagonal', not vertical or horizontal}

# With a 1 um halo the spines see no sidewall partner, and their fringe
# reaches 1 um: 40 x 2 x 2 x 0.05 x f(0.3, 1.0) = 2.5155, so
# 327.9736 - 2.9630 - 8.7591 - 3.3566 + 2.5155 = 315.4105 aF.
test ca-comb-2.5 {spines farther apart than the side halo lose their sidewall} -body {
    set coefficients [caCombTest::coefficients]
    dict set coefficients halo 1.0
    caCombTest::attofarads [comb::magic_value $caCombTest::plan $coefficients]
} -result 315.4105

test ca-comb-2.6 {a plan without a run fails} -body {
    set plan $caCombTest::plan
    dict unset plan run
    comb::magic_value $plan [caCombTest::coefficients]
} -returnCodes error -result {comb plan has no run}

test ca-comb-2.7 {a plan with Metal2 wider than Metal1 fails} -body {
    set plan $caCombTest::plan
    dict set plan metal2 width 0.35
    comb::magic_value $plan [caCombTest::coefficients]
} -returnCodes error -result {comb plan has Metal2 fingers wider than its Metal1 fingers}

# The probe that make comb built and Signoff extracted, with the kit's coefficients
test ca-comb-2.8 {the hand sum of the probe comb lies within 10% of its extraction} -body {
    set inputs [cacomb::default_inputs]
    dict set inputs tech [file join [ngspice::pdk_root] ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]
    set probe [cacomb::calibrate $inputs [comb::magic_coefficients [comb::tech_text [dict get $inputs tech]]]]
    list [format %.2f [dict get $probe ratio]] [dict get $probe verdict]
} -result {1.00 PASS}

# Magic extracts combs that the layout procedures draw, in a run of its own,
# and the hand sum of each plan must match within 0.1%. A horizontal comb
# gets a trunk {y {bottom top} pieces {{NET from to} ...}} of Metal2 above
# it, drawn as UNSTAK_NAND8_CA_X1 draws its lower trunk. A piece on TOP
# that spans the right spine joins it through a riser of the spine's
# Metal2, any other piece is labelled with its net, and the plan holds the
# pieces as far as they lie over the comb.
proc caCombTest::magic_ratios {folder combs} {
    variable root
    variable work
    set folder [file join $work $folder]
    file mkdir $folder
    set script "crashbackups stop\ndrc off\ncd [list $folder]\n"
    append script "foreach part {base capacitor} {source \[file join [list $root] layout \$part.tcl\]}\n"
    append script "set out \[open plans.txt w\]\n"
    foreach {name command trunk} $combs {
        append script "load $name -force\nselect top cell\nerase *\nset plan \[$command\]\nset trunk [list $trunk]\n"
        append script {foreach {net box} [dict get $plan nets] {
    lassign $box x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]um
    set y [expr {($y1 + $y2) / 2.0}]um
    box values $x $y $x $y
    label $net c metal1
}
if {$trunk ne ""} {
    lassign [dict get $plan bbox] left bottom right top
    set spine [expr {$right - [dict get $plan spine]}]
    lassign [dict get $trunk y] low high
    set pieces {}
    foreach piece [dict get $trunk pieces] {
        lassign $piece net from to
        unstak::paint_rect m2 $from $low $to $high
        if {$net eq "TOP" && $from <= $spine && $to >= $right} {
            unstak::paint_rect m2 $spine [expr {$bottom + [lindex [dict get $plan spine_metal2] 1]}] $right $high
        } else {
            set x [expr {($from + $to) / 2.0}]um
            set y [expr {($low + $high) / 2.0}]um
            box values $x $y $x $y
            label $net c metal2
        }
        if {$to > $left && $from < $right} {
            lappend pieces [list $net [format %.3f [expr {max($from, $left)}]] [format %.3f [expr {min($to, $right)}]]]
        }
    }
    dict set plan trunk [list y [list $low $high] pieces $pieces]
}
extract do local
extract all
}
        append script "puts \$out \[list $name \$plan\]\n"
    }
    append script "close \$out\nquit -noprompt\n"
    ngspice::write_file [file join $folder combs.tcl] $script
    exec magic -dnull -noconsole -rcfile [file join [ngspice::pdk_root] ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
        [file join $folder combs.tcl] > [file join $folder magic.log] 2>@1

    set coefficients [comb::magic_coefficients [comb::tech_text \
        [file join [ngspice::pdk_root] ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]]]
    set ratios {}
    foreach line [split [string trim [ngspice::read_file [file join $folder plans.txt] plans]] \n] {
        lassign $line name plan
        set extracted 0.0
        foreach line [split [ngspice::read_file [file join $folder $name.ext] "Magic extraction"] \n] {
            if {[regexp {^cap "(BOT|TOP)" "(BOT|TOP)" (\S+)$} $line - first second value] && $first ne $second} {
                set extracted [expr {$extracted + $value * 1e-18}]
            }
        }
        lappend ratios $name [format %.3f [comb::ratio $extracted [comb::magic_value $plan $coefficients]]]
    }
    return $ratios
}

test ca-comb-2.9 {Magic's own extraction of drawn combs matches their hand sums} -body {
    caCombTest::magic_ratios magic {
        vertical_other {unstak::comb 0 0 4.8 3.0 BOT TOP other} {}
        vertical_same {unstak::comb 0 0 1.3 1.5 BOT TOP same} {}
        horizontal_two {unstak::hcomb 0 0 3.0 2 BOT TOP} {y {3.000 3.200} pieces {}}
        horizontal {unstak::hcomb 0 0 3.0 3 BOT TOP} {y {3.000 3.200} pieces {}}
        horizontal_long {unstak::hcomb 0 0 9.5 4 BOT TOP} {y {3.000 3.200} pieces {}}
    }
} -result {vertical_other 1.000 vertical_same 1.000 horizontal_two 1.000 horizontal 1.000 horizontal_long 1.000}

# The left spine's Metal2 cut at 0.25 um, as unstak::hcomb cuts a 2-row comb
# for its Via1: the right net's top tip has no Metal2 to face, so Metal2 tips
# 0.2 x 30 / 0.27 = 22.2222, and its fringe runs over the finger and spine
# of Metal1, 40 x 0.2 x (f(0, 0.6) - f(0, 0.3)) = 1.2679 more. Spine to spine
# 0.05 x 30 / 1.37 = 1.0949. The left spine sees the Metal1 that shows over
# 0.05 um, 40 x 0.05 x f(0.3, 1.4) = 0.8392, and the right spine sees the left
# spine's Metal1 over 0.25 um, 40 x 0.25 x f(1.4, 1.7) = 0.5636. So
# 324.0954 - 22.2222 + 1.2679 - 6.5693 + 1.0949 - 1.6783 + 0.8392 + 0.5636
# = 297.3911 aF.
test ca-comb-2.10 {hand sum of a horizontal plan whose left spine's Metal2 ends low} -body {
    set plan [caCombTest::horizontal 0.250 0.700]
    set terms [comb::magic_terms $plan [caCombTest::coefficients]]
    list [lmap name {metal2_tips metal2_spines fringe_tips fringe_spines} {
        caCombTest::attofarads [dict get $terms $name]
    }] [caCombTest::attofarads [comb::magic_value $plan [caCombTest::coefficients]]]
} -result {{22.2222 1.0949 6.0920 1.4027} 297.3911}

test ca-comb-2.11 {a horizontal plan without the spines' Metal2 lengths fails} -body {
    set plan [caCombTest::horizontal 0.700 0.700]
    dict unset plan spine_metal2
    comb::magic_value $plan [caCombTest::coefficients]
} -returnCodes error -result {comb plan has no spine_metal2}

test ca-comb-2.12 {a garbled spine Metal2 length fails} -body {
    comb::magic_value [caCombTest::horizontal 0.700 O.700] [caCombTest::coefficients]
} -returnCodes error -result {comb plan gives spine_metal2 as '0.700 O.700', not two numbers}

test ca-comb-2.13 {spine Metal2 just short of the spine's own finger or just past the top finger fails} -body {
    lmap lengths {{0.195 0.700} {0.700 0.705} {0.200 0.695}} {
        catch {comb::magic_value [caCombTest::horizontal {*}$lengths] [caCombTest::coefficients]} message
        set message
    }
} -result {{comb plan gives the left spine 0.195 um of Metal2, outside 0.200 to 0.700 um}\
    {comb plan gives the right spine 0.705 um of Metal2, outside 0.700 to 0.700 um}\
    {comb plan gives the right spine 0.695 um of Metal2, outside 0.700 to 0.700 um}}

test ca-comb-2.14 {a horizontal plan with both layers of a finger on one net fails} -body {
    set plan [caCombTest::horizontal 0.700 0.700]
    dict set plan stacking same
    comb::magic_value $plan [caCombTest::coefficients]
} -returnCodes error -result {a horizontal comb plan must have stacking other}

# TRUNK

# The trunk's Metal2 runs 0.3 um above the comb, from y 1.1 to 1.3, and a
# piece on TOP joins the right spine through a riser from 0.7 to 1.1 um:
#   trunk bottom over the left spine, Metal2 0.4 um below: sidewall
#     30 x 0.3 / 0.37 = 24.3243, fringe 40 x 0.3 x f(0.3, 0.4) = 0.6803
#   over the end gap, down to the lower row's Metal2 0.9 um below: sidewall
#     30 x 0.3 / 0.87 = 10.3448, fringe 40 x 0.3 x f(0.3, 0.6) = 1.9019
#   over TOP's top finger, which stops the search 0.4 um below, fringe onto
#     the 0.1 um of BOT's Metal1 that shows above it, 40 x 0.8 x f(0.3, 0.4) = 1.8141
#   BOT's top Metal1 edge onto the trunk, 25 x 1.4 x f(0.3, 0.5) = 3.8366
#   the riser's left edge over the top 0.1 um of BOT's Metal1, which reaches
#     from 0.3 to 1.7 um, 40 x 0.1 x f(0.3, 1.7) = 1.9037
# so sidewall 34.6692 and fringe 10.1365, and 324.0954 + 44.8057 = 368.9011 aF.
proc caCombTest::trunk_terms {plan} {
    set terms [comb::magic_terms $plan [caCombTest::coefficients]]
    list [caCombTest::attofarads [dict get $terms trunk_sidewall]] \
        [caCombTest::attofarads [dict get $terms trunk_fringe]] \
        [caCombTest::attofarads [comb::magic_value $plan [caCombTest::coefficients]]]
}

test ca-comb-7.1 {a trunk on the comb's right net adds its terms to the plate} -body {
    caCombTest::trunk_terms [caCombTest::horizontal 0.700 0.700 {{TOP 0.000 2.000}}]
} -result {34.6692 10.1365 368.9011}

test ca-comb-7.2 {a trunk on the other sense node adds nothing} -body {
    caCombTest::trunk_terms [caCombTest::horizontal 0.700 0.700 {{OTHER 0.000 2.000}}]
} -result {0.0000 0.0000 324.0954}

# Split at a crossing, OTHER to 0.9 um and TOP from 1.1 um: the TOP piece
# keeps its fringe onto BOT's Metal1 over 1.1 to 1.4 um, 40 x 0.3 x f(0.3, 0.4)
# = 0.6803 and 25 x 0.3 x f(0.3, 0.5) = 0.8221, and the riser its 1.9037.
test ca-comb-7.3 {a trunk split at a crossing counts the right net's piece alone} -body {
    caCombTest::trunk_terms [caCombTest::horizontal 0.700 0.700 {{OTHER 0.000 0.900} {TOP 1.100 2.000}}]
} -result {0.0000 3.4061 327.5015}

# The third plan is a full comb of UNSTAK_NAND8_CA_X1, with the kit's coefficients.
test ca-comb-7.4 {the edge walk of the comb alone gives its sidewall and fringe terms} -body {
    set test [caCombTest::coefficients]
    set kit [comb::magic_coefficients [comb::tech_text \
        [file join [ngspice::pdk_root] ihp-sg13g2 libs.tech magic ihp-sg13g2.tech]]]
    set cell {bbox {1.985 1.530 3.650 2.580} stacking other orientation horizontal fingers 3 pitch 0.410
        spine 0.290 finger_length 0.875 run 0.665 end_gap 0.210 metal1 {width 0.230 space 0.180 gaps 2 tips 3}
        metal2 {width 0.200 space 0.210 gaps 2 tips 3} overlap_area 0.3990 spine_metal2 {0.610 1.020}
        nets {PLATE {1.985 1.530 2.275 2.580} CL {3.360 1.530 3.650 2.580}} trunk {y {2.905 3.105} pieces {}}}
    lmap {plan coefficients} [list [caCombTest::horizontal 0.700 0.700] $test \
            [caCombTest::horizontal 0.250 0.700] $test $cell $kit] {
        set size {}
        foreach layer {metal1 metal2} {
            foreach key {width space gaps tips} {
                dict set size $layer $key [dict get $plan $layer $key]
            }
        }
        lassign [comb::edge_couplings [comb::horizontal_shapes $plan $size [dict get $plan spine_metal2]] \
            $coefficients] sidewall fringe
        format %.4f [expr {abs($sidewall + $fringe + [dict get $plan overlap_area] * [dict get $coefficients overlap]
            - 1e18 * [comb::magic_value $plan $coefficients])}]
    }
} -result {0.0000 0.0000 0.0000}

test ca-comb-7.5 {a horizontal plan without a trunk fails} -body {
    set plan [caCombTest::horizontal 0.700 0.700]
    dict unset plan trunk
    comb::magic_value $plan [caCombTest::coefficients]
} -returnCodes error -result {comb plan has no trunk}

test ca-comb-7.6 {a garbled trunk fails} -body {
    lmap trunk {{y {1.100 1.300} pieces} {y {1.100 1.3OO} pieces {}} {y {1.300 1.100} pieces {}}
            {y {1.100 1.300} pieces {{TOP 0.000 2.0O0}}} {y {1.100 1.300} pieces {{TOP 0.000}}}
            {y {1.100 1.300} pieces {{TOP 1.000 0.500}}} {y {1.100 1.300} pieces {"TOP 0.000}}} {
        set plan [caCombTest::horizontal 0.700 0.700]
        dict set plan trunk $trunk
        catch {comb::magic_value $plan [caCombTest::coefficients]} message
        set message
    }
} -result {{comb plan gives its trunk as 'y {1.100 1.300} pieces', not a dict of y and pieces}\
    {comb plan gives the trunk's y as '1.100 1.3OO', not a bottom and a top}\
    {comb plan gives the trunk's y as '1.300 1.100', not a bottom and a top}\
    {comb plan gives the trunk piece 'TOP 0.000 2.0O0', not a net and its x from and to}\
    {comb plan gives the trunk piece 'TOP 0.000', not a net and its x from and to}\
    {comb plan gives the trunk piece 'TOP 1.000 0.500', not a net and its x from and to}\
    {comb plan gives the trunk's pieces as '"TOP 0.000'}}

test ca-comb-7.7 {a trunk piece just past either end of the comb fails} -body {
    lmap piece {{TOP -0.005 2.000} {TOP 0.000 2.005}} {
        catch {comb::magic_value [caCombTest::horizontal 0.700 0.700 [list $piece]] [caCombTest::coefficients]} message
        set message
    }
} -result {{comb plan puts the trunk piece 'TOP -0.005 2.000' outside the comb's x range 0.000 to 2.000 um}\
    {comb plan puts the trunk piece 'TOP 0.000 2.005' outside the comb's x range 0.000 to 2.000 um}}

test ca-comb-7.8 {overlapping trunk pieces fail in either order} -body {
    lmap pieces {{{OTHER 0.000 1.100} {TOP 1.000 2.000}} {{TOP 1.000 2.000} {OTHER 0.000 1.100}}} {
        catch {comb::magic_value [caCombTest::horizontal 0.700 0.700 $pieces] [caCombTest::coefficients]} message
        set message
    }
} -result {{comb plan has the trunk pieces 'OTHER 0.000 1.100' and 'TOP 1.000 2.000', which overlap}\
    {comb plan has the trunk pieces 'OTHER 0.000 1.100' and 'TOP 1.000 2.000', which overlap}}

test ca-comb-7.9 {a trunk that starts below the comb's top fails} -body {
    set plan [caCombTest::horizontal 0.700 0.700 {{TOP 0.000 2.000}}]
    dict set plan trunk y {0.795 1.000}
    comb::magic_value $plan [caCombTest::coefficients]
} -returnCodes error -result {comb plan puts the trunk's bottom at 0.795 um, below the comb's top at 0.800 um}

test ca-comb-7.10 {a vertical plan with a trunk fails} -body {
    set plan $caCombTest::plan
    dict set plan trunk {y {2.300 2.500} pieces {}}
    comb::magic_value $plan [caCombTest::coefficients]
} -returnCodes error -result {a vertical comb plan carries no trunk}

test ca-comb-7.11 {a trunk piece on the plate's net or without the spines' nets fails} -body {
    set plan [caCombTest::horizontal 0.700 0.700 {{TOP 0.000 2.000}}]
    dict unset plan nets
    catch {comb::magic_value $plan [caCombTest::coefficients]} missing
    catch {comb::magic_value [caCombTest::horizontal 0.700 0.700 {{bot 0.000 2.000}}] [caCombTest::coefficients]} plate
    list $missing $plate
} -result {{comb plan gives no box for each of its two spines}\
    {comb plan runs the trunk piece 'bot 0.000 2.000' on the comb's left net}}

# As UNSTAK_NAND8_CA_X1 draws its lower trunk, 0.325 um above a 3-row comb
# from y 1.53 and 0.735 um above a 2-row one. The cut combs are as short as
# the half combs Chigh and Clow, and the split ones are cut at a crossing.
test ca-comb-7.12 {Magic's own extraction of combs under a trunk matches their hand sums} -body {
    caCombTest::magic_ratios magic_trunk {
        own {unstak::hcomb 0 1.53 3.0 3 BOT TOP} {y {2.905 3.105} pieces {{TOP -1.0 4.0}}}
        other {unstak::hcomb 0 1.53 3.0 3 BOT TOP} {y {2.905 3.105} pieces {{OTHER -1.0 4.0}}}
        two_own {unstak::hcomb 0 1.53 3.0 2 BOT TOP} {y {2.905 3.105} pieces {{TOP -1.0 4.0}}}
        two_other {unstak::hcomb 0 1.53 3.0 2 BOT TOP} {y {2.905 3.105} pieces {{OTHER -1.0 4.0}}}
        cut_own {unstak::hcomb 0 1.53 1.475 2 BOT TOP} {y {2.905 3.105} pieces {{TOP -1.0 3.0}}}
        cut_other {unstak::hcomb 0 1.53 1.475 2 BOT TOP} {y {2.905 3.105} pieces {{OTHER -1.0 3.0}}}
        cut_three {unstak::hcomb 0 1.53 1.275 3 BOT TOP} {y {2.905 3.105} pieces {{TOP -1.0 3.0}}}
        split {unstak::hcomb 0 1.53 3.0 3 BOT TOP} {y {2.905 3.105} pieces {{OTHER -1.0 1.0} {TOP 1.46 4.0}}}
        split_two {unstak::hcomb 0 1.53 3.0 2 BOT TOP} {y {2.905 3.105} pieces {{OTHER -1.0 1.0} {TOP 1.46 4.0}}}
        spine_only {unstak::hcomb 0 1.53 1.665 3 BOT TOP} {y {2.905 3.105} pieces {{TOP 1.375 4.0}}}
    }
} -result {own 1.000 other 1.000 two_own 1.000 two_other 1.000 cut_own 1.000 cut_other 1.000\
    cut_three 1.000 split 1.000 split_two 1.000 spine_only 1.000}

# CELL CHECK

test ca-comb-3.1 {every comb inside its limits passes} -body {
    caCombTest::check
} -result {PASS {}}

test ca-comb-3.2 {a comb just past 10% above its hand sum fails} -body {
    caCombTest::check netlist ca_comb_past_high.spice
} -result {FAIL {{comb xcore.xbranch_b.Ccomb extracts 1.101 times its hand sum}}}

test ca-comb-3.3 {a comb just past 10% below its hand sum fails} -body {
    caCombTest::check netlist ca_comb_past_low.spice
} -result {FAIL {{comb xcore.xbranch_b.Ccomb extracts 0.899 times its hand sum}}}

test ca-comb-3.4 {a comb just inside 10% above its hand sum passes} -body {
    caCombTest::check netlist ca_comb_inside_high.spice
} -result {PASS {}}

test ca-comb-3.5 {a comb just inside 10% below its hand sum passes} -body {
    caCombTest::check netlist ca_comb_inside_low.spice
} -result {PASS {}}

test ca-comb-3.6 {a comb without a capacitor between its nets fails} -body {
    caCombTest::check netlist ca_comb_missing.spice
} -result {FAIL {{comb xcore.xbranch_b.Ccomb has no capacitor between xcore_xbranch_b_PLATE and xcore_CL (missing branch)}}}

test ca-comb-3.7 {a comb whose plate the extraction left unnamed fails} -body {
    caCombTest::check netlist ca_comb_unnamed.spice
} -result {FAIL {{comb xcore.xreplica_1.Ccomb: the extracted netlist has no capacitor on xcore_xreplica_1_PLATE (missing branch)}}}

test ca-comb-3.8 {an input comb drawn to CR instead of CL fails twice} -body {
    caCombTest::check netlist ca_comb_wrong_net.spice
} -result {FAIL {{comb xcore.xbranch_b.Ccomb has no capacitor between xcore_xbranch_b_PLATE and xcore_CL (missing branch)} {xcore_xbranch_b_PLATE couples 0.341 fF to xcore_CR, more than 10% of the hand sum of its combs}}}

test ca-comb-3.9 {a plate coupled to the other sense node just past 10% of its comb fails} -body {
    caCombTest::check netlist ca_comb_stray_high.spice
} -result {FAIL {{xcore_xbranch_a_PLATE couples 0.033 fF to xcore_CR, more than 10% of the hand sum of its combs}}}

test ca-comb-3.10 {a plate coupled to the other sense node just inside 10% of its comb passes} -body {
    caCombTest::check netlist ca_comb_stray_inside.spice
} -result {PASS {}}

test ca-comb-3.11 {the stray limit of a plate with two combs is a share of both} -body {
    caCombTest::check netlist ca_comb_stray_high_plate.spice
} -result {FAIL {{xcore_HIGH_PLATE couples 0.064 fF to xcore_CL, more than 10% of the hand sum of its combs}}}

test ca-comb-3.12 {capacitors between two nets add up in either order and case} -body {
    set result [cacomb::check [caCombTest::inputs]]
    set row [lindex [dict get $result rows] 0]
    list [dict get $row capacitor] [format %.4f [dict get $row ratio]]
} -result {xcore.xbranch_a.Ccomb 1.0000}

test ca-comb-3.13 {a probe extraction past 10% of its hand sum fails the check} -body {
    caCombTest::check probe_netlist ca_comb_probe_off.spice
} -result {FAIL {{the hand sum of UNSTAK_COMB_PROBE is 1.200 times off its extraction}}}

test ca-comb-3.14 {a plate's couplings to supplies and the sense nodes' own coupling are no stray} -body {
    lmap stray [dict get [cacomb::check [caCombTest::inputs]] strays] {
        list [dict get $stray plate] [dict get $stray node]
    }
} -result {{xcore_xbranch_a_PLATE xcore_CR} {xcore_xbranch_b_PLATE xcore_CR} {xcore_xreplica_1_PLATE xcore_CL} {xcore_HIGH_PLATE xcore_CL}}

test ca-comb-3.15 {the stray coupling of a plate that the extraction lacks is unknown, not zero} -body {
    set strays [dict get [cacomb::check [caCombTest::inputs netlist ca_comb_unnamed.spice]] strays]
    set stray [lsearch -inline -exact -index 1 $strays xcore_xreplica_1_PLATE]
    list [dict get $stray stray] [cacomb::stray_text $stray]
} -result {{} {no net}}

# CELL CHECK UNDER THE TRUNK

# Horizontal combs of the 2-row test box: xbranch_a and Chigh under a trunk
# on their own node (368.9011 aF, ca-comb-7.1), xbranch_b and the dummy under
# one on another net (324.0954 aF) and xreplica_1 under a crossing
# (327.5015 aF, ca-comb-7.3)
proc caCombTest::trunk_rows {args} {
    lmap row [dict get [cacomb::check [caCombTest::inputs plan ca_comb_trunk.plan {*}$args]] rows] {
        list [dict get $row capacitor] [caCombTest::attofarads [dict get $row trunk]] \
            [caCombTest::attofarads [dict get $row hand]] [format %.4f [dict get $row ratio]]
    }
}

test ca-comb-8.1 {combs under their own node, the other node and a crossing pass at their hand sums} -body {
    list [caCombTest::check plan ca_comb_trunk.plan netlist ca_comb_trunk_good.spice] \
        [caCombTest::trunk_rows netlist ca_comb_trunk_good.spice]
} -result {{PASS {}} {{xcore.xbranch_a.Ccomb 44.8057 368.9011 1.0000} {xcore.xbranch_b.Ccomb 0.0000 324.0954 1.0000}\
    {xcore.xreplica_1.Ccomb 3.4061 327.5015 1.0000} {xcore.Chigh 44.8057 368.9011 1.0000}\
    {xcore.Chigh_dummy 0.0000 324.0954 1.0000}}}

test ca-comb-8.2 {a comb just past 10% above its hand sum with the trunk fails} -body {
    caCombTest::check plan ca_comb_trunk.plan netlist ca_comb_trunk_past_high.spice
} -result {FAIL {{comb xcore.xbranch_a.Ccomb extracts 1.101 times its hand sum}}}

# Without the trunk's 44.8057 aF, 331.6421 aF would be 1.023 times the
# comb's own 324.0954 aF and pass.
test ca-comb-8.3 {a comb just past 10% below its hand sum with the trunk fails} -body {
    caCombTest::check plan ca_comb_trunk.plan netlist ca_comb_trunk_past_low.spice
} -result {FAIL {{comb xcore.xbranch_a.Ccomb extracts 0.899 times its hand sum}}}

test ca-comb-8.4 {a comb just inside 10% either way of its hand sum with the trunk passes} -body {
    list [caCombTest::check plan ca_comb_trunk.plan netlist ca_comb_trunk_inside_high.spice] \
        [caCombTest::check plan ca_comb_trunk.plan netlist ca_comb_trunk_inside_low.spice]
} -result {{PASS {}} {PASS {}}}

test ca-comb-8.5 {a horizontal comb line without a trunk fails} -body {
    caCombTest::check plan ca_comb_trunk_missing.plan netlist ca_comb_trunk_good.spice
} -returnCodes error -result {comb xcore.xbranch_a.Ccomb: comb plan has no trunk}

test ca-comb-8.6 {a comb line with a garbled trunk fails} -body {
    caCombTest::check plan ca_comb_trunk_garbled.plan netlist ca_comb_trunk_good.spice
} -returnCodes error -result {comb xcore.xbranch_b.Ccomb: comb plan gives the trunk piece 'xcore_CR 0.000 2.0O0', not a net and its x from and to}

test ca-comb-8.7 {the script exits 2 on a missing or garbled trunk} -body {
    list [caCombTest::exit_status plan ca_comb_trunk_missing.plan netlist ca_comb_trunk_good.spice] \
        [caCombTest::exit_status plan ca_comb_trunk_garbled.plan netlist ca_comb_trunk_good.spice]
} -result {2 2}

test ca-comb-8.8 {the report gives each comb's trunk term beside its hand sum} -body {
    caCombTest::exit_status plan ca_comb_trunk.plan netlist ca_comb_trunk_good.spice
    set lines [split [ngspice::read_file [file join $caCombTest::work ca_combs.md] report] \n]
    list [lsearch -inline $lines "| Capacitor *"] [lsearch -inline $lines "| xcore.xbranch_a.Ccomb *"]
} -result {{| Capacitor | Bottom net | Top net | Designed (fF) | Trunk (fF) | Hand (fF) | Extracted (fF) | Ratio |}\
    {| xcore.xbranch_a.Ccomb | xcore_xbranch_a_PLATE | xcore_CL | 0.900 | 0.045 | 0.369 | 0.369 | 1.000 |}}

# SHARED SPINES

# The half comb's plate spine is the dummy comb's right spine. The half comb
# draws 0.25 um of Metal2 on it and the dummy 0.7 um.
proc caCombTest::sharing {dummyNet} {
    set half [caCombTest::horizontal 0.250 0.700]
    dict set half nets {PLATE {0.000 0.000 0.300 0.800} CR {1.700 0.000 2.000 0.800}}
    set dummy [caCombTest::horizontal 0.250 0.700]
    dict set dummy nets [list VDD {-1.700 0.000 -1.400 0.800} $dummyNet {0.000 0.000 0.300 0.800}]
    list [dict create capacitor xcore.Chigh bottom PLATE top CR plan $half] \
        [dict create capacitor xcore.Chigh_dummy bottom PLATE top VDD plan $dummy]
}

proc caCombTest::spine_lengths {combs} {
    lmap comb $combs {
        list [dict get $comb capacitor] [dict get $comb plan spine_metal2]
    }
}

test ca-comb-4.8 {a spine that two combs share carries the higher Metal2 in either order} -body {
    set combs [caCombTest::sharing PLATE]
    list [caCombTest::spine_lengths [cacomb::shared_spines $combs]] \
        [caCombTest::spine_lengths [cacomb::shared_spines [lreverse $combs]]]
} -result {{{xcore.Chigh {0.700 0.700}} {xcore.Chigh_dummy {0.250 0.700}}}\
    {{xcore.Chigh_dummy {0.250 0.700}} {xcore.Chigh {0.700 0.700}}}}

test ca-comb-4.9 {spines of two nets in one place are not shared} -body {
    caCombTest::spine_lengths [cacomb::shared_spines [caCombTest::sharing OTHER]]
} -result {{xcore.Chigh {0.250 0.700}} {xcore.Chigh_dummy {0.250 0.700}}}

# 324.0954 aF with both spines at 0.7 um (ca-comb-2.3), 297.3911 aF with the
# left one at 0.25 um (ca-comb-2.10)
test ca-comb-4.10 {the hand sum of a comb holds the Metal2 that its neighbour draws on their shared spine} -body {
    lmap row [cacomb::comb_rows [caCombTest::sharing PLATE] {} [caCombTest::coefficients]] {
        caCombTest::attofarads [dict get $row hand]
    }
} -result {324.0954 297.3911}

test ca-comb-4.11 {a horizontal plan without a box for each spine fails} -body {
    lassign [caCombTest::sharing PLATE] half dummy
    dict set half plan nets {PLATE {0.000 0.000 0.300} CR {1.700 0.000 2.000 0.800}}
    cacomb::shared_spines [list $half $dummy]
} -returnCodes error -result {comb xcore.Chigh: the plan gives no box for each of its two spines}

# PLAN AGAINST SCHEMATIC

test ca-comb-4.1 {schematic capacitors come with their flat nets and values} -body {
    lmap capacitor [cacomb::schematic_capacitors [ngspice::read_file [caCombTest::case ca_comb_schematic.spice] \
        schematic] UNSTAK_NAND8_CA_X1] {
        list [dict get $capacitor path] {*}[dict get $capacitor nets] [format %.2f [dict get $capacitor value]]
    }
} -result {{xcore.xbranch_a.Ccomb xcore_xbranch_a_PLATE xcore_CL 0.90} {xcore.xbranch_b.Ccomb xcore_xbranch_b_PLATE xcore_CL 0.90} {xcore.xreplica_1.Ccomb xcore_xreplica_1_PLATE xcore_CR 0.90} {xcore.Chigh xcore_HIGH_PLATE xcore_CR 0.60} {xcore.Chigh_dummy xcore_HIGH_PLATE VSS 0.30}}

test ca-comb-4.2 {a schematic capacitor without a comb line fails} -body {
    caCombTest::check plan ca_comb_short.plan
} -result {FAIL {{schematic capacitor xcore.Chigh_dummy has no comb line}}}

test ca-comb-4.3 {a comb line naming no capacitor of the schematic fails} -body {
    lindex [caCombTest::check plan ca_comb_extra.plan] 1 0
} -result {comb line 7 names xcore.Cextra, which is no capacitor of the schematic}

test ca-comb-4.4 {a schematic capacitor with two comb lines fails} -body {
    lindex [caCombTest::check plan ca_comb_twice.plan] 1 0
} -result {schematic capacitor xcore.Chigh has comb lines 5, 6}

test ca-comb-4.5 {a comb line on other nets than its schematic capacitor fails} -body {
    caCombTest::check plan ca_comb_swapped.plan
} -result {FAIL {{comb xcore.xreplica_1.Ccomb joins xcore_xreplica_1_PLATE and xcore_CL, but the schematic capacitor joins xcore_xreplica_1_PLATE and xcore_CR} {comb xcore.xreplica_1.Ccomb has no capacitor between xcore_xreplica_1_PLATE and xcore_CL (missing branch)} {xcore_xreplica_1_PLATE couples 0.312 fF to xcore_CR, more than 10% of the hand sum of its combs}}}

test ca-comb-4.6 {a designed value that differs from the schematic fails} -body {
    caCombTest::check plan ca_comb_designed.plan
} -result {FAIL {{comb xcore.Chigh is designed for 0.5 fF, but the schematic has 0.6 fF}}}

test ca-comb-4.7 {a dummy comb may end on the other supply than the schematic's} -body {
    caCombTest::check plan ca_comb_vdd_dummy.plan netlist ca_comb_vdd_dummy.spice
} -result {PASS {}}

# BROKEN INPUTS

test ca-comb-5.1 {a garbled capacitor in the extracted netlist fails} -body {
    caCombTest::check netlist ca_comb_garbled.spice
} -returnCodes error -result {cannot parse capacitor line: Cw3 xcore_CR xcore_xreplica_1_PLATE 3.1o57e-16}

test ca-comb-5.2 {an extracted netlist cut off before .ends fails} -body {
    caCombTest::check netlist ca_comb_unclosed.spice
} -returnCodes error -result {subcircuit UNSTAK_NAND8_CA_X1 of the extracted netlist has no .ends}

test ca-comb-5.3 {an extracted netlist of another cell fails} -body {
    caCombTest::check netlist ca_comb_othercell.spice
} -returnCodes error -result {extracted netlist holds no subcircuit UNSTAK_NAND8_CA_X1}

test ca-comb-5.4 {a missing extracted netlist fails} -body {
    caCombTest::check netlist ca_comb_absent.spice
} -returnCodes error -match glob -result {extracted netlist not found: */tests/cases/ca_comb_absent.spice}

test ca-comb-5.5 {a garbled plan file fails} -body {
    caCombTest::check plan ca_comb_garbled.plan
} -returnCodes error -result "cannot parse comb plan line 3: comb xcore.xbranch_b.Ccomb xcore_xbranch_b_PLATE xcore_CL 0.9 \{bbox \{0.000 0.000 0.800"

test ca-comb-5.6 {a missing plan file fails} -body {
    caCombTest::check plan ca_comb_absent.plan
} -returnCodes error -match glob -result {comb plan not found: */tests/cases/ca_comb_absent.plan}

test ca-comb-5.7 {a comb line whose plan lacks a key fails} -body {
    caCombTest::check plan ca_comb_nokey.plan
} -returnCodes error -result {comb xcore.Chigh: comb plan has no run}

test ca-comb-5.8 {a missing simulation schematic fails} -body {
    caCombTest::check schematic ca_comb_absent.spice
} -returnCodes error -match glob -result {simulation schematic not found: */tests/cases/ca_comb_absent.spice}

test ca-comb-5.9 {a garbled capacitor in the simulation schematic fails} -body {
    caCombTest::check schematic ca_comb_schematic_garbled.spice
} -returnCodes error -result {cannot parse schematic capacitor line: Ccomb PLATE CL 0.9q m=1}

test ca-comb-5.10 {a missing probe extraction fails} -body {
    caCombTest::check probe_netlist ca_comb_absent.spice
} -returnCodes error -match glob -result {extracted netlist of UNSTAK_COMB_PROBE not found: */tests/cases/ca_comb_absent.spice}

test ca-comb-5.11 {a missing probe plan fails} -body {
    caCombTest::check probe_plan ca_comb_absent.plan
} -returnCodes error -match glob -result {comb plan of UNSTAK_COMB_PROBE not found: */tests/cases/ca_comb_absent.plan}

test ca-comb-5.12 {an unknown option fails} -body {
    cacomb::parse_arguments {cell --netlists x}
} -returnCodes error -result {unknown option --netlists}

# SCRIPT

test ca-comb-6.1 {the script exits 0 on a pass, 1 on a fail and 2 on an input it cannot read} -body {
    list [caCombTest::exit_status] [caCombTest::exit_status netlist ca_comb_past_high.spice] \
        [caCombTest::exit_status netlist ca_comb_garbled.spice] [caCombTest::exit_status plan ca_comb_absent.plan]
} -result {0 1 2 2}

test ca-comb-6.2 {the report says that it is generated and holds a row for each comb} -body {
    caCombTest::exit_status netlist ca_comb_past_high.spice
    set lines [split [ngspice::read_file [file join $caCombTest::work ca_combs.md] report] \n]
    list [string match "Generated by char/ca_comb.tcl from *" [lindex $lines 0]] \
        [llength [lsearch -all $lines "| xcore.*"]] [lsearch -inline $lines "- comb *"]
} -result {1 5 {- comb xcore.xbranch_b.Ccomb extracts 1.101 times its hand sum}}

test ca-comb-6.3 {the report names a failing known miss and why, in one sentence} -body {
    caCombTest::exit_status netlist ca_comb_dummy_high.spice
    set lines [split [ngspice::read_file [file join $caCombTest::work ca_combs.md] report] \n]
    list [lsearch -inline $lines "- comb *"] [lsearch -all -inline $lines "*known miss*"]
} -result {{- comb xcore.Chigh_dummy extracts 1.200 times its hand sum} {{xcore.Chigh_dummy is a known miss,\
    because xcore_HIGH_PLATE couples a further 0.061 fF to VSS through the wiring around the comb,\
    which the hand sum does not hold.}}}

test ca-comb-6.4 {a failing comb that is no known miss gets no such sentence} -body {
    caCombTest::exit_status netlist ca_comb_past_high.spice
    set lines [split [ngspice::read_file [file join $caCombTest::work ca_combs.md] report] \n]
    lsearch -all -inline $lines "*known miss*"
} -result {}

cleanupTests

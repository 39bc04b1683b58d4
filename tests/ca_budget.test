package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval caBudgetTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $caBudgetTest::root char ca_budget.tcl]

# HELPERS

proc caBudgetTest::case {name} {
    variable cases
    file join $cases $name
}

proc caBudgetTest::read_case {name} {
    ngspice::read_file [case $name] "test case"
}

proc caBudgetTest::sizes {} {
    read_case ca_budget_sizes.spice
}

proc caBudgetTest::size_list {size} {
    format "%s %.4g %.4g %d %d" [dict get $size model] [dict get $size w] [dict get $size l] \
        [expr {int([dict get $size ng])}] [expr {int([dict get $size m])}]
}

proc caBudgetTest::line_of {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return {}
}

proc caBudgetTest::core {} {
    read_case ca_budget_core.spice
}

proc caBudgetTest::summary {} {
    set entry {ratio_d8 1.1 ratio_d7 0.9 ratio_offset 1.05 margin 2.5 limit one_low predicted_miss 1.2e-4
        margin_larger 2.2 limit_larger one_low predicted_miss_larger 2.9e-4 mc_misses 0 e8 0.02 e7 -0.019}
    set points {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        foreach label {1p00 0p38} {
            dict set points $corner $label $entry
        }
    }
    dict create ratio_limits {0.7 1.4} target_margin 2.0 mc_samples 60 sweep_corner typ_1p20V_25C \
        points $points first_point 1 sweep [list \
        {point 1 scale 0.5 area_um2 120.2 cell_pass 1 margin_1p00 2.1 margin_0p38 2.05} \
        {point 2 scale 3 area_um2 135 cell_pass 0 margin_1p00 -1.9 margin_0p38 -2.0}]
}

proc caBudgetTest::sample {ys} {
    set sample [dict create d8 0.03 d7 -0.02 offset 0.001]
    set cycle 0
    foreach y $ys {
        dict set sample y[incr cycle] $y
    }
    return $sample
}

# Sensitivities and sigmas of a hand-computed case. Branch terms for d8:
# sqrt(8) 0.04 x 10 and sqrt(8) 0.06 x 15 on CL, sqrt(7) the same on CR,
# 0.02 x 10 and 0.03 x 15 for the high half, none for the low half, so
# sigma_d8 = 3.8461 mV; for d7 the CL terms count sqrt(7), 3.7179 mV. The
# latch terms 4, 4, 1.2, 1.2, 2.6, 2.6 and 1 mV give 7.0285 mV.
proc caBudgetTest::design {} {
    set branches {cl_switch {d8 -0.04 d7 -0.04} cl_follower {d8 -0.06 d7 -0.06} cr_switch {d8 0.04 d7 0.04}
        cr_follower {d8 0.06 d7 0.06} high_switch {d8 0.02 d7 0.02} high_follower {d8 0.03 d7 0.03}
        low_switch {d8 0 d7 0} low_follower {d8 0 d7 0}}
    set latch {in_cl_vt {offset 1.0} in_cr_vt {offset -1.0} cross_pl_vt {offset 0.15} cross_pr_vt {offset -0.15}
        cross_nl_vt {offset 0.13} cross_nr_vt {offset -0.13} in_cl_beta {offset 0.1} in_cr_beta {offset 0}
        cross_pl_beta {offset 0} cross_pr_beta {offset 0} cross_nl_beta {offset 0} cross_nr_beta {offset 0}}
    dict create branches $branches latch $latch effective {e8 0.018 e7 -0.012}
}

proc caBudgetTest::sigmas {} {
    set sigmas {cl_switch {vt 0.010} cl_follower {vt 0.015} cr_switch {vt 0.010} cr_follower {vt 0.015}
        high_switch {vt 0.010} high_follower {vt 0.015} low_switch {vt 0.01414} low_follower {vt 0.0212}}
    foreach {key vt beta} {in_cl 0.004 0.01 in_cr 0.004 0.01 cross_pl 0.008 0.01 cross_pr 0.008 0.01
        cross_nl 0.020 0.01 cross_nr 0.020 0.01} {
        dict set sigmas ${key}_vt [dict create vt $vt beta $beta]
        dict set sigmas ${key}_beta [dict create vt $vt beta $beta]
    }
    return $sigmas
}

# MISMATCH PARAMETERS

test ca_budget-1.1 {mismatch parameters are read with and without a scale} -body {
    cabudget::read_mismatch [caBudgetTest::case ca_budget_mismatch.lib]
} -result {nmos {delvto 0.0045 factuo 0.006} pmos {delvto 0.003 factuo 0.004}}

test ca_budget-1.2 {a missing mismatch parameter fails} -body {
    cabudget::read_mismatch [caBudgetTest::case ca_budget_mismatch_missing.lib]
} -returnCodes error -match glob -result {mismatch parameter sg13g2_lv_pmos_factuo_mm is missing from *ca_budget_mismatch_missing.lib}

test ca_budget-1.3 {a garbled mismatch value fails} -body {
    cabudget::read_mismatch [caBudgetTest::case ca_budget_mismatch_garbled.lib]
} -returnCodes error -result {cannot parse mismatch parameter sg13g2_lv_nmos_delvto_mm: 0.00x45}

test ca_budget-1.4 {a missing mismatch file fails} -body {
    cabudget::read_mismatch [caBudgetTest::case ca_budget_nofile.lib]
} -returnCodes error -match glob -result {mismatch parameters not found: *ca_budget_nofile.lib}

# 1 um by 0.25 um: sqrt(m W L) = 0.5, so 4.5 mV becomes 9 mV and 6e-3 becomes 1.2%.
test ca_budget-1.5 {device sigmas scale with one over the root of m W L} -body {
    set mismatch [cabudget::read_mismatch [caBudgetTest::case ca_budget_mismatch.lib]]
    set sigma [cabudget::device_sigma $mismatch {model sg13_lv_nmos w 1e-6 l 0.25e-6 ng 1 m 1}]
    list [format %.4f [dict get $sigma area]] [format %.3f [expr {[dict get $sigma vt] * 1e3}]] \
        [format %.3f [expr {[dict get $sigma beta] * 100}]]
} -result {0.2500 9.000 1.200}

test ca_budget-1.6 {a model without mismatch parameters fails} -body {
    cabudget::device_sigma {} {model nokit_nmos w 1e-6 l 1e-6 ng 1 m 1}
} -returnCodes error -result {no mismatch parameters for model nokit_nmos}

# NETLIST SIZES

test ca_budget-2.1 {sizes in u} -body {
    caBudgetTest::size_list [cabudget::mos_size [netlist::element_line [caBudgetTest::sizes] Xfollower]]
} -result {sg13_lv_nmos 2e-06 1.3e-07 2 1}

test ca_budget-2.2 {sizes in n with m} -body {
    caBudgetTest::size_list [cabudget::mos_size [netlist::element_line [caBudgetTest::sizes] Xsense_n]]
} -result {sg13_lv_nmos 5e-07 2.6e-07 1 2}

test ca_budget-2.3 {sizes in plain metres} -body {
    caBudgetTest::size_list [cabudget::mos_size [netlist::element_line [caBudgetTest::sizes] Xsense_p]]
} -result {sg13_lv_pmos 6e-07 1.3e-07 1 1}

test ca_budget-2.4 {a device line continued on the next line is read whole} -body {
    caBudgetTest::size_list [cabudget::mos_size [netlist::element_line [caBudgetTest::sizes] Xlong]]
} -result {sg13_lv_nmos 3e-07 2e-06 1 1}

test ca_budget-2.5 {a missing device fails} -body {
    cabudget::read_sizes [caBudgetTest::sizes] {Xfollower Xkeeper} Ccomb
} -returnCodes error -result {device Xkeeper not found in the netlist}

test ca_budget-2.6 {a garbled size fails} -body {
    cabudget::mos_size [netlist::element_line [caBudgetTest::sizes] Xbad]
} -returnCodes error -result {cannot parse w of device Xbad: 0.3q}

test ca_budget-2.7 {a device without a length fails} -body {
    cabudget::mos_size [netlist::element_line [caBudgetTest::sizes] Xshort]
} -returnCodes error -result {device Xshort has no l}

test ca_budget-2.8 {a device name found in two subcircuits fails} -body {
    netlist::element_line [caBudgetTest::sizes] Xtwin
} -returnCodes error -result {device Xtwin appears 2 times in the netlist}

test ca_budget-2.9 {the comb value includes its m} -body {
    set sizes [cabudget::read_sizes [caBudgetTest::sizes] Xswitch Ccomb]
    format %.3g [dict get $sizes Ccomb]
} -result 3e-15

test ca_budget-2.10 {transistors are counted through the subcircuits} -body {
    set devices [cabudget::flat_devices [caBudgetTest::sizes] top]
    set names {}
    foreach device $devices {
        lappend names [lindex $device 0]
    }
    lsort $names
} -result {Xlong Xsense_n Xsense_p xbranch_a.Xfollower xbranch_a.Xswitch xbranch_b.Xfollower xbranch_b.Xswitch}

# NMOS fingers: 2 switches 0.75, 4 follower fingers 1.5, sense_n 2 x 0.505,
# the 2 um gate 2.245, so 5.505 um, rounded up to 12 sites of 0.48 um.
test ca_budget-2.11 {row width from the fingers of the busier half} -body {
    set devices [cabudget::flat_devices [caBudgetTest::sizes] top]
    format %.3f [expr {[cabudget::row_width $devices {height 3.78 site 0.48 poly_pitch 0.375}] * 1e6}]
} -result 5.760

# NETLIST COPIES

test ca_budget-3.1 {resizing rewrites w, l, ng and m of one device} -body {
    set text [netlist::resize [caBudgetTest::sizes] Xfollower {w 4e-6 l 1.3e-7 ng 4 m 1}]
    caBudgetTest::line_of $text Xfollower
} -result {Xfollower DRAIN IN PLATE VSS sg13_lv_nmos w=4e-06 l=1.3e-07 ng=4 m=1}

test ca_budget-3.3 {resizing a missing device fails} -body {
    netlist::resize [caBudgetTest::sizes] Xkeeper {w 1e-6 l 1e-7 ng 1 m 1}
} -returnCodes error -result {device Xkeeper not found in the netlist}

test ca_budget-3.4 {a device continued over several lines is not rewritten} -body {
    netlist::resize [caBudgetTest::sizes] Xlong {w 1e-6 l 1e-7 ng 1 m 1}
} -returnCodes error -result {device Xlong continues over several lines and cannot be rewritten}

test ca_budget-3.5 {a gate step moves the gate to a node below the old one} -body {
    set text [cabudget::add_gate_step [caBudgetTest::sizes] Xswitch switch_step "{switch_step}"]
    set lines [split $text \n]
    set index [lsearch -glob $lines {Xswitch *}]
    lrange $lines $index [expr {$index + 1}]
} -result {{Xswitch IN EV_switch_step DRAIN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1} {Vswitch_step EV EV_switch_step {switch_step}}}

test ca_budget-3.6 {scaled widths split into fingers no wider than the limit} -body {
    set size [cabudget::scaled_size {model sg13_lv_nmos w 2e-6 l 2.6e-7 ng 2 m 1} 1.5]
    list [format %.3g [dict get $size w]] [dict get $size ng]
} -result {3e-06 3}

test ca_budget-3.7 {a scale below the minimum width fails} -body {
    cabudget::scaled_size {model sg13_lv_pmos w 3e-7 l 1.3e-7 ng 1 m 1} 0.25
} -returnCodes error -result {scale 0.25 makes 0.075 um, below the minimum width}

test ca_budget-3.8 {one branch on each side gets its own stepped copy} -body {
    set text [cabudget::stepped_branches [caBudgetTest::core]]
    list [caBudgetTest::line_of $text xbranch_a] [caBudgetTest::line_of $text xbranch_b] \
        [caBudgetTest::line_of $text xreplica_1] [lsearch -all -inline -glob [split $text \n] {.subckt ca8_branch*}]
} -result {{xbranch_a A EV RST CL VSS ca8_branch} {xbranch_b B EV RST CL VSS ca8_branch_stepped switch_step={cl_switch_step} follower_step={cl_follower_step}} {xreplica_1 VDD EV RST CR VSS ca8_branch_stepped switch_step={cr_switch_step} follower_step={cr_follower_step}} {{.subckt ca8_branch IN EV RST CL VSS} {.subckt ca8_branch_stepped IN EV RST CL VSS switch_step=0 follower_step=0}}}

test ca_budget-3.9 {the stepped branch moves both gates and keeps the comb} -body {
    set lines [split [cabudget::stepped_branches [caBudgetTest::core]] \n]
    set start [lsearch -glob $lines {.subckt ca8_branch_stepped*}]
    lrange $lines [expr {$start + 1}] end
} -result {{Xswitch IN EV_switch_step DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1} {Vswitch_step EV EV_switch_step {switch_step}} {Xfollower DRAIN IN_follower_step PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1} {Vfollower_step IN IN_follower_step {follower_step}} {Ccomb PLATE CL 0.9f m=1} .ends}

test ca_budget-3.10 {a branch without its follower fails} -body {
    cabudget::stepped_branches [caBudgetTest::read_case ca_budget_core_nofollower.spice]
} -returnCodes error -result {subcircuit ca8_branch lacks Xswitch or Xfollower}

test ca_budget-3.11 {a beta step multiplies m, which keeps its value} -body {
    caBudgetTest::line_of [cabudget::add_beta_step [caBudgetTest::core] Xcross_nr cross_nr_beta] Xcross_nr
} -result {Xcross_nr OUTR OUTL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m={2*(1+cross_nr_beta)}}

test ca_budget-3.12 {every step of the copy is a source or an m that a deck parameter sets} -body {
    set text [cabudget::step_copy [caBudgetTest::core]]
    set missing {}
    foreach name [cabudget::step_parameters] {
        if {[regexp -all "\\{$name\\}|\\(1\\+$name\\)" $text] != 1} {
            lappend missing $name
        }
    }
    list [llength [cabudget::step_parameters]] $missing
} -result {20 {}}

test ca_budget-3.13 {the sweep scales the latch pairs and nothing else} -body {
    set names {Xswitch Xfollower Xin_cl Xin_cr Xcross_pl Xcross_pr Xcross_nl Xcross_nr}
    set sizes {}
    foreach name $names {
        dict set sizes $name [cabudget::mos_size [netlist::element_line [caBudgetTest::core] $name]]
    }
    set scaled [cabudget::point_sizes $sizes 2]
    set out {}
    foreach name $names {
        lappend out $name [format %.3g [expr {[dict get $scaled $name w] / [dict get $sizes $name w]}]]
    }
    return $out
} -result {Xswitch 1 Xfollower 1 Xin_cl 2 Xin_cr 2 Xcross_pl 2 Xcross_pr 2 Xcross_nl 2 Xcross_nr 2}

test ca_budget-3.14 {combs are summed through the subcircuits with their m} -body {
    format %.3g [cabudget::comb_total [caBudgetTest::core] core]
} -result 3.6e-15

test ca_budget-3.15 {after a case only its steps return to zero, not the comb scale} -body {
    cabudget::step_restore {kcomb 0.47 in_cl_vt 0.01 cross_nr_beta 0.01}
} -result {{alterparam in_cl_vt=0} {alterparam cross_nr_beta=0}}

# SIGMA ARITHMETIC

# m8 = 18 / sqrt(3.8461^2 + 7.0285^2) = 2.2466 and m7 = 12 /
# sqrt(3.7179^2 + 7.0285^2) = 1.5092.
test ca_budget-4.1 {budget against a hand-computed case} -body {
    set budget [cabudget::budget [caBudgetTest::design] [caBudgetTest::sigmas] 8]
    set out {}
    foreach name {sigma8 sigma7 sigma_offset} {
        lappend out [format %.4f [expr {[dict get $budget $name] * 1e3}]]
    }
    lappend out [format %.4f [dict get $budget m8]] [format %.4f [dict get $budget m7]] [dict get $budget limit]
} -result {3.8461 3.7179 7.0285 2.2466 1.5092 one_low}

test ca_budget-4.2 {root sum of squares} -body {
    cabudget::rss {3 4 12}
} -result 13.0

test ca_budget-4.3 {margin set by all high when m8 is below m7} -body {
    set margins [cabudget::margins 0.010 -0.050 0.003 0.003 0.004]
    list [format %.2f [dict get $margins m8]] [format %.2f [dict get $margins m7]] \
        [format %.2f [dict get $margins margin]] [dict get $margins limit]
} -result {2.00 10.00 2.00 all_high}

test ca_budget-4.4 {margin set by one low when m7 is below m8} -body {
    set margins [cabudget::margins 0.060 -0.015 0.003 0.003 0.004]
    list [format %.2f [dict get $margins m8]] [format %.2f [dict get $margins m7]] \
        [format %.2f [dict get $margins margin]] [dict get $margins limit]
} -result {12.00 3.00 3.00 one_low}

test ca_budget-4.5 {sensitivities are the change from nominal per step} -body {
    set results {nominal {d8 0.030 d7 -0.020} cl_follower {d8 0.0294 d7 -0.0206} cr_follower {d8 0.0306 d7 -0.0194}}
    set out {}
    dict for {key values} [cabudget::sensitivities $results {d8 d7} {cl_follower 0.01 cr_follower 0.01}] {
        lappend out $key [format %.4f [dict get $values d8]] [format %.4f [dict get $values d7]]
    }
    return $out
} -result {cl_follower -0.0600 -0.0600 cr_follower 0.0600 0.0600}

test ca_budget-4.6 {a branch step missing from the results fails} -body {
    cabudget::level_terms {cl_switch {d8 0.1 d7 0.1}} [caBudgetTest::sigmas] d8 8
} -returnCodes error -result {key "cl_follower" not known in dictionary}

# MISS RATE

test ca_budget-5.1 {with no offset spread the all-high miss is the normal tail} -body {
    format %.6f [cabudget::miss_rate 0.02 -1.0 0.01 0.001 0.0 8]
} -result 0.022750

test ca_budget-5.2 {with no offset spread the one-low miss covers eight vectors} -body {
    format %.6f [cabudget::miss_rate 1.0 -0.03 0.001 0.01 0.0 8]
} -result 0.010748

# Normals add: sigma 3 mV on d8 and 4 mV on the offset give 5 mV, and
# 10 mV of margin is 2 sigma.
test ca_budget-5.3 {the integral over the latch offset matches the combined normal} -body {
    format %.6f [cabudget::miss_rate 0.01 -1.0 0.003 0.001 0.004 8]
} -result 0.022750

test ca_budget-5.6 {each vector is judged against its own margin} -body {
    list [format %.6f [cabudget::miss_rate 1.0 -0.03 0.001 0.01 0.0 8]] \
        [format %.6f [cabudget::miss_rate 0.02 -1.0 0.01 0.001 0.0 8]]
} -result {0.010748 0.022750}

test ca_budget-5.4 {tail of a zero sigma is a step} -body {
    list [cabudget::tail 0.01 0.0] [cabudget::tail -0.01 0.0]
} -result {0.0 1.0}

test ca_budget-5.5 {erfc against known values} -body {
    list [format %.6f [cabudget::erfc 0.0]] [format %.6f [cabudget::erfc 1.0]] [format %.6f [cabudget::erfc -1.0]]
} -result {1.000000 0.157299 1.842701}

# MONTE CARLO COMPARISON

test ca_budget-6.1 {a ratio of 0.69 fails} -body {
    lindex [cabudget::compare 1.38e-3 2e-3 {0.7 1.4}] 1
} -result FAIL

test ca_budget-6.2 {a ratio of 0.71 passes} -body {
    lindex [cabudget::compare 1.42e-3 2e-3 {0.7 1.4}] 1
} -result PASS

test ca_budget-6.3 {a ratio of 1.41 fails} -body {
    lindex [cabudget::compare 2.82e-3 2e-3 {0.7 1.4}] 1
} -result FAIL

test ca_budget-6.4 {a ratio of 1.39 passes} -body {
    lindex [cabudget::compare 2.78e-3 2e-3 {0.7 1.4}] 1
} -result PASS

test ca_budget-6.5 {a hand sigma of zero fails} -body {
    cabudget::compare 1e-3 0.0 {0.7 1.4}
} -returnCodes error -result {hand sigma is not positive: 0.0}

# OFFSET BISECTION

# 12 halvings of +-80 mV leave steps of 39.06 uV; an offset within two steps
# of either end fails.

test ca_budget-7.1 {the forced latch is bisected with alter, Y falling as CL rises} -body {
    set lines [cabudget::latch_lines 3.2e-9 y 1.2]
    list [lindex $lines 0] [lindex $lines 2] [lsearch -inline -glob $lines {alter *}] \
        [lsearch -inline -glob $lines {tran *}] [lrange $lines 9 11] [lindex $lines end] \
        [llength [lsearch -all -exact $lines reset]]
} -result {{set offset_low = -0.08} {repeat 12} {alter vdiff dc = $offset_middle} {tran 1e-11 3.2e-09 0 1e-11} {{set offset_high = "$offset_middle"} else {set offset_low = "$offset_middle"}} {print offset} 0}

test ca_budget-7.2 {the cell is bisected by parameter, Y rising as the offset rises} -body {
    set lines [cabudget::cell_offset_lines 2e-9 1.2]
    list [lrange $lines 0 2] [lsearch -all -inline -glob $lines {alterparam in_cl_vt*}] \
        [llength [lsearch -all -exact $lines reset]] [lsearch -all -inline -glob $lines {tran *}] \
        [lsearch -all -inline -glob $lines {set offset_low = "*}]
} -result {{{alterparam cycles=1} {alterparam held=0} {echo cell case all_high}} {{alterparam in_cl_vt = $offset_middle} {alterparam in_cl_vt = $offset_middle}} 2 {{tran 2e-10 6.18e-09 0 2e-10} {tran 2e-10 1.238e-08 0 2e-10}} {{set offset_low = "$offset_middle"} {set offset_low = "$offset_middle"}}}

test ca_budget-7.3 {an offset at the end of the bracket fails} -body {
    cabudget::check_offset 0.07993
} -returnCodes error -result {latch offset 79.93 mV lies at the end of the bracket of +-80.00 mV: the latch did not change its decision}

test ca_budget-7.4 {an offset just inside the bracket passes} -body {
    cabudget::check_offset -0.07991
} -result -0.07991

test ca_budget-7.5 {a latch log stuck at the end of its bracket fails} -body {
    set results [ngspice::parse_log latch [caBudgetTest::read_case ca_budget_latch_stuck.txt]]
    cabudget::check_offset [dict get $results nominal offset]
} -returnCodes error -match glob -result {latch offset 79.99 mV lies at the end of the bracket*}

# MONTE CARLO RESULTS

test ca_budget-9.1 {a sample that reads every vector has no failing vector} -body {
    cabudget::failing_vectors [caBudgetTest::sample {0.0 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2}] 1.2
} -result {}

test ca_budget-9.2 {wrong and undecided outputs are listed by vector} -body {
    cabudget::failing_vectors [caBudgetTest::sample {0.2 1.2 0.5 1.2 1.2 1.2 1.2 1.2 0.0}] 1.2
} -result {all_high b_low h_low}

test ca_budget-9.3 {identical first samples fail} -body {
    set sample [caBudgetTest::sample {0 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2}]
    cabudget::check_redrawn [dict create s1 $sample s2 $sample]
} -returnCodes error -result {the first two Monte Carlo samples are identical: reset did not redraw the mismatch}

test ca_budget-9.4 {first samples that differ only in the latch offset pass} -body {
    set sample [caBudgetTest::sample {0 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2}]
    cabudget::check_redrawn [dict create s1 $sample s2 [dict replace $sample offset 0.0011]]
} -result {}

test ca_budget-9.5 {mean and sample sigma} -body {
    lassign [cabudget::statistics {1 2 3 4}] mean sigma
    list $mean [format %.5f $sigma]
} -result {2.5 1.29099}

test ca_budget-9.6 {a Monte Carlo log cut short fails} -body {
    cabudget::mc_results [caBudgetTest::read_case ca_budget_mc_short.txt] 1 2
} -returnCodes error -result {ngspice log ends before the end of the session}

test ca_budget-9.7 {a levels log without CR for A low fails} -body {
    cabudget::levels_results [caBudgetTest::read_case ca_budget_levels_missing.txt] nominal
} -returnCodes error -result {measurement cr7 is missing in case nominal}

test ca_budget-9.8 {the session seeds, redraws before all three parts of every sample and runs one thread} -body {
    set lines [split [cabudget::mc_script 4 3 1861 2e-9 0.58 0.47 1.2] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [llength [lsearch -all -exact $lines reset]] \
        [llength [lsearch -all -exact $lines run]] [lsearch -all -inline -glob $lines {echo mc case *}] \
        [lsort -unique [lsearch -all -inline -glob $lines {option reltol=*}]] \
        [lsearch -all -inline -glob $lines {alterparam kcomb=*}] [lsearch -all -inline -glob $lines {alterparam vcm=*}] \
        [lindex $lines end]
} -result {{set num_threads=1} {set rndseed=1861} setseed 9 6 {{echo mc case s4} {echo mc case s5} {echo mc case s6}} {{option reltol=1e-3} {option reltol=1e-4}} {{alterparam kcomb=0.47}} {{alterparam vcm=0.58}} quit}

# CLK low 1.2 ns, high for 2 ns to the enable and 3 ns more: a period of
# 6.2 ns, the enable at 3.2 and 9.4 ns, Y read 20 ps before 6.2 ns.
test ca_budget-9.9 {levels at the latch's enable, Y just before each CLK fall} -body {
    set times [cabudget::mc_times 2e-9]
    list [format %.3g [dict get $times d8]] [format %.3g [dict get $times d7]] \
        [format %.4g [lindex [dict get $times y] 0]] [llength [dict get $times y]]
} -result {3.2e-09 9.4e-09 6.18e-09 9}

test ca_budget-9.10 {the nominal Monte Carlo deck just outside the levels deck fails} -body {
    set nominal [caBudgetTest::sample {0.0 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2}]
    cabudget::nominal_difference $nominal {d8 0.03 d7 -0.0211} 0.001 1.2
} -returnCodes error -result {the Monte Carlo deck without mismatch is 1.10 mV away from the levels deck}

test ca_budget-9.11 {the nominal Monte Carlo deck just inside the levels deck passes} -body {
    set nominal [caBudgetTest::sample {0.0 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2}]
    format %.4f [cabudget::nominal_difference $nominal {d8 0.03 d7 -0.0209} 0.001 1.2]
} -result 0.0009

# RESULT FILE

test ca_budget-10.1 {the result file reads back as written} -body {
    set path [file join $caBudgetTest::root build tests ca_budget_result.tcl]
    cabudget::write_summary $path [caBudgetTest::summary]
    expr {[cabudget::read_summary $path] eq [caBudgetTest::summary]}
} -result 1

test ca_budget-10.2 {a garbled result file fails} -body {
    cabudget::read_summary [caBudgetTest::case ca_budget_result_garbled.tcl]
} -returnCodes error -match glob -result {budget result *ca_budget_result_garbled.tcl is not a dict}

test ca_budget-10.3 {a result file without a number for a key fails} -body {
    cabudget::read_summary [caBudgetTest::case ca_budget_result_nomargin.tcl]
} -returnCodes error -match glob -result {budget result *ca_budget_result_nomargin.tcl gives no number for margin at slow_1p08V_125C 0p38: high}

test ca_budget-10.4 {a sweep point without its whole-cell check fails} -body {
    cabudget::read_summary [caBudgetTest::case ca_budget_result_nocheck.tcl]
} -returnCodes error -match glob -result {budget result * has a sweep point without a number for cell_pass}

test ca_budget-10.5 {a missing result file fails} -body {
    cabudget::read_summary [caBudgetTest::case ca_budget_result_none.tcl]
} -returnCodes error -match glob -result {budget result not found: *ca_budget_result_none.tcl}

test ca_budget-10.6 {comb scales become keys} -body {
    list [cabudget::scale_label 1.0] [cabudget::scale_label 0.38]
} -result {1p00 0p38}

test ca_budget-10.7 {a result file without one corner and comb scale fails} -body {
    cabudget::read_summary [caBudgetTest::case ca_budget_result_nopoint.tcl]
} -returnCodes error -match glob -result {budget result *ca_budget_result_nopoint.tcl has no point slow_1p08V_125C 0p38}

# SWEEP ORDER

proc caBudgetTest::point {index margin1 margin2 pass} {
    dict create index $index pass $pass budgets [dict create 1.0 [dict create budget [dict create margin $margin1]] \
        0.38 [dict create budget [dict create margin $margin2]]]
}

test ca_budget-12.1 {the first point must reach the target at both comb scales} -body {
    cabudget::first_point [list [caBudgetTest::point 1 2.5 1.9 1] [caBudgetTest::point 2 2.0 2.1 1] \
        [caBudgetTest::point 3 1.9 2.5 1]]
} -result 2

test ca_budget-12.2 {a point that fails its whole-cell check is passed over} -body {
    cabudget::first_point [list [caBudgetTest::point 1 2.5 2.5 0] [caBudgetTest::point 2 2.0 2.1 1]]
} -result 2

test ca_budget-12.3 {no point at the target gives none} -body {
    cabudget::first_point [list [caBudgetTest::point 1 1.99 2.5 1] [caBudgetTest::point 2 2.5 1.99 1]]
} -result {}

# CORNERS AND JOBS

test ca_budget-13.1 {the typical corner finds its mismatch section} -body {
    cabudget::mismatch_section typ_1p20V_25C [caBudgetTest::case ca_budget_corners.lib]
} -result mos_tt_mismatch

test ca_budget-13.2 {a corner library without the slow mismatch section fails} -body {
    cabudget::mismatch_section slow_1p08V_125C [caBudgetTest::case ca_budget_corners.lib]
} -returnCodes error -match glob -result {corner library *ca_budget_corners.lib has no section mos_ss_mismatch}

test ca_budget-13.3 {the installed corner library holds both mismatch sections} -body {
    lmap corner $cabudget::corners {cabudget::mismatch_section $corner [cabudget::corner_library]}
} -result {mos_tt_mismatch mos_ss_mismatch}

test ca_budget-13.4 {a Monte Carlo session at the slow corner includes the slow mismatch section} -body {
    lindex [split [cabudget::corner_include slow_1p08V_125C [caBudgetTest::case ca_budget_core.spice] 1] \n] 0
} -result {.lib cornerMOSlv.lib mos_ss_mismatch}

test ca_budget-13.5 {job names give their kind, corner, comb scale and part} -body {
    lmap name {drawn_slow_1p08V_125C_0.38 mc_typ_1p20V_25C_1.0_3 mc_nominal_slow_1p08V_125C_1.0 point_2} {
        cabudget::job_parts $name
    }
} -result {{drawn slow_1p08V_125C 0.38} {mc typ_1p20V_25C 1.0 3} {mc_nominal slow_1p08V_125C 1.0} {point 2}}

test ca_budget-13.6 {an unknown job name fails} -body {
    cabudget::job_parts mc_nokit_1.0_1
} -returnCodes error -result {unknown job mc_nokit_1.0_1}

test ca_budget-13.7 {every corner and comb scale gets a budget and three sessions after it, the sweep one corner} -body {
    set jobs [cabudget::job_list]
    set out {}
    foreach {name prerequisites} $jobs {
        lassign [cabudget::job_parts $name] kind
        dict incr out $kind
    }
    list $out [dict get $jobs mc_slow_1p08V_125C_0.38_2] [dict get $jobs mc_nominal_typ_1p20V_25C_1.0] \
        [dict get $jobs point_1]
} -result {{drawn 4 mc 12 point 3 mc_nominal 4} drawn_slow_1p08V_125C_0.38 drawn_typ_1p20V_25C_1.0 {}}

test ca_budget-13.8 {each corner draws from seeds of its own} -body {
    list [cabudget::mc_seed typ_1p20V_25C 1] [cabudget::mc_seed typ_1p20V_25C 3] [cabudget::mc_seed slow_1p08V_125C 1]
} -result {1862 1864 1962}

test ca_budget-13.9 {four jobs at once unless CA_BUDGET_JOBS says otherwise} -body {
    list [cabudget::job_limit {}] [cabudget::job_limit {CA_BUDGET_JOBS 8}] [cabudget::job_limit {CA_BUDGET_JOBS 1}]
} -result {4 8 1}

test ca_budget-13.10 {no job at once fails} -body {
    cabudget::job_limit {CA_BUDGET_JOBS 0}
} -returnCodes error -result {CA_BUDGET_JOBS must be a whole number of at least 1: 0}

test ca_budget-13.11 {a garbled job count fails} -body {
    cabudget::job_limit {CA_BUDGET_JOBS 4x}
} -returnCodes error -result {CA_BUDGET_JOBS must be a whole number of at least 1: 4x}

# SIGMA FILE

proc caBudgetTest::sigmas_read {name} {
    cabudget::read_sigmas [case $name]
}

# The budget data that sigma_dict reads: hand sigmas under drawn, Monte
# Carlo sigmas under monte_carlo, at every corner and comb scale.
proc caBudgetTest::sigma_data {} {
    set data {}
    set value 0.001
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        foreach k {1.0 0.38} {
            foreach hand {sigma8 sigma7 sigma_offset} {
                dict set data drawn $corner $k budget $hand [set value [expr {$value + 0.0001}]]
            }
            foreach name {d8 d7 offset} {
                dict set data monte_carlo $corner $k comparisons $name sigma [set value [expr {$value + 0.0001}]]
            }
        }
    }
    return $data
}

test ca_budget-14.1 {the sigma file reads back as written, its first line a comment naming the commit} -body {
    set path [file join $caBudgetTest::root build tests ca_budget_sigmas.tcl]
    set sigmas [cabudget::sigma_dict [caBudgetTest::sigma_data]]
    ngspice::write_file $path [cabudget::sigma_text $sigmas "0123abc with uncommitted changes"]\n
    set lines [split [ngspice::read_file $path "sigma file"] \n]
    list [lindex $lines 0] [lindex $lines 1] [expr {[cabudget::read_sigmas $path] eq $sigmas}] \
        [llength [lsearch -all -glob $lines {dict set sigmas *}]]
} -result {{# Generated by char/ca_budget.tcl (make ca-budget) on commit 0123abc with uncommitted changes. Do not edit this file.} {dict set sigmas typ_1p20V_25C 1.00 hand d8 0.0011} 1 28}

test ca_budget-14.2 {a sigma file without a corner and comb scale fails} -body {
    caBudgetTest::sigmas_read ca_budget_sigmas_nopoint.tcl
} -returnCodes error -match glob -result {sigma file *ca_budget_sigmas_nopoint.tcl has no hand d8 at slow_1p08V_125C k = 0.38}

test ca_budget-14.3 {a sigma file without a sample count fails} -body {
    caBudgetTest::sigmas_read ca_budget_sigmas_nosamples.tcl
} -returnCodes error -match glob -result {sigma file * has no monte_carlo samples at slow_1p08V_125C k = 1.00}

test ca_budget-14.4 {a garbled sigma fails} -body {
    caBudgetTest::sigmas_read ca_budget_sigmas_garbled.tcl
} -returnCodes error -match glob -result {line 7 of *ca_budget_sigmas_garbled.tcl gives no sigma: 0.00x3}

test ca_budget-14.5 {a garbled line fails} -body {
    caBudgetTest::sigmas_read ca_budget_sigmas_badline.tcl
} -returnCodes error -match glob -result {cannot parse line 10 of *: dict set sigmas typ_1p20V_25C 0.4 hand d7 0.0024}

test ca_budget-14.6 {a missing sigma file fails} -body {
    caBudgetTest::sigmas_read ca_budget_sigmas_none.tcl
} -returnCodes error -match glob -result {sigma file not found: *ca_budget_sigmas_none.tcl}

# Offset 5 mV by hand against 4.5 by Monte Carlo, d7 3.5 against 3: the
# hand sigmas, sqrt(5^2 + 3.5^2) = 6.1033 mV.
test ca_budget-14.7 {the combined sigma takes the hand values where they are larger} -body {
    set sigmas [caBudgetTest::sigmas_read ca_budget_sigmas.tcl]
    format %.4f [expr {[cabudget::sigma $sigmas typ_1p20V_25C 1.0 a_low] * 1e3}]
} -result 6.1033

# Offset 6 mV by Monte Carlo against 4 by hand, d8 3 against 2: the Monte
# Carlo sigmas, sqrt(6^2 + 3^2) = 6.7082 mV.
test ca_budget-14.8 {the combined sigma takes the Monte Carlo values where they are larger} -body {
    set sigmas [caBudgetTest::sigmas_read ca_budget_sigmas.tcl]
    format %.4f [expr {[cabudget::sigma $sigmas slow_1p08V_125C 0.38 all_high] * 1e3}]
} -result 6.7082

# The offset by hand (5 mV) and d8 by Monte Carlo (4 mV) give 6.4031 mV,
# above both sources' own sums of 5.8310 and 6.0208 mV.
test ca_budget-14.9 {each term takes its own larger value before they are combined} -body {
    set sigmas [caBudgetTest::sigmas_read ca_budget_sigmas.tcl]
    format %.4f [expr {[cabudget::sigma $sigmas typ_1p20V_25C 1.00 all_high] * 1e3}]
} -result 6.4031

test ca_budget-14.10 {a comb scale without sigmas fails} -body {
    cabudget::sigma [caBudgetTest::sigmas_read ca_budget_sigmas.tcl] typ_1p20V_25C 0.47 all_high
} -returnCodes error -result {no sigmas at typ_1p20V_25C k = 0.47}

test ca_budget-14.11 {an unknown vector fails} -body {
    cabudget::sigma [caBudgetTest::sigmas_read ca_budget_sigmas.tcl] typ_1p20V_25C 1.0 b_low
} -returnCodes error -result {vector must be all_high or a_low: b_low}

# e8 19.2 mV over 6.4031 and -e7 18.3 mV over 6.1033: 2.9985 and 2.9984.
test ca_budget-14.12 {the margins on the larger sigmas are e8 and e7 over the combined sigmas} -body {
    set sigmas [caBudgetTest::sigmas_read ca_budget_sigmas.tcl]
    set budget [cabudget::larger_budget $sigmas typ_1p20V_25C 1.0 0.0192 -0.0183 8]
    list [format %.4f [dict get $budget m8]] [format %.4f [dict get $budget m7]] [dict get $budget limit]
} -result {2.9985 2.9984 one_low}

test ca_budget-14.13 {a clean work tree gives the bare hash} -body {
    list [cabudget::commit_label a3c9b67 ""] [cabudget::commit_label a3c9b67 " M char/ca_budget.tcl\n"]
} -result {a3c9b67 {a3c9b67 with uncommitted changes}}

test ca_budget-14.14 {a hash that git did not give fails} -body {
    cabudget::commit_label "fatal: not a git repository" ""
} -returnCodes error -result {not a commit hash: fatal: not a git repository}

# DECKS

test ca_budget-11.1 {each deck lowers the charge tolerance before its analysis} -body {
    set out {}
    foreach deck [list $cabudget::levelsDeck $cabudget::mcDeck] {
        set lines [split [ngspice::read_file $deck deck] \n]
        set option [lsearch -regexp $lines {^\.options\s.*chgtol=1e-18}]
        set analysis [lsearch -regexp $lines {^\.tran\s}]
        lappend out [file tail $deck] [expr {$option >= 0 && $option < $analysis}]
    }
    return $out
} -result {ca_levels.sp 1 ca_mc.sp 1}

cleanupTests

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

# Levels rising linearly with C in fF
proc caBudgetTest::rising {value} {
    set femto [expr {$value * 1e15}]
    dict create v8 [expr {0.2 + 0.25 * $femto}] v7 [expr {0.18 + 0.2 * $femto}]
}

proc caBudgetTest::falling {value} {
    set femto [expr {$value * 1e15}]
    dict create v8 [expr {0.8 - 0.25 * $femto}] v7 [expr {0.78 - 0.2 * $femto}]
}

# Rises everywhere but jumps above its upper end between 2 and 3 fF.
proc caBudgetTest::bumped {value} {
    set femto [expr {$value * 1e15}]
    set level [expr {$femto >= 2.0 && $femto <= 3.0 ? 1.42 : 0.42 + 0.1 * ($femto - 1.0)}]
    dict create v8 $level v7 $level
}

# Decisions of the whole cell that change at a fixed C: all high reads 0
# from 1.3 fF up, A low reads 1 up to 1.6 fF.
proc caBudgetTest::reads_low {value} {
    expr {$value >= 1.3e-15}
}

proc caBudgetTest::holds_high {value} {
    expr {$value <= 1.6e-15}
}

proc caBudgetTest::summary {} {
    dict create ratio_v8 1.1 ratio_v7 0.9 ratio_vsw 1.05 margin_sigma 2.5 predicted_miss 1.2e-4 \
        mc_misses 0 mc_samples 100 sweep [list \
        {point 1 scale 0.5 area_um2 72.2 c_f 8.7e-16 margin_sigma 2.1 cell_pass 1 failing {}} \
        {point 2 scale 3 area_um2 249 c_f 1.18e-14 margin_sigma -1.9 cell_pass 0 failing {all_high a_low}}]
}

proc caBudgetTest::sample {ys} {
    set sample [dict create v8 0.5 v7 0.45 vsw 0.42]
    set cycle 0
    foreach y $ys {
        dict set sample y[incr cycle] $y
    }
    return $sample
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

test ca_budget-3.2 {the comb value becomes the parameter ccomb, per branch} -body {
    caBudgetTest::line_of [cabudget::comb_parameter [caBudgetTest::sizes] Ccomb] Ccomb
} -result {Ccomb PLATE CL {ccomb} m=1}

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

test ca_budget-3.8 {the sense copy carries the parsed sizes and the steps} -body {
    set sizes {}
    foreach name {Xsense_n Xsense_p Xrestore_n Xrestore_p} {
        dict set sizes $name {model sg13_lv_nmos w 1e-6 l 1.3e-7 ng 1 m 1}
    }
    lrange [split [cabudget::sense_copy $sizes] \n] 1 3
} -result {{Vstep_n cl gate_n {nstep}} {Vstep_p gate_p cl {pstep}} {Xsense_n sense gate_n vss vss sg13_lv_nmos w=1e-06 l=1.3e-07 ng=1 m={1*nscale}}}

test ca_budget-3.9 {the sweep scales the sense inverter and the evaluate switches together} -body {
    set sizes [cabudget::read_sizes [caBudgetTest::sizes] {Xswitch Xfollower Xsense_n Xsense_p} Ccomb]
    set scaled [cabudget::point_sizes $sizes 2]
    set out {}
    foreach name {Xswitch Xfollower Xsense_n Xsense_p} {
        lappend out $name [format %.3g [expr {[dict get $scaled $name w] / [dict get $sizes $name w]}]]
    }
    return $out
} -result {Xswitch 2 Xfollower 1 Xsense_n 2 Xsense_p 2}

test ca_budget-3.10 {the comb bracket grows with the scale} -body {
    lmap value [cabudget::comb_bracket {Ccomb 1.5e-15} 2] {format %.3g [expr {$value * 1e15}]}
} -result {0.75 12}

# SIGMA ARITHMETIC

# Per branch (0.5 / 0.8) / 8 = 0.078125 V/V times 8 mV of switch threshold
# is 0.625 mV, so sigma CL8 = sqrt(8) 0.625 = 1.7678 mV and sigma CL7 =
# sqrt(7) 0.625 = 1.6536 mV. Vsw: 0.7 x 6, 0.3 x 10, 0.05 x 1% and 0.05 x 2%
# mV give sqrt(4.2^2 + 3^2 + 0.5^2 + 1^2) = 5.2811 mV. m8 = 30 /
# sqrt(1.7678^2 + 5.2811^2) = 5.3869 and m7 = 20 / sqrt(1.6536^2 +
# 5.2811^2) = 3.6141.
test ca_budget-4.1 {budget against a hand-computed case} -body {
    set levels {v8 0.5 v7 0.45 plate 0.8 vsw 0.40}
    set thresholds {veff8 0.47 veff7 0.47}
    set sensitivities {n_vt 0.7 p_vt -0.3 n_beta -0.05 p_beta 0.05}
    set sigmas {switch {vt 8e-3 share 0.2} follower {vt 15e-3 share 0.8} sense_n {vt 6e-3 beta 0.01} sense_p {vt 10e-3 beta 0.02}}
    set budget [cabudget::budget $levels $thresholds $sensitivities $sigmas 8]
    set out {}
    foreach name {gain branch sigma_cl8 sigma_cl7 sigma_vsw} {
        lappend out [format %.4f [expr {[dict get $budget $name] * ($name eq "gain" ? 1 : 1e3)}]]
    }
    lappend out [format %.4f [dict get $budget m8]] [format %.4f [dict get $budget m7]] [dict get $budget limit]
} -result {0.0781 0.9458 2.6751 2.5023 5.2811 5.0676 3.4223 one_low}

test ca_budget-4.1a {series pair shares the plate's sensitivity by L over W, narrower device first} -body {
    lassign [cabudget::series_shares {w 0.5e-6 l 0.13e-6 m 1} {w 2e-6 l 0.13e-6 m 1}] first second
    list [format %.2f $first] [format %.2f $second]
} -result {0.80 0.20}

test ca_budget-4.1b {series pair shares in the other order} -body {
    lassign [cabudget::series_shares {w 2e-6 l 0.13e-6 m 1} {w 0.5e-6 l 0.13e-6 m 1}] first second
    list [format %.2f $first] [format %.2f $second]
} -result {0.20 0.80}

test ca_budget-4.2 {root sum of squares} -body {
    cabudget::rss {3 4 12}
} -result 13.0

# Each margin is taken from its own threshold: 10 mV over 5 mV against
# 50 mV over 5 mV, then 60 mV against 15 mV.
test ca_budget-4.3 {margin set by all high when m8 is below m7} -body {
    set margins [cabudget::margins 0.46 0.38 0.45 0.43 0.003 0.003 0.004]
    list [format %.2f [dict get $margins m8]] [format %.2f [dict get $margins m7]] \
        [format %.2f [dict get $margins margin]] [dict get $margins limit]
} -result {2.00 10.00 2.00 all_high}

test ca_budget-4.4 {margin set by one low when m7 is below m8} -body {
    set margins [cabudget::margins 0.50 0.43 0.44 0.445 0.003 0.003 0.004]
    list [format %.2f [dict get $margins m8]] [format %.2f [dict get $margins m7]] \
        [format %.2f [dict get $margins margin]] [dict get $margins limit]
} -result {12.00 3.00 3.00 one_low}

test ca_budget-4.5 {sensitivities from the stepped copies} -body {
    set levels {vsw_copy 0.42 vsw_step_n 0.427 vsw_step_p 0.417 vsw_beta_n 0.4195 vsw_beta_p 0.4205}
    set out {}
    dict for {name value} [cabudget::sensitivities $levels 0.01 0.01] {
        lappend out $name [format %.3f $value]
    }
    return $out
} -result {n_vt 0.700 p_vt -0.300 n_beta -0.050 p_beta 0.050}

# MISS RATE

test ca_budget-5.1 {with no Vsw spread the all-high miss is the normal tail} -body {
    format %.6f [cabudget::miss_rate 0.46 0.0 0.44 0.44 0.01 0.001 0.0 8]
} -result 0.022750

test ca_budget-5.2 {with no Vsw spread the one-low miss covers eight vectors} -body {
    format %.6f [cabudget::miss_rate 1.0 0.41 0.44 0.44 0.001 0.01 0.0 8]
} -result 0.010748

# Normals add: sigma 3 mV on V8 and 4 mV on Vsw give 5 mV, and 10 mV of
# distance is 2 sigma.
test ca_budget-5.3 {the integral over the common offset matches the combined normal} -body {
    format %.6f [cabudget::miss_rate 0.45 0.0 0.44 0.44 0.003 0.001 0.004 8]
} -result 0.022750

test ca_budget-5.6 {each vector is judged against its own threshold} -body {
    format %.6f [cabudget::miss_rate 1.0 0.41 0.20 0.44 0.001 0.01 0.0 8]
} -result 0.010748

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

# CLOSED-LOOP THRESHOLDS

test ca_budget-7.1 {C8 is the first value found to read all high 0} -body {
    lassign [cabudget::edge caBudgetTest::reads_low 0.25e-15 4e-15 20] below above
    list [expr {$below < 1.3e-15 && $above >= 1.3e-15}] [expr {($above - $below) < 1e-20}] \
        [format %.4f [expr {$above * 1e15}]]
} -result {1 1 1.3000}

test ca_budget-7.2 {C7 is the last value found to hold A low at 1} -body {
    lassign [cabudget::edge caBudgetTest::holds_high 0.25e-15 4e-15 20] below above
    list [expr {$below <= 1.6e-15 && $above > 1.6e-15}] [format %.4f [expr {$below * 1e15}]]
} -result {1 1.6000}

test ca_budget-7.3 {a bracket that does not straddle the decision fails} -body {
    cabudget::edge caBudgetTest::reads_low 1.5e-15 4e-15 20
} -returnCodes error -result {comb bracket 1.500 to 4.000 fF does not straddle the decision: both ends give 1}

test ca_budget-7.4 {all high is read in cycle 1, A low in cycle 2 after a cycle low} -body {
    list [cabudget::decision_case all_high 1.3e-15] [cabudget::decision_case a_low 1.6e-15]
} -result {{ccomb 1.3e-15 cycles 1 held 0} {ccomb 1.6e-15 cycles 2 held 1}}

test ca_budget-7.5 {the cell script reads Y in every cycle of a case} -body {
    set lines [split [cabudget::cell_script 2e-9 [list a_low [cabudget::decision_case a_low 1.6e-15]]] \n]
    list [lindex $lines 0] [lsearch -all -inline -glob $lines {alterparam held=*}] \
        [lsearch -all -inline -glob $lines {meas tran *}] [lindex $lines end]
} -result {{set num_threads=1} {{alterparam held=1}} {{meas tran y1 find v(y) at=4.18e-09} {meas tran y2 find v(y) at=8.38e-09}} quit}

# EQUAL MARGINS

# V8 - 0.45 = 0.43 - V7 where 0.2 + 0.25 C + 0.18 + 0.2 C = 0.88, at
# C = 1.1111 fF, and both margins are 27.78 mV.
test ca_budget-8.1 {C is set where the two voltage margins are equal} -body {
    set thresholds {veff8 0.45 veff7 0.43}
    set found [cabudget::bisect caBudgetTest::rising $thresholds 0.25e-15 4e-15 20]
    set levels [dict get $found levels]
    list [format %.4f [expr {[dict get $found c] * 1e15}]] \
        [format %.2f [expr {([dict get $levels v8] - 0.45) * 1e3}]] \
        [format %.2f [expr {(0.43 - [dict get $levels v7]) * 1e3}]]
} -result {1.1111 27.78 27.78}

test ca_budget-8.2 {a bracket without equal margins fails} -body {
    cabudget::bisect caBudgetTest::rising {veff8 0.45 veff7 0.43} 1.5e-15 4e-15 20
} -returnCodes error -match glob -result {comb bracket 1.500 to 4.000 fF does not hold equal margins*}

test ca_budget-8.3 {a falling level function fails} -body {
    cabudget::bisect caBudgetTest::falling {veff8 0.45 veff7 0.43} 0.25e-15 4e-15 20
} -returnCodes error -match glob -result {comb bracket * does not hold equal margins*}

test ca_budget-8.4 {a level function that is not monotonic fails} -body {
    cabudget::bisect caBudgetTest::bumped {veff8 0.42 veff7 0.42} 0.25e-15 4e-15 20
} -returnCodes error -result {margin difference is not monotonic in C at 2.125 fF}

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

test ca_budget-9.4 {differing first samples pass} -body {
    set sample [caBudgetTest::sample {0 1.2 1.2 1.2 1.2 1.2 1.2 1.2 1.2}]
    cabudget::check_redrawn [dict create s1 $sample s2 [dict replace $sample vsw 0.421]]
} -result {}

test ca_budget-9.5 {mean and sample sigma} -body {
    lassign [cabudget::statistics {1 2 3 4}] mean sigma
    list $mean [format %.5f $sigma]
} -result {2.5 1.29099}

test ca_budget-9.6 {a Monte Carlo log cut short fails} -body {
    cabudget::mc_results [caBudgetTest::read_case ca_budget_mc_short.txt] 1 2
} -returnCodes error -result {ngspice log ends before the end of the session}

test ca_budget-9.7 {a levels log without the switching point fails} -body {
    cabudget::levels_results [caBudgetTest::read_case ca_budget_levels_missing.txt] nominal 1
} -returnCodes error -result {measurement vsw is missing in case nominal}

test ca_budget-9.8 {the session seeds, redraws before both parts of every sample and runs one thread} -body {
    set lines [split [cabudget::mc_script 4 3 1861 2e-9 0.42 1.2] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [llength [lsearch -all -exact $lines reset]] \
        [llength [lsearch -all -exact $lines run]] [lsearch -all -inline -glob $lines {echo mc case *}] \
        [lsort -unique [lsearch -all -inline -glob $lines {option reltol=*}]] [lindex $lines end]
} -result {{set num_threads=1} {set rndseed=1861} setseed 6 6 {{echo mc case s4} {echo mc case s5} {echo mc case s6}} {{option reltol=1e-3} {option reltol=1e-4}} quit}

test ca_budget-9.9 {Y is read just before each CLK fall} -body {
    set times [cabudget::mc_times 2e-9]
    list [format %.3g [dict get $times v8]] [format %.3g [dict get $times v7]] \
        [format %.4g [lindex [dict get $times y] 0]] [llength [dict get $times y]]
} -result {3.2e-09 7.4e-09 4.18e-09 9}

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
} -returnCodes error -match glob -result {budget result *ca_budget_result_nomargin.tcl gives no number for margin_sigma: high}

test ca_budget-10.4 {a sweep point without its whole-cell check fails} -body {
    cabudget::read_summary [caBudgetTest::case ca_budget_result_nocheck.tcl]
} -returnCodes error -match glob -result {budget result * has a sweep point without a number for cell_pass}

test ca_budget-10.5 {a missing result file fails} -body {
    cabudget::read_summary [caBudgetTest::case ca_budget_result_none.tcl]
} -returnCodes error -match glob -result {budget result not found: *ca_budget_result_none.tcl}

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

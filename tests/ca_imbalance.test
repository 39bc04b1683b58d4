package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval caImbalanceTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests ca_imbalance]
}

source [file join $caImbalanceTest::root char ca_imbalance.tcl]

file delete -force $caImbalanceTest::work
file mkdir $caImbalanceTest::work

# HELPERS

proc caImbalanceTest::case {name} {
    variable cases
    file join $cases $name
}

proc caImbalanceTest::read_case {name} {
    ngspice::read_file [case $name] "test case"
}

proc caImbalanceTest::check_case {netlist {limits ca_imbalance_limits.tcl}} {
    caimbalance::check_files [case $netlist] [case ca_imbalance.plan] [case $limits]
}

# net or class rows that fail, as net or class, sum and difference in fF
proc caImbalanceTest::failures {result} {
    set failures {}
    foreach row [dict get $result rows] {
        if {![dict get $row pass]} {
            lappend failures [list [dict get $row net] [caimbalance::femtofarads [dict get $row difference]]]
        }
    }
    foreach row [dict get $result classes] {
        if {![dict get $row pass]} {
            lappend failures [list [dict get $row class] [dict get $row sum] \
                [caimbalance::femtofarads [dict get $row difference]]]
        }
    }
    return $failures
}

proc caImbalanceTest::row {result net} {
    foreach row [dict get $result rows] {
        if {[dict get $row net] eq $net} {
            return [list [caimbalance::femtofarads [dict get $row cl]] [caimbalance::femtofarads [dict get $row cr]] \
                [caimbalance::femtofarads [dict get $row difference]] [dict get $row side] [dict get $row pass]]
        }
    }
    return {}
}

# the check as the build runs it: exit code and last line of output
proc caImbalanceTest::run_check {netlist limits} {
    variable root
    variable work
    set report [file join $work [file rootname $netlist].md]
    set code [catch {exec [info nameofexecutable] [file join $root char ca_imbalance.tcl] check [case $netlist] \
        [case ca_imbalance.plan] [case $limits] $report} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status [lindex [split [string trim $output] \n] end] [lindex [split [ngspice::read_file $report report] \n] 0]
}

# a decision that reads correctly below threshold farads, counting its calls
proc caImbalanceTest::below {threshold value} {
    variable calls
    incr calls
    expr {$value < $threshold}
}

# CLASSES

test ca_imbalance-1.1 {every net of the flattened schematic but CL and CR is in exactly one class} -body {
    set netlist [caext::read_netlist [caImbalanceTest::read_case ca_imbalance_flat.spice]]
    set map [caimbalance::class_map $caimbalance::classes]
    set nets {}
    foreach element [dict get $netlist elements] {
        foreach net [dict get $element nets] {
            dict set nets [string tolower $net] {}
        }
    }
    set missing [lmap net [dict keys $nets] {
        if {[dict exists $map $net] || $net in {xcore_cl xcore_cr}} continue
        set net
    }]
    list $missing [dict size $map] [expr {[dict size $nets] - 2}]
} -result {{} 62 62}

test ca_imbalance-1.2 {a net in two classes fails, and so does a probe outside its class} -body {
    set twice $caimbalance::classes
    dict set twice latch nets {xcore_TAIL xcore_XL xcore_XR xcore_OUTL xcore_OUTR Y}
    set outside $caimbalance::classes
    dict set outside outputs probes {Y xcore_XL}
    list [catch {caimbalance::class_map $twice} one] $one [catch {caimbalance::class_map $outside} two] $two
} -result {1 {net Y is in class latch and in class outputs} 1 {probe xcore_XL of class outputs is not a net of the class}}

test ca_imbalance-1.3 {the bench bisects every probe on every side of its class for both vectors} -body {
    set sides {}
    foreach entry [caimbalance::probe_list] {
        lassign $entry class probe side vector
        dict lappend sides $class $side
    }
    list [llength [caimbalance::probe_list]] [lsort -unique [dict get $sides input_plates]] \
        [lsort -unique [dict get $sides replica_plates]] [llength [dict get $sides pulse]]
} -result {104 cr cl 24}

# BISECTION

test ca_imbalance-2.1 {the bisection brackets the flipping value to 2.7% in nine runs} -body {
    set caImbalanceTest::calls 0
    set result [caimbalance::bisect {caImbalanceTest::below 8e-17} 1e-18 1e-15 8]
    list [expr {[dict get $result flip] >= 8e-17 && [dict get $result flip] < 8e-17 * 1.028}] \
        [expr {[dict get $result pass] < 8e-17 && [dict get $result pass] > 8e-17 / 1.028}] \
        [dict get $result runs] $caImbalanceTest::calls
} -result {1 1 9 9}

test ca_imbalance-2.2 {a bracket end that reads correctly is a result: no flip, in one run} -body {
    set caImbalanceTest::calls 0
    list [caimbalance::bisect {caImbalanceTest::below 2e-15} 1e-18 1e-15 8] $caImbalanceTest::calls
} -result {{flip none pass 1e-15 runs 1} 1}

test ca_imbalance-2.3 {a decision that flips at the low end of the bracket fails} -body {
    caimbalance::bisect {caImbalanceTest::below 1e-19} 1e-18 1e-15 8
} -returnCodes error -result {the decision flips already at 0.0010 fF, the low end of the bracket}

test ca_imbalance-2.4 {the smaller of two flipping values is taken in both orders, and a side without flip yields} -body {
    list [caimbalance::smallest {{8e-17 7.9e-17} {6e-17 5.9e-17}}] [caimbalance::smallest {{6e-17 5.9e-17} {8e-17 7.9e-17}}] \
        [caimbalance::smallest {{none 1e-15} {6e-17 5.9e-17}}] [caimbalance::smallest {{6e-17 5.9e-17} {none 1e-15}}] \
        [caimbalance::smallest {{none 1e-15} {none 1e-15}}]
} -result {{6e-17 1} {6e-17 0} {6e-17 1} {6e-17 0} {none -1}}

# flips of every probe at one point, all without flip but one
proc caImbalanceTest::flips {probe side vector pair} {
    set flips {}
    foreach entry [caimbalance::probe_list] {
        lassign $entry class name entrySide entryVector
        dict set flips $name $entrySide $entryVector {none 1e-15}
    }
    dict set flips $probe $side $vector $pair
}

test ca_imbalance-2.5 {a class limit is the least flip over points, probes and vectors, in both orders} -body {
    set tt [caImbalanceTest::flips A cl all_high {9e-17 8.8e-17}]
    set ss [caImbalanceTest::flips B cl a_low {7e-17 6.8e-17}]
    set one [caimbalance::class_limits [dict create typ_1p20V_25C [dict create 1.00 $tt] \
        slow_1p08V_125C [dict create 1.00 $ss]]]
    set two [caimbalance::class_limits [dict create typ_1p20V_25C [dict create 1.00 $ss] \
        slow_1p08V_125C [dict create 1.00 $tt]]]
    list [dict get $one inputs cl] [dict get $two inputs cl] [dict get $one inputs cr] [dict get $one rst cl]
} -result {{7e-17 flip slow_1p08V_125C 1.00 B a_low} {7e-17 flip typ_1p20V_25C 1.00 B a_low} {1e-15 bracket} {1e-15 bracket}}

test ca_imbalance-2.6 {a point without the bisection of one probe gives no limits} -body {
    set flips [caImbalanceTest::flips A cl all_high {9e-17 8.8e-17}]
    dict unset flips xcore_LOW_DRAIN cr a_low
    caimbalance::class_limits [dict create typ_1p20V_25C [dict create 1.00 $flips]]
} -returnCodes error -result {no bisection of xcore_LOW_DRAIN on the CR side for a_low at typ_1p20V_25C k = 1.00}

test ca_imbalance-2.7 {the gate offsets sit one sigma inside each effective margin} -body {
    set offsets [caimbalance::offsets {e8 0.0205664 e7 -0.0190429} 0.00621308 0.0065204]
    list [format %.7f [dict get $offsets all_high]] [format %.7f [dict get $offsets a_low]]
} -result {0.0143533 -0.0125225}

test ca_imbalance-2.8 {the sigmas of the test case are the design note's at typ_1p20V_25C and k = 1} -body {
    set sigmas [cabudget::read_sigmas [caImbalanceTest::case ca_imbalance_sigmas.tcl]]
    list [format %.4f [expr {[cabudget::sigma $sigmas typ_1p20V_25C 1.0 all_high] * 1e3}]] \
        [format %.4f [expr {[cabudget::sigma $sigmas typ_1p20V_25C 1.0 a_low] * 1e3}]]
} -result {6.2131 6.2131}

# REVIEW FIGURE

test ca_imbalance-3.1 {the review figure passes inside 0.25 to 0.30 fF and fails just past either end} -body {
    list [caimbalance::review_judge 0.2501e-15] [caimbalance::review_judge 0.2999e-15] \
        [catch {caimbalance::review_judge 0.2499e-15} one] $one [catch {caimbalance::review_judge 0.3001e-15} two] $two \
        [catch {caimbalance::review_judge none} three] $three
} -result {0.2501e-15 0.2999e-15 1 {CL to VSS flips the nominal schematic at 0.2499 fF, outside 0.2500 to 0.3000 fF} 1 {CL to VSS flips the nominal schematic at 0.3001 fF, outside 0.2500 to 0.3000 fF} 1 {CL to VSS flips the nominal schematic at no value in the bracket, outside 0.2500 to 0.3000 fF}}

# LIMITS FILE

test ca_imbalance-4.1 {the limits file reads back as it was written} -body {
    set data [caimbalance::read_limits [caImbalanceTest::case ca_imbalance_limits.tcl]]
    set path [file join $caImbalanceTest::work limits.tcl]
    ngspice::write_file $path [caimbalance::limits_text $data]\n
    list [expr {[caimbalance::read_limits $path] eq $data}] [dict get $data limits supplies cl] \
        [dict get $data limits outputs cl]
} -result {1 {1e-16 flip typ_1p20V_25C 1.00 VSS all_high} {1e-15 bracket}}

test ca_imbalance-4.2 {a garbled limits file fails} -body {
    caimbalance::read_limits [caImbalanceTest::case ca_imbalance_limits_garbled.tcl]
} -returnCodes error -match glob -result {cannot parse line 11 of *ca_imbalance_limits_garbled.tcl: dict set points typ_1p20V_25C 1.00 ?enable 2.34642e-09 *}

test ca_imbalance-4.3 {a limit that its bisections do not give fails} -body {
    set path [file join $caImbalanceTest::work edited.tcl]
    ngspice::write_file $path [regsub -line {^(dict set limits rst cl .)2e-17} \
        [caImbalanceTest::read_case ca_imbalance_limits.tcl] {\12.2e-17}]
    caimbalance::read_limits $path
} -returnCodes error -match glob -result {limits file *edited.tcl gives rst on the CL side as 2.2e-17 flip typ_1p20V_25C 1.00 RST all_high, but its bisections give 2e-17 flip typ_1p20V_25C 1.00 RST all_high}

test ca_imbalance-4.4 {a class side without a limit fails, and so does a passing value above its flip} -body {
    set text [caImbalanceTest::read_case ca_imbalance_limits.tcl]
    set path [file join $caImbalanceTest::work short.tcl]
    ngspice::write_file $path [regsub -line {^dict set limits ev cr .*$} $text {}]
    set swapped [file join $caImbalanceTest::work swapped.tcl]
    ngspice::write_file $swapped [string map {"EV cl all_high {3e-17 2.91999e-17}" "EV cl all_high {2.91999e-17 3e-17}"} $text]
    list [catch {caimbalance::read_limits $path} one] $one [catch {caimbalance::read_limits $swapped} two] $two
} -match glob -result {1 {limits file *short.tcl has no limit of ev on the CR side} 1 {line * flips at 0.0292 fF, not above its passing value 0.0300 fF}}

test ca_imbalance-4.5 {a missing limits file fails} -body {
    caimbalance::read_limits [file join $caImbalanceTest::work none.tcl]
} -returnCodes error -match glob -result {limits file not found: *none.tcl}

# CHECK

test ca_imbalance-5.1 {both sides just inside their limits pass} -body {
    set result [caImbalanceTest::check_case ca_imbalance_inside.spice]
    list [dict get $result pass] [caImbalanceTest::row $result VSS] [caImbalanceTest::row $result RST] \
        [caImbalanceTest::failures $result]
} -result {1 {0.1395 0.0400 0.0995 cl 1} {0.0010 0.0259 -0.0249 cr 1} {}}

test ca_imbalance-5.2 {CL the larger just past the CL-side limit fails, on the net and on its class} -body {
    set result [caImbalanceTest::check_case ca_imbalance_past_cl.spice]
    list [dict get $result pass] [caImbalanceTest::row $result VSS] [caImbalanceTest::failures $result]
} -result {0 {0.1405 0.0400 0.1005 cl 0} {{VSS 0.1005} {supplies signed 0.1005}}}

test ca_imbalance-5.3 {CR the larger just past the CR-side limit fails, on the net and on its class} -body {
    set result [caImbalanceTest::check_case ca_imbalance_past_cr.spice]
    list [dict get $result pass] [caImbalanceTest::row $result RST] [caImbalanceTest::failures $result]
} -result {0 {0.0010 0.0261 -0.0251 cr 0} {{RST -0.0251} {rst signed -0.0251}}}

test ca_imbalance-5.4 {VSS and VDD each inside the supply limit fail together, and opposite ones cancel} -body {
    set past [caImbalanceTest::check_case ca_imbalance_sum_past.spice]
    set cancel [caImbalanceTest::check_case ca_imbalance_sum_cancel.spice]
    list [caImbalanceTest::row $past VSS] [caImbalanceTest::row $past VDD] [caImbalanceTest::failures $past] \
        [dict get $cancel pass] [caImbalanceTest::row $cancel VDD]
} -result {{0.1000 0.0400 0.0600 cl 1} {0.0600 0.0000 0.0600 cl 1} {{supplies signed 0.1200}} 1 {0.0000 0.0600 -0.0600 cr 1}}

test ca_imbalance-5.5 {latch nodes sum each side apart: two CL-side nets fail together, opposite sides do not cancel} -body {
    set past [caImbalanceTest::check_case ca_imbalance_mixed_past.spice]
    set apart [caImbalanceTest::check_case ca_imbalance_mixed_apart.spice]
    list [caImbalanceTest::failures $past] [dict get $apart pass] \
        [lmap row [dict get $apart classes] {
            if {[dict get $row class] ne "latch"} continue
            list [dict get $row sum] [caimbalance::femtofarads [dict get $row difference]] [dict get $row pass]
        }]
} -result {{{latch cl 0.0600}} 1 {{cl 0.0400 1} {cr -0.0400 1}}}

test ca_imbalance-5.6 {comb couplings are left out and C(CL, CR) is given apart} -body {
    set result [caImbalanceTest::check_case ca_imbalance_flat.spice]
    list [dict get $result pass] [caImbalanceTest::row $result xcore_xbranch_a_PLATE] \
        [caImbalanceTest::row $result xcore_HIGH_PLATE] [caImbalanceTest::row $result xcore_xbranch_c_PLATE] \
        [caimbalance::femtofarads [dict get $result pair]]
} -result {1 {0.0000 0.0000 0.0000 {} 1} {0.0050 0.0000 0.0050 cl 1} {0.0000 0.0100 -0.0100 cr 1} 0.0030}

test ca_imbalance-5.7 {a plate's coupling to the node that it drives, missing from the plan, has no limit and fails} -body {
    set plan [file join $caImbalanceTest::work plate.plan]
    ngspice::write_file $plan [regsub -line {^comb xcore.Chigh .*$} [caImbalanceTest::read_case ca_imbalance.plan] {}]
    set result [caimbalance::check_files [caImbalanceTest::case ca_imbalance_flat.spice] $plan \
        [caImbalanceTest::case ca_imbalance_limits.tcl]]
    set row [lsearch -inline -index 1 [lmap row [dict get $result rows] {list $row [dict get $row net]}] xcore_HIGH_PLATE]
    list [caImbalanceTest::row $result xcore_HIGH_PLATE] [caimbalance::verdict_text [lindex $row 0]] [dict get $result pass]
} -result {{0.0050 0.6000 -0.5950 cr 0} {FAIL, no limit on the CR side} 0}

test ca_imbalance-5.8 {a class net missing from the netlist fails} -body {
    caImbalanceTest::check_case ca_imbalance_no_rst.spice
} -returnCodes error -result {net RST of class rst is missing from the netlist}

test ca_imbalance-5.9 {a netlist without CL or CR fails} -body {
    set text [caImbalanceTest::read_case ca_imbalance_flat.spice]
    set path [file join $caImbalanceTest::work no_cr.spice]
    ngspice::write_file $path [regsub -all {\mxcore_CR\M} $text xcore_CR_OPEN]
    caimbalance::check_files $path [caImbalanceTest::case ca_imbalance.plan] [caImbalanceTest::case ca_imbalance_limits.tcl]
} -returnCodes error -result {net xcore_CR is missing from the netlist}

test ca_imbalance-5.10 {a net of no class fails} -body {
    caImbalanceTest::check_case ca_imbalance_stray.spice
} -returnCodes error -result {n_float is in no class}

test ca_imbalance-5.11 {a garbled netlist fails} -body {
    caImbalanceTest::check_case ca_imbalance_garbled.spice
} -returnCodes error -result {cannot parse capacitor line: Cw18 xcore_CL 5e-17}

test ca_imbalance-5.12 {a missing netlist fails} -body {
    caImbalanceTest::check_case ca_imbalance_none.spice
} -returnCodes error -match glob -result {netlist not found: *ca_imbalance_none.spice}

# COMMAND

test ca_imbalance-6.1 {the command ends with PASS and exits 0 only on PASS, and its report says what made it} -body {
    list [caImbalanceTest::run_check ca_imbalance_inside.spice ca_imbalance_limits.tcl] \
        [lrange [caImbalanceTest::run_check ca_imbalance_past_cl.spice ca_imbalance_limits.tcl] 0 1]
} -match glob -result {{0 PASS {Generated by char/ca_imbalance.tcl check on commit * from tests/cases/ca_imbalance_inside.spice, tests/cases/ca_imbalance.plan and tests/cases/ca_imbalance_limits.tcl (bench schematic, commit 0123abc). Do not edit this file.}} {1 FAIL}}

test ca_imbalance-6.2 {an input that cannot be read ends with FAIL and a report that says so} -body {
    list [caImbalanceTest::run_check ca_imbalance_inside.spice ca_imbalance_limits_garbled.tcl] \
        [lrange [caImbalanceTest::run_check ca_imbalance_garbled.spice ca_imbalance_limits.tcl] 0 1] \
        [lrange [caImbalanceTest::run_check ca_imbalance_stray.spice ca_imbalance_limits.tcl] 0 1]
} -match glob -result {{1 FAIL {Generated by char/ca_imbalance.tcl check on commit *}} {1 FAIL} {1 FAIL}}

test ca_imbalance-6.3 {the command prints a line for every net and for every class sum} -body {
    variable output
    catch {exec [info nameofexecutable] [file join $caImbalanceTest::root char ca_imbalance.tcl] check \
        [caImbalanceTest::case ca_imbalance_flat.spice] [caImbalanceTest::case ca_imbalance.plan] \
        [caImbalanceTest::case ca_imbalance_limits.tcl] [file join $caImbalanceTest::work lines.md]} output
    list [llength [lsearch -all [split $output \n] {ca_imbalance: net *}]] \
        [llength [lsearch -all [split $output \n] {ca_imbalance: class *}]] [lindex [split $output \n] end]
} -result {62 19 PASS}

cleanupTests

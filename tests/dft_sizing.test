package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval dftSizingTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests dft_sizing]
}

source [file join $dftSizingTest::root char dft_sizing.tcl]

file delete -force $dftSizingTest::work
file mkdir $dftSizingTest::work

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint pdk [expr {[info exists env(PDK_ROOT)] && [file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]}]

# HELPERS

proc dftSizingTest::read_case {name} {
    variable cases
    ngspice::read_file [file join $cases $name] "test case"
}

proc dftSizingTest::devices {name} {
    dftsizing::devices [read_case $name]
}

proc dftSizingTest::delays {name} {
    set results [ngspice::parse_log delays [read_case $name]]
    dftsizing::check_delays $results [dftsizing::delay_labels] 1.2
    return $results
}

proc dftSizingTest::worsts {name} {
    set results [delays $name]
    lmap measurement [dftsizing::delay_names] {dftsizing::worst $results [dftsizing::delay_labels] $measurement}
}

# Copy of the results under /half, with one value moved by shift.
proc dftSizingTest::halved {results label name shift} {
    set merged $results
    dict for {case values} $results {
        dict set merged $case/half $values
    }
    dict set merged $label/half $name [expr {[dict get $results $label $name] + $shift}]
    return $merged
}

# Fake noise session: a case holds up to its own threshold.
proc dftSizingTest::probe {thresholds session levels} {
    variable sessions
    incr sessions
    set held {}
    dict for {label level} $levels {
        set mode [lindex [split $label /] 0]
        dict set held $label [expr {$level <= [dict get $thresholds $mode]}]
    }
    return $held
}

# Result files of every job under a run folder of the test's own.
proc dftSizingTest::fake_run {name {chosenAtTyp 0.5} {stepShift 0.0}} {
    variable work
    set dftsizing::run [file join $work $name]
    set noise {
        kit {0.538 0.419} keeper_0p25 {0.660 0.477} keeper_0p5 {0.593 0.439}
        keeper_1p0 {0.534 0.403} keeper_2p0 {0.484 0.371}
    }
    dict for {path levels} $noise {
        lassign $levels a all
        set result [dict create levels [dict create a [list $a [expr {$a + 5e-4}]] all [list $all [expr {$all + 5e-4}]]]]
        ngspice::write_file [dftsizing::result_path slow_1p08V_125C/noise_$path] $result\n
    }
    ngspice::write_file [dftsizing::result_path typ_1p20V_25C/noise_kit] \
        "levels {a {0.598 0.5985} all {0.462 0.4625}}\n"
    ngspice::write_file [dftsizing::result_path typ_1p20V_25C/noise_chosen] \
        "length $chosenAtTyp levels {a {0.636 0.6365} all {0.474 0.4745}}\n"
    set results [ngspice::parse_log delays [read_case dft_sizing_ascending.txt]]
    set half {}
    dict for {label values} $results {
        dict set half $label/half $values
    }
    dict set half c/half kit_fall [expr {[dict get $results c kit_fall] + $stepShift}]
    foreach corner [corners::names] {
        ngspice::write_file [dftsizing::result_path $corner/delays] \
            [list corner $corner results $results version ngspice-45]\n
        ngspice::write_file [dftsizing::result_path $corner/delays_half] \
            [list corner $corner results $half version ngspice-45]\n
    }
    set droop [dftsizing::droop_result [ngspice::parse_log droop [read_case dft_sizing_droop.txt]] 1.08]
    ngspice::write_file [dftsizing::result_path slow_1p08V_125C/droop] [list droop $droop version ngspice-45]\n
}

proc dftSizingTest::assemble {} {
    set devices [devices dft_sizing_cell.spice]
    set mobilities [dftsizing::mobilities [file join $dftSizingTest::cases dft_sizing_models.lib]]
    dftsizing::assemble $devices $mobilities
}

# MOBILITY

test dft-sizing-1.1 {uo is read from the named cards only, past kuo and the _rf cards} -body {
    dftsizing::mobilities [file join $dftSizingTest::cases dft_sizing_models.lib]
} -result {nmos 0.045582 pmos 0.017232}

test dft-sizing-1.2 {a card without uo fails} -body {
    dftsizing::mobilities [file join $dftSizingTest::cases dft_sizing_models_nouo.lib]
} -returnCodes error -result {model sg13g2_lv_pmos_psp has no uo}

test dft-sizing-1.3 {a uo that is an expression fails} -body {
    dftsizing::mobilities [file join $dftSizingTest::cases dft_sizing_models_garbled.lib]
} -returnCodes error -result {uo of model sg13g2_lv_pmos_psp is not a positive number: '0.017232*sg13g2_lv_pmos_uo'}

test dft-sizing-1.4 {a card that gives uo twice fails} -body {
    dftsizing::mobilities [file join $dftSizingTest::cases dft_sizing_models_twice.lib]
} -returnCodes error -result {model sg13g2_lv_pmos_psp gives uo more than once}

test dft-sizing-1.5 {a model file without the card fails} -body {
    dftsizing::mobility [dftSizingTest::read_case dft_sizing_models.lib] sg13g2_hv_nmos_psp
} -returnCodes error -result {model file holds 0 cards of sg13g2_hv_nmos_psp, not one}

test dft-sizing-1.6 {a missing model file fails} -body {
    dftsizing::mobilities [file join $dftSizingTest::cases dft_sizing_nosuch.lib]
} -returnCodes error -match glob -result {model file not found: *dft_sizing_nosuch.lib}

test dft-sizing-1.7 {the kit's cards give the mobilities of the PSP models} -constraints pdk -body {
    dftsizing::mobilities [dftsizing::model_file]
} -result {nmos 0.045582 pmos 0.017232}

# NETLIST

test dft-sizing-2.1 {keeper and input device sizes are read in metres} -body {
    set devices [dftSizingTest::devices dft_sizing_cell.spice]
    list [dict size $devices] [dict get $devices keeper] [dict get $devices input_a model]
} -result {13 {model sg13_lv_pmos w 3e-7 l 5e-7 ng 1.0 m 1.0} sg13_lv_nmos}

test dft-sizing-2.2 {M lines with a continuation give the same keeper} -body {
    dict get [dftSizingTest::devices dft_sizing_cell_m.spice] keeper
} -result {model sg13_lv_pmos w 3e-7 l 5e-7 ng 1.0 m 1.0}

test dft-sizing-2.3 {a netlist without the keeper fails} -body {
    dftsizing::device [dftSizingTest::devices dft_sizing_nokeeper.spice] keeper
} -returnCodes error -result {netlist has no keeper device}

test dft-sizing-2.4 {the copy changes the keeper's l= and nothing else} -body {
    set text [dftSizingTest::read_case dft_sizing_cell.spice]
    set copy [dftsizing::keeper_copy $text 2.0]
    set changed {}
    foreach old [split $text \n] new [split $copy \n] {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    return $changed
} -result {{Xkeeper dyn Y VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 m=1}}

test dft-sizing-2.5 {the copy finds l= on the keeper's continuation line} -body {
    dict get [dftsizing::devices [dftsizing::keeper_copy [dftSizingTest::read_case dft_sizing_cell_m.spice] 0.25]] keeper l
} -result 2.5e-7

test dft-sizing-2.6 {a copy of a netlist without the keeper fails} -body {
    dftsizing::keeper_copy [dftSizingTest::read_case dft_sizing_nokeeper.spice] 0.5
} -returnCodes error -result {netlist holds 0 keeper lines, not one}

test dft-sizing-2.7 {a keeper line without l= fails} -body {
    dftsizing::keeper_copy "Xkeeper dyn Y VDD VDD sg13_lv_pmos w=0.3u ng=1 m=1" 0.5
} -returnCodes error -result {keeper has 0 l= parameters, not one}

test dft-sizing-2.8 {a device line with a stray field fails} -body {
    dftsizing::devices ".subckt UNSTAK_OR8_DFT_X1 Y VDD\nXkeeper dyn Y VDD VDD sg13_lv_pmos w=0.3u l=0.5u extra\n.ends"
} -returnCodes error -result {cannot parse instance line: Xkeeper dyn Y VDD VDD sg13_lv_pmos w=0.3u l=0.5u extra}

test dft-sizing-2.9 {a device named twice with either element letter fails} -body {
    dftsizing::devices ".subckt UNSTAK_OR8_DFT_X1 Y VDD\nXkeeper dyn Y VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1\nMkeeper dyn Y VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1\n.ends"
} -returnCodes error -result {device keeper appears twice in the netlist}

# EQUATION 7

# 0.017232 x (0.3 / 0.5) / (0.045582 x (0.64 / 0.13)) = 0.0103392 / 0.2244040 = 0.046074
test dft-sizing-3.1 {keeper ratio of L 0.5 um matches the hand value} -body {
    set devices [dftSizingTest::devices dft_sizing_cell.spice]
    format %.5f [dftsizing::keeper_ratio {nmos 0.045582 pmos 0.017232} \
        [dftsizing::candidate [dict get $devices keeper] 0.5] [dict get $devices input_a]]
} -result 0.04607

test dft-sizing-3.2 {doubling the keeper length halves the ratio} -body {
    set devices [dftSizingTest::devices dft_sizing_cell.spice]
    set mobilities {nmos 0.045582 pmos 0.017232}
    set keeper [dict get $devices keeper]
    format %.6g [expr {[dftsizing::keeper_ratio $mobilities [dftsizing::candidate $keeper 0.5] [dict get $devices input_a]]
        / [dftsizing::keeper_ratio $mobilities [dftsizing::candidate $keeper 1.0] [dict get $devices input_a]]}]
} -result 2

test dft-sizing-3.3 {m counts in W} -body {
    format %.6g [dftsizing::aspect {w 3e-7 l 5e-7 m 2}]
} -result 1.2

test dft-sizing-3.4 {a zero length fails} -body {
    dftsizing::aspect {w 3e-7 l 0 m 1}
} -returnCodes error -result {device l is not a positive number: 0}

# NOISE LEVEL

test dft-sizing-4.1 {Y just below VDD/2 holds} -body {
    dftsizing::holds_low 0.5399999 1.08
} -result 1

test dft-sizing-4.2 {Y at VDD/2 does not hold} -body {
    dftsizing::holds_low 0.54 1.08
} -result 0

test dft-sizing-4.3 {bisection brackets each threshold to 1 mV in eleven sessions} -body {
    set dftSizingTest::sessions 0
    set brackets [dftsizing::bisect [list dftSizingTest::probe {a 0.5937 all 0.4390}] 0.0 1.08 1e-3 {a all}]
    set outcome [list sessions $dftSizingTest::sessions]
    dict for {label bracket} $brackets {
        lassign $bracket low high
        set threshold [dict get {a 0.5937 all 0.4390} $label]
        lappend outcome $label [expr {$low <= $threshold && $threshold < $high && $high - $low <= 1e-3}]
    }
    return $outcome
} -result {sessions 12 a 1 all 1}

test dft-sizing-4.4 {a case that fails at 0 V stops the bisection} -body {
    dftsizing::bisect [list dftSizingTest::probe {a -0.1 all 0.4}] 0.0 1.08 1e-3 {a all}
} -returnCodes error -result {Y does not hold low in case a at 0 V}

test dft-sizing-4.5 {a case that still holds at VDD stops the bisection} -body {
    dftsizing::bisect [list dftSizingTest::probe {a 0.5 all 1.08}] 0.0 1.08 1e-3 {a all}
} -returnCodes error -result {Y still holds low in case all at 1.08 V}

test dft-sizing-4.6 {a session without a verdict for a case fails} -body {
    dftsizing::bisect [list apply {{session levels} {dict create a/bottom 1 a/top 0}}] 0.0 1.08 1e-3 {a all}
} -returnCodes error -result {noise session 0 gives no verdict for case all/bottom}

test dft-sizing-4.7 {noise log is judged per case against VDD/2} -body {
    dftsizing::noise_verdicts [dftSizingTest::read_case dft_sizing_noise.txt] {a all} 1.08
} -result {a 1 all 0}

test dft-sizing-4.8 {a garbled noise peak fails} -body {
    dftsizing::noise_verdicts [dftSizingTest::read_case dft_sizing_noise_garbled.txt] {a all} 1.08
} -returnCodes error -result {cannot parse measurement line: peak                =  5.4OOOOOe-01 at=  2.116100e-08}

test dft-sizing-4.9 {a missing noise peak fails} -body {
    dftsizing::noise_verdicts [dftSizingTest::read_case dft_sizing_noise_missing.txt] {a all} 1.08
} -returnCodes error -result {measurement peak is missing in case all}

# KEEPER CHOICE

test dft-sizing-5.1 {the longest keeper that reaches the kit level is chosen, lengths ascending} -body {
    dftsizing::choose_keeper {0.25 0.477 0.5 0.439 1.0 0.403 2.0 0.371} 0.419
} -result 0.5

test dft-sizing-5.2 {the longest keeper that reaches the kit level is chosen, lengths descending} -body {
    dftsizing::choose_keeper {2.0 0.371 1.0 0.403 0.5 0.439 0.25 0.477} 0.419
} -result 0.5

test dft-sizing-5.3 {a level equal to the kit level is enough} -body {
    dftsizing::choose_keeper {0.5 0.439 1.0 0.419} 0.419
} -result 1.0

test dft-sizing-5.4 {a level just below the kit level is not} -body {
    dftsizing::choose_keeper {0.5 0.439 1.0 0.4189} 0.419
} -result 0.5

test dft-sizing-5.5 {no candidate reaching the kit level fails} -body {
    dftsizing::choose_keeper {0.5 0.418 1.0 0.403} 0.419
} -returnCodes error -result {no candidate keeper reaches the kit path's all-eight level of 0.4190 V}

test dft-sizing-5.6 {the schematic keeper equal to the chosen one passes} -body {
    dftsizing::check_keeper [dict get [dftSizingTest::devices dft_sizing_cell.spice] keeper] 0.3 0.5
} -result {}

test dft-sizing-5.7 {a schematic keeper 1 nm longer than the chosen one fails} -body {
    dftsizing::check_keeper {w 3e-7 l 5.01e-7} 0.3 0.5
} -returnCodes error -result {the schematic keeper (W 0.3 um, L 0.501 um) is not the chosen candidate (W 0.3 um, L 0.5 um)}

test dft-sizing-5.8 {a schematic keeper of another length fails} -body {
    dftsizing::check_keeper [dict get [dftSizingTest::devices dft_sizing_keeper_long.spice] keeper] 0.3 0.5
} -returnCodes error -result {the schematic keeper (W 0.3 um, L 1 um) is not the chosen candidate (W 0.3 um, L 0.5 um)}

test dft-sizing-5.9 {a schematic keeper 1 nm narrower than the candidates fails} -body {
    dftsizing::check_width {w 2.99e-7 l 5e-7} 0.3
} -returnCodes error -result {the schematic keeper is 0.299 um wide, the candidates 0.3 um}

# DELAYS

test dft-sizing-6.1 {every delay is taken between 50% points of the right edges} -body {
    dftsizing::delay_commands 1.08
} -result {{meas tran clk_rise trig v(clk) val=0.54 rise=1 targ v(y) val=0.54 rise=1} {meas tran input_rise trig v(stim) val=0.54 rise=2 targ v(y) val=0.54 rise=2} {meas tran clk_fall trig v(clk) val=0.54 fall=1 targ v(y) val=0.54 fall=1} {meas tran kit_rise trig v(stim) val=0.54 rise=1 targ v(y_kit) val=0.54 rise=1} {meas tran kit_fall trig v(stim) val=0.54 fall=1 targ v(y_kit) val=0.54 fall=1} {meas tran early max v(y) from=0 to=3e-09} {meas tran idle max v(y) from=9e-09 to=1.1e-08}}

test dft-sizing-6.2 {each input is a case of its own with the ramp of the Liberty slew} -body {
    set cases [dftsizing::delay_cases 2.5e-12 /half]
    list [expr {[llength $cases] / 2}] [lindex $cases 6] [dict get [lindex $cases 7] active] \
        [dict get [lindex $cases 7] ramp] [dict get [lindex $cases 7] maxstep]
} -result {8 d/half 4 1.61e-10 2.5e-12}

test dft-sizing-6.3 {clock and input edges never share an instant} -body {
    set times {}
    dict for {name value} $dftsizing::timing {
        if {$name ne "stop"} {
            lappend times $value [expr {$value + [dftsizing::ramp]}]
        }
    }
    expr {[llength [lsort -real -unique $times]] == [llength $times]}
} -result 1

test dft-sizing-6.4 {worst inputs, cell delays growing from A to H} -body {
    dftSizingTest::worsts dft_sizing_ascending.txt
} -result {{h 1.545000e-10} {a 1.560000e-10} {h 2.535000e-10} {a 1.700000e-10} {h 3.470000e-10}}

test dft-sizing-6.5 {worst inputs, cell delays shrinking from A to H} -body {
    dftSizingTest::worsts dft_sizing_descending.txt
} -result {{a 1.545000e-10} {h 1.560000e-10} {a 2.535000e-10} {h 1.700000e-10} {a 3.470000e-10}}

test dft-sizing-6.6 {spread between inputs, in both orders} -body {
    list [format %.3g [dftsizing::spread [dftSizingTest::delays dft_sizing_ascending.txt] [dftsizing::delay_labels] kit_fall]] \
        [format %.3g [dftsizing::spread [dftSizingTest::delays dft_sizing_descending.txt] [dftsizing::delay_labels] kit_fall]]
} -result {7e-12 7e-12}

test dft-sizing-6.7 {missing delay fails} -body {
    dftSizingTest::delays dft_sizing_missing.txt
} -returnCodes error -result {measurement kit_fall is missing in case e}

test dft-sizing-6.8 {garbled delay line fails} -body {
    dftSizingTest::delays dft_sizing_garbled.txt
} -returnCodes error -result {cannot parse measurement line: clk_fall            =  2.5l0000e-10 targ= 3.331500e-09 trig= 3.080500e-09}

test dft-sizing-6.9 {failed delay measurement fails} -body {
    dftSizingTest::delays dft_sizing_failed.txt
} -returnCodes error -result {measurement input_rise failed in case b}

test dft-sizing-6.10 {log cut short by a crash fails} -body {
    dftSizingTest::delays dft_sizing_crashed.txt
} -returnCodes error -result {ngspice log ends before the end of the session}

test dft-sizing-6.11 {a zero delay fails} -body {
    set results [ngspice::parse_log delays [dftSizingTest::read_case dft_sizing_ascending.txt]]
    dict set results f clk_fall 0.0
    dftsizing::check_delays $results [dftsizing::delay_labels] 1.2
} -returnCodes error -result {measurement clk_fall is not a positive delay in case f: 0.0}

test dft-sizing-6.12 {Y just below VDD/2 while it must stay low passes} -body {
    set results [ngspice::parse_log delays [dftSizingTest::read_case dft_sizing_ascending.txt]]
    dict set results g idle 0.5999
    dftsizing::check_delays $results [dftsizing::delay_labels] 1.2
} -result {}

test dft-sizing-6.13 {Y at VDD/2 while it must stay low fails} -body {
    set results [ngspice::parse_log delays [dftSizingTest::read_case dft_sizing_ascending.txt]]
    dict set results g early 0.6
    dftsizing::check_delays $results [dftsizing::delay_labels] 1.2
} -returnCodes error -result {Y reaches 0.600 V in case g where it must stay low (early)}

test dft-sizing-6.14 {halving the step moving a delay by 0.199 ps passes} -body {
    set results [dftSizingTest::halved [dftSizingTest::delays dft_sizing_ascending.txt] e kit_rise 0.199e-12]
    set check [ngspice::step_change $results [dftsizing::delay_labels] /half [dftsizing::delay_names]]
    ngspice::step_settled $check $dftsizing::stepTolerance
    lrange $check 0 1
} -result {e kit_rise}

test dft-sizing-6.15 {halving the step moving a delay by 0.201 ps fails} -body {
    set results [dftSizingTest::halved [dftSizingTest::delays dft_sizing_ascending.txt] e kit_rise -0.201e-12]
    ngspice::step_settled [ngspice::step_change $results [dftsizing::delay_labels] /half [dftsizing::delay_names]] \
        $dftsizing::stepTolerance
} -returnCodes error -result {halving the time step moves kit_rise in case e by 0.201 ps}

test dft-sizing-6.16 {shortest gap between edges, gaps growing} -body {
    format %.3g [dftsizing::edge_gap {in_rise 1e-9 clk_rise 2e-9 clk_fall 4e-9 stop 9e-9}]
} -result 1e-09

test dft-sizing-6.17 {shortest gap between edges, gaps shrinking} -body {
    format %.3g [dftsizing::edge_gap {in_rise 1e-9 clk_rise 4e-9 clk_fall 5.5e-9 stop 6e-9}]
} -result 1.5e-09

# CHARGE SHARING

test dft-sizing-7.1 {droop is VDD less the lowest V(dyn)} -body {
    set droop [dftsizing::droop_result [ngspice::parse_log droop [dftSizingTest::read_case dft_sizing_droop.txt]] 1.08]
    format %.4f [dict get $droop droop]
} -result 0.0156

test dft-sizing-7.2 {a foot node 10.001 mV above 0 V fails} -body {
    dftsizing::droop_result [ngspice::parse_log droop [dftSizingTest::read_case dft_sizing_droop_foot.txt]] 1.08
} -returnCodes error -result {the foot node is at 0.0100 V when CLK falls, not discharged}

test dft-sizing-7.3 {a foot node 10.001 mV below 0 V fails} -body {
    dftsizing::droop_result [ngspice::parse_log droop [dftSizingTest::read_case dft_sizing_droop_negative.txt]] 1.08
} -returnCodes error -result {the foot node is at -0.0100 V when CLK falls, not discharged}

test dft-sizing-7.4 {an internal node that cannot be read fails} -body {
    dftsizing::droop_result [ngspice::parse_log droop [dftSizingTest::read_case dft_sizing_droop_failed.txt]] 1.08
} -returnCodes error -result {measurement dyn_low failed in case shared}

test dft-sizing-7.5 {the inputs rise 50 ps after CLK starts to fall} -body {
    set parameters [lindex [dftsizing::droop_cases] 1]
    list [dict get $parameters lag] [dftsizing::number [dftsizing::droop_fall]] [lindex [dftsizing::droop_commands] 0]
} -result {5e-11 3.161e-09 {meas tran foot find v(xcell.foot) at=3.161e-09}}

test dft-sizing-7.6 {clock and input edges of the droop run never share an instant} -body {
    set ramp [dftsizing::ramp]
    set precharge [dict get $dftsizing::droopTiming precharge]
    set fall [dftsizing::droop_fall]
    set lag [dict get $dftsizing::droopTiming lag]
    set times [list $precharge [expr {$precharge + $ramp}] $fall [expr {$fall + $ramp}] \
        [expr {$fall + $lag}] [expr {$fall + $lag + $ramp}]]
    expr {[llength [lsort -real -unique $times]] == [llength $times]}
} -result 1

# JOBS

test dft-sizing-8.1 {the chosen keeper at tt waits for every noise job at ss} -body {
    set jobs [dftsizing::job_list]
    set noise [dftsizing::noise_jobs]
    set started [dict keys $jobs]
    set started [lsearch -all -inline -exact -not $started typ_1p20V_25C/noise_chosen]
    list [ngspice::next_job $jobs $started [lrange $noise 0 end-1]] \
        [ngspice::next_job $jobs $started $noise]
} -result {{} typ_1p20V_25C/noise_chosen}

test dft-sizing-8.2 {jobs start in list order} -body {
    ngspice::next_job [dftsizing::job_list] {slow_1p08V_125C/noise_kit} {}
} -result slow_1p08V_125C/noise_keeper_0p25

test dft-sizing-8.3 {a failing job stops the run} -body {
    ngspice::run_jobs {nowhere/delays {}} 1 [list [info nameofexecutable] $dftsizing::script job]
} -returnCodes error -result "jobs failed:\nnowhere/delays: dft_sizing: unknown corner nowhere"

test dft-sizing-8.4 {a job whose prerequisite never runs fails} -body {
    ngspice::run_jobs {typ_1p20V_25C/noise_chosen {slow_1p08V_125C/noise_kit}} 1 [list [info nameofexecutable] $dftsizing::script job]
} -returnCodes error -result {jobs never started: typ_1p20V_25C/noise_chosen}

test dft-sizing-8.5 {keeper lengths make folder names and back} -body {
    list [dftsizing::token 0.25] [dftsizing::untoken 1p0]
} -result {0p25 1.0}

test dft-sizing-8.6 {the tt noise job takes its keeper from the ss results} -body {
    dftSizingTest::fake_run chosen
    dftsizing::chosen_length
} -cleanup {
    set dftsizing::run [file join $dftSizingTest::root build sizing or8_dft_x1]
} -result 0.5

test dft-sizing-8.7 {a job waits while its corner is busy} -body {
    list [ngspice::next_job [dftsizing::job_list] {} {} slow_1p08V_125C] \
        [ngspice::next_job [dftsizing::job_list] {} {} {slow_1p08V_125C typ_1p20V_25C}]
} -result {typ_1p20V_25C/delays_half {}}

# RESULTS AND REPORT

test dft-sizing-9.1 {results are assembled from every job} -body {
    dftSizingTest::fake_run assembled
    set data [dftSizingTest::assemble]
    list [dict get $data chosen] [format %.4f [dict get $data ratios 1.0]] [dict get $data noise typ_1p20V_25C chosen all] \
        [lrange [dict get $data steps slow_1p08V_125C] 0 1]
} -cleanup {
    set dftsizing::run [file join $dftSizingTest::root build sizing or8_dft_x1]
} -result {0.5 0.0230 0.474 {a clk_rise}}

test dft-sizing-9.2 {a tt run of another keeper than the chosen one fails} -body {
    dftSizingTest::fake_run other 1.0
    dftSizingTest::assemble
} -cleanup {
    set dftsizing::run [file join $dftSizingTest::root build sizing or8_dft_x1]
} -returnCodes error -result {the noise run at typ_1p20V_25C used keeper L 1.0 um, the bench chose 0.5 um}

test dft-sizing-9.3 {a step change above the limit in a job result fails} -body {
    dftSizingTest::fake_run steps 0.5 0.25e-12
    dftSizingTest::assemble
} -cleanup {
    set dftsizing::run [file join $dftSizingTest::root build sizing or8_dft_x1]
} -returnCodes error -result {halving the time step moves kit_fall in case c by 0.250 ps}

test dft-sizing-9.4 {a missing job result fails} -body {
    dftSizingTest::fake_run missing
    file delete [dftsizing::result_path slow_1p08V_125C/noise_keeper_1p0]
    dftSizingTest::assemble
} -cleanup {
    set dftsizing::run [file join $dftSizingTest::root build sizing or8_dft_x1]
} -returnCodes error -match glob -result {result of job slow_1p08V_125C/noise_keeper_1p0 not found: *}

test dft-sizing-9.5 {the report names its generator first and reads the same when made twice} -body {
    dftSizingTest::fake_run report
    set data [dftSizingTest::assemble]
    set first [dftsizing::report_text $data]
    set second [dftsizing::report_text $data]
    list [expr {$first eq $second}] [string match "Generated by char/dft_sizing.tcl from its decks *" $first] \
        [regexp {[0-9]{4}-[0-9]{2}-[0-9]{2}|[0-9]{1,2}:[0-9]{2}} $first]
} -cleanup {
    set dftsizing::run [file join $dftSizingTest::root build sizing or8_dft_x1]
} -result {1 1 0}

test dft-sizing-9.6 {the report gives both noise levels of every path at ss} -body {
    dftSizingTest::fake_run rows
    set lines [split [dftsizing::report_text [dftSizingTest::assemble]] \n]
    lsearch -all -inline -glob $lines {| Kit path | | *}
} -cleanup {
    set dftsizing::run [file join $dftSizingTest::root build sizing or8_dft_x1]
} -result {{| Kit path | | 0.538 | 0.419 |}}

# SIMULATION

# One session with the levels at both ends of the bisection range.
test dft-sizing-10.1 {the domino deck holds Y low at 0 V and lets it rise at VDD} -constraints {ngspice pdk} -body {
    set folder [file join $dftSizingTest::work noise]
    set copy [file join $folder cell.spice]
    ngspice::write_file $copy [dftsizing::keeper_copy [dftSizingTest::read_case dft_sizing_cell.spice] 0.5]
    set header [corners::header slow_1p08V_125C [list $copy]]
    dftsizing::noise_probe $folder [dict get $dftsizing::decks noise] $header 1.08 0 \
        {a/bottom 0.0 a/top 1.08 all/bottom 0.0 all/top 1.08}
} -result {a/bottom 1 a/top 0 all/bottom 1 all/top 0}

test dft-sizing-10.2 {the kit deck holds Y low at 0 V and lets it rise at VDD} -constraints {ngspice pdk} -body {
    set folder [file join $dftSizingTest::work kit_noise]
    set header [corners::header slow_1p08V_125C [list [dftsizing::kit_netlist]]]
    dftsizing::noise_probe $folder [dict get $dftsizing::decks kit_noise] $header 1.08 0 \
        {a/bottom 0.0 a/top 1.08 all/bottom 0.0 all/top 1.08}
} -result {a/bottom 1 a/top 0 all/bottom 1 all/top 0}

test dft-sizing-10.3 {the droop deck reaches foot and dyn inside the cell} -constraints {ngspice pdk} -body {
    set dftsizing::run [file join $dftSizingTest::work run]
    set saved $dftsizing::netlist
    set dftsizing::netlist [file join $dftSizingTest::cases dft_sizing_cell.spice]
    set droop [dict get [dftsizing::droop_job slow_1p08V_125C/droop slow_1p08V_125C] droop]
    list [expr {abs([dict get $droop foot]) < 1e-3}] [expr {[dict get $droop droop] > 0 && [dict get $droop droop] < 0.54}]
} -cleanup {
    set dftsizing::run [file join $dftSizingTest::root build sizing or8_dft_x1]
    set dftsizing::netlist $saved
} -result {1 1}

cleanupTests

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval caWindowTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

source [file join $caWindowTest::root char ca_window.tcl]

# HELPERS

# A falling edge of Y from vdd to bottom between two times, as wrdata points.
proc caWindowTest::edge {vdd bottom from to stop} {
    list 0 $vdd $from $vdd $to $bottom $stop $bottom
}

# A rise of V(CL) - V(CR) from bottom to top between two times.
proc caWindowTest::rise {bottom top from to stop} {
    list 0 $bottom $from $bottom $to $top $stop $top
}

proc caWindowTest::flat {level stop} {
    list 0 $level $stop $level
}

proc caWindowTest::case_file {name} {
    variable cases
    file join $cases $name
}

proc caWindowTest::scratch {name text} {
    variable root
    set path [file join $root build tests $name]
    ngspice::write_file $path $text
    return $path
}

# WAVEFORM FILES

test ca-window-1.1 {a wrdata waveform is read as time and value pairs} -body {
    cawindow::read_waveform [caWindowTest::case_file ca_window_wave.txt]
} -result {0.00000000e+00 1.20000000e+00 1.00000000e-09 1.20000000e+00 2.00000000e-09 6.00000000e-01 3.00000000e-09 0.00000000e+00}

test ca-window-1.2 {missing waveform fails} -body {
    cawindow::read_waveform [caWindowTest::case_file ca_window_absent.txt]
} -returnCodes error -match glob -result {waveform not found: *ca_window_absent.txt}

test ca-window-1.3 {waveform without header fails} -body {
    cawindow::read_waveform [caWindowTest::case_file ca_window_noheader.txt]
} -returnCodes error -match glob -result {waveform *ca_window_noheader.txt has no header}

test ca-window-1.4 {garbled waveform line fails} -body {
    cawindow::read_waveform [caWindowTest::case_file ca_window_garbled.txt]
} -returnCodes error -match glob -result {cannot parse waveform line in *:  2.00000000e-09  6.0000O000e-01}

test ca-window-1.5 {waveform whose time runs backwards fails} -body {
    cawindow::read_waveform [caWindowTest::case_file ca_window_backwards.txt]
} -returnCodes error -match glob -result {time runs backwards in * at 1.50000000e-09}

test ca-window-1.6 {waveform with one point fails} -body {
    cawindow::read_waveform [caWindowTest::case_file ca_window_short.txt]
} -returnCodes error -match glob -result {waveform * holds fewer than two points}

# CROSSINGS

test ca-window-2.1 {a rise of CL above CR is interpolated between samples} -body {
    format %.4g [cawindow::first_rise {0 -0.01 1e-9 -0.01 2e-9 0.03} 0.0 0]
} -result 1.25e-09

test ca-window-2.2 {a difference just below zero is not a rise} -body {
    cawindow::first_rise [caWindowTest::rise -0.01 -0.0001 1e-9 2e-9 1e-8] 0.0 0
} -result {}

test ca-window-2.3 {a difference just above zero is a rise} -body {
    format %.4g [cawindow::first_rise [caWindowTest::rise -0.01 0.0001 1e-9 2e-9 1e-8] 0.0 0]
} -result 1.99e-09

test ca-window-2.4 {a rise before the start is not counted} -body {
    cawindow::first_rise {0 -0.01 1e-9 0.01 5e-9 0.01} 0.0 2e-9
} -result {}

test ca-window-2.5 {a difference a few nV above zero at the start has not risen} -body {
    cawindow::first_rise {0 3e-9 1e-9 3e-9 1.0003e-9 -2e-5 5e-9 -0.02} 0.0 1e-9
} -result {}

test ca-window-2.6 {the last rise is taken when CL falls back below CR and rises again} -body {
    format %.4g [cawindow::last_rise {0 -0.01 1e-9 0.01 2e-9 -0.01 3e-9 0.01 1e-8 0.01} 0.0 0]
} -result 2.5e-09

test ca-window-2.7 {a difference that ends just below zero has no last rise} -body {
    cawindow::last_rise {0 -0.01 1e-9 0.01 2e-9 -0.0001} 0.0 0
} -result {}

test ca-window-2.8 {a difference that ends just above zero keeps its rise} -body {
    format %.4g [cawindow::last_rise {0 -0.01 1e-9 0.01 2e-9 0.0001} 0.0 0]
} -result 5e-10

test ca-window-2.9 {a difference above zero from the start on rises at the start} -body {
    cawindow::last_rise {0 -0.01 1e-9 0.02 2e-9 0.03 5e-9 0.03} 0.0 2e-9
} -result 2e-9

# WINDOW

test ca-window-3.1 {window takes the earliest rise of the one-low vectors} -body {
    set waves [dict create \
        all [caWindowTest::rise -0.01 0.03 1e-9 2e-9 1e-8] \
        a_low [caWindowTest::rise -0.02 0.02 5e-9 6e-9 1e-8] \
        b_low [caWindowTest::rise -0.02 0.02 4e-9 5e-9 1e-8]]
    set window [cawindow::window $waves 0]
    list [format %.4g [dict get $window least]] [format %.4g [dict get $window greatest]] \
        [dict get $window limit] [dict get $window open]
} -result {1.25e-09 4.5e-09 b_low 0}

test ca-window-3.2 {window takes the earliest rise in the other order} -body {
    set waves [dict create \
        all [caWindowTest::rise -0.01 0.03 1e-9 2e-9 1e-8] \
        a_low [caWindowTest::rise -0.02 0.02 4e-9 5e-9 1e-8] \
        b_low [caWindowTest::rise -0.02 0.02 5e-9 6e-9 1e-8]]
    set window [cawindow::window $waves 0]
    list [format %.4g [dict get $window greatest]] [dict get $window limit]
} -result {4.5e-09 a_low}

test ca-window-3.3 {a one-low vector that stays just below CR leaves the window open} -body {
    set waves [dict create \
        all [caWindowTest::rise -0.01 0.03 1e-9 2e-9 1e-8] \
        a_low [caWindowTest::rise -0.02 -0.0001 4e-9 5e-9 1e-8]]
    set window [cawindow::window $waves 0]
    list [format %.4g [dict get $window greatest]] [dict get $window open]
} -result {1e-08 1}

test ca-window-3.4 {a one-low vector just above CR closes the window} -body {
    set waves [dict create \
        all [caWindowTest::rise -0.01 0.03 1e-9 2e-9 1e-8] \
        a_low [caWindowTest::rise -0.02 0.0001 4e-9 5e-9 1e-8]]
    dict get [cawindow::window $waves 0] open
} -result 0

test ca-window-3.5 {all inputs high that stay just below CR fail} -body {
    set waves [dict create \
        all [caWindowTest::rise -0.01 -0.0001 1e-9 2e-9 1e-8] \
        a_low [caWindowTest::flat -0.02 1e-8]]
    cawindow::window $waves 0
} -returnCodes error -result {all inputs high never keep CL above CR}

test ca-window-3.6 {window without a one-low vector fails} -body {
    cawindow::window [dict create all [caWindowTest::rise -0.01 0.03 1e-9 2e-9 1e-8]] 0
} -returnCodes error -result {no waveform with one input low}

test ca-window-3.7 {window without the all-high vector fails} -body {
    cawindow::window [dict create a_low [caWindowTest::flat -0.02 1e-8]] 0
} -returnCodes error -result {no waveform with all inputs high}

test ca-window-3.8 {overlap takes the latest lower edge and the earliest upper edge} -body {
    cawindow::overlap [list {least 1e-9 greatest 5e-9} {least 2e-9 greatest 6e-9}]
} -result {2e-9 5e-9}

test ca-window-3.9 {overlap in the other order} -body {
    cawindow::overlap [list {least 2e-9 greatest 6e-9} {least 1e-9 greatest 5e-9}]
} -result {2e-9 5e-9}

test ca-window-3.10 {all inputs high that fall back below CR take the lower edge from the last rise} -body {
    set waves [dict create \
        all {0 -0.01 1e-9 0.01 2e-9 -0.01 3e-9 0.01 1e-8 0.01} \
        a_low [caWindowTest::flat -0.02 1e-8]]
    format %.4g [dict get [cawindow::window $waves 0] least]
} -result 2.5e-09

# LONG CLK HIGH

test ca-window-4.1 {hold levels take the highest all-high Y after it first reads 0 and the lowest one-low Y} -body {
    set waves [dict create \
        all {0 1.2 1e-9 1.2 2e-9 0 5e-9 0.05 8e-9 0.02} \
        a_low {0 1.2 5e-9 1.15 9e-9 1.2} \
        b_low {0 1.2 6e-9 1.10 9e-9 1.2}]
    lassign [cawindow::hold_levels $waves 0 9e-9 1.2] decided highest lowest limit
    list [format %.4g $decided] $highest $lowest $limit
} -result {1.9e-09 0.05 1.10 b_low}

test ca-window-4.2 {hold levels in the other order of the one-low vectors} -body {
    set waves [dict create \
        all {0 1.2 1e-9 1.2 2e-9 0 5e-9 0.05 8e-9 0.02} \
        a_low {0 1.2 6e-9 1.10 9e-9 1.2} \
        b_low {0 1.2 5e-9 1.15 9e-9 1.2}]
    lrange [cawindow::hold_levels $waves 0 9e-9 1.2] 1 end
} -result {0.05 1.10 a_low}

test ca-window-4.3 {all-high Y that reads 0 and rises again is counted} -body {
    set waves [dict create \
        all {0 1.2 1e-9 1.2 2e-9 0 5e-9 0.1201 8e-9 0.02} \
        a_low {0 1.2 9e-9 1.2}]
    lindex [cawindow::hold_levels $waves 0 9e-9 1.2] 1
} -result 0.1201

test ca-window-4.4 {all-high Y that stays just above the 0 limit never decides} -body {
    set waves [dict create \
        all [caWindowTest::edge 1.2 0.1201 1e-9 2e-9 9e-9] \
        a_low {0 1.2 6e-9 1.10 9e-9 1.2}]
    cawindow::hold_levels $waves 0 9e-9 1.2
} -result {{} {} 1.10 a_low}

test ca-window-4.5 {all-high Y that first reads 0 just after CLK falls never decides} -body {
    set waves [dict create \
        all {0 1.2 9e-9 1.2 1e-8 0} \
        a_low {0 1.2 1e-8 1.2}]
    lrange [cawindow::hold_levels $waves 0 9.8e-9 1.2] 0 1
} -result {{} {}}

test ca-window-4.6 {the rest of the fall after all-high Y first reads 0 is not counted} -body {
    set waves [dict create \
        all {0 1.2 1e-9 1.2 2e-9 0.08 3e-9 0 9e-9 0.001} \
        a_low {0 1.2 9e-9 1.2}]
    lassign [cawindow::hold_levels $waves 0 9e-9 1.2] decided highest
    list [format %.4g $decided] $highest
} -result {1.964e-09 0.001}

test ca-window-4.7 {a fall that ends at the last sample counts that sample} -body {
    cawindow::end_of_fall {0 1.2 1e-9 0.1 2e-9 0.05 3e-9 0.01} 1.5e-9
} -result 3e-9

test ca-window-4.8 {a waveform that ends before the decision fails} -body {
    cawindow::end_of_fall {0 1.2 1e-9 0.1} 1e-9
} -returnCodes error -result {no waveform point after 1e-9}

# VERDICT

proc caWindowTest::result {least greatest shortest longest decided highest lowest} {
    dict create corner typ_1p20V_25C vdd 1.2 \
        window [dict create least $least greatest $greatest limit a_low open 0] \
        pulse_shortest $shortest pulse_longest $longest enable_shortest [expr {$shortest - 1e-9}] \
        enable_longest [expr {$longest - 1e-9}] hold 1e-6 \
        hold_decided $decided hold_highest $highest hold_lowest $lowest hold_limit a_low
}

test ca-window-5.1 {pulse at exactly the required margin from both edges passes} -body {
    lindex [cawindow::judge [caWindowTest::result 2e-9 4.5e-9 3e-9 3e-9 3.2e-9 0 1.2]] 2
} -result {}

test ca-window-5.2 {pulse just short of the margin above the lower edge fails} -body {
    lindex [cawindow::judge [caWindowTest::result 2.001e-9 4.5e-9 3e-9 3e-9 3.2e-9 0 1.2]] 2
} -result {{pulse only 1.50 times the least CLK high time}}

test ca-window-5.3 {upper edge just short of the margin above the pulse fails} -body {
    lindex [cawindow::judge [caWindowTest::result 2e-9 4.499e-9 3e-9 3e-9 3.2e-9 0 1.2]] 2
} -result {{greatest CLK high time only 1.50 times the pulse}}

test ca-window-5.4 {all-high Y just above the 0 limit after it reads 0 fails} -body {
    lindex [cawindow::judge [caWindowTest::result 2e-9 4.5e-9 3e-9 3e-9 3.2e-9 0.1201 1.2]] 2
} -result {{Y rises to 0.120 V with all inputs high}}

test ca-window-5.5 {one-low Y just below the 1 limit during the hold fails} -body {
    lindex [cawindow::judge [caWindowTest::result 2e-9 4.5e-9 3e-9 3e-9 3.2e-9 0 1.0799]] 2
} -result {{Y falls to 1.080 V with a_low}}

test ca-window-5.6 {all-high Y that never reads 0 during the hold fails} -body {
    lindex [cawindow::judge [caWindowTest::result 2e-9 4.5e-9 3e-9 3e-9 {} {} 1.2]] 2
} -result {{Y never reads 0 with all inputs high}}

test ca-window-5.7 {a lower edge at zero passes the lower margin} -body {
    set verdict [cawindow::judge [caWindowTest::result 0 4.5e-9 3e-9 3e-9 3.2e-9 0 1.2]]
    list [lindex $verdict 0] [lindex $verdict 2]
} -result {inf {}}

# SECOND READING

test ca-window-7.1 {lower edge 1.9 ps from ngspice's rise passes} -body {
    format %.4g [cawindow::second_reading {least 1.366e-9} {window_all {cl_above 11.8679e-9}}]
} -result 1.368e-09

test ca-window-7.2 {lower edge just over 2 ps from ngspice's rise fails} -body {
    cawindow::second_reading {least 1.366e-9} {window_all {cl_above 11.8681e-9}}
} -returnCodes error -result {lower edge 1.366 ns disagrees with ngspice's 1.368 ns}

test ca-window-7.3 {missing ngspice rise fails} -body {
    cawindow::second_reading {least 1.366e-9} {window_all {pulse_width 3e-9}}
} -returnCodes error -result {ngspice found no rise of CL above CR with all inputs high}

# STEP AGREEMENT

test ca-window-8.1 {long run just inside the 0 limit of the fine run passes} -body {
    cawindow::step_agreement {all {0 1.2 4e-8 0.0}} {all {0 1.2 2e-8 0.1199 1e-6 0.1199}} 1.2
} -result {}

test ca-window-8.2 {long run just past the 0 limit of the fine run fails} -body {
    cawindow::step_agreement {all {0 1.2 4e-8 0.0}} {all {0 1.2 2e-8 0.1201 1e-6 0.1201}} 1.2
} -returnCodes error -result {long run of all reads 0.120 V at 40.000 ns where the fine run reads 0.000 V}

test ca-window-8.3 {long run that ends early fails} -body {
    cawindow::step_agreement {all {0 1.2 4e-8 0.0}} {all {0 1.2 2e-8 0.0}} 1.2
} -returnCodes error -result {waveform ends before 40.000 ns}

# F_MIN INPUT

test ca-window-6.1 {f_min of every corner is read} -body {
    cawindow::read_fmin [caWindowTest::case_file ca_window_fmin.txt]
} -result {typ_1p20V_25C 12762.5 slow_1p08V_125C 119465}

test ca-window-6.2 {f_min file without the slow corner fails} -body {
    cawindow::read_fmin [caWindowTest::case_file ca_window_fmin_one.txt]
} -returnCodes error -match glob -result {f_min of corner slow_1p08V_125C is missing from *}

test ca-window-6.3 {garbled f_min line fails} -body {
    cawindow::read_fmin [caWindowTest::case_file ca_window_fmin_garbled.txt]
} -returnCodes error -result {cannot parse f_min line: slow_1p08V_125C fmin_hz 11946S}

test ca-window-6.4 {missing f_min file fails} -body {
    cawindow::read_fmin [caWindowTest::case_file ca_window_fmin_absent.txt]
} -returnCodes error -match glob -result {f_min results not found: *}

# RESULT FILE

test ca-window-9.1 {a complete window result reads back and passes} -body {
    set path [caWindowTest::scratch ca_window_result.tcl \
        [caWindowTest::result 2e-9 4.5e-9 3e-9 3e-9 3.2e-9 0 1.2]\n]
    lindex [cawindow::judge [cawindow::read_result $path]] 2
} -result {}

test ca-window-9.2 {window result without hold_decided fails} -body {
    set result [caWindowTest::result 2e-9 4.5e-9 3e-9 3e-9 3.2e-9 0 1.2]
    dict unset result hold_decided
    cawindow::read_result [caWindowTest::scratch ca_window_result_old.tcl $result\n]
} -returnCodes error -match glob -result {window result *ca_window_result_old.tcl has no hold_decided}

test ca-window-9.5 {window result without the enable time fails} -body {
    set result [caWindowTest::result 2e-9 4.5e-9 3e-9 3e-9 3.2e-9 0 1.2]
    dict unset result enable_shortest
    cawindow::read_result [caWindowTest::scratch ca_window_result_noenable.tcl $result\n]
} -returnCodes error -match glob -result {window result *ca_window_result_noenable.tcl has no enable_shortest}

test ca-window-9.3 {garbled window result fails} -body {
    cawindow::read_result [caWindowTest::scratch ca_window_result_garbled.tcl "window \{least 2e-9\n"]
} -returnCodes error -match glob -result {window result *ca_window_result_garbled.tcl is not a result dict}

test ca-window-9.4 {missing window result fails} -body {
    cawindow::read_result [caWindowTest::case_file ca_window_result_absent.tcl]
} -returnCodes error -match glob -result {window result not found: *}

# REPORT

test ca-window-10.1 {a margin of exactly a thousand is shown as it is} -body {
    cawindow::margin_text 1000.000
} -result 1000.000

test ca-window-10.2 {a margin just over a thousand is shown as more than a thousand} -body {
    cawindow::margin_text 1000.001
} -result {> 1000}

test ca-window-10.3 {a lower edge at zero is shown as more than a thousand} -body {
    cawindow::margin_text inf
} -result {> 1000}

cleanupTests

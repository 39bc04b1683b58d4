package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] corners.tcl]
source [file join [file dirname [file normalize [info script]]] ca_scale.tcl]

namespace eval cafmin {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell UNSTAK_NAND8_CA_X1
    variable deck [file join $root benches ca_fmin.sp]
    variable netlist [file join $root build sch $cell.spice]
    variable run [file join $root build ca_fmin]
    variable results [file join $run fmin.txt]
    variable report [file join $root reports ca_fmin.md]

    variable inject 1e-6 ;# A, charge injection pulse into CL
    variable width 10e-12 ;# s, its flat top; the edges are 1 ps each
    variable probe 30e-9 ;# s, injection time, after the pulse at every corner
    variable settle 1e-9 ;# s, from the end of the injection to the reading of its rise
    variable stop 60e-9 ;# s
    variable scales {1.0 0.47} ;# comb scale k: as extracted, and the field value at typical line width
}

# EQUATION 38

# f_min = I_leak / (C_L (V_CLn - V_CL(n-1))), from A Charge-Accumulation
# Based High-Performance CMOS Circuit, Section 4.6.
proc cafmin::equation38 {leak capacitance step} {
    foreach {name value} [list leakage $leak capacitance $capacitance step $step] {
        if {![string is double -strict $value]} {
            error "$name is not a number: $value"
        }
        if {$value <= 0} {
            error "$name must be positive for Equation 38: $value"
        }
    }
    expr {$leak / ($capacitance * $step)}
}

# Charge of the trapezoid injection pulse with 1 ps edges.
proc cafmin::charge {} {
    variable inject
    variable width
    expr {$inject * ($width + 1e-12)}
}

# The levels are read as CLKD rises through 50%, which enables the latch
# while EV is still high. The latch's tail switches on an inverter delay later and
# kicks CL through the gate of its input transistor, before EV has fallen to
# 50%, so EV's own fall is measured only to show the kick in the report.
proc cafmin::reading_before_enable {reading enable} {
    foreach {name value} [list reading $reading enable $enable] {
        if {![string is double -strict $value]} {
            error "$name time is not a number: $value"
        }
    }
    if {$enable <= $reading} {
        error "V(CL) is read at [format %.3f [expr {$reading * 1e9}]] ns, not before the latch's\
            enable at [format %.3f [expr {$enable * 1e9}]] ns"
    }
}

# CASES

# quiet is the all-high case without the injection, whose level at the
# reading of the rise takes out the drift of CL.
proc cafmin::level_cases {} {
    list all [dict create low 0] h_low [dict create low 8] quiet [dict create low 0 inject 0]
}

proc cafmin::level_commands {vdd} {
    variable probe
    variable width
    variable settle
    set half [format %.6g [expr {$vdd / 2.0}]]
    set after [format %.6g [expr {$probe + $width + 2e-12 + $settle}]]
    list \
        "meas tran level find v(xcell.xcore.cl) when v(xcell.clkd)=$half rise=1" \
        "meas tran level_ev find v(xcell.xcore.cl) when v(xcell.ev)=$half fall=1" \
        "meas tran reading when v(xcell.clkd)=$half rise=1" \
        "meas tran enable when v(xcell.xcore.enb)=$half fall=1" \
        "meas tran ev_fall when v(xcell.ev)=$half fall=1" \
        "meas tran after find v(xcell.xcore.cl) at=$after"
}

proc cafmin::leak_cases {level} {
    list leak [dict create low 0 rhold 1 vhold [format %.6g $level] inject 0]
}

# The 1 ohm hold on CL rings from step to step under trapezoidal
# integration, by a few per cent of the leakage at the end of the run, so
# the current is averaged over the last 2 ns.
proc cafmin::leak_commands {} {
    variable stop
    list "meas tran current avg i(Vhold) from=[format %.6g [expr {$stop - 2e-9}]] to=[format %.6g $stop]"
}

proc cafmin::session {corner k name cases commands} {
    variable run
    variable deck
    variable inject
    variable width
    variable probe
    variable stop
    set common [dict create inject [format %.6g $inject] width [format %.6g $width] \
        probe [format %.6g $probe] stop [format %.6g $stop]]
    set merged {}
    foreach {label parameters} $cases {
        lappend merged $label [dict merge $common $parameters]
    }
    set header "[corners::header $corner [list [scaled_path]]].param kcomb=$k\n"
    set log [ngspice::run [file join $run $corner k_$k $name] \
        [ngspice::case_script fmin $deck $merged $commands] [list corner.inc $header]]
    list $log [ngspice::parse_log fmin $log]
}

# MEASUREMENT

# The schematic with every capacitor times kcomb
proc cafmin::scaled_path {} {
    variable run
    file join $run scaled.spice
}

proc cafmin::write_scaled {} {
    variable netlist
    ngspice::write_file [scaled_path] [cascale::scaled_netlist [ngspice::read_file $netlist netlist]]\n
}

# Step, node capacitance and leakage of one corner and comb scale, from two
# sessions: the levels first, then the leakage with CL held at the
# eight-input level.
proc cafmin::measure {corner k} {
    set vdd [dict get [corners::get $corner] vdd]
    lassign [session $corner $k levels [level_cases] [level_commands $vdd]] log levels
    ngspice::require $levels {all h_low quiet} {level level_ev reading enable ev_fall after}
    foreach label {all h_low} {
        reading_before_enable [dict get $levels $label reading] [dict get $levels $label enable]
    }
    set eight [dict get $levels all level]
    set seven [dict get $levels h_low level]
    set rise [expr {[dict get $levels all after] - [dict get $levels quiet after]}]
    if {$rise <= 0} {
        error "injected charge did not raise CL at $corner: $rise V"
    }

    lassign [session $corner $k leakage [leak_cases $eight] [leak_commands]] - leakage
    ngspice::require $leakage leak current
    # Vhold supplies what leaks out of CL, which ngspice counts as negative.
    # A negative leak charges CL up, from the latch's input gate; Equation 38
    # takes its size, since a drift either way closes the step.
    set leak [expr {-[dict get $leakage leak current]}]

    set capacitance [expr {[charge] / $rise}]
    set step [expr {$eight - $seven}]
    dict create corner $corner k $k eight $eight seven $seven step $step \
        capacitance $capacitance leak $leak \
        fmin [equation38 [expr {abs($leak)}] $capacitance $step] version [ngspice::version $log] \
        reading [dict get $levels all reading] enable [dict get $levels all enable] \
        ev_fall [dict get $levels all ev_fall] \
        step_ev [expr {[dict get $levels all level_ev] - [dict get $levels h_low level_ev]}]
}

# OUTPUT

# Only the comb as extracted, which sign-off simulates, goes to the window
# bench.
proc cafmin::results_text {measured} {
    set lines [list "# Generated by char/ca_fmin.tcl; f_min of UNSTAK_NAND8_CA_X1 by corner, comb as extracted."]
    foreach result $measured {
        if {[dict exists $result k] && [dict get $result k] != 1.0} {
            continue
        }
        lappend lines "[dict get $result corner] fmin_hz [format %.6g [dict get $result fmin]]"
    }
    return [join $lines \n]\n
}

proc cafmin::report_text {measured} {
    variable cell
    variable settle
    lappend out "Generated by char/ca_fmin.tcl from benches/ca_fmin.sp. Edit those files, not this one."
    lappend out ""
    lappend out "# Minimum frequency of $cell"
    lappend out ""
    lappend out "The minimum frequency is the charge-accumulation paper's Equation 38\
        (A Charge-Accumulation Based High-Performance CMOS Circuit, Section 4.6),\
        f_min = I_leak / (C_L (V_CL8 - V_CL7)), with all three numbers simulated on the schematic netlist\
        at each sign-off corner, with every capacitor of the netlist scaled by k: 1.0, the comb as extracted,\
        and 0.47, its field value at typical line width. The cell runs as drawn, with its clocked latch\
        comparing CL with CR. The window bench takes f_min at k = 1."
    lappend out ""
    lappend out "- The step is V(CL) at the latch's enable, all inputs high, less the same with H low. V(CL) is read as\
        CLKD rises through 50% of vdd, which enables the latch while EV is still high."
    lappend out "- C_L is the charge of a current pulse of [format %.0f [expr {[charge] * 1e18}]] aC into CL after\
        the evaluate pulse, over the rise of V(CL) [format %.0f [expr {$settle * 1e9}]] ns later, taken\
        against the same run without the current pulse."
    lappend out "- I_leak is the current that holds CL at its eight-input level, with CLK high and the pulse over,\
        averaged over the last 2 ns of the run. It is positive when CL leaks down and negative when it is\
        charged up, mostly by the gate current of the latch's input transistor, and Equation 38 takes its\
        size."
    lappend out ""
    lappend out "| Corner | k | V_CL8 (V) | V_CL7 (V) | Step (mV) | C_L (fF) | I_leak (pA) | f_min (kHz) |"
    lappend out "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"
    foreach result $measured {
        lappend out "| [dict get $result corner] | [dict get $result k] | [format %.4f [dict get $result eight]] |\
            [format %.4f [dict get $result seven]] | [format %.2f [expr {[dict get $result step] * 1e3}]] |\
            [format %.2f [expr {[dict get $result capacitance] * 1e15}]] |\
            [format %.3f [expr {[dict get $result leak] * 1e12}]] |\
            [format %.3f [expr {[dict get $result fmin] * 1e-3}]] |"
    }
    lappend out ""
    lappend out "## Reading of V(CL) with the latch"
    lappend out ""
    lappend out "The latch's enable ENB falls an inverter delay after CLKD rises, and its tail then kicks CL through\
        the gate of the input transistor while EV is still high. EV's 50% fall comes after ENB's, so\
        V(CL) read there would hold part of the kick, and the step there, in the last column, is not the\
        accumulated one. The times are from the start of the all-high run, in which CLK rises at 1 ns."
    lappend out ""
    lappend out "| Corner | k | CLKD rises (ns) | ENB falls (ns) | EV falls (ns) | Step at EV falling (mV) |"
    lappend out "| --- | ---: | ---: | ---: | ---: | ---: |"
    foreach result $measured {
        lappend out "| [dict get $result corner] | [dict get $result k] | [format %.3f [expr {[dict get $result reading] * 1e9}]] |\
            [format %.3f [expr {[dict get $result enable] * 1e9}]] |\
            [format %.3f [expr {[dict get $result ev_fall] * 1e9}]] |\
            [format %.2f [expr {[dict get $result step_ev] * 1e3}]] |"
    }
    lappend out ""
    lappend out "We changed the bench for the latch in four ways. The source that held the sense inverter's output\
        is gone with the inverter. V(CL) was read at EV's 50% fall and is now read as CLKD rises. The rise\
        from the injected charge was read 22 ps after the pulse, before the latch's internal nodes and the\
        branch plates had settled, and is now read [format %.0f [expr {$settle * 1e9}]] ns after it. The\
        hold current was read at a single point, where it alternates by a few per cent from step to step\
        under trapezoidal integration, and is now averaged."
    lappend out ""
    lappend out "## Run"
    lappend out ""
    lappend out "Every figure above comes from `make ca-fmin` (`tclsh char/ca_fmin.tcl`) with\
        [dict get [lindex $measured 0] version]. Session scripts and logs are kept in build/ca_fmin/."
    return [join $out \n]\n
}

# MAIN

proc cafmin::main {arguments} {
    variable netlist
    variable results
    variable report
    variable scales
    if {![file isfile $netlist]} {
        error "netlist not found: $netlist (make it with: make schematics)"
    }
    write_scaled
    set measured {}
    foreach corner [corners::names] {
        foreach k $scales {
            set result [measure $corner $k]
            lappend measured $result
            puts "ca_fmin: $corner k $k step [format %.2f [expr {[dict get $result step] * 1e3}]] mV,\
                C_L [format %.2f [expr {[dict get $result capacitance] * 1e15}]] fF,\
                I_leak [format %.3f [expr {[dict get $result leak] * 1e12}]] pA,\
                f_min [format %.3f [expr {[dict get $result fmin] * 1e-3}]] kHz"
        }
    }
    ngspice::write_file $results [results_text $measured]
    ngspice::write_file $report [report_text $measured]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cafmin::main $argv} status]} {
        puts stderr "ca_fmin: $status"
        exit 2
    }
    exit $status
}

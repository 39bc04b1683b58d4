package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval simTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests characterise_sim]
    variable cell UNSTAK_NAND8_STK_X1
    variable library [file join $root build lib unstak_typ_1p20V_25C.lib]
    variable vdd 1.2
    variable load 23.4e-15
}

source [file join $simTest::root char liberty.tcl]

file delete -force $simTest::work
file mkdir $simTest::work

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# HAND CALCULATION
# The inverting RC cell of tests/cases/char_rc.spice turns each input ramp
# into the load's RC response to a ramp, with 20k up and 10k down.

# Share of the swing that the response of RC tau to a ramp of T has reached
# at time t after the ramp starts.
proc simTest::ramp_response {t T tau} {
    if {$t <= $T} {
        return [expr {($t - $tau * (1 - exp(-$t / $tau))) / $T}]
    }
    expr {1 - $tau / $T * (exp($T / $tau) - 1) * exp(-$t / $tau)}
}

proc simTest::response_time {share T tau} {
    set low 0.0
    set high [expr {$T + 50 * $tau}]
    for {set count 0} {$count < 200} {incr count} {
        set middle [expr {($low + $high) / 2}]
        if {[ramp_response $middle $T $tau] < $share} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2}
}

# 50% delay and 20 to 80% slew, in ns, for a slew in ns and tau in s.
proc simTest::hand_edge {slew tau} {
    set T [expr {$slew / 0.6 * 1e-9}]
    set delay [expr {[response_time 0.5 $T $tau] - $T / 2}]
    set transition [expr {[response_time 0.8 $T $tau] - [response_time 0.2 $T $tau]}]
    list [expr {$delay * 1e9}] [expr {$transition * 1e9}]
}

proc simTest::rc_arcs {netlist} {
    variable cases
    variable work
    dict set cells::table UNSTAK_TEST_RC {function !A footprint inv reference {} about {}}
    rename ::characterise::netlist ::characterise::plain_netlist
    proc ::characterise::netlist {cell} [list return [file join $cases $netlist]]
    set slews $characterise::slews
    set build $characterise::build
    set characterise::slews {0.0966}
    set characterise::build [file join $work [file rootname $netlist]]
    try {
        list [characterise::arcs typ_1p20V_25C UNSTAK_TEST_RC A 0.0234] \
            [characterise::leakage typ_1p20V_25C UNSTAK_TEST_RC]
    } finally {
        set characterise::slews $slews
        set characterise::build $build
        rename ::characterise::netlist {}
        rename ::characterise::plain_netlist ::characterise::netlist
        dict unset cells::table UNSTAK_TEST_RC
    }
}

proc simTest::within {value expected share} {
    set error [expr {abs($value - $expected) / abs($expected)}]
    if {$error <= $share} {
        return within
    }
    format "%.6g against %.6g, off by %.2f%%" $value $expected [expr {100 * $error}]
}

if {[testConstraint ngspice]} {
    foreach {simTest::name simTest::netlist} {rc char_rc.spice permuted char_rc_permuted.spice} {
        if {[catch {simTest::rc_arcs $simTest::netlist} simTest::$simTest::name]} {
            set simTest::$simTest::name [list error [set simTest::$simTest::name]]
        }
    }
}

test characterise-sim-1.1 {falling delay and slew of the RC cell match the hand calculation within 1%} -constraints ngspice -body {
    lassign $simTest::rc arcs
    lassign [simTest::hand_edge 0.0966 [expr {10e3 * $simTest::load}]] delay transition
    list [simTest::within [lindex [dict get $arcs tables cell_fall] 0 1] $delay 0.01] \
        [simTest::within [lindex [dict get $arcs tables fall_transition] 0 1] $transition 0.01]
} -result {within within}

test characterise-sim-1.2 {rising delay and slew of the RC cell match the hand calculation within 1%} -constraints ngspice -body {
    lassign $simTest::rc arcs
    lassign [simTest::hand_edge 0.0966 [expr {20e3 * $simTest::load}]] delay transition
    list [simTest::within [lindex [dict get $arcs tables cell_rise] 0 1] $delay 0.01] \
        [simTest::within [lindex [dict get $arcs tables rise_transition] 0 1] $transition 0.01]
} -result {within within}

test characterise-sim-1.3 {pin capacitance of the RC cell is its 2 fF input capacitor within 1%} -constraints ngspice -body {
    lassign $simTest::rc arcs
    list [simTest::within [dict get $arcs rise_capacitance] 0.002 0.01] \
        [simTest::within [dict get $arcs fall_capacitance] 0.002 0.01]
} -result {within within}

# The RC cell spends nothing itself, but its 2 fF input capacitor returns
# the input's charge through VSS. VSS takes C V^2 when the input rises and
# gives it back when it falls, so the mean of the supply and ground energies
# books half of it to the falling output and takes half off the rising one.
test characterise-sim-1.4 {internal energy of the RC cell is plus and minus half its input C V^2 within 1% of the load's C V^2} -constraints ngspice -body {
    lassign $simTest::rc arcs
    set bound [expr {0.01 * $simTest::load * $simTest::vdd ** 2 * 1e12}]
    set half [expr {0.002e-12 * $simTest::vdd ** 2 / 2 * 1e12}]
    lmap name {rise_power fall_power} expected [list [expr {-$half}] $half] {
        set value [lindex [dict get $arcs tables $name] 0 1]
        expr {abs($value - $expected) < $bound ? "within" : $value}
    }
} -result {within within}

test characterise-sim-1.5 {leakage of the RC cell is V^2 over its 1G resistor within 1%} -constraints ngspice -body {
    lassign $simTest::rc - leakage
    lmap state {0 1} {simTest::within [dict get $leakage power $state] [expr {$simTest::vdd ** 2 / 1e9}] 0.01}
} -result {within within}

test characterise-sim-1.6 {the RC cell with its ports in another order gives the same tables and capacitances} -constraints ngspice -body {
    lassign $simTest::rc arcs leakage
    lassign $simTest::permuted permutedArcs permutedLeakage
    set outcome {}
    dict for {name table} [dict get $arcs tables] {
        lappend outcome $name [simTest::within [lindex [dict get $permutedArcs tables $name] 0 1] [lindex $table 0 1] 0.001]
    }
    foreach name {rise_capacitance fall_capacitance} {
        lappend outcome $name [simTest::within [dict get $permutedArcs $name] [dict get $arcs $name] 0.001]
    }
    lappend outcome leakage [simTest::within [dict get $permutedLeakage power 1] [dict get $leakage power 1] 0.001]
} -result {cell_fall within fall_transition within fall_power within cell_rise within rise_transition within rise_power within rise_capacitance within fall_capacitance within leakage within}

# SECOND SIMULATIONS
# Independent decks on the extracted UNSTAK_NAND8_STK_X1, read against the
# typical Liberty that make lib wrote, at input slew 0.0966 ns and 23.4 fF.

proc simTest::deck {name} {
    variable cases
    variable cell
    variable root
    set text [ngspice::read_file [file join $cases $name] "second simulation deck"]
    string map [list @NETLIST@ [file join $root build extracted $cell.spice]] $text
}

proc simTest::simulate {name commands} {
    variable work
    set folder [file join $work [file rootname $name]]
    set script [join [list {set num_threads=1} "source [file join $folder deck.sp]" run {*}$commands quit] \n]\n
    ngspice::run $folder $script [dict create deck.sp [deck $name]]
    return $folder
}

# Columns of a wrdata file as lists, the time once and then each vector.
proc simTest::waveform {path count} {
    set text [ngspice::read_file $path waveform]
    set columns [lrepeat [expr {$count + 1}] {}]
    foreach line [split [string trim $text] \n] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 2 * $count} {
            error "cannot read waveform line: $line"
        }
        lset columns 0 end+1 [lindex $values 0]
        for {set index 0} {$index < $count} {incr index} {
            lset columns [expr {$index + 1}] end+1 [lindex $values [expr {2 * $index + 1}]]
        }
    }
    return $columns
}

# Time where values first cross level in the given direction after start.
proc simTest::crossing {times values level direction start} {
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] < $start} {
            continue
        }
        set before [lindex $values $index-1]
        set after [lindex $values $index]
        if {($direction eq "rise" && $before < $level && $after >= $level)
            || ($direction eq "fall" && $before > $level && $after <= $level)} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            return [expr {$t0 + ($level - $before) / ($after - $before) * ($t1 - $t0)}]
        }
    }
    error "no $direction crossing of $level after $start"
}

# Trapezoidal integral of values over times from start to stop.
proc simTest::integral {times values start stop} {
    set sum 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        if {$t1 <= $start || $t0 >= $stop} {
            continue
        }
        set sum [expr {$sum + ($t1 - $t0) * ([lindex $values $index-1] + [lindex $values $index]) / 2.0}]
    }
    return $sum
}

proc simTest::value_at {times values time} {
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] >= $time} {
            return [lindex $values $index]
        }
    }
    error "no value at $time"
}

proc simTest::cell_group {} {
    variable library
    variable cell
    liberty::named [liberty::parse [ngspice::read_file $library "typical Liberty"]] cell $cell
}

proc simTest::pin_group {cellGroup name} {
    liberty::named $cellGroup pin $name
}

proc simTest::table {cellGroup kind related name} {
    foreach group [liberty::groups [pin_group $cellGroup Y] $kind] {
        if {[liberty::attribute $group related_pin] eq $related} {
            return [liberty::lookup [lindex [liberty::groups $group $name] 0] 0.0966 0.0234]
        }
    }
    error "no $kind group for pin $related"
}

if {[testConstraint ngspice]} {
    if {[catch {
        set simTest::group [simTest::cell_group]
        set folder [simTest::simulate second_edge.sp {{wrdata wave.txt v(y) i(vdd) v(h) i(vss) i(vh)}}]
        set simTest::edge [simTest::waveform [file join $folder wave.txt] 5]
    } message]} {
        set simTest::group [list error $message]
        set simTest::edge [list error $message]
    }
}

test characterise-sim-2.1 {falling and rising slews of pin H match a second simulation within 2%} -constraints ngspice -body {
    lassign $simTest::edge times y
    set vdd $simTest::vdd
    set fall [expr {([simTest::crossing $times $y [expr {0.2 * $vdd}] fall 1e-9]
        - [simTest::crossing $times $y [expr {0.8 * $vdd}] fall 1e-9]) * 1e9}]
    set rise [expr {([simTest::crossing $times $y [expr {0.8 * $vdd}] rise 6e-9]
        - [simTest::crossing $times $y [expr {0.2 * $vdd}] rise 6e-9]) * 1e9}]
    list [simTest::within [simTest::table $simTest::group timing H fall_transition] $fall 0.02] \
        [simTest::within [simTest::table $simTest::group timing H rise_transition] $rise 0.02]
} -result {within within}

# Energy that a source of current values delivers (sign 1 for the supply)
# or takes (sign -1 for ground) between start and stop, less the leakage
# of the operating point at time 0.
proc simTest::window_energy {times current sign start stop} {
    variable vdd
    set moved [expr {-$sign * $vdd * [integral $times $current $start $stop]}]
    set leakage [expr {-$sign * $vdd * [lindex $current 0] * ($stop - $start)}]
    expr {$moved - $leakage}
}

# Each window starts 0.1 ns before its input edge and lasts 5 ns. The
# falling output is read on the second rising input, after a whole cycle.
test characterise-sim-2.2 {internal energy of both edges of pin H matches a second simulation within 5%} -constraints ngspice -body {
    lassign $simTest::edge times y supply - ground
    set energies {}
    foreach start {10.9e-9 5.9e-9} {
        set stop [expr {$start + 5e-9}]
        set supplied [simTest::window_energy $times $supply 1 $start $stop]
        set sunk [simTest::window_energy $times $ground -1 $start $stop]
        lappend energies [expr {(($supplied + $sunk) / 2 - $simTest::load * $simTest::vdd ** 2 / 2) * 1e12}]
    }
    lassign $energies fall rise
    list [simTest::within [simTest::table $simTest::group internal_power H fall_power] $fall 0.05] \
        [simTest::within [simTest::table $simTest::group internal_power H rise_power] $rise 0.05]
} -result {within within}

# The window runs between the crossings of 10% and 90% of the supply, found
# in the waveform.
test characterise-sim-2.3 {rise and fall capacitance of pin H match the charge of a second simulation within 3%} -constraints ngspice -body {
    lassign $simTest::edge times - - h - input
    set vdd $simTest::vdd
    set low [expr {0.1 * $vdd}]
    set high [expr {0.9 * $vdd}]
    set rising [expr {-[simTest::integral $times $input \
        [simTest::crossing $times $h $low rise 0] [simTest::crossing $times $h $high rise 0]]}]
    set falling [simTest::integral $times $input \
        [simTest::crossing $times $h $high fall 5e-9] [simTest::crossing $times $h $low fall 5e-9]]
    set pin [simTest::pin_group $simTest::group H]
    list [simTest::within [liberty::attribute $pin rise_capacitance] [expr {$rising / ($high - $low) * 1e12}] 0.03] \
        [simTest::within [liberty::attribute $pin fall_capacitance] [expr {$falling / ($high - $low) * 1e12}] 0.03]
} -result {within within}

test characterise-sim-2.4 {leakage of two states, inputs included, matches a settled transient within 2%} -constraints ngspice -body {
    set folder [simTest::simulate second_leakage.sp {
        {meas tran high avg i(vhigh) from=15n to=20n}
        {meas tran high_inputs avg i(vhigh_inputs) from=15n to=20n}
        {meas tran a_low avg i(va_low) from=15n to=20n}
        {meas tran a_low_inputs avg i(va_low_inputs) from=15n to=20n}
    }]
    set log [ngspice::read_file [file join $folder ngspice.log] log]
    set outcome {}
    foreach name {high a_low} when {A&B&C&D&E&F&G&H !A&B&C&D&E&F&G&H} {
        set power 0.0
        foreach source [list $name ${name}_inputs] {
            if {![regexp "\\n$source\\s*=\\s*(\\S+)" $log -> current]} {
                error "no $source current in the log"
            }
            set power [expr {$power - $current * $simTest::vdd}]
        }
        set value {}
        foreach group [liberty::groups $simTest::group leakage_power] {
            if {[liberty::attribute $group when] eq $when} {
                set value [liberty::attribute $group value]
            }
        }
        if {$value eq ""} {
            error "no leakage_power for $when"
        }
        lappend outcome [simTest::within $value [expr {$power * 1e12}] 0.02]
    }
    return $outcome
} -result {within within}

# READERS OF THE SECOND SIMULATION

test characterise-sim-3.1 {a waveform line with a missing column fails} -body {
    set path [file join $simTest::work short.txt]
    ngspice::write_file $path "0 1 0\n"
    simTest::waveform $path 2
} -returnCodes error -result {cannot read waveform line: 0 1 0}

test characterise-sim-3.2 {a crossing that never comes fails} -body {
    simTest::crossing {0 1 2} {0 0.1 0.2} 0.6 rise 0
} -returnCodes error -result {no rise crossing of 0.6 after 0}

test characterise-sim-3.3 {crossings are interpolated between samples} -body {
    list [simTest::crossing {0 1 2} {0 1 0} 0.5 rise 0] [simTest::crossing {0 1 2} {0 1 0} 0.5 fall 0]
} -result {0.5 1.5}

test characterise-sim-3.4 {a hand delay of a fast ramp approaches ln 2 tau} -body {
    format %.4f [lindex [simTest::hand_edge 0.000001 1e-9] 0]
} -result 0.6931

cleanupTests

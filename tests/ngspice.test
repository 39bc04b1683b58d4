package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

source [file join [file dirname [file dirname [file normalize [info script]]]] char ngspice.tcl]

# MEASUREMENT COMMANDS

test ngspice-1.1 {ramp spans the 20 to 80% slew over 60% of the swing} -body {
    format %.4f [ngspice::ramp_time 0.0966]
} -result 0.1610

test ngspice-1.2 {delay runs between the 50% points of the chosen edges} -body {
    ngspice::delay_command d1 a rise y fall 1.08 2
} -result {meas tran d1 trig v(a) val=0.54 rise=2 targ v(y) val=0.54 fall=2}

test ngspice-1.3 {rising slew runs from 20 to 80%} -body {
    ngspice::slew_command s1 y rise 1.2
} -result {meas tran s1 trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1}

test ngspice-1.4 {falling slew runs from 80 to 20%} -body {
    ngspice::slew_command s2 y fall 1.2 2
} -result {meas tran s2 trig v(y) val=0.96 fall=2 targ v(y) val=0.24 fall=2}

test ngspice-1.5 {an edge that is neither rise nor fall fails} -body {
    ngspice::slew_command s3 y cross 1.2
} -returnCodes error -result {edge must be rise or fall: cross}

# SESSION SCRIPTS

test ngspice-2.1 {every case gets its own parameters and commands} -body {
    ngspice::run_script char deck.sp {{p1 {load 1e-15} {{meas tran x find v(y) at=1n}}} {p2 {load 2e-15} {}}}
} -result {set num_threads=1
source deck.sp
alterparam load=1e-15
reset
run
echo char case p1
meas tran x find v(y) at=1n
alterparam load=2e-15
reset
run
echo char case p2
echo char end
quit
}

test ngspice-2.2 {case commands name their case} -body {
    lrange [split [ngspice::case_script t deck.sp {c1 {} c2 {}} {{echo {label}}}] \n] 5 end-3
} -result {{echo c1} reset run {echo t case c2} {echo c2}}

# STEP CHECK

test ngspice-3.1 {largest change between the two steps is found} -body {
    set results {
        0.0966/a {fall_unstak 2.9760e-10 rise_unstak 2.9940e-10}
        0.0966/b {fall_unstak 2.5000e-10 rise_unstak 2.6000e-10}
        0.0966/a/half {fall_unstak 2.9761e-10 rise_unstak 2.9940e-10}
        0.0966/b/half {fall_unstak 2.5000e-10 rise_unstak 2.6003e-10}
    }
    lassign [ngspice::step_change $results {0.0966/a 0.0966/b} /half] label name change
    list $label $name [format %.2f [expr {$change * 1e12}]]
} -result {0.0966/b rise_unstak 0.03}

test ngspice-3.2 {largest change is found when it comes first} -body {
    set results {
        0.0966/a {fall_unstak 2.9760e-10 rise_unstak 2.9940e-10}
        0.0966/b {fall_unstak 2.5000e-10 rise_unstak 2.6000e-10}
        0.0966/a/half {fall_unstak 2.9763e-10 rise_unstak 2.9940e-10}
        0.0966/b/half {fall_unstak 2.5000e-10 rise_unstak 2.6001e-10}
    }
    lassign [ngspice::step_change $results {0.0966/a 0.0966/b} /half] label name change
    list $label $name [format %.2f [expr {$change * 1e12}]]
} -result {0.0966/a fall_unstak 0.03}

test ngspice-3.3 {only the named measurements count} -body {
    set results {
        p {delay 1.000e-10 energy 2.0e-15}
        p/half {delay 1.001e-10 energy 3.0e-15}
    }
    lassign [ngspice::step_change $results p /half delay] label name change
    list $label $name [format %.2f [expr {$change * 1e12}]]
} -result {p delay 0.10}

test ngspice-3.4 {a step change at the tolerance passes} -body {
    ngspice::step_settled {0.0966/a fall_unstak 0.2e-12} 0.2e-12
} -result {}

test ngspice-3.5 {a step change just past the tolerance fails} -body {
    ngspice::step_settled {0.0966/a fall_unstak 0.201e-12} 0.2e-12
} -returnCodes error -match glob -result {halving the time step moves fall_unstak*0.201 ps}

test ngspice-3.6 {a case without its copy fails} -body {
    ngspice::step_change {p {delay 1e-10}} p /half
} -returnCodes error -match glob -result {*p/half*}

test ngspice-4.1 {reports go to reports/ by default} -body {
    ngspice::report_folder /project {}
} -result /project/reports

test ngspice-4.2 {UNSTAK_REPORTS moves them, relative to the project} -body {
    ngspice::report_folder /project {UNSTAK_REPORTS build/reports}
} -result /project/build/reports

test ngspice-4.3 {an empty UNSTAK_REPORTS fails} -body {
    ngspice::report_folder /project {UNSTAK_REPORTS { }}
} -returnCodes error -result {UNSTAK_REPORTS is set but empty}

test ngspice-5.1 {the job limit is the default unless the environment sets it} -body {
    list [ngspice::job_limit {} JOBS 4] [ngspice::job_limit {JOBS 1} JOBS 4] [ngspice::job_limit {JOBS 4} JOBS 2 4]
} -result {4 1 4}

test ngspice-5.2 {a job limit under 1, over its most, or not a whole number fails} -body {
    lmap environment {{JOBS 0} {JOBS 5} {JOBS 2x}} {
        catch {ngspice::job_limit $environment JOBS 4 4} message
        set message
    }
} -result {{JOBS must be a whole number from 1 to 4: 0} {JOBS must be a whole number from 1 to 4: 5} {JOBS must be a whole number from 1 to 4: 2x}}

cleanupTests

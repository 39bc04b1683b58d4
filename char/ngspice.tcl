package require Tcl 8.6

namespace eval ngspice {
    variable jobState
    variable jobDone {}
    variable number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# FILES

proc ngspice::read_file {path what} {
    if {![file isfile $path]} {
        error "$what not found: $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc ngspice::write_file {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# NETLISTS

# A number with an optional ngspice scale and an optional F for farad, as in
# 2u, 0.26u, 1.5f or 2e-6. ngspice reads a bare F as femto, and so does this.
proc ngspice::value {text} {
    variable scales
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?(f)?$}
    if {![regexp -nocase $pattern $text -> mantissa scale unit]} {
        error "not a number: $text"
    }
    set value [expr {double($mantissa)}]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# Netlist lines with continuations joined and comments dropped.
proc ngspice::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s+[$;].*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist starts with a continuation line: $line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc ngspice::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

# Folder of the reports that the benches of the extracted cells write,
# from UNSTAK_REPORTS (relative to root), else root/reports. CI points it
# into build/, because these reports name their run and would otherwise
# change committed files.
proc ngspice::report_folder {root {environment {}}} {
    if {![dict exists $environment UNSTAK_REPORTS]} {
        return [file join $root reports]
    }
    set folder [dict get $environment UNSTAK_REPORTS]
    if {[string trim $folder] eq ""} {
        error "UNSTAK_REPORTS is set but empty"
    }
    file join $root $folder
}

# Jobs at once: the environment's variable name where it is set, else
# default; most, where given, is the largest number allowed
proc ngspice::job_limit {environment name default {most {}}} {
    if {![dict exists $environment $name]} {
        return $default
    }
    set limit [dict get $environment $name]
    if {$most eq ""} {
        if {![string is integer -strict $limit] || $limit < 1} {
            error "$name must be a whole number of at least 1: $limit"
        }
    } elseif {![string is integer -strict $limit] || $limit < 1 || $limit > $most} {
        error "$name must be a whole number from 1 to $most: $limit"
    }
    return $limit
}

proc ngspice::model_folder {} {
    file join [pdk_root] ihp-sg13g2 libs.tech ngspice models
}

# SESSION

# A fresh run folder holding the kit's .spiceinit and the given files, a
# dict from file name to text. Returns its full path.
proc ngspice::prepare_folder {folder files} {
    set spiceinit [file join [pdk_root] ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        error "kit .spiceinit not found: $spiceinit"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    file copy $spiceinit $folder
    dict for {name text} $files {
        set stream [open [file join $folder $name] w]
        puts -nonewline $stream $text
        close $stream
    }
    return $folder
}

# Run one ngspice session in a fresh run folder and return its log. The kit
# .spiceinit is copied into the folder because ngspice reads it from the
# working directory, and it needs PDK to name the kit. files is a dict from
# file name to text, written into the folder first for the deck to include.
proc ngspice::run {folder script {files {}}} {
    set folder [prepare_folder $folder $files]
    set commands [file join $folder session.cmd]
    set log [file join $folder ngspice.log]
    set stream [open $commands w]
    puts -nonewline $stream $script
    close $stream

    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -p < $commands >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed: $message (log in $log)"
    }

    set stream [open $log]
    set text [read $stream]
    close $stream
    return $text
}

# One ngspice session kept open over a pipe, so that a search can choose
# each case from the ones before it while the models load only once. The
# folder is prepared as for run, and every line that ngspice prints is kept
# in ngspice.log.
proc ngspice::open_session {folder deck {files {}}} {
    set folder [prepare_folder $folder $files]
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $folder
    set failed [catch {open |[list ngspice -p 2>@1] r+} pipe]
    cd $here
    if {$failed} {
        error "ngspice did not start: $pipe"
    }
    fconfigure $pipe -buffering line
    set log [open [file join $folder ngspice.log] w]
    puts $pipe {set num_threads=1}
    puts $pipe "source $deck"
    dict create pipe $pipe log $log path [file join $folder ngspice.log]
}

# Runs one case in an open session: its setup commands, then its
# measurements, and returns them as a dict from name to value. The case
# fails as parse_log fails, and when ngspice ends before the case does.
proc ngspice::session_case {session tag label setup commands {mayFail {}}} {
    set pipe [dict get $session pipe]
    set log [dict get $session log]
    foreach line [list {*}$setup "echo $tag case $label" {*}$commands "echo $tag end"] {
        puts $pipe $line
    }
    set text {}
    while 1 {
        if {[gets $pipe line] < 0} {
            puts -nonewline $log $text
            flush $log
            error "ngspice ended during case $label (log in [dict get $session path])"
        }
        append text $line\n
        if {[string trimright $line] eq "$tag end"} {
            break
        }
    }
    puts -nonewline $log $text
    flush $log
    if {[catch {parse_log $tag $text $mayFail} results]} {
        error "$results (log in [dict get $session path])"
    }
    if {![dict exists $results $label]} {
        error "case $label is missing from the log (log in [dict get $session path])"
    }
    dict get $results $label
}

proc ngspice::close_session {session} {
    set pipe [dict get $session pipe]
    catch {puts $pipe quit}
    catch {close $pipe}
    close [dict get $session log]
}

# Session script that sources a deck and runs each case. A case is a label
# and a dict of deck parameters; every case reloads the deck with its
# parameters, runs the deck's own analysis and then the given commands, in
# which {label} stands for the case label.
proc ngspice::case_script {tag deck cases commands} {
    set runs {}
    foreach {label parameters} $cases {
        lappend runs [list $label $parameters [string map [list "{label}" $label] $commands]]
    }
    run_script $tag $deck $runs
}

# The same with commands of their own for every case: runs is a list of
# label, parameters and commands.
proc ngspice::run_script {tag deck runs} {
    set steps {}
    foreach run $runs {
        lassign $run label parameters commands
        set setup {}
        dict for {name value} $parameters {
            lappend setup "alterparam $name=$value"
        }
        lappend setup reset run
        lappend steps [list $label $setup $commands]
    }
    command_script $tag $deck $steps
}

# Session script in which every case runs its own setup commands, which
# alter the circuit and run an analysis without reloading the deck, and
# then its own measurements. steps is a list of label, setup and commands.
proc ngspice::command_script {tag deck steps} {
    set lines [list {set num_threads=1} "source $deck"]
    foreach step $steps {
        lassign $step label setup commands
        lappend lines {*}$setup "echo $tag case $label" {*}$commands
    }
    lappend lines "echo $tag end" quit
    return [join $lines \n]\n
}

# LOG PARSING

# Return a dict from case label to a dict from measurement name to value.
# Cases start at "TAG case LABEL" and the session ends at "TAG end". A
# measurement that failed, an interrupted run, an unreadable line of the form
# "name = ..." and a log that stops before the end marker are errors. A
# measurement named in mayFail that failed is left out of its case instead.
proc ngspice::parse_log {tag text {mayFail {}}} {
    variable number
    set results {}
    set label {}
    set finished 0
    set suffix "(?:\\s+(?:targ|trig|at|from|to)=\\s*$number)*"
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[regexp "^$tag case (\\S+)\$" $line -> label]} {
            if {[dict exists $results $label]} {
                error "case $label appears twice in the log"
            }
            dict set results $label {}
            continue
        }
        if {$line eq "$tag end"} {
            set finished 1
            continue
        }
        if {[regexp {^\s*meas\s+\S+\s+(\S+)\s.*failed!$} $line -> name]
            || [regexp {^Error: measure\s+(\S+)\s} $line -> name]} {
            if {$name in $mayFail} {
                continue
            }
            error "measurement $name failed in case $label"
        }
        if {[string match "*Simulation interrupted*" $line]} {
            error "ngspice interrupted the simulation in case $label"
        }
        if {![regexp {^(\w+)\s*=(.*)$} $line -> name rest]} {
            continue
        }
        if {![regexp "^\\s*($number)$suffix\$" $rest -> value]} {
            error "cannot parse measurement line: $line"
        }
        if {$label eq ""} {
            error "measurement $name comes before any case"
        }
        if {[dict exists $results $label $name]} {
            error "measurement $name appears twice in case $label"
        }
        dict set results $label $name $value
    }
    if {!$finished} {
        error "ngspice log ends before the end of the session"
    }
    return $results
}

# Fails unless every case holds every named measurement.
proc ngspice::require {results labels names} {
    foreach label $labels {
        if {![dict exists $results $label]} {
            error "case $label is missing from the log"
        }
        foreach name $names {
            if {![dict exists $results $label $name]} {
                error "measurement $name is missing in case $label"
            }
        }
    }
}

# MEASUREMENTS

# Full 0 to 100% time of an ideal ramp whose 20 to 80% time is slew.
proc ngspice::ramp_time {slew} {
    expr {$slew / (0.8 - 0.2)}
}

proc ngspice::threshold {vdd {share 0.5}} {
    format %.6g [expr {$share * $vdd}]
}

# Delay from one edge of the trigger to one edge of the target, both at 50%
# of the supply. edge is rise or fall, and count picks the edge of that kind.
proc ngspice::delay_command {name trigger triggerEdge target targetEdge vdd {count 1}} {
    set level [threshold $vdd]
    format {meas tran %s trig v(%s) val=%s %s=%d targ v(%s) val=%s %s=%d} \
        $name $trigger $level $triggerEdge $count $target $level $targetEdge $count
}

# Transition time of one edge between 20% and 80% of the supply.
proc ngspice::slew_command {name signal edge vdd {count 1}} {
    set low [threshold $vdd 0.2]
    set high [threshold $vdd 0.8]
    if {$edge eq "rise"} {
        lassign [list $low $high] first second
    } elseif {$edge eq "fall"} {
        lassign [list $high $low] first second
    } else {
        error "edge must be rise or fall: $edge"
    }
    format {meas tran %s trig v(%s) val=%s %s=%d targ v(%s) val=%s %s=%d} \
        $name $signal $first $edge $count $signal $second $edge $count
}

# STEP CHECK

# Largest change of any of the named measurements between each case and its
# copy under suffix, as a label, a measurement name and the change. With no
# names, every measurement of the case counts.
proc ngspice::step_change {results labels suffix {names {}}} {
    set worstLabel {}
    set worstName {}
    set worstChange 0.0
    foreach label $labels {
        set judged $names
        if {$judged eq ""} {
            set judged [dict keys [dict get $results $label]]
        }
        foreach name $judged {
            set change [expr {abs([dict get $results $label$suffix $name] - [dict get $results $label $name])}]
            if {$worstLabel eq "" || $change > $worstChange} {
                set worstLabel $label
                set worstName $name
                set worstChange $change
            }
        }
    }
    list $worstLabel $worstName $worstChange
}

# Fails when halving the time step moved a delay by more than the tolerance.
proc ngspice::step_settled {stepCheck tolerance} {
    lassign $stepCheck label name change
    if {$change > $tolerance} {
        error "halving the time step moves $name in case $label by\
            [format %.3f [expr {$change * 1e12}]] ps"
    }
}

proc ngspice::version {log} {
    if {[regexp {ngspice-(\S+) done} $log -> version]} {
        return "ngspice-$version"
    }
    return ngspice
}

# Result file of one job: a Tcl dict.
proc ngspice::read_result {path name} {
    set text [string trim [read_file $path "result of job $name"]]
    if {[catch {dict size $text}]} {
        error "result of job $name is not a dict"
    }
    return $text
}

# PARALLEL JOBS

# Collects the output of one job pipe and, at its end, appends name, failure,
# output and milliseconds to jobDone, which the caller waits on.
proc ngspice::job_output {pipe} {
    variable jobState
    variable jobDone
    lassign $jobState($pipe) name start output
    append output [read $pipe]
    if {![eof $pipe]} {
        set jobState($pipe) [list $name $start $output]
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    if {$failed && $output eq ""} {
        set output $message
    }
    unset jobState($pipe)
    lappend jobDone $name $failed $output [expr {[clock milliseconds] - $start}]
}

# Starts one job pipe whose output goes to job_output.
proc ngspice::job_start {name command} {
    variable jobState
    set pipe [open |[concat $command [list 2>@1]] r]
    fconfigure $pipe -blocking 0
    set jobState($pipe) [list $name [clock milliseconds] ""]
    fileevent $pipe readable [list ngspice::job_output $pipe]
}

# First job whose prerequisites have finished and whose group (the part of
# its name before the first slash) has no job running.
proc ngspice::next_job {jobs started finished {busy {}}} {
    foreach {name prerequisites} $jobs {
        if {$name in $started || [lindex [split $name /] 0] in $busy} {
            continue
        }
        set ready 1
        foreach prerequisite $prerequisites {
            if {$prerequisite ni $finished} {
                set ready 0
                break
            }
        }
        if {$ready} {
            return $name
        }
    }
    return {}
}

# Runs jobs, a list of names and their prerequisites, as child processes of
# command followed by the job name, at most limit at a time. Jobs of one group
# run one after another. A failure lets the running jobs finish and starts no
# more. Returns the seconds of every job.
proc ngspice::run_jobs {jobs limit command} {
    set started {}
    set finished {}
    set failures {}
    set times {}
    set busy {}
    set running 0
    while 1 {
        while {![llength $failures] && $running < $limit} {
            set name [next_job $jobs $started $finished $busy]
            if {$name eq ""} {
                break
            }
            lappend busy [lindex [split $name /] 0]
            job_start $name [concat $command [list $name]]
            lappend started $name
            incr running
        }
        if {$running == 0} {
            break
        }
        vwait ::ngspice::jobDone
        foreach {name failed output elapsed} $::ngspice::jobDone {
            incr running -1
            set busy [lsearch -all -inline -exact -not $busy [lindex [split $name /] 0]]
            dict set times $name [expr {$elapsed / 1000.0}]
            if {$failed} {
                lappend failures "$name: [string trim $output]"
            } else {
                lappend finished $name
            }
        }
        set ::ngspice::jobDone {}
    }
    if {[llength $failures]} {
        error "jobs failed:\n[join $failures \n]"
    }
    set waiting {}
    foreach {name prerequisites} $jobs {
        if {$name ni $finished} {
            lappend waiting $name
        }
    }
    if {[llength $waiting]} {
        error "jobs never started: [join $waiting]"
    }
    return $times
}

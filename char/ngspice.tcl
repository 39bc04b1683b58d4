package require Tcl 8.6

namespace eval ngspice {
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

proc ngspice::model_folder {} {
    file join [pdk_root] ihp-sg13g2 libs.tech ngspice models
}

# SESSION

# Run one ngspice session in a fresh run folder and return its log. The kit
# .spiceinit is copied into the folder because ngspice reads it from the
# working directory, and it needs PDK to name the kit. files is a dict from
# file name to text, written into the folder first for the deck to include.
proc ngspice::run {folder script {files {}}} {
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

# Session script that sources a deck and runs each case. A case is a label
# and a dict of deck parameters; every case reloads the deck with its
# parameters, runs the deck's own analysis and then the given commands, in
# which {label} stands for the case label.
proc ngspice::case_script {tag deck cases commands} {
    set lines [list {set num_threads=1} "source $deck"]
    foreach {label parameters} $cases {
        dict for {name value} $parameters {
            lappend lines "alterparam $name=$value"
        }
        lappend lines reset run "echo $tag case $label"
        foreach command $commands {
            lappend lines [string map [list "{label}" $label] $command]
        }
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

proc ngspice::version {log} {
    if {[regexp {ngspice-(\S+) done} $log -> version]} {
        return "ngspice-$version"
    }
    return ngspice
}

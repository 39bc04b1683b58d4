package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ca_extracted.tcl]

namespace eval caimbalance {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]
    variable cell UNSTAK_NAND8_CA_X1
    variable extracted [file join $root build ca_names $cell.spice] ;# the extraction with the replica nets named
    variable plan [file join $root build comb $cell.plan]
    variable run [file join $root build ca_imbalance]
    variable limitsFile [file join $root reports ca_imbalance_limits.tcl]
    variable report [file join [ngspice::report_folder $root [array get ::env]] ca_imbalance.md]
    variable sigmaFile [file join $root reports ca_sigmas.tcl]

    variable corners {typ_1p20V_25C slow_1p08V_125C}
    variable scales {1.0 0.38} ;# kcomb, with kwire = 1
    variable vectors {all_high a_low}
    variable bracket {1e-18 1e-15} ;# F, bisected on a log scale
    variable bisections 8 ;# 2.7% in capacitance over the bracket
    variable parallel 4
    variable runCount 0 ;# ngspice runs of the point job

    # U1 of the fourth design review: CL to VSS flips the nominal schematic at tt, k = 1
    variable reviewRange {0.25e-15 0.30e-15}
    variable reviewPoint {typ_1p20V_25C 1.0}

    # CLASSES
    # alike is 1 where every net of the class holds still or moves the same
    # way while CL floats, so that a difference on one net cancels an
    # opposite one on another. Sides lists the couplings that can be wiring:
    # a plate's coupling to the node that it drives is its comb.
    variable classes {}
    dict set classes supplies {nets {VSS VDD} probes VSS sides {cl cr} alike 1}
    dict set classes rst {nets RST probes RST sides {cl cr} alike 1}
    dict set classes ev {nets EV probes EV sides {cl cr} alike 1}
    dict set classes clkd {nets CLKD probes CLKD sides {cl cr} alike 1}
    dict set classes enb {nets xcore_ENB probes xcore_ENB sides {cl cr} alike 1}
    dict set classes clk {nets CLK probes CLK sides {cl cr} alike 1}
    dict set classes inputs {nets {A B C D E F G H} probes {A B} sides {cl cr} alike 1}
    dict set classes latch [dict create nets {xcore_TAIL xcore_XL xcore_XR xcore_OUTL xcore_OUTR} \
        probes {xcore_TAIL xcore_XL xcore_XR xcore_OUTL xcore_OUTR} sides {cl cr} alike 0]
    dict set classes outputs {nets {Y xcore_DUMMY} probes {Y xcore_DUMMY} sides {cl cr} alike 0}
    dict set classes pulse [dict create \
        nets {xpulse_D1 xpulse_D2 xpulse_D3 xpulse_D5 xpulse_CLKE xpulse_NOR} \
        probes {xpulse_D1 xpulse_D2 xpulse_D3 xpulse_D5 xpulse_CLKE xpulse_NOR} sides {cl cr} alike 0]
    dict set classes input_plates [dict create \
        nets [lmap branch {a b c d e f g h} {string cat xcore_xbranch_ $branch _PLATE}] \
        probes {xcore_xbranch_a_PLATE xcore_xbranch_b_PLATE} sides cr alike 0]
    dict set classes replica_plates [dict create \
        nets [list {*}[lmap replica {1 2 3 4 5 6 7} {string cat xcore_xreplica_ $replica _PLATE}] \
            xcore_HIGH_PLATE xcore_LOW_PLATE] \
        probes {xcore_xreplica_3_PLATE xcore_LOW_PLATE} sides cl alike 0]
    dict set classes drains [dict create \
        nets [list {*}[lmap branch {a b c d e f g h} {string cat xcore_xbranch_ $branch _DRAIN}] \
            {*}[lmap replica {1 2 3 4 5 6 7} {string cat xcore_xreplica_ $replica _DRAIN}] \
            xcore_HIGH_DRAIN xcore_LOW_DRAIN] \
        probes {xcore_xbranch_a_DRAIN xcore_xbranch_b_DRAIN xcore_LOW_DRAIN} sides {cl cr} alike 0]
}

# CLASSES

# net in lower case to its class; a net of two classes fails
proc caimbalance::class_map {classes} {
    set map {}
    dict for {class entry} $classes {
        foreach net [dict get $entry nets] {
            set key [string tolower $net]
            if {[dict exists $map $key]} {
                error "net $net is in class [dict get $map $key] and in class $class"
            }
            dict set map $key $class
        }
        foreach probe [dict get $entry probes] {
            if {[string tolower $probe] ni [string tolower [dict get $entry nets]]} {
                error "probe $probe of class $class is not a net of the class"
            }
        }
        foreach side [dict get $entry sides] {
            if {$side ni {cl cr}} {
                error "class $class has side $side, not cl or cr"
            }
        }
    }
    return $map
}

# Every probe, side and vector that the bench bisects, in class order
proc caimbalance::probe_list {} {
    variable classes
    variable vectors
    set probes {}
    dict for {class entry} $classes {
        foreach probe [dict get $entry probes] {
            foreach side [dict get $entry sides] {
                foreach vector $vectors {
                    lappend probes [list $class $probe $side $vector]
                }
            }
        }
    }
    return $probes
}

proc caimbalance::parameter_name {probe side} {
    string tolower ${side}_$probe
}

proc caimbalance::added_list {} {
    variable classes
    set added {}
    dict for {class entry} $classes {
        foreach probe [dict get $entry probes] {
            foreach side [dict get $entry sides] {
                lappend added [list [parameter_name $probe $side] $side $probe]
            }
        }
    }
    return $added
}

# BISECTION

# Bisects, on a log scale between low and high, the added capacitance at
# which decide, a command prefix given the value, stops returning 1. The
# high end is tried first, and if it reads correctly the side tolerates
# more than the bracket. The low end is only tried if every step flipped.
proc caimbalance::bisect {decide low high count} {
    set runs 1
    if {[{*}$decide $high]} {
        return [dict create flip none pass $high runs $runs]
    }
    set passing $low
    set flipping $high
    set lowTried 0
    for {set step 0} {$step < $count} {incr step} {
        set middle [expr {sqrt($passing * $flipping)}]
        incr runs
        if {[{*}$decide $middle]} {
            set passing $middle
            set lowTried 1
        } else {
            set flipping $middle
        }
    }
    if {!$lowTried} {
        incr runs
        if {![{*}$decide $low]} {
            error "the decision flips already at [femtofarads $low] fF, the low end of the bracket"
        }
    }
    dict create flip $flipping pass $passing runs $runs
}

# Smallest flipping value of a list of {flip pass} pairs and the index of
# the pair that gave it, or {none -1} when no pair flipped.
proc caimbalance::smallest {pairs} {
    set least none
    set where -1
    set index 0
    foreach pair $pairs {
        set flip [lindex $pair 0]
        if {$flip ne "none" && ($least eq "none" || $flip < $least)} {
            set least $flip
            set where $index
        }
        incr index
    }
    list $least $where
}

# Limit of every class and side from flips, a dict of corner, k, probe,
# side and vector to {flip pass}: the smallest flipping value over points,
# probes and vectors, or the bracket end where nothing flipped.
proc caimbalance::class_limits {flips} {
    variable classes
    variable vectors
    variable bracket
    set limits {}
    dict for {class entry} $classes {
        foreach side [dict get $entry sides] {
            set pairs {}
            set sources {}
            dict for {corner points} $flips {
                dict for {key probes} $points {
                    foreach probe [dict get $entry probes] {
                        foreach vector $vectors {
                            if {![dict exists $probes $probe $side $vector]} {
                                error "no bisection of $probe on the [string toupper $side] side for $vector\
                                    at $corner k = $key"
                            }
                            lappend pairs [dict get $probes $probe $side $vector]
                            lappend sources [list $corner $key $probe $vector]
                        }
                    }
                }
            }
            if {![llength $pairs]} {
                error "no bisection for class $class"
            }
            lassign [smallest $pairs] least where
            if {$least eq "none"} {
                dict set limits $class $side [list [lindex $bracket 1] bracket]
            } else {
                dict set limits $class $side [list $least flip {*}[lindex $sources $where]]
            }
        }
    }
    return $limits
}

# RESULT FILE

proc caimbalance::number {value} {
    format %.6g $value
}

proc caimbalance::femtofarads {farads} {
    format %.4f [expr {$farads * 1e15}]
}

proc caimbalance::millivolts {volts} {
    format %.2f [expr {$volts * 1e3}]
}

proc caimbalance::scale_key {k} {
    if {![string is double -strict $k] || $k <= 0} {
        error "comb scale is not a positive number: $k"
    }
    format %.2f $k
}

proc caimbalance::limits_text {data} {
    set bench [dict get $data bench]
    set lines [list "# Generated by char/ca_imbalance.tcl bench [dict get $bench source] on commit\
        [dict get $bench commit]. Do not edit this file."]
    dict for {name value} $bench {
        lappend lines [list dict set bench $name $value]
    }
    dict for {corner points} [dict get $data points] {
        dict for {key point} $points {
            lappend lines [list dict set points $corner $key $point]
        }
    }
    dict for {corner points} [dict get $data flips] {
        dict for {key probes} $points {
            dict for {probe sides} $probes {
                dict for {side vectors} $sides {
                    dict for {vector pair} $vectors {
                        lappend lines [list dict set flips $corner $key $probe $side $vector $pair]
                    }
                }
            }
        }
    }
    dict for {class sides} [dict get $data limits] {
        dict for {side limit} $sides {
            lappend lines [list dict set limits $class $side $limit]
        }
    }
    join $lines \n
}

proc caimbalance::positive {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what is not a positive number: $value"
    }
    return $value
}

proc caimbalance::check_point {point where} {
    set keys {enable e8 e7 sigma_all_high sigma_a_low in_cl_vt_all_high in_cl_vt_a_low runs core wall}
    if {[catch {dict size $point}] || [lsort [dict keys $point]] ne [lsort $keys]} {
        error "$where does not hold exactly $keys"
    }
    foreach key $keys {
        if {![string is double -strict [dict get $point $key]]} {
            error "$where gives no number for $key: [dict get $point $key]"
        }
    }
}

proc caimbalance::check_pair {pair where} {
    variable bracket
    if {[catch {llength $pair} count] || $count != 2} {
        error "$where is not a flipping and a passing value: $pair"
    }
    lassign $pair flip pass
    positive $pass "passing value of $where"
    if {$flip ne "none"} {
        positive $flip "flipping value of $where"
        if {$flip <= $pass} {
            error "$where flips at [femtofarads $flip] fF, not above its passing value [femtofarads $pass] fF"
        }
    } elseif {$pass != [lindex $bracket 1]} {
        error "$where did not flip, yet passes only up to [femtofarads $pass] fF"
    }
}

# The limits file, every line parsed, every class and side of the class
# table present, and every limit equal to the one that its flips give.
proc caimbalance::read_limits {path} {
    variable classes
    variable vectors
    set text [ngspice::read_file $path "limits file"]
    set data [dict create bench {} points {} flips {} limits {}]
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set where "line $lineNumber of $path"
        if {[catch {llength $line} count] || $count < 5 || [lrange $line 0 1] ne {dict set}} {
            error "cannot parse $where: $line"
        }
        set rest [lrange $line 3 end]
        switch -- [lindex $line 2] {
            bench {
                if {[llength $rest] != 2} {
                    error "cannot parse $where: $line"
                }
                dict set data bench {*}$rest
            }
            points {
                if {[llength $rest] != 3} {
                    error "cannot parse $where: $line"
                }
                lassign $rest corner key point
                corners::get $corner
                if {$key ne [scale_key $key]} {
                    error "$where gives the comb scale as $key, not as [scale_key $key]"
                }
                check_point $point $where
                dict set data points $corner $key $point
            }
            flips {
                if {[llength $rest] != 6} {
                    error "cannot parse $where: $line"
                }
                lassign $rest corner key probe side vector pair
                corners::get $corner
                if {$side ni {cl cr} || $vector ni $vectors} {
                    error "cannot parse $where: $line"
                }
                check_pair $pair $where
                if {[dict exists $data flips $corner $key $probe $side $vector]} {
                    error "$where repeats $corner $key $probe $side $vector"
                }
                dict set data flips $corner $key $probe $side $vector $pair
            }
            limits {
                if {[llength $rest] != 3} {
                    error "cannot parse $where: $line"
                }
                lassign $rest class side limit
                if {![dict exists $classes $class] || $side ni [dict get $classes $class sides]} {
                    error "$where names no class and side of the class table: $class $side"
                }
                if {[catch {llength $limit}] || [lindex $limit 1] ni {flip bracket}} {
                    error "cannot parse $where: $line"
                }
                positive [lindex $limit 0] "limit of $class on the [string toupper $side] side"
                if {[dict exists $data limits $class $side]} {
                    error "$where repeats the limit of $class on the [string toupper $side] side"
                }
                dict set data limits $class $side $limit
            }
            default {
                error "cannot parse $where: $line"
            }
        }
    }
    foreach key {source netlist plan sigmas commit bracket bisections version} {
        if {![dict exists $data bench $key]} {
            error "limits file $path has no bench $key"
        }
    }
    if {![dict size [dict get $data points]]} {
        error "limits file $path holds no point"
    }
    dict for {corner points} [dict get $data points] {
        dict for {key point} $points {
            if {![dict exists $data flips $corner $key]} {
                error "limits file $path has no bisection at $corner k = $key"
            }
        }
    }
    dict for {corner points} [dict get $data flips] {
        dict for {key probes} $points {
            if {![dict exists $data points $corner $key]} {
                error "limits file $path has bisections at $corner k = $key, which is no point of the bench"
            }
        }
    }
    dict for {class entry} $classes {
        foreach side [dict get $entry sides] {
            if {![dict exists $data limits $class $side]} {
                error "limits file $path has no limit of $class on the [string toupper $side] side"
            }
        }
    }
    set expected [class_limits [dict get $data flips]]
    dict for {class sides} $expected {
        dict for {side limit} $sides {
            set stored [dict get $data limits $class $side]
            if {[lrange $stored 1 end] ne [lrange $limit 1 end]
                || abs([lindex $stored 0] - [lindex $limit 0]) > 1e-6 * [lindex $limit 0]} {
                error "limits file $path gives $class on the [string toupper $side] side as $stored,\
                    but its bisections give $limit"
            }
        }
    }
    return $data
}

# BENCH

proc caimbalance::source_files {source} {
    variable extracted
    variable plan
    variable cell
    switch -- $source {
        schematic {
            set text [ngspice::read_file $caext::schematic \
                "schematic netlist (make it with: make build/sch/$cell.spice)"]
            dict create text [netlist::flat_text $text $cell] \
                plan [ngspice::read_file $caext::schematicPlan "schematic comb plan"] \
                netlist "[relative $caext::schematic] (flattened)" planPath [relative $caext::schematicPlan]
        }
        extracted {
            dict create text [ngspice::read_file $extracted "named extracted netlist (make it with: make ca-names)"] \
                plan [ngspice::read_file $plan "comb plan"] \
                netlist [relative $extracted] planPath [relative $plan]
        }
        default {
            error "netlist source must be schematic or extracted: $source"
        }
    }
}

proc caimbalance::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc caimbalance::source_folder {source} {
    variable run
    file join $run $source
}

proc caimbalance::point_name {corner k} {
    return ${corner}_k[scale_key $k]
}

# point names as corner and k
proc caimbalance::parse_point {name} {
    variable corners
    variable scales
    foreach corner $corners {
        foreach k $scales {
            if {$name eq [point_name $corner $k]} {
                return [list $corner $k]
            }
        }
    }
    error "no bench point $name: the points are\
        [join [concat {*}[lmap corner $corners {lmap k $scales {point_name $corner $k}}]] {, }]"
}

# offsets of the latch's input on CL at which each vector is one sigma
# inside its effective margin
proc caimbalance::offsets {margins sigmaAllHigh sigmaALow} {
    dict create all_high [expr {[dict get $margins e8] - $sigmaAllHigh}] \
        a_low [expr {[dict get $margins e7] + $sigmaALow}]
}

proc caimbalance::reads_correctly {folder corner path parameters enable vector} {
    variable runCount
    incr runCount
    set decided [caext::decisions $folder $corner $path $parameters $enable]
    dict get $decided $vector
}

# Decision of one vector with value farads on one added capacitor, each
# run in a folder of its own under base.
proc caimbalance::decide {base corner path parameters enable vector name value} {
    variable runCount
    set folder [file join $base [format %02d $runCount]]
    reads_correctly $folder $corner $path [dict merge $parameters [list $name [number $value]]] $enable $vector
}

proc caimbalance::point_job {source corner k sigmaPath} {
    variable bracket
    variable bisections
    variable vectors
    variable runCount
    set folder [file join [source_folder $source] [point_name $corner $k]]
    set path [file join [source_folder $source] prepared.spice]
    set sigmas [cabudget::read_sigmas $sigmaPath]
    set sigmaAllHigh [cabudget::sigma $sigmas $corner $k all_high]
    set sigmaALow [cabudget::sigma $sigmas $corner $k a_low]
    set started [clock milliseconds]
    set core [caext::core_seconds]
    set runCount 0

    # MARGINS
    set parameters [list kcomb $k kwire 1]
    set enable [caext::enable_time [file join $folder enable] $corner $path $parameters]
    set margins [caext::effective_margins $folder $corner $path $parameters $enable]
    incr runCount 2
    set offsets [offsets $margins $sigmaAllHigh $sigmaALow]

    # ONE SIGMA INSIDE, NOTHING ADDED
    foreach vector $vectors {
        set values [dict merge $parameters [list in_cl_vt [number [dict get $offsets $vector]]]]
        if {![reads_correctly [file join $folder zero_$vector] $corner $path $values $enable $vector]} {
            error "$vector reads wrongly at $corner k = $k one sigma inside its effective margin,\
                with nothing added"
        }
    }

    # BISECTIONS
    set flips {}
    foreach entry [probe_list] {
        lassign $entry class probe side vector
        set name [parameter_name $probe $side]
        set values [dict merge $parameters [list in_cl_vt [number [dict get $offsets $vector]]]]
        set base [file join $folder ${probe}_${side}_$vector]
        set result [bisect [list caimbalance::decide $base $corner $path $values $enable $vector $name] \
            {*}$bracket $bisections]
        set flip [dict get $result flip]
        dict set flips $probe $side $vector [list [expr {$flip eq "none" ? "none" : [number $flip]}] \
            [number [dict get $result pass]]]
    }

    set point [dict create enable [number $enable] e8 [number [dict get $margins e8]] \
        e7 [number [dict get $margins e7]] sigma_all_high [number $sigmaAllHigh] sigma_a_low [number $sigmaALow] \
        in_cl_vt_all_high [number [dict get $offsets all_high]] in_cl_vt_a_low [number [dict get $offsets a_low]] \
        runs $runCount core [format %.1f [expr {[caext::core_seconds] - $core}]] \
        wall [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]]
    set version [ngspice::version [ngspice::read_file [file join $folder margins ngspice.log] log]]
    dict create point $point flips $flips version $version
}

proc caimbalance::job_path {source name} {
    file join [source_folder $source] jobs $name.tcl
}

proc caimbalance::job {source sigmaPath name} {
    lassign [parse_point $name] corner k
    ngspice::write_file [job_path $source $name] [point_job $source $corner $k $sigmaPath]\n
}

# The limits of the points run, from the job results
proc caimbalance::assemble {source files sigmaPath names} {
    variable bracket
    variable bisections
    set sigmas [cabudget::read_sigmas $sigmaPath]
    set points {}
    set flips {}
    set version {}
    foreach name $names {
        lassign [parse_point $name] corner k
        set key [scale_key $k]
        set result [ngspice::read_result [job_path $source $name] $name]
        check_point [dict get $result point] "result of $name"
        foreach vector {all_high a_low} {
            set sigma [cabudget::sigma $sigmas $corner $k $vector]
            if {abs([dict get $result point sigma_$vector] - $sigma) > 1e-5 * $sigma} {
                error "job $name ran with a sigma of [millivolts [dict get $result point sigma_$vector]] mV for\
                    $vector, not the [millivolts $sigma] mV of $sigmaPath"
            }
        }
        dict set points $corner $key [dict get $result point]
        dict set flips $corner $key [dict get $result flips]
        set version [dict get $result version]
    }
    set sigmaText [ngspice::read_file $sigmaPath "sigma file"]
    set bench [dict create source $source netlist [dict get $files netlist] plan [dict get $files planPath] \
        sigmas [relative $sigmaPath] sigma_origin [string trim [lindex [split $sigmaText \n] 0] "# \t"] \
        commit [cabudget::commit] bracket $bracket bisections $bisections version $version]
    dict create bench $bench points $points flips $flips limits [class_limits $flips]
}

proc caimbalance::job_limit {environment} {
    variable parallel
    ngspice::job_limit $environment CA_IMBALANCE_JOBS $parallel 4
}

proc caimbalance::point_names {names} {
    variable corners
    variable scales
    if {![llength $names]} {
        set names [concat {*}[lmap corner $corners {lmap k $scales {point_name $corner $k}}]]
    }
    foreach name $names {
        parse_point $name
    }
    return $names
}

proc caimbalance::bench {source sigmaPath names} {
    variable script
    variable cell
    set names [point_names $names]
    set limit [job_limit [array get ::env]]
    set sigmas [cabudget::read_sigmas $sigmaPath]
    foreach name $names {
        lassign [parse_point $name] corner k
        cabudget::sigma $sigmas $corner $k all_high
    }
    set files [source_files $source]
    cabudget::commit

    set folder [source_folder $source]
    file delete -force $folder
    file mkdir $folder
    ngspice::write_file [file join $folder $cell.spice] [dict get $files text]
    ngspice::write_file [file join $folder prepared.spice] \
        [caext::prepare [dict get $files text] [dict get $files plan] [added_list]]

    set jobs [concat {*}[lmap name $names {list $name {}}]]
    ngspice::run_jobs $jobs $limit [list [info nameofexecutable] $script job $source [file normalize $sigmaPath]]
    finish $source $sigmaPath $names
}

# Limits and their report section from the job results of the points run
proc caimbalance::finish {source sigmaPath names} {
    variable run
    variable limitsFile
    set names [point_names $names]
    set files [source_files $source]
    set folder [source_folder $source]
    set data [assemble $source $files $sigmaPath $names]
    set text [limits_text $data]\n
    ngspice::write_file [file join $folder limits.tcl] $text
    ngspice::write_file $limitsFile $text
    read_limits $limitsFile
    set section [limits_heading $data]\n\n[limits_section $data]\n
    ngspice::write_file [file join $folder limits.md] $section
    ngspice::write_file [file join $run limits.md] $section

    dict for {corner points} [dict get $data points] {
        dict for {key point} $points {
            puts "ca_imbalance: $corner k $key e8 [millivolts [dict get $point e8]] mV\
                e7 [millivolts [dict get $point e7]] mV, in_cl_vt [millivolts [dict get $point in_cl_vt_all_high]]\
                and [millivolts [dict get $point in_cl_vt_a_low]] mV, [dict get $point runs] ngspice runs,\
                [dict get $point core] core s, [dict get $point wall] s wall"
        }
    }
    dict for {class sides} [dict get $data limits] {
        dict for {side limit} $sides {
            puts "ca_imbalance: limit of $class on the [string toupper $side] side [limit_text $limit]"
        }
    }
    set total 0.0
    dict for {corner points} [dict get $data points] {
        dict for {key point} $points {
            set total [expr {$total + [dict get $point core]}]
        }
    }
    puts "ca_imbalance: wrote $limitsFile and [file join $run limits.md], [format %.1f [expr {$total / 60.0}]]\
        core minutes in all"
    return 0
}

# REVIEW FIGURE

# The flipping value of CL to VSS with no offset at the review's point
# must lie inside the review's range.
proc caimbalance::review_judge {flip} {
    variable reviewRange
    lassign $reviewRange low high
    if {$flip eq "none" || $flip < $low || $flip > $high} {
        error "CL to VSS flips the nominal schematic at [expr {$flip eq "none" ? "no value in the bracket" :\
            "[femtofarads $flip] fF"}], outside [femtofarads $low] to [femtofarads $high] fF"
    }
    return $flip
}

proc caimbalance::review {} {
    variable run
    variable reviewPoint
    variable bracket
    variable bisections
    variable runCount
    lassign $reviewPoint corner k
    set files [source_files schematic]
    set folder [file join $run review]
    file delete -force $folder
    file mkdir $folder
    set path [file join $folder prepared.spice]
    ngspice::write_file $path [caext::prepare [dict get $files text] [dict get $files plan] {{cl_vss cl VSS}}]
    set parameters [list kcomb $k kwire 1 in_cl_vt 0]
    set enable [caext::enable_time [file join $folder enable] $corner $path $parameters]
    set runCount 0
    set result [bisect [list caimbalance::decide [file join $folder steps] $corner $path $parameters $enable \
        all_high cl_vss] {*}$bracket $bisections]
    set flip [dict get $result flip]
    ngspice::write_file [file join $folder result.tcl] \
        [dict create corner $corner k $k enable $enable flip $flip pass [dict get $result pass] \
            runs [expr {[dict get $result runs] + 1}] commit [cabudget::commit]]\n
    review_judge $flip
    puts "ca_imbalance: with no offset at $corner k $k, CL to VSS flips all inputs high at\
        [femtofarads $flip] fF and passes at [femtofarads [dict get $result pass]] fF"
    return 0
}

# CHECK

# Couplings of CL and of CR to every other net, comb couplings left out
proc caimbalance::couplings {text planText} {
    set netlist [caext::read_netlist $text]
    set found [caext::find $netlist [caext::read_plan $planText]]
    set nets [dict get $found nets]
    set cl [string tolower $caext::clNet]
    set cr [string tolower $caext::crNet]
    set couplings {}
    dict for {key net} $nets {
        if {$key ni [list $cl $cr]} {
            dict set couplings $key [dict create net $net cl 0.0 cr 0.0]
        }
    }
    set pair 0.0
    set index -1
    foreach element [dict get $netlist elements] {
        incr index
        if {[dict get $element kind] ne "capacitor" || $index in [dict get $found combs]} {
            continue
        }
        lassign [string tolower [dict get $element nets]] one two
        set value [dict get $element value]
        if {[lsort [list $one $two]] eq [lsort [list $cl $cr]]} {
            set pair [expr {$pair + $value}]
            continue
        }
        foreach side {cl cr} node [list $cl $cr] {
            if {$one eq $node} {
                dict set couplings $two $side [expr {[dict get $couplings $two $side] + $value}]
            } elseif {$two eq $node} {
                dict set couplings $one $side [expr {[dict get $couplings $one $side] + $value}]
            }
        }
    }
    dict create nets $couplings pair $pair
}

proc caimbalance::judge {difference limits} {
    if {$difference == 0} {
        return [dict create side {} limit {} pass 1]
    }
    set side [expr {$difference > 0 ? "cl" : "cr"}]
    if {![dict exists $limits $side]} {
        return [dict create side $side limit {} pass 0]
    }
    set limit [lindex [dict get $limits $side] 0]
    dict create side $side limit $limit pass [expr {abs($difference) <= $limit}]
}

# Every net against its class's limit, and the sums of every class. A
# class whose nets act alike is judged on the sum of its differences. In
# any other class a difference on one net cannot be relied on to cancel an
# opposite one on another, so the CL-side and the CR-side differences are
# summed apart, each against its own limit.
proc caimbalance::evaluate {couplings limits} {
    variable classes
    set map [class_map $classes]
    set present {}
    dict for {key entry} [dict get $couplings nets] {
        dict set present $key {}
    }
    dict for {class entry} $classes {
        foreach net [dict get $entry nets] {
            if {![dict exists $present [string tolower $net]]} {
                error "net $net of class $class is missing from the netlist"
            }
        }
    }
    set rows {}
    set sums {}
    set stray {}
    dict for {key entry} [dict get $couplings nets] {
        if {![dict exists $map $key]} {
            lappend stray [dict get $entry net]
            continue
        }
        set class [dict get $map $key]
        set difference [expr {[dict get $entry cl] - [dict get $entry cr]}]
        set row [dict merge [dict create net [dict get $entry net] class $class cl [dict get $entry cl] \
            cr [dict get $entry cr] difference $difference] [judge $difference [dict get $limits $class]]]
        lappend rows $row
        dict lappend sums $class $difference
    }
    if {[llength $stray]} {
        error "[join [lsort -dictionary $stray] {, }] [expr {[llength $stray] == 1 ? "is" : "are"}]\
            in no class"
    }
    set classRows {}
    dict for {class entry} $classes {
        set differences [expr {[dict exists $sums $class] ? [dict get $sums $class] : {}}]
        set limit [dict get $limits $class]
        if {[dict get $entry alike]} {
            set total [tcl::mathop::+ 0.0 {*}$differences]
            lappend classRows [dict merge [dict create class $class sum signed difference $total] \
                [judge $total $limit]]
        } else {
            foreach side {cl cr} {
                set total 0.0
                foreach difference $differences {
                    if {($side eq "cl" && $difference > 0) || ($side eq "cr" && $difference < 0)} {
                        set total [expr {$total + $difference}]
                    }
                }
                lappend classRows [dict merge [dict create class $class sum $side difference $total] \
                    [judge $total $limit]]
            }
        }
    }
    set pass 1
    foreach row [concat $rows $classRows] {
        if {![dict get $row pass]} {
            set pass 0
        }
    }
    dict create rows [lsort -command caimbalance::row_order $rows] classes $classRows pass $pass \
        pair [dict get $couplings pair]
}

proc caimbalance::row_order {one two} {
    variable classes
    set order [dict keys $classes]
    set difference [expr {[lsearch -exact $order [dict get $one class]] - [lsearch -exact $order [dict get $two class]]}]
    if {$difference} {
        return $difference
    }
    string compare -nocase [dict get $one net] [dict get $two net]
}

proc caimbalance::check_files {netlistPath planPath limitsPath} {
    set limits [read_limits $limitsPath]
    set couplings [couplings [ngspice::read_file $netlistPath netlist] [ngspice::read_file $planPath "comb plan"]]
    dict merge [evaluate $couplings [dict get $limits limits]] [dict create limits $limits]
}

proc caimbalance::verdict_text {row} {
    if {[dict get $row pass]} {
        return pass
    }
    if {[dict get $row limit] eq ""} {
        return "FAIL, no limit on the [string toupper [dict get $row side]] side"
    }
    return FAIL
}

proc caimbalance::limit_cell {row} {
    if {[dict get $row limit] eq ""} {
        return -
    }
    return "[femtofarads [dict get $row limit]] ([string toupper [dict get $row side]])"
}

proc caimbalance::net_line {row} {
    format "ca_imbalance: net %-24s %-15s C(CL) %8s fF C(CR) %8s fF difference %9s fF limit %-14s %s" \
        [dict get $row net] [dict get $row class] [femtofarads [dict get $row cl]] \
        [femtofarads [dict get $row cr]] [femtofarads [dict get $row difference]] [limit_cell $row] \
        [verdict_text $row]
}

proc caimbalance::sum_label {row} {
    switch -- [dict get $row sum] {
        signed {return "sum of differences"}
        cl {return "sum of CL-side differences"}
        cr {return "sum of CR-side differences"}
    }
}

proc caimbalance::class_line {row} {
    format "ca_imbalance: class %-15s %-28s %9s fF limit %-14s %s" [dict get $row class] [sum_label $row] \
        [femtofarads [dict get $row difference]] [limit_cell $row] [verdict_text $row]
}

# REPORT

proc caimbalance::limit_text {limit} {
    lassign $limit value kind corner key probe vector
    if {$kind eq "bracket"} {
        return "more than [femtofarads $value] fF (no flip in the bracket)"
    }
    return "[femtofarads $value] fF, $probe, [vector_text $vector], $corner k = $key"
}

proc caimbalance::vector_text {vector} {
    dict get {all_high "all inputs high" a_low "A low"} $vector
}

proc caimbalance::limits_heading {data} {
    set bench [dict get $data bench]
    return "Generated by char/ca_imbalance.tcl bench [dict get $bench source] on commit [dict get $bench commit].\
        Do not edit this file."
}

proc caimbalance::point_label {corner key} {
    return "$corner, k = $key"
}

# The section on the sensitivity bench, from a limits file's data
proc caimbalance::limits_section {data} {
    variable classes
    variable vectors
    set bench [dict get $data bench]
    lassign [dict get $bench bracket] low high
    set lines [list "## Sensitivity limits" "" \
        "The bench ran on [dict get $bench netlist] with the comb plan [dict get $bench plan]\
        (char/ca_imbalance.tcl bench [dict get $bench source], commit [dict get $bench commit],\
        [dict get $bench version]). At each point the comb couplings are scaled by k and every other coupling of CL\
        and CR is kept as drawn. A gate offset on the latch's input on CL puts each vector one sigma inside its\
        effective margin, at e8 less the sigma of all inputs high for that vector and at e7 plus the sigma of A\
        low for A low. Each sigma is the root sum of squares of the latch offset and of CL - CR, each the larger of\
        its hand and Monte Carlo value, from [dict get $bench sigmas] ([dict get $bench sigma_origin])." "" \
        "A capacitor is then added from CL, or from CR, to one probe net of a class. Its value at which the vector\
        reads wrongly is bisected [dict get $bench bisections] times on a log scale from [femtofarads $low] to\
        [femtofarads $high] fF, which resolves it to about 3%, and the least value seen to flip is given. A side\
        and vector that still reads correctly at [femtofarads $high] fF tolerates more than the bracket. The limit\
        of a class and side is the least flipping value over its probes, both vectors and every point run." "" \
        "| Point | Enable (ns) | e8 (mV) | e7 (mV) | Sigma, all high (mV) | Sigma, A low (mV) | Offset, all high (mV) |\
        Offset, A low (mV) | ngspice runs | Core time (s) | Wall time (s) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    set runs 0
    set core 0.0
    dict for {corner points} [dict get $data points] {
        dict for {key point} $points {
            lappend lines "| [point_label $corner $key] | [format %.4f [expr {[dict get $point enable] * 1e9}]] |\
                [millivolts [dict get $point e8]] | [millivolts [dict get $point e7]] |\
                [millivolts [dict get $point sigma_all_high]] | [millivolts [dict get $point sigma_a_low]] |\
                [millivolts [dict get $point in_cl_vt_all_high]] | [millivolts [dict get $point in_cl_vt_a_low]] |\
                [dict get $point runs] | [dict get $point core] | [dict get $point wall] |"
            incr runs [dict get $point runs]
            set core [expr {$core + [dict get $point core]}]
        }
    }
    lappend lines "" "The points took $runs ngspice runs and [format %.1f [expr {$core / 60.0}]] core minutes in\
        all, each run of one thread." "" \
        "| Class | Nets | Probes | CL side (fF) | CR side (fF) | Set by |" "|---|---|---|---|---|---|"
    dict for {class entry} $classes {
        set cells {}
        set setters {}
        foreach side {cl cr} {
            if {![dict exists $data limits $class $side]} {
                lappend cells "comb"
                continue
            }
            set limit [dict get $data limits $class $side]
            if {[lindex $limit 1] eq "bracket"} {
                lappend cells "> [femtofarads [lindex $limit 0]]"
            } else {
                lappend cells [femtofarads [lindex $limit 0]]
                lassign $limit - - corner key probe vector
                lappend setters "[string toupper $side]: $probe, [vector_text $vector], [point_label $corner $key]"
            }
        }
        lappend lines "| $class | [join [dict get $entry nets] {, }] | [join [dict get $entry probes] {, }] |\
            [join $cells { | }] | [join $setters {; }] |"
    }
    lappend lines "" "Each probe's least flipping value at each point follows, over both vectors, with the vector\
        that flipped (h for all inputs high, l for A low)." ""
    set header "| Probe | Side |"
    set rule "|---|---|"
    set keys {}
    dict for {corner points} [dict get $data points] {
        dict for {key point} $points {
            append header " [point_label $corner $key] (fF) |"
            append rule "---|"
            lappend keys [list $corner $key]
        }
    }
    lappend lines $header $rule
    dict for {class entry} $classes {
        foreach probe [dict get $entry probes] {
            foreach side [dict get $entry sides] {
                set row "| $probe | [string toupper $side] |"
                foreach key $keys {
                    set pairs [lmap vector $vectors {dict get $data flips {*}$key $probe $side $vector}]
                    lassign [smallest $pairs] least where
                    if {$least eq "none"} {
                        append row " > [femtofarads $high] |"
                    } else {
                        append row " [femtofarads $least] [dict get {0 h 1 l} $where] |"
                    }
                }
                lappend lines $row
            }
        }
    }
    join $lines \n
}

proc caimbalance::report_text {result netlistPath planPath limitsPath} {
    variable classes
    set data [dict get $result limits]
    set lines [list "Generated by char/ca_imbalance.tcl check on commit [cabudget::commit] from [relative $netlistPath],\
        [relative $planPath] and [relative $limitsPath] (bench [dict get $data bench source], commit\
        [dict get $data bench commit]). Do not edit this file." "" \
        "# CL against CR imbalance of UNSTAK_NAND8_CA_X1" "" \
        "The replica node CR cancels only the capacitance that it shares with CL, so every coupling of CL that CR\
        lacks moves the cell's decision (Unstak design review, Fourth review, U1). For every net of the netlist\
        the check gives C(CL, net) less C(CR, net), with the comb couplings of the plan left out, and judges a\
        positive difference against the class's CL-side limit and a negative one against its CR-side limit. A\
        limit is the coupling that moves the decision by one sigma of the mismatch budget (Sensitivity limits,\
        below)." "" \
        "Classes whose nets hold still or move alike while CL floats are also judged on the sum of their\
        differences: the supplies VSS and VDD together, the inputs A to H together, and each single control net.\
        In the other classes (latch, outputs, pulse, input plates, replica plates, drains) nets move at different\
        times or in opposite directions, so their CL-side and CR-side differences are summed apart and each sum is\
        judged against that side's limit." "" \
        "## Result" "" "**[expr {[dict get $result pass] ? "PASS" : "FAIL"}]**, against the limits of the bench on\
        [dict get $data bench netlist]. C(CL, CR), between the pair itself, is [femtofarads [dict get $result pair]] fF\
        and is not judged, because it is no imbalance." "" \
        "| Net | Class | C(CL, net) (fF) | C(CR, net) (fF) | Difference (fF) | Limit (fF) | Verdict |" \
        "|---|---|---|---|---|---|---|"]
    foreach row [dict get $result rows] {
        lappend lines "| [dict get $row net] | [dict get $row class] | [femtofarads [dict get $row cl]] |\
            [femtofarads [dict get $row cr]] | [femtofarads [dict get $row difference]] | [limit_cell $row] |\
            [verdict_text $row] |"
    }
    lappend lines "" "| Class | Sum | Value (fF) | Limit (fF) | Verdict |" "|---|---|---|---|---|"
    foreach row [dict get $result classes] {
        lappend lines "| [dict get $row class] | [sum_label $row] | [femtofarads [dict get $row difference]] |\
            [limit_cell $row] | [verdict_text $row] |"
    }
    lappend lines "" [limits_section $data]
    join $lines \n
}

# The limits section follows whenever the limits file reads.
proc caimbalance::failure_report {reason netlistPath planPath limitsPath} {
    set lines [list "Generated by char/ca_imbalance.tcl check on commit [cabudget::commit] from [relative $netlistPath],\
        [relative $planPath] and [relative $limitsPath]. Do not edit this file." "" \
        "# CL against CR imbalance of UNSTAK_NAND8_CA_X1" "" \
        "## Result" "" "**FAIL**. The check could not run: $reason"]
    if {![catch {read_limits $limitsPath} data]} {
        lappend lines "" [limits_section $data]
    }
    join $lines \n
}

# Prints a line per net and class and PASS or FAIL, writes the report, and
# returns 0 only on PASS.
proc caimbalance::check {netlistPath planPath limitsPath reportPath} {
    if {[catch {check_files $netlistPath $planPath $limitsPath} result]} {
        puts "ca_imbalance: cannot check: $result"
        if {[catch {ngspice::write_file $reportPath [failure_report $result $netlistPath $planPath $limitsPath]\n} \
            message]} {
            puts "ca_imbalance: cannot write $reportPath: $message"
        }
        puts FAIL
        return 1
    }
    foreach row [dict get $result rows] {
        puts [net_line $row]
    }
    foreach row [dict get $result classes] {
        puts [class_line $row]
    }
    puts "ca_imbalance: C(CL, CR) [femtofarads [dict get $result pair]] fF, between the pair, not judged"
    ngspice::write_file $reportPath [report_text $result $netlistPath $planPath $limitsPath]\n
    puts "ca_imbalance: wrote $reportPath"
    if {[dict get $result pass]} {
        puts PASS
        return 0
    }
    puts FAIL
    return 1
}

# MAIN

proc caimbalance::main {arguments} {
    variable extracted
    variable plan
    variable limitsFile
    variable report
    variable sigmaFile
    set usage "usage: ca_imbalance.tcl check ?NETLIST PLAN LIMITS REPORT? | bench schematic|extracted ?-sigmas PATH?\
        ?POINT ...? | limits schematic|extracted ?-sigmas PATH? ?POINT ...? | review"
    set arguments [lassign $arguments mode]
    switch -- $mode {
        check {
            if {[llength $arguments] ni {0 4}} {
                error $usage
            }
            if {![llength $arguments]} {
                set arguments [list $extracted $plan $limitsFile $report]
            }
            return [check {*}$arguments]
        }
        bench {
            set arguments [lassign $arguments source]
            set sigmas $sigmaFile
            if {[lindex $arguments 0] eq "-sigmas"} {
                if {[llength $arguments] < 2} {
                    error $usage
                }
                set sigmas [lindex $arguments 1]
                set arguments [lrange $arguments 2 end]
            }
            return [bench $source $sigmas $arguments]
        }
        limits {
            set arguments [lassign $arguments source]
            set sigmas $sigmaFile
            if {[lindex $arguments 0] eq "-sigmas"} {
                if {[llength $arguments] < 2} {
                    error $usage
                }
                set sigmas [lindex $arguments 1]
                set arguments [lrange $arguments 2 end]
            }
            return [finish $source $sigmas $arguments]
        }
        job {
            if {[llength $arguments] != 3} {
                error $usage
            }
            job {*}$arguments
            return 0
        }
        review {
            if {[llength $arguments]} {
                error $usage
            }
            return [review]
        }
    }
    error $usage
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {caimbalance::main $argv} status]} {
        puts stderr "ca_imbalance: $status"
        if {[lindex $argv 0] eq "check"} {
            puts FAIL
        }
        exit 2
    }
    exit $status
}

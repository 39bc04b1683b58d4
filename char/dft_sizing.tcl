package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] ngspice.tcl]
source [file join [file dirname [file normalize [info script]]] corners.tcl]
source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval dftsizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]
    variable cell UNSTAK_OR8_DFT_X1
    variable netlist [file join $root build sch $cell.spice]
    variable run [file join $root build sizing or8_dft_x1]
    variable report [file join $root reports sizing_or8_dft_x1.md]
    variable decks [dict create \
        delays [file join $root benches sizing_or8_dft_x1.sp] \
        noise [file join $root benches sizing_or8_dft_x1_noise.sp] \
        kit_noise [file join $root benches sizing_or8_dft_x1_kit_noise.sp] \
        droop [file join $root benches sizing_or8_dft_x1_droop.sp]]
    variable models {nmos sg13g2_lv_nmos_psp pmos sg13g2_lv_pmos_psp}

    variable pins {a b c d e f g h}
    variable load 23.4e-15
    variable slew 0.0966 ;# ns, Liberty 20 to 80% input slew
    variable parallel 4 ;# ngspice sessions at a time, one per corner at most

    variable keeperWidth 0.3 ;# um, every candidate
    variable keeperLengths {0.25 0.5 1.0 2.0} ;# um
    variable noiseCorner slow_1p08V_125C
    variable precharge 1e-9 ;# s
    variable evaluate 20e-9 ;# s
    variable noiseStep 20e-12 ;# s, transient maximum step of the noise runs
    variable resolution 1e-3 ;# V, bisection of the noise levels

    variable timing {in_rise 1e-9 clk_rise 3e-9 clk_fall 5e-9 in_fall 7e-9 late_clk 9e-9 late_rise 11e-9 stop 13e-9}
    variable maxStep 5e-12 ;# s, transient maximum step of the delays
    variable stepTolerance 0.2e-12 ;# s, allowed change with the step halved

    variable droopTiming {precharge 1e-9 evaluate 2e-9 lag 50e-12}
    variable droopStep 5e-12 ;# s
    variable footLimit 0.01 ;# V, highest foot level that counts as discharged
}

proc dftsizing::number {value} {
    format %.6g $value
}

proc dftsizing::ramp {} {
    variable slew
    number [expr {[ngspice::ramp_time $slew] * 1e-9}]
}

proc dftsizing::kit_netlist {} {
    file join [ngspice::pdk_root] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice
}

# NETLIST

# sizes in metres by device name, without the element letter
proc dftsizing::devices {text} {
    variable cell
    set devices {}
    foreach device [netlist::flat_devices $text $cell] {
        lassign $device path size
        set name [string range $path 1 end]
        if {[dict exists $devices $name]} {
            error "device $name appears twice in the netlist"
        }
        dict set devices $name $size
    }
    return $devices
}

proc dftsizing::device {devices name} {
    if {![dict exists $devices $name]} {
        error "netlist has no $name device"
    }
    dict get $devices $name
}

# keeper length rewritten in a copy
proc dftsizing::keeper_copy {text length} {
    set lines {}
    set keepers 0
    set rewritten 0
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*[XxMm]keeper\s} $line]} {
            incr keepers
            set inside 1
        } elseif {![regexp {^\s*\+} $line]} {
            set inside 0
        }
        if {$inside} {
            incr rewritten [regsub -all {(^|[\s+])[lL]=\S+} $line "\\1l=[number $length]u" line]
        }
        lappend lines $line
    }
    if {$keepers != 1} {
        error "netlist holds $keepers keeper lines, not one"
    }
    if {$rewritten != 1} {
        error "keeper has $rewritten l= parameters, not one"
    }
    join $lines \n
}

# sizes to the nanometre
proc dftsizing::same_size {metres micrometres} {
    expr {round($metres * 1e9) == round($micrometres * 1e3)}
}

proc dftsizing::size_text {metres} {
    number [expr {$metres * 1e6}]
}

# schematic against the chosen keeper
proc dftsizing::check_keeper {keeper width length} {
    set drawn "W [size_text [dict get $keeper w]] um, L [size_text [dict get $keeper l]] um"
    if {![same_size [dict get $keeper w] $width] || ![same_size [dict get $keeper l] $length]} {
        error "the schematic keeper ($drawn) is not the chosen candidate (W $width um, L $length um)"
    }
}

proc dftsizing::check_width {keeper width} {
    if {![same_size [dict get $keeper w] $width]} {
        error "the schematic keeper is [size_text [dict get $keeper w]] um wide, the candidates $width um"
    }
}

# MOBILITY

# uo of one model card
proc dftsizing::mobility {text model} {
    set cards {}
    foreach line [ngspice::logical_lines $text] {
        if {[regexp -nocase "^\\.model\\s+$model\\s" $line]} {
            lappend cards $line
        }
    }
    if {[llength $cards] != 1} {
        error "model file holds [llength $cards] cards of $model, not one"
    }
    set values [regexp -all -inline {(?:^|\s)uo\s*=\s*([^\s']+|'[^']*')} [lindex $cards 0]]
    if {[llength $values] == 0} {
        error "model $model has no uo"
    }
    if {[llength $values] > 2} {
        error "model $model gives uo more than once"
    }
    set text [lindex $values 1]
    if {[catch {ngspice::value $text} value] || $value <= 0} {
        error "uo of model $model is not a positive number: $text"
    }
    return $value
}

proc dftsizing::mobilities {path} {
    variable models
    set text [ngspice::read_file $path "model file"]
    set values {}
    dict for {type model} $models {
        dict set values $type [mobility $text $model]
    }
    return $values
}

proc dftsizing::model_file {} {
    file join [ngspice::model_folder] sg13g2_moslv_parm.lib
}

# EQUATION 7

proc dftsizing::aspect {device} {
    foreach key {w l m} {
        set value [dict get $device $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "device $key is not a positive number: $value"
        }
    }
    expr {[dict get $device w] * [dict get $device m] / [dict get $device l]}
}

# K = mu_p (W/L)_keeper / (mu_n (W/L)_evaluation), from Charge Sharing
# Tolerant Domino With Contention Current Partitioning For Wide Fan-In OR
# Logic Gates, Section 2, Equation 7.
proc dftsizing::keeper_ratio {mobilities keeper evaluation} {
    set electron [dict get $mobilities nmos]
    set hole [dict get $mobilities pmos]
    expr {$hole * [aspect $keeper] / ($electron * [aspect $evaluation])}
}

proc dftsizing::candidate {keeper length} {
    dict set keeper l [expr {$length * 1e-6}]
}

# NOISE LEVEL

proc dftsizing::holds_low {peak vdd} {
    expr {$peak < $vdd / 2.0}
}

# probe takes a session number and a dict from case label to level, and
# returns 1 for every case in which Y held low. Each label ends with the
# last level that held and the first that did not.
proc dftsizing::bisect {probe low high resolution labels} {
    set levels {}
    foreach label $labels {
        dict set levels $label/bottom $low
        dict set levels $label/top $high
    }
    set held [verdicts $probe 0 $levels]
    set brackets {}
    foreach label $labels {
        if {![dict get $held $label/bottom]} {
            error "Y does not hold low in case $label at [number $low] V"
        }
        if {[dict get $held $label/top]} {
            error "Y still holds low in case $label at [number $high] V"
        }
        dict set brackets $label [list $low $high]
    }

    set session 0
    set width [expr {$high - $low}]
    while {$width > $resolution} {
        incr session
        set width [expr {$width / 2.0}]
        set levels {}
        dict for {label bracket} $brackets {
            dict set levels $label [expr {([lindex $bracket 0] + [lindex $bracket 1]) / 2.0}]
        }
        set held [verdicts $probe $session $levels]
        dict for {label bracket} $brackets {
            set level [dict get $levels $label]
            if {[dict get $held $label]} {
                dict set brackets $label [list $level [lindex $bracket 1]]
            } else {
                dict set brackets $label [list [lindex $bracket 0] $level]
            }
        }
    }
    return $brackets
}

proc dftsizing::verdicts {probe session levels} {
    set held [{*}$probe $session $levels]
    foreach label [dict keys $levels] {
        if {![dict exists $held $label] || ![string is boolean -strict [dict get $held $label]]} {
            error "noise session $session gives no verdict for case $label"
        }
    }
    return $held
}

# longest keeper at the kit level or above
proc dftsizing::choose_keeper {levels kitLevel} {
    set chosen {}
    dict for {length level} $levels {
        if {$level >= $kitLevel && ($chosen eq "" || $length > $chosen)} {
            set chosen $length
        }
    }
    if {$chosen eq ""} {
        error "no candidate keeper reaches the kit path's all-eight level of [format %.4f $kitLevel] V"
    }
    return $chosen
}

proc dftsizing::noise_parameters {mode level} {
    variable load
    variable precharge
    variable evaluate
    variable noiseStep
    if {$mode ni {a all}} {
        error "unknown noise case $mode"
    }
    dict create level [number $level] all [expr {$mode eq "all"}] load [number $load] ramp [ramp] \
        precharge [number $precharge] evaluate [number $evaluate] maxstep [number $noiseStep]
}

# Y over the evaluate phase
proc dftsizing::noise_commands {} {
    variable precharge
    list "meas tran peak max v(y) from=[number $precharge]"
}

proc dftsizing::noise_probe {folder deck header vdd session levels} {
    set cases {}
    dict for {label level} $levels {
        lappend cases $label [noise_parameters [lindex [split $label /] 0] $level]
    }
    set log [ngspice::run [file join $folder [format session_%02d $session]] \
        [ngspice::case_script noise $deck $cases [noise_commands]] [list corner.inc $header]]
    noise_verdicts $log [dict keys $levels] $vdd
}

proc dftsizing::noise_verdicts {log labels vdd} {
    set results [ngspice::parse_log noise $log]
    ngspice::require $results $labels peak
    set held {}
    foreach label $labels {
        dict set held $label [holds_low [dict get $results $label peak] $vdd]
    }
    return $held
}

# DELAYS

proc dftsizing::delay_names {} {
    list clk_rise input_rise clk_fall kit_rise kit_fall
}

# Y rises at clk_rise and again at late_rise, so input_rise pairs the
# second rising edges. early and idle read Y where it must stay low.
proc dftsizing::delay_commands {vdd} {
    variable timing
    list \
        [ngspice::delay_command clk_rise clk rise y rise $vdd] \
        [ngspice::delay_command input_rise stim rise y rise $vdd 2] \
        [ngspice::delay_command clk_fall clk fall y fall $vdd] \
        [ngspice::delay_command kit_rise stim rise y_kit rise $vdd] \
        [ngspice::delay_command kit_fall stim fall y_kit fall $vdd] \
        "meas tran early max v(y) from=0 to=[number [dict get $timing clk_rise]]" \
        "meas tran idle max v(y) from=[number [dict get $timing late_clk]] to=[number [dict get $timing late_rise]]"
}

# shortest time between two edges
proc dftsizing::edge_gap {timing} {
    set times [lsort -real [dict values [dict remove $timing stop]]]
    set gap {}
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        set difference [expr {$later - $earlier}]
        if {$gap eq "" || $difference < $gap} {
            set gap $difference
        }
    }
    return $gap
}

proc dftsizing::delay_cases {step suffix} {
    variable pins
    variable timing
    variable load
    set cases {}
    foreach pin $pins {
        set parameters [dict create active [expr {[lsearch -exact $pins $pin] + 1}] \
            maxstep [number $step] ramp [ramp] load [number $load]]
        dict for {name value} $timing {
            dict set parameters $name [number $value]
        }
        lappend cases $pin$suffix $parameters
    }
    return $cases
}

proc dftsizing::delay_labels {{suffix ""}} {
    variable pins
    set labels {}
    foreach pin $pins {
        lappend labels $pin$suffix
    }
    return $labels
}

# delays and low windows
proc dftsizing::check_delays {results labels vdd} {
    ngspice::require $results $labels [concat [delay_names] early idle]
    foreach label $labels {
        foreach name [delay_names] {
            set value [dict get $results $label $name]
            if {$value <= 0} {
                error "measurement $name is not a positive delay in case $label: $value"
            }
        }
        foreach name {early idle} {
            set peak [dict get $results $label $name]
            if {![holds_low $peak $vdd]} {
                error "Y reaches [format %.3f $peak] V in case $label where it must stay low ($name)"
            }
        }
    }
}

# worst case of one measurement
proc dftsizing::worst {results labels name} {
    set worstLabel {}
    set worstValue {}
    foreach label $labels {
        set value [dict get $results $label $name]
        if {$worstLabel eq "" || $value > $worstValue} {
            set worstLabel $label
            set worstValue $value
        }
    }
    list $worstLabel $worstValue
}

proc dftsizing::spread {results labels name} {
    set values {}
    foreach label $labels {
        lappend values [dict get $results $label $name]
    }
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

# CHARGE SHARING

proc dftsizing::droop_fall {} {
    variable droopTiming
    expr {[dict get $droopTiming precharge] + [ramp] + [dict get $droopTiming evaluate]}
}

proc dftsizing::droop_cases {} {
    variable droopTiming
    variable droopStep
    variable load
    set parameters [dict create ramp [ramp] load [number $load] maxstep [number $droopStep]]
    dict for {name value} $droopTiming {
        dict set parameters $name [number $value]
    }
    list shared $parameters
}

proc dftsizing::droop_commands {} {
    set fall [number [droop_fall]]
    list \
        "meas tran foot find v(xcell.foot) at=$fall" \
        "meas tran dyn_low min v(xcell.dyn) from=$fall" \
        "meas tran y_high max v(y) from=$fall"
}

# The case stands only if the evaluation left the foot node discharged,
# so a foot level above the limit stops the run.
proc dftsizing::droop_result {results vdd} {
    variable footLimit
    ngspice::require $results shared {foot dyn_low y_high}
    set values [dict get $results shared]
    set foot [dict get $values foot]
    if {abs($foot) > $footLimit} {
        error "the foot node is at [format %.4f $foot] V when CLK falls, not discharged"
    }
    dict set values droop [expr {$vdd - [dict get $values dyn_low]}]
}

# JOBS

proc dftsizing::token {length} {
    string map {. p} $length
}

proc dftsizing::untoken {token} {
    set length [string map {p .} $token]
    if {![string is double -strict $length]} {
        error "not a keeper length: $token"
    }
    return $length
}

proc dftsizing::noise_jobs {} {
    variable noiseCorner
    variable keeperLengths
    set names [list $noiseCorner/noise_kit]
    foreach length $keeperLengths {
        lappend names $noiseCorner/noise_keeper_[token $length]
    }
    return $names
}

# jobs and their prerequisites
proc dftsizing::job_list {} {
    variable noiseCorner
    set jobs {}
    foreach name [noise_jobs] {
        lappend jobs $name {}
    }
    foreach corner [corners::names] {
        lappend jobs $corner/delays_half {}
    }
    foreach corner [corners::names] {
        lappend jobs $corner/delays {}
    }
    lappend jobs $noiseCorner/droop {}
    foreach corner [corners::names] {
        if {$corner ne $noiseCorner} {
            lappend jobs $corner/noise_kit {} $corner/noise_chosen [noise_jobs]
        }
    }
    return $jobs
}


proc dftsizing::result_path {name} {
    variable run
    file join $run $name result.tcl
}

proc dftsizing::read_result {name} {
    ngspice::read_result [result_path $name] $name
}

proc dftsizing::job_corner {name} {
    set corner [lindex [split $name /] 0]
    corners::get $corner
    return $corner
}

proc dftsizing::chosen_length {} {
    variable keeperLengths
    variable noiseCorner
    set levels {}
    foreach length $keeperLengths {
        dict set levels $length [lindex [dict get [read_result $noiseCorner/noise_keeper_[token $length]] levels all] 0]
    }
    choose_keeper $levels [lindex [dict get [read_result $noiseCorner/noise_kit] levels all] 0]
}

proc dftsizing::noise_job {name corner path} {
    variable run
    variable decks
    variable netlist
    variable resolution
    set folder [file join $run $name]
    set vdd [dict get [corners::get $corner] vdd]
    set result [dict create corner $corner path $path]
    if {$path eq "kit"} {
        set deck [dict get $decks kit_noise]
        set netlists [list [kit_netlist]]
    } else {
        set deck [dict get $decks noise]
        if {$path eq "chosen"} {
            set length [chosen_length]
        } else {
            set length [untoken [string range $path [string length keeper_] end]]
        }
        set copy [file join $folder [file tail $netlist]]
        ngspice::write_file $copy [keeper_copy [ngspice::read_file $netlist netlist] $length]
        set netlists [list $copy]
        dict set result length $length
    }
    set header [corners::header $corner $netlists]
    set probe [list dftsizing::noise_probe $folder $deck $header $vdd]
    dict set result levels [bisect $probe 0.0 $vdd $resolution {a all}]
    dict set result version [ngspice::version [ngspice::read_file [file join $folder session_00 ngspice.log] log]]
}

proc dftsizing::delay_job {name corner suffix} {
    variable run
    variable decks
    variable netlist
    variable maxStep
    set step [expr {$suffix eq "" ? $maxStep : $maxStep / 2}]
    set vdd [dict get [corners::get $corner] vdd]
    set header [corners::header $corner [list $netlist [kit_netlist]]]
    set script [ngspice::case_script delays [dict get $decks delays] [delay_cases $step $suffix] [delay_commands $vdd]]
    set log [ngspice::run [file join $run $name session] $script [list corner.inc $header]]
    set results [ngspice::parse_log delays $log]
    check_delays $results [delay_labels $suffix] $vdd
    dict create corner $corner step $step results $results version [ngspice::version $log]
}

proc dftsizing::droop_job {name corner} {
    variable run
    variable decks
    variable netlist
    set vdd [dict get [corners::get $corner] vdd]
    set header [corners::header $corner [list $netlist]]
    set script [ngspice::case_script droop [dict get $decks droop] [droop_cases] [droop_commands]]
    set log [ngspice::run [file join $run $name session] $script [list corner.inc $header]]
    dict create corner $corner droop [droop_result [ngspice::parse_log droop $log] $vdd] version [ngspice::version $log]
}

proc dftsizing::job {name} {
    set corner [job_corner $name]
    switch -regexp -matchvar match -- [string range $name [string length $corner/] end] {
        {^noise_(kit|chosen|keeper_[0-9p]+)$} {set result [noise_job $name $corner [lindex $match 1]]}
        {^delays$} {set result [delay_job $name $corner ""]}
        {^delays_half$} {set result [delay_job $name $corner /half]}
        {^droop$} {set result [droop_job $name $corner]}
        default {error "unknown job $name"}
    }
    ngspice::write_file [result_path $name] $result\n
}


# RESULTS

proc dftsizing::assemble {devices mobilities} {
    variable noiseCorner
    variable keeperLengths
    variable keeperWidth
    variable stepTolerance

    set keeper [device $devices keeper]
    set evaluation [device $devices input_a]
    set data [dict create devices $devices mobilities $mobilities chosenAt {}]
    foreach length $keeperLengths {
        dict set data ratios $length [keeper_ratio $mobilities [candidate $keeper $length] $evaluation]
    }

    foreach corner [corners::names] {
        set paths [expr {$corner eq $noiseCorner ? [list kit {*}[lmap length $keeperLengths {token $length}]] : {kit chosen}}]
        foreach path $paths {
            set job $corner/noise_[expr {$path in {kit chosen} ? $path : "keeper_$path"}]
            set result [read_result $job]
            foreach mode {a all} {
                dict set data noise $corner $path $mode [lindex [dict get $result levels $mode] 0]
            }
            if {$path eq "chosen"} {
                dict set data chosenAt $corner [dict get $result length]
            }
        }
    }
    set levels {}
    foreach length $keeperLengths {
        dict set levels $length [dict get $data noise $noiseCorner [token $length] all]
    }
    set chosen [choose_keeper $levels [dict get $data noise $noiseCorner kit all]]
    dict set data chosen $chosen
    dict for {corner length} [dict get $data chosenAt] {
        if {$length != $chosen} {
            error "the noise run at $corner used keeper L $length um, the bench chose $chosen um"
        }
    }

    foreach corner [corners::names] {
        set full [read_result $corner/delays]
        set half [read_result $corner/delays_half]
        set results [dict merge [dict get $full results] [dict get $half results]]
        set stepCheck [ngspice::step_change $results [delay_labels] /half [delay_names]]
        ngspice::step_settled $stepCheck $stepTolerance
        dict set data delays $corner $results
        dict set data steps $corner $stepCheck
        dict set data version [dict get $full version]
    }
    dict set data droop [dict get [read_result $noiseCorner/droop] droop]
    return $data
}

# REPORT

proc dftsizing::picoseconds {seconds} {
    format %.1f [expr {$seconds * 1e12}]
}

proc dftsizing::volts {value} {
    format %.3f $value
}

proc dftsizing::ratio_text {value} {
    format %.4f $value
}

proc dftsizing::relative {path} {
    variable root
    string range $path [string length $root/] end
}

proc dftsizing::corner_row {corner} {
    set settings [corners::get $corner]
    format {| %s | mos_%s | %.2f | %s |} $corner [dict get $settings process] [dict get $settings vdd] [dict get $settings temp]
}

proc dftsizing::report_text {data} {
    variable cell
    variable decks
    variable pins
    variable load
    variable slew
    variable keeperWidth
    variable keeperLengths
    variable noiseCorner
    variable precharge
    variable evaluate
    variable noiseStep
    variable resolution
    variable maxStep
    variable stepTolerance
    variable droopTiming
    variable footLimit
    variable run
    variable models
    variable timing

    set devices [dict get $data devices]
    set chosen [dict get $data chosen]
    set mobilities [dict get $data mobilities]
    set evaluation [device $devices input_a]
    set evaluationText "[size_text [dict get $evaluation w]]/[size_text [dict get $evaluation l]] um"
    set loadText "[format %.1f [expr {$load * 1e15}]] fF"
    set corners [corners::names]
    set otherCorners [lmap corner $corners {expr {$corner eq $noiseCorner ? [continue] : $corner}}]
    set deckNames [join [lmap deck [dict values $decks] {relative $deck}] ", "]

    lappend out "Generated by char/dft_sizing.tcl from its decks ($deckNames). Edit those files, not this one."
    lappend out ""
    lappend out "# Pre-layout sizing of $cell"
    lappend out ""
    lappend out "$cell is a footed domino OR8. While CLK is low the precharge device pulls the dynamic node dyn\
        high and the footer is off. When CLK rises, any high input discharges dyn through the footer, and the\
        output inverter drives Y high, so Y = CLK & (A | B | C | D | E | F | G | H). The keeper, gated by Y,\
        holds dyn high while no input is. The eight input devices share the node foot above the footer."
    lappend out ""
    lappend out "The schematic netlist contains these devices:"
    lappend out ""
    lappend out "| Device | Model | W (um) | L (um) | ng | m |"
    lappend out "| --- | --- | ---: | ---: | ---: | ---: |"
    dict for {name device} $devices {
        lappend out "| $name | [dict get $device model] | [size_text [dict get $device w]] |\
            [size_text [dict get $device l]] | [number [dict get $device ng]] | [number [dict get $device m]] |"
    }
    lappend out ""
    lappend out "We simulate the cell from its schematic netlist next to the kit path with the same function, two\
        sg13g2_nor4_1 (inputs A to D and E to H) whose outputs drive one sg13g2_nand2_1. Both outputs are\
        loaded with $loadText at these corners:"
    lappend out ""
    lappend out "| Corner | MOS models | Supply (V) | Temperature (C) |"
    lappend out "| --- | --- | ---: | ---: |"
    foreach corner $corners {
        lappend out [corner_row $corner]
    }

    lappend out ""
    lappend out "## Keeper ratio"
    lappend out ""
    lappend out "The keeper ratio is Equation 7 of Charge Sharing Tolerant Domino With Contention Current\
        Partitioning For Wide Fan-In OR Logic Gates (Section 2), K = mu_p (W/L)_keeper / (mu_n (W/L)_evaluation).\
        We take mu_n and mu_p as the PSP low-field mobility uo of the kit's model cards\
        [dict get $models nmos] ([number [dict get $mobilities nmos]]) and [dict get $models pmos]\
        ([number [dict get $mobilities pmos]]), read from the model file by the bench. W is the drawn width\
        times m. The evaluation network is one input device ($evaluationText), because a single high input\
        is the path that must overcome the keeper alone."
    lappend out ""
    lappend out "| Keeper W (um) | Keeper L (um) | K |"
    lappend out "| ---: | ---: | ---: |"
    foreach length $keeperLengths {
        set mark [expr {$length == $chosen ? " (chosen)" : ""}]
        lappend out "| $keeperWidth | $length$mark | [ratio_text [dict get $data ratios $length]] |"
    }

    lappend out ""
    lappend out "## Noise margin"
    lappend out ""
    lappend out "Each candidate keeper is applied by rewriting the keeper's l= in a copy of the schematic netlist.\
        An input level holds when Y stays below VDD/2 for a whole evaluate phase of\
        [format %.0f [expr {$evaluate * 1e9}]] ns after a [format %.0f [expr {$precharge * 1e9}]] ns precharge,\
        with the level applied as DC from the start. We bisect between 0 V and VDD to\
        [format %.0f [expr {$resolution * 1e3}]] mV or better and give the highest level that held, once on\
        input A alone with the other inputs at 0 V and once on all eight inputs together. The kit path gets\
        the same levels over the same run. The runs use a maximum time step of [picoseconds $noiseStep] ps."
    lappend out ""
    lappend out "The chosen keeper is the weakest candidate (the longest) whose all-eight level is at least that\
        of the kit path at $noiseCorner. The bench stops without a report if the schematic's keeper is\
        not the chosen one."
    lappend out ""
    lappend out "Levels at $noiseCorner, in V:"
    lappend out ""
    lappend out "| Path | K | Input A alone | All eight inputs |"
    lappend out "| --- | ---: | ---: | ---: |"
    set noise [dict get $data noise $noiseCorner]
    lappend out "| Kit path | | [volts [dict get $noise kit a]] | [volts [dict get $noise kit all]] |"
    foreach length $keeperLengths {
        set path [token $length]
        set mark [expr {$length == $chosen ? ", chosen" : ""}]
        lappend out "| Keeper L $length um$mark | [ratio_text [dict get $data ratios $length]] |\
            [volts [dict get $noise $path a]] | [volts [dict get $noise $path all]] |"
    }
    set chosenRatio [dict get $data ratios $chosen]
    lappend out ""
    lappend out "The keeper chosen is W $keeperWidth um, L $chosen um (K = [ratio_text $chosenRatio]),\
        which is the keeper of the schematic."
    foreach corner $otherCorners {
        set noise [dict get $data noise $corner]
        lappend out ""
        lappend out "Levels at $corner, in V:"
        lappend out ""
        lappend out "| Path | Input A alone | All eight inputs |"
        lappend out "| --- | ---: | ---: |"
        lappend out "| Kit path | [volts [dict get $noise kit a]] | [volts [dict get $noise kit all]] |"
        lappend out "| Keeper L $chosen um | [volts [dict get $noise chosen a]] | [volts [dict get $noise chosen all]] |"
    }

    lappend out ""
    lappend out "## Delays"
    lappend out ""
    lappend out "Every input in turn is the active input of a transient of its own, in which the other inputs stay\
        at 0 V. The active input rises with CLK low, CLK rises and falls, the input falls, CLK rises with every\
        input low, and the input rises again. Every edge is an ideal ramp whose 20 to 80% time is $slew ns, and\
        the edges are [format %.0f [expr {[edge_gap $timing] * 1e9}]] ns apart. Delays are taken between the 50% points:"
    lappend out ""
    lappend out "- CLK to Y rise, from CLK rising with the input already high,"
    lappend out "- input to Y rise, from the input rising with CLK already high,"
    lappend out "- CLK to Y fall, from CLK falling after that evaluation (the precharge),"
    lappend out "- kit rise and kit fall, from the input of the kit path rising and falling."
    lappend out ""
    lappend out "Y must stay below VDD/2 while CLK is low with the input high and while CLK is high with every input\
        low, or the run stops."
    lappend out ""
    set changes [lmap corner $corners {
        lassign [dict get $data steps $corner] label name change
        format "%.3f ps at %s (`%s`, input %s)" [expr {$change * 1e12}] $corner $name [string toupper $label]
    }]
    lappend out "The delays are simulated with a maximum time step of [picoseconds $maxStep] ps. Every case is run\
        again with half that step, and the largest change of any delay is [join $changes " and "].\
        A change above [picoseconds $stepTolerance] ps stops the run without a report."
    lappend out ""
    lappend out "Worst delay over the eight inputs, in ps, with the input that gave it:"
    lappend out ""
    lappend out "| Corner | CLK to Y rise | Input to Y rise | CLK to Y fall | Kit rise | Kit fall |"
    lappend out "| --- | ---: | ---: | ---: | ---: | ---: |"
    foreach corner $corners {
        set results [dict get $data delays $corner]
        set row "| $corner |"
        foreach name [delay_names] {
            lassign [worst $results [delay_labels] $name] pin value
            append row " [picoseconds $value] ([string toupper $pin]) |"
        }
        lappend out $row
    }
    set spreads [lmap corner $corners {
        set results [dict get $data delays $corner]
        tcl::mathfunc::max {*}[lmap name {clk_rise input_rise clk_fall} {spread $results [delay_labels] $name}]
    }]
    lappend out ""
    lappend out "The eight input devices are alike in the schematic, and the domino delays differ between inputs by\
        at most [picoseconds [tcl::mathfunc::max {*}$spreads]] ps."
    foreach corner $corners {
        set results [dict get $data delays $corner]
        lappend out ""
        lappend out "Delays at $corner, in ps:"
        lappend out ""
        lappend out "| Input | CLK to Y rise | Input to Y rise | CLK to Y fall | Kit rise | Kit fall |"
        lappend out "| --- | ---: | ---: | ---: | ---: | ---: |"
        foreach pin $pins {
            set row "| [string toupper $pin] |"
            foreach name [delay_names] {
                append row " [picoseconds [dict get $results $pin $name]] |"
            }
            lappend out $row
        }
    }

    set droop [dict get $data droop]
    set lagText [format %.0f [expr {[dict get $droopTiming lag] * 1e12}]]
    lappend out ""
    lappend out "## Charge sharing"
    lappend out ""
    lappend out "In this footed OR the only internal node is foot. The case below, at $noiseCorner, is this\
        bench's reading of the paper's charge sharing, and we claim no more for it. An evaluation with every\
        input low leaves foot at 0 V. CLK then falls, and all eight inputs rise together $lagText ps later,\
        so dyn shares its charge with foot and the input devices' source junctions while the precharge\
        device restores it. The figures are taken from the CLK edge to the end of a\
        [format %.0f [expr {[dict get $droopTiming precharge] * 1e9}]] ns precharge, and the droop is VDD\
        less the lowest V(dyn)."
    lappend out ""
    lappend out "The foot node reads [format %.1f [expr {[dict get $droop foot] * 1e3}]] mV when CLK falls.\
        Above [format %.0f [expr {$footLimit * 1e3}]] mV the case does not stand and the run stops."
    lappend out ""
    lappend out "| Lowest V(dyn) (V) | Droop (mV) | Highest V(Y) (mV) |"
    lappend out "| ---: | ---: | ---: |"
    lappend out "| [volts [dict get $droop dyn_low]] | [format %.1f [expr {[dict get $droop droop] * 1e3}]] |\
        [format %.1f [expr {[dict get $droop y_high] * 1e3}]] |"

    lappend out ""
    lappend out "## Run"
    lappend out ""
    lappend out "Every figure above comes from `make sizing` (`tclsh char/dft_sizing.tcl`) with\
        [dict get $data version]. That run holds the noise bisections with one ngspice session per step,\
        the delays at both corners at the full and at half the time step, and the charge-sharing case.\
        Every session runs on one thread in a run folder of its own under [relative $run], where its\
        script and log are kept."
    return [join $out \n]\n
}

# MAIN

proc dftsizing::main {arguments} {
    variable script
    variable netlist
    variable run
    variable report
    variable keeperWidth
    variable parallel
    variable noiseCorner

    lassign $arguments mode name
    if {$mode eq "job"} {
        job $name
        return 0
    }
    if {$mode ne ""} {
        error "usage: dft_sizing.tcl \[job NAME\]"
    }

    set started [clock milliseconds]
    if {![file isfile $netlist]} {
        error "netlist not found: $netlist (make it with: make [file join build sch [file tail $netlist]])"
    }
    set devices [devices [ngspice::read_file $netlist netlist]]
    set keeper [device $devices keeper]
    device $devices input_a
    check_width $keeper $keeperWidth
    set mobilities [mobilities [model_file]]

    file delete -force $run
    file mkdir $run
    set times [ngspice::run_jobs [job_list] $parallel [list [info nameofexecutable] $script job]]
    set data [assemble $devices $mobilities]
    check_keeper $keeper $keeperWidth [dict get $data chosen]
    ngspice::write_file $report [report_text $data]

    set chosen [dict get $data chosen]
    puts "dft_sizing: keeper L $chosen um chosen, K [ratio_text [dict get $data ratios $chosen]],\
        all-eight level [volts [dict get $data noise $noiseCorner [token $chosen] all]] V against the kit's\
        [volts [dict get $data noise $noiseCorner kit all]] V at $noiseCorner"
    dict for {job seconds} $times {
        puts "dft_sizing: job $job [format %.1f $seconds] s"
    }
    puts "dft_sizing: wrote $report in [format %.0f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {dftsizing::main $argv} status]} {
        puts stderr "dft_sizing: $status"
        exit 2
    }
    exit $status
}

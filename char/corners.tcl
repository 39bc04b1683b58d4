# Sign-off corners of the library, as the locked limits name them:
# name, MOS model section, supply in V, temperature in C.
namespace eval corners {
    variable signoff {
        typ_1p20V_25C   tt 1.20 25
        slow_1p08V_125C ss 1.08 125
    }
}

proc corners::names {} {
    variable signoff
    set names {}
    foreach {name process vdd temp} $signoff {
        lappend names $name
    }
    return $names
}

proc corners::get {name} {
    variable signoff
    foreach {corner process vdd temp} $signoff {
        if {$corner eq $name} {
            return [dict create name $name process $process vdd $vdd temp $temp]
        }
    }
    error "unknown corner $name"
}

# Model section, temperature and supply of a corner, followed by the
# netlists to include, as a header that a bench includes.
proc corners::header {name netlists {mismatch 0}} {
    set corner [get $name]
    set section mos_[dict get $corner process]
    if {$mismatch} {
        append section _mismatch
    }
    set lines [list ".lib cornerMOSlv.lib $section" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"]
    foreach netlist $netlists {
        if {![file isfile $netlist]} {
            error "netlist not found: $netlist"
        }
        lappend lines ".include [file normalize $netlist]"
    }
    return [join $lines \n]\n
}

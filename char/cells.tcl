package require Tcl 8.6

# Cells that the characteriser knows: the Liberty function of output Y, the
# footprint, the clock pin of a clocked cell, and the kit path that sets
# max_capacitance, as a subcircuit body with the cell's own ports. A kit
# path without the cell's clock has a function of its own.
namespace eval cells {
    variable table {
        UNSTAK_NAND8_STK_X1 {
            function {!(A&B&C&D&E&F&G&H)}
            footprint nand8
            reference {
                {Xlow nand_low A B C D VDD VSS sg13g2_nand4_1}
                {Xhigh nand_high E F G H VDD VSS sg13g2_nand4_1}
                {Xor Y nand_low nand_high VDD VSS sg13g2_or2_1}
            }
            about "two sg13g2_nand4_1 into sg13g2_or2_1"
        }
        UNSTAK_OR8_DFT_X1 {
            function {CLK&(A|B|C|D|E|F|G|H)}
            footprint or8_domino
            clock CLK
            reference {
                {Xlow nor_low A B C D VDD VSS sg13g2_nor4_1}
                {Xhigh nor_high E F G H VDD VSS sg13g2_nor4_1}
                {Xnand Y nor_low nor_high VDD VSS sg13g2_nand2_1}
            }
            reference_function {A|B|C|D|E|F|G|H}
            about "two sg13g2_nor4_1 into sg13g2_nand2_1"
        }
    }
    variable output Y
    variable supplies {VDD VSS}
}

proc cells::names {} {
    variable table
    dict keys $table
}

proc cells::get {cell key} {
    variable table
    if {![dict exists $table $cell]} {
        error "no characterisation entry for cell $cell"
    }
    dict get $table $cell $key
}

# Clock pin of a clocked cell, or nothing for a combinational one.
proc cells::clock {cell} {
    variable table
    cells::get $cell function
    if {![dict exists $table $cell clock]} {
        return {}
    }
    dict get $table $cell clock
}

# FUNCTIONS

# Pin names of a Liberty function in the order they first appear.
proc cells::function_pins {function} {
    if {![regexp {^[A-Za-z0-9_!&|*+^() ]+$} $function]} {
        error "cannot read function: $function"
    }
    set pins {}
    foreach pin [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
        if {$pin ni $pins} {
            lappend pins $pin
        }
    }
    return $pins
}

# Value, 0 or 1, of a Liberty function for a dict from pin to 0 or 1.
proc cells::evaluate {function values} {
    foreach pin [function_pins $function] {
        if {![dict exists $values $pin]} {
            error "no value for pin $pin of $function"
        }
    }
    set expression [string map {& && * && | || + ||} $function]
    regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {[dict get $values &]} expression
    if {[catch {expr "!!($expression)"} value]} {
        error "cannot read function: $function"
    }
    return $value
}

# Every assignment of the other inputs under which pin decides the output,
# as a list of dicts from pin to 0 or 1.
proc cells::side_states {function inputs pin} {
    set others [lsearch -all -inline -not -exact $inputs $pin]
    if {[llength $others] == [llength $inputs]} {
        error "pin $pin is not an input of the function"
    }
    set states {}
    for {set code 0} {$code < (1 << [llength $others])} {incr code} {
        set state {}
        set bit [llength $others]
        foreach other $others {
            incr bit -1
            dict set state $other [expr {($code >> $bit) & 1}]
        }
        set low [evaluate $function [dict merge $state [list $pin 0]]]
        set high [evaluate $function [dict merge $state [list $pin 1]]]
        if {$low != $high} {
            lappend states $state
        }
    }
    if {$states eq ""} {
        error "pin $pin never changes the output of $function"
    }
    return $states
}

# negative_unate or positive_unate. The characteriser drives one input edge
# to one output edge, so an arc that is neither fails.
proc cells::sense {function inputs pin} {
    set senses {}
    foreach state [side_states $function $inputs $pin] {
        set high [evaluate $function [dict merge $state [list $pin 1]]]
        set sense [expr {$high ? "positive_unate" : "negative_unate"}]
        if {$sense ni $senses} {
            lappend senses $sense
        }
    }
    if {[llength $senses] != 1} {
        error "pin $pin is not unate in $function"
    }
    lindex $senses 0
}

# Output edge that follows a rising and then a falling input.
proc cells::output_edges {sense} {
    switch -- $sense {
        negative_unate {return {fall rise}}
        positive_unate {return {rise fall}}
    }
    error "unknown timing sense: $sense"
}

# Liberty when string of a side state, such as A&!B.
proc cells::when {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    join $terms &
}

# At most limit of the side states, for a pin that decides the output under
# too many to simulate: every state with the fewest inputs high, then the
# first state in counting order of each other number of inputs high.
proc cells::sample_states {states limit} {
    if {[llength $states] <= $limit} {
        return $states
    }
    set byCount {}
    foreach state $states {
        dict lappend byCount [tcl::mathop::+ {*}[dict values $state]] $state
    }
    set counts [lsort -integer [dict keys $byCount]]
    set sample [dict get $byCount [lindex $counts 0]]
    foreach count [lrange $counts 1 end] {
        lappend sample [lindex [dict get $byCount $count] 0]
    }
    if {[llength $sample] > $limit} {
        error "a sample of the side states holds [llength $sample] states, more than $limit"
    }
    return $sample
}

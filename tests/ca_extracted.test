package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

namespace eval caExtractedTest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable work [file join $root build tests ca_extracted]
}

source [file join $caExtractedTest::root char ca_extracted.tcl]

file delete -force $caExtractedTest::work
file mkdir $caExtractedTest::work

# HELPERS

proc caExtractedTest::read_case {name} {
    variable cases
    ngspice::read_file [file join $cases $name] "test case"
}

proc caExtractedTest::flat {} {
    read_case ca_extracted_flat.spice
}

proc caExtractedTest::plan {} {
    read_case ca_extracted_flat.plan
}

proc caExtractedTest::line_of {text name} {
    foreach line [split $text \n] {
        if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $name]} {
            return $line
        }
    }
    return {}
}

# capacitor names whose value the prepared text multiplies by parameter
proc caExtractedTest::scaled_by {text parameter} {
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^(C\S+) \S+ \S+ \{.*\*(\w+)\}$} $line -> name found] && $found eq $parameter} {
            lappend names $name
        }
    }
    lsort -dictionary $names
}

proc caExtractedTest::prepared_path {name {added {}}} {
    variable work
    set path [file join $work $name.spice]
    ngspice::write_file $path [caext::prepare [flat] [plan] $added]
    return $path
}

# log of a decision session with the given Y levels
proc caExtractedTest::decision_log {high low} {
    join [list "decide case all_high" "y_read = $high" "decide case a_low" "y_read = $low" "decide end"] \n
}

# FLATTENING

test ca_extracted-1.1 {the flattener names nets by instance path and writes every capacitor in farads with its m} -body {
    netlist::flat_text [caExtractedTest::read_case ca_extracted_two_level.spice] top
} -result {* top, flattened from its schematic netlist
.subckt top OUT IN VDD VSS
X0 xmid_INNER IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X1 xmid_xleaf_1_LOCAL IN 0 VSS sg13_lv_pmos w=1u l=0.13u ng=1 m=1
X2 MIDNET xmid_INNER VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X3 xmid_xleaf_2_LOCAL xmid_INNER 0 VSS sg13_lv_pmos w=1u l=0.13u ng=1 m=1
X4 OUT MIDNET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Cw0 IN xmid_xleaf_1_LOCAL 1.5e-15
Cw1 xmid_INNER xmid_xleaf_2_LOCAL 1.5e-15
Cw2 xmid_INNER VDD 5e-16
Cw3 OUT 0 4e-15
.ends top
}

test ca_extracted-1.2 {an instance with fewer nets than its subcircuit has ports fails} -body {
    netlist::flat_text [string map {"xleaf_2 INNER Z VSS leaf" "xleaf_2 INNER Z leaf"} \
        [caExtractedTest::read_case ca_extracted_two_level.spice]] top
} -returnCodes error -result {xleaf_2 connects 2 nets to the 3 ports of leaf}

test ca_extracted-1.3 {an element that the flattener does not know fails} -body {
    netlist::flat_text [string map {"Cmid INNER VDD 0.5f" "Rmid INNER VDD 1k"} \
        [caExtractedTest::read_case ca_extracted_two_level.spice]] top
} -returnCodes error -result {cannot flatten element of mid: Rmid INNER VDD 1k}

test ca_extracted-1.4 {a capacitor without a value fails} -body {
    netlist::flat_text [string map {"Cmid INNER VDD 0.5f" "Cmid INNER VDD m=2"} \
        [caExtractedTest::read_case ca_extracted_two_level.spice]] top
} -returnCodes error -result {capacitor Cmid has no value}

test ca_extracted-1.5 {a missing top cell fails} -body {
    netlist::flat_text [caExtractedTest::read_case ca_extracted_two_level.spice] nothere
} -returnCodes error -result {subcircuit nothere not found in the netlist}

# IDENTIFICATION

test ca_extracted-2.1 {CL, CR, the combs, the other couplings of CL and CR and every finger of the latch inputs} -body {
    caext::identify [caExtractedTest::flat] [caExtractedTest::plan]
} -result {cl xcore_CL cr xcore_CR combs {Cw0 Cw1 Cw3 Cw2} wires {Cw4 Cw5 Cw6 Cw7 Cw10} cl_inputs {X3 X4 X5} cr_inputs X6}

test ca_extracted-2.2 {a netlist without CL fails} -body {
    caext::identify [caExtractedTest::read_case ca_extracted_no_cl.spice] [caExtractedTest::plan]
} -returnCodes error -result {net xcore_CL is missing from the netlist}

test ca_extracted-2.3 {a netlist whose only devices on CL are an NMOS gate and a PMOS drain has no input on CL} -body {
    caext::identify [caExtractedTest::read_case ca_extracted_no_input.spice] [caExtractedTest::plan]
} -returnCodes error -result {no PMOS has its gate on xcore_CL, so the latch's input on xcore_CL is missing}

test ca_extracted-2.4 {a plan pair without a capacitor fails} -body {
    caext::identify [caExtractedTest::flat] [caExtractedTest::read_case ca_extracted_missing_pair.plan]
} -returnCodes error -result {no capacitor joins xcore_xbranch_b_PLATE and xcore_CL, the nets of comb xcore.xbranch_b.Ccomb}

test ca_extracted-2.5 {a capacitor line without its second net fails} -body {
    caext::identify [caExtractedTest::read_case ca_extracted_garbled_cap.spice] [caExtractedTest::plan]
} -returnCodes error -result {cannot parse capacitor line: Cw4 xcore_CL 1.2e-17}

test ca_extracted-2.6 {a plan line with an unclosed brace fails} -body {
    caext::identify [caExtractedTest::flat] [caExtractedTest::read_case ca_extracted_garbled.plan]
} -returnCodes error \
    -result "cannot parse plan line 5: comb xcore.Chigh_dummy xcore_HIGH_PLATE VSS 0.3 \{bbox \{3.28 0.00 3.69 0.90\}"

test ca_extracted-2.7 {a capacitor value that is no number fails} -body {
    caext::identify [string map {"Cw5 RST xcore_CL 4e-18" "Cw5 RST xcore_CL 4e-18x"} [caExtractedTest::flat]] \
        [caExtractedTest::plan]
} -returnCodes error -result {cannot parse the value of capacitor Cw5: 4e-18x}

test ca_extracted-2.8 {two capacitors on the nets of one comb make it ambiguous} -body {
    caext::identify [string map {".ends" "Cw11 xcore_cl xcore_xbranch_a_plate 1e-18\n.ends"} [caExtractedTest::flat]] \
        [caExtractedTest::plan]
} -returnCodes error -result {2 capacitors join xcore_xbranch_a_PLATE and xcore_CL, so comb xcore.xbranch_a.Ccomb is ambiguous}

test ca_extracted-2.9 {two plan lines on the same nets fail} -body {
    caext::identify [caExtractedTest::flat] \
        "[caExtractedTest::plan]comb xcore.Cextra xcore_CL xcore_xbranch_a_PLATE 0.1 {}\n"
} -returnCodes error -result {combs xcore.xbranch_a.Ccomb and xcore.Cextra of the plan join the same nets, xcore_cl and xcore_xbranch_a_plate}

test ca_extracted-2.10 {a plan line with a designed value that is no number fails} -body {
    caext::identify [caExtractedTest::flat] [string map {"VSS 0.3" "VSS 0.3f"} [caExtractedTest::plan]]
} -returnCodes error -result {cannot parse the designed value of comb xcore.Chigh_dummy on plan line 5: 0.3f}

test ca_extracted-2.11 {a plan of comments only fails} -body {
    caext::identify [caExtractedTest::flat] "# comb CAPACITOR BOTTOM_NET TOP_NET DESIGNED_FF PLAN\n\n"
} -returnCodes error -result {the plan holds no comb}

test ca_extracted-2.12 {a plan without a comb on CR fails} -body {
    caext::identify [caExtractedTest::flat] [lindex [split [caExtractedTest::plan] \n] 1]
} -returnCodes error -result {the plan has no comb on xcore_CR}

test ca_extracted-2.13 {ports in another order fail} -body {
    caext::identify [string map {"Y CLK A B" "CLK Y A B"} [caExtractedTest::flat]] [caExtractedTest::plan]
} -returnCodes error -result {the ports of UNSTAK_NAND8_CA_X1 are CLK Y A B C D E F G H VDD VSS, not Y CLK A B C D E F G H VDD VSS}

test ca_extracted-2.14 {a hierarchical netlist is not flat} -body {
    caext::identify [caExtractedTest::read_case ca_extracted_two_level.spice] [caExtractedTest::plan]
} -returnCodes error -result {the netlist holds more than one subcircuit, so it is not flat}

test ca_extracted-2.15 {a control line inside the cell fails} -body {
    caext::identify [string map {".ends" ".param extra=1\n.ends"} [caExtractedTest::flat]] [caExtractedTest::plan]
} -returnCodes error -result {unexpected control line in the netlist: .param extra=1}

test ca_extracted-2.16 {a transistor with three nodes fails} -body {
    caext::identify [string map {"X6 xcore_XR xcore_CR xcore_TAIL VDD" "X6 xcore_XR xcore_CR xcore_TAIL"} \
        [caExtractedTest::flat]] [caExtractedTest::plan]
} -returnCodes error -result {transistor X6 has 3 nodes, not 4}

test ca_extracted-2.17 {the plan of the flattened schematic holds its eight combs on CL, nine on CR and the dummy} -body {
    set tops {}
    foreach comb [caext::read_plan [caExtractedTest::read_case ca_extracted_schematic.plan]] {
        dict incr tops [dict get $comb top]
    }
    return $tops
} -result {xcore_CL 8 xcore_CR 9 VDD 1}

# NETLIST COPY

test ca_extracted-3.1 {prepare scales exactly the combs by kcomb and exactly the other couplings of CL and CR by kwire} -body {
    set text [caext::prepare [caExtractedTest::flat] [caExtractedTest::plan]]
    list [caExtractedTest::scaled_by $text kcomb] [caExtractedTest::scaled_by $text kwire] \
        [caExtractedTest::line_of $text Cw0] [caExtractedTest::line_of $text Cw7] \
        [caExtractedTest::line_of $text Cw8] [caExtractedTest::line_of $text Cw9]
} -result {{Cw0 Cw1 Cw2 Cw3} {Cw4 Cw5 Cw6 Cw7 Cw10} {Cw0 xcore_xbranch_a_PLATE xcore_CL {9.1e-16*kcomb}} {Cw7 xcore_cr EV {3e-18*kwire}} {Cw8 EV VSS 5e-17} {Cw9 xcore_xbranch_a_PLATE VSS 1e-17}}

test ca_extracted-3.2 {every other line of the netlist is kept as it was} -body {
    set original [split [caExtractedTest::flat] \n]
    set prepared [split [caext::prepare [caExtractedTest::flat] [caExtractedTest::plan]] \n]
    set changed {X3 X4 X5 Cw0 Cw1 Cw2 Cw3 Cw4 Cw5 Cw6 Cw7 Cw10 + Vin_cl_vt}
    set kept {}
    foreach lines [list $original $prepared] {
        lappend kept [lmap line $lines {
            if {[lindex [regexp -all -inline {\S+} $line] 0] in $changed} continue
            set line
        }]
    }
    expr {[lindex $kept 0] eq [lindex $kept 1] && [llength [lindex $kept 0]] == 14}
} -result 1

test ca_extracted-3.3 {every finger on CL goes behind one gate source drawn as the budget draws it, and nothing else moves} -body {
    set text [caext::prepare [caExtractedTest::flat] [caExtractedTest::plan]]
    lassign [cabudget::gate_step_lines [caExtractedTest::line_of [caExtractedTest::flat] X3] in_cl_vt "{in_cl_vt}"] \
        - sourceLine
    list [caExtractedTest::line_of $text X3] [caExtractedTest::line_of $text X4] \
        [caExtractedTest::line_of $text X5] [expr {[caExtractedTest::line_of $text Vin_cl_vt] eq $sourceLine}] \
        [caExtractedTest::line_of $text Vin_cl_vt] \
        [expr {[caExtractedTest::line_of $text X6] eq [caExtractedTest::line_of [caExtractedTest::flat] X6]}] \
        [expr {[caExtractedTest::line_of $text X8] eq [caExtractedTest::line_of [caExtractedTest::flat] X8]}] \
        [expr {[caExtractedTest::line_of $text X9] eq [caExtractedTest::line_of [caExtractedTest::flat] X9]}]
} -result {{X3 xcore_XL xcore_CL_in_cl_vt xcore_TAIL VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.26u} {X4 xcore_TAIL xcore_cl_in_cl_vt xcore_XL VDD sg13_lv_pmos w=1u l=0.26u} {X5 xcore_XL XCORE_CL_in_cl_vt xcore_TAIL VDD sg13_lv_pmos w=1u l=0.26u} 1 {Vin_cl_vt xcore_CL xcore_CL_in_cl_vt {in_cl_vt}} 1 1 1}

test ca_extracted-3.4 {added capacitors go from CL or CR to their nets, valued by their parameters, inside the cell} -body {
    set text [caext::prepare [caExtractedTest::flat] [caExtractedTest::plan] {{c_vss cl vss} {c_rst cr RST} {c_ground cl 0}}]
    lrange [split $text \n] end-6 end-1
} -result {{Rfloat0 untied_substrate 0 1e15} {Vin_cl_vt xcore_CL xcore_CL_in_cl_vt {in_cl_vt}} {Cadded_c_vss xcore_CL vss {c_vss}} {Cadded_c_rst xcore_CR RST {c_rst}} {Cadded_c_ground xcore_CL 0 {c_ground}} {.ends UNSTAK_NAND8_CA_X1}}

test ca_extracted-3.5 {an added capacitor on a side other than cl or cr fails} -body {
    caext::prepare [caExtractedTest::flat] [caExtractedTest::plan] {{c_vss out VSS}}
} -returnCodes error -result {added capacitor c_vss has side out, not cl or cr}

test ca_extracted-3.6 {an added capacitor to a net that the netlist lacks fails} -body {
    caext::prepare [caExtractedTest::flat] [caExtractedTest::plan] {{c_vss cl VSSX}}
} -returnCodes error -result {added capacitor c_vss goes to VSSX, which is not a net of the netlist}

test ca_extracted-3.7 {an added capacitor named as a deck parameter fails} -body {
    list [catch {caext::prepare [caExtractedTest::flat] [caExtractedTest::plan] {{kwire cl VSS}}} one] $one \
        [catch {caext::prepare [caExtractedTest::flat] [caExtractedTest::plan] {{Period cl VSS}}} two] $two
} -result {1 {added capacitor parameter kwire is already a deck parameter} 1 {added capacitor parameter Period is already a deck parameter}}

test ca_extracted-3.8 {one parameter for two added capacitors fails} -body {
    caext::prepare [caExtractedTest::flat] [caExtractedTest::plan] {{c_vss cl VSS} {C_VSS cr VSS}}
} -returnCodes error -result {added capacitor parameter C_VSS appears twice}

test ca_extracted-3.9 {an added capacitor from CL to CL fails} -body {
    caext::prepare [caExtractedTest::flat] [caExtractedTest::plan] {{c_self cl xcore_cl}}
} -returnCodes error -result {added capacitor c_self has both ends on xcore_cl}

test ca_extracted-3.10 {a gate source net that the netlist already holds fails} -body {
    caext::prepare [string map {".ends" "Cw11 xcore_CL_in_cl_vt VSS 1e-18\n.ends"} [caExtractedTest::flat]] \
        [caExtractedTest::plan]
} -returnCodes error -result {net xcore_CL_in_cl_vt of the gate source is already a net of the netlist}

# SESSIONS

test ca_extracted-4.1 {the deck copy keeps the cell's part, its charge tolerance and its analysis} -body {
    set deck [caext::cell_deck]
    list [regexp -nocase {ca8_core} $deck] [regexp -line {^Xcell y clk a b c d e f g h vdd 0 UNSTAK_NAND8_CA_X1$} $deck] \
        [regexp -line {^\.options chgtol=1e-18$} $deck] [regexp -line {^\.tran } $deck] [regexp {part == [13]} $deck]
} -result {0 1 1 1 0}

test ca_extracted-4.2 {the corner include gives every parameter a default, added capacitors zero, and takes the given values} -body {
    set path [caExtractedTest::prepared_path include {{c_vss cl VSS} {c_rst cl RST}}]
    list [lindex [split [caext::corner_include typ_1p20V_25C $path {}] \n] end-1] \
        [lindex [split [caext::corner_include slow_1p08V_125C $path {kcomb 0.38 c_rst 1e-16 in_cl_vt 0.002}] \n] end-1]
} -result {{.param kcomb=1 kwire=1 in_cl_vt=0 c_vss=0 c_rst=0} {.param kcomb=0.38 kwire=1 in_cl_vt=0.002 c_vss=0 c_rst=1e-16}}

test ca_extracted-4.3 {a parameter that the netlist does not use fails} -body {
    caext::corner_include typ_1p20V_25C [caExtractedTest::prepared_path unused {{c_vss cl VSS}}] {c_vs 1e-16}
} -returnCodes error -match glob -result {parameter c_vs is not used by *unused.spice}

test ca_extracted-4.4 {a netlist that was not prepared fails} -body {
    set path [file join $caExtractedTest::work raw.spice]
    ngspice::write_file $path [caExtractedTest::flat]
    caext::corner_include typ_1p20V_25C $path {}
} -returnCodes error -match glob -result {*raw.spice has no gate source in_cl_vt, so it is no prepared netlist}

test ca_extracted-4.5 {a parameter that is no number fails, and the margins refuse to be given the offset they search} -body {
    list [catch {caext::check_parameters {kcomb 0.4x} {}} one] $one \
        [catch {caext::effective_margins [file join $caExtractedTest::work none] typ_1p20V_25C none.spice \
            {in_cl_vt 0.001}} two] $two
} -result {1 {parameter kcomb is not a number: 0.4x} 1 {parameter in_cl_vt is set by the search itself}}

test ca_extracted-4.6 {a session runs one thread and sources the deck copy in its own folder} -body {
    set script [caext::session_script /tmp/run [cabudget::deck_lines 2.3e-9 0]]
    set lines [split $script \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines end]
} -result {{set num_threads=1} {source /tmp/run/ca_mc_cell.sp} quit}

test ca_extracted-4.7 {each decision runs as a step of the bisection runs it, to the same read of Y} -body {
    set bisection [lsearch -all -inline -regexp [cabudget::cell_offset_lines 2.3e-9 1.2] {^(tran|alterparam (cycles|held)|option)}]
    set decision [lsearch -all -inline -regexp [caext::decision_lines 2.3e-9] {^(tran|alterparam (cycles|held)|option)}]
    list [expr {$bisection eq $decision}] [llength $decision]
} -result {1 8}

# LOGS

test ca_extracted-5.1 {effective margins from a log} -body {
    caext::margins_from_log [caExtractedTest::read_case ca_extracted_margins.txt]
} -result {e8 2.056640e-02 e7 -1.90429e-02}

test ca_extracted-5.2 {a bisection that ends at its bracket fails} -body {
    caext::margins_from_log [caExtractedTest::read_case ca_extracted_margins_bracket.txt]
} -returnCodes error -match glob -result {latch offset 79.98 mV lies at the end of the bracket*}

test ca_extracted-5.3 {a cell that reads all inputs high wrongly without offset fails} -body {
    caext::margins_from_log [caExtractedTest::read_case ca_extracted_margins_wrong.txt]
} -returnCodes error -result {the cell without offset reads wrongly: effective margins -3.12 and -19.04 mV}

test ca_extracted-5.4 {a margins log cut short fails} -body {
    caext::margins_from_log [caExtractedTest::read_case ca_extracted_margins_short.txt]
} -returnCodes error -result {ngspice log ends before the end of the session}

test ca_extracted-5.5 {all inputs high reads correctly just under 10% of vdd and not just over} -body {
    list [caext::decisions_from_log [caExtractedTest::decision_log 0.1199 1.2] 1.2] \
        [caext::decisions_from_log [caExtractedTest::decision_log 0.1201 1.2] 1.2]
} -result {{all_high 1 a_low 1} {all_high 0 a_low 1}}

test ca_extracted-5.6 {A low reads correctly just over 90% of vdd and not just under} -body {
    list [caext::decisions_from_log [caExtractedTest::decision_log 0.0 1.0801] 1.2] \
        [caext::decisions_from_log [caExtractedTest::decision_log 0.0 1.0799] 1.2]
} -result {{all_high 1 a_low 1} {all_high 1 a_low 0}}

test ca_extracted-5.7 {a decision log without A low fails} -body {
    caext::decisions_from_log "decide case all_high\ny_read = 0.0\ndecide end\n" 1.2
} -returnCodes error -result {case a_low is missing from the log}

test ca_extracted-5.8 {a garbled decision fails} -body {
    caext::decisions_from_log [caExtractedTest::decision_log 0.0 1.2V] 1.2
} -returnCodes error -result {cannot parse measurement line: y_read = 1.2V}

test ca_extracted-5.9 {the enable time from a log} -body {
    caext::enable_from_log [caExtractedTest::read_case ca_extracted_enable.txt]
} -result 2.346332e-09

test ca_extracted-5.10 {an enable that was not measured fails} -body {
    caext::enable_from_log [caExtractedTest::read_case ca_extracted_enable_failed.txt]
} -returnCodes error -result {measurement enable failed in case cell}

test ca_extracted-5.11 {an enable at the end of CLK high of the enable run fails} -body {
    caext::enable_from_log [string map {2.346332e-09 1.000000e-08} [caExtractedTest::read_case ca_extracted_enable.txt]]
} -returnCodes error -result {enable time 10 ns lies outside CLK high of the enable run}

# AGREEMENT

test ca_extracted-6.1 {a difference just inside the agreement passes, either margin and either side} -body {
    list [format %.5f [caext::agree {e8 0.02084 e7 -0.0190} {e8 0.0206 e7 -0.0190}]] \
        [format %.5f [caext::agree {e8 0.0206 e7 -0.0190} {e8 0.0206 e7 -0.01876}]]
} -result {0.00024 0.00024}

test ca_extracted-6.2 {a difference just past the agreement fails, either margin and either side} -body {
    list [catch {caext::agree {e8 0.02086 e7 -0.0190} {e8 0.0206 e7 -0.0190}} one] $one \
        [catch {caext::agree {e8 0.0206 e7 -0.0190} {e8 0.0206 e7 -0.01874}} two] $two
} -result {1 {the flattened and the hierarchical schematic differ by 0.26 mV, more than 0.25 mV} 1 {the flattened and the hierarchical schematic differ by 0.26 mV, more than 0.25 mV}}

test ca_extracted-6.3 {the larger of the two differences counts, in both orders} -body {
    list [format %.5f [caext::agree {e8 0.0207 e7 -0.0192} {e8 0.0206 e7 -0.0190}]] \
        [format %.5f [caext::agree {e8 0.0208 e7 -0.0191} {e8 0.0206 e7 -0.0190}]]
} -result {0.00020 0.00020}

cleanupTests

UNSTAK_NAND8_CA_X1 Monte Carlo of the open-loop levels, the switching point and the function

* char/ca_budget.tcl writes corner.inc into the run folder. It holds the
* corner's model section (mos_tt_mismatch for the Monte Carlo), temperature,
* vdd, the netlist (as drawn, or a copy whose comb value is the parameter
* ccomb) and sense_copy, the sense and restore inverters rebuilt from the
* sizes parsed out of that netlist.
.include corner.inc

* Cycle k, from 1, is a reset of length period-high followed by CLK high.
* All inputs are high in cycle 1; input number n is low in cycle n+1. The
* input numbered held also falls one cycle early, so that it is low through
* the evaluation before its own. The open-loop core gets an ideal evaluate
* pulse of width tp in every cycle; the cell makes its own.
.param tp=3n period=5.2n high=4n edge=20p
.param vsw0=0.42 span=40m held=0
.param low={period-high}

* part 1 is the open-loop core with the sense copy, part 2 the cell. A
* sample runs them one after the other, each for its own number of cycles
* and maximum step, because the core is needed for two cycles only. The
* session sets reltol for each part with the option command, because an
* .options line takes effect whether or not its .if holds. The cell keeps
* the default: at 1e-4 it moved C8 and C7 by under 3 aF at twice the time.
.param part=2 cycles=9 step=200p

Vsupply vdd 0 {vdd}

* CLOCK
Vclk clk 0 PULSE(0 {vdd} {low-edge/2} {edge} {edge} {high-edge} {period})
Vclk_bar clk_bar 0 PULSE({vdd} 0 {low-edge/2} {edge} {edge} {high-edge} {period})
Vev ev 0 PULSE(0 {vdd} {low-edge/2} {edge} {edge} {tp-edge} {period})

* INPUTS
.subckt stimulus out number=0
.param fall={number*period+low/2-edge/2}
.param early={number == held ? fall-period : fall}
Vout out 0 PWL(0 {vdd} {early} {vdd} {early+edge} 0 {fall+period} 0 {fall+period+edge} {vdd})
.ends

Xa a stimulus number=1
Xb b stimulus number=2
Xc c stimulus number=3
Xd d stimulus number=4
Xe e stimulus number=5
Xf f stimulus number=6
Xg g stimulus number=7
Xh h stimulus number=8

.if (part == 1)

* OPEN-LOOP LEVELS
* SENSE held at vdd; the same instance gives V8 in cycle 1 and V7 in cycle 2.
Xopen a b c d e f g h ev clk_bar clk y_open vdd 0 ca8_core
Vforce xopen.sense 0 {vdd}

* SWITCHING POINT
* A copy of the sense stage rather than a third core: it holds the same
* devices without the 29 idle branch devices of a core.
Vcl cl 0 {vsw0}
Xsense cl restore vdd 0 sense_copy

.save v(xopen.cl) v(restore)
.dc Vcl {vsw0-span} {vsw0+span} 1m
.endif

.if (part == 2)

* FUNCTION
Xcell y clk a b c d e f g h vdd 0 UNSTAK_NAND8_CA_X1
Cload y 0 5f

.save v(y)
.endif

* Coupling charges of a femtofarad at millivolts lie far below ngspice's
* default charge tolerance of 1e-14 C.
.options chgtol=1e-18

.tran {step} {cycles*period} 0 {step}

.end

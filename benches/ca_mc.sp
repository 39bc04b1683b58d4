UNSTAK_NAND8_CA_X1 Monte Carlo of the levels on CL and CR, the latch offset and the function

* char/ca_budget.tcl writes corner.inc into the run folder. It holds the
* corner's model section (mos_tt_mismatch for the Monte Carlo), temperature,
* vdd, kcomb and the netlist, every capacitor times kcomb.
.include corner.inc

* Cycle k, from 1, is a reset of length period-high followed by CLK high.
* All inputs are high in cycle 1; input number n is low in cycle n+1. The
* input numbered held also falls one cycle early, so that it is low through
* the evaluation before its own. The open-loop core gets an ideal evaluate
* pulse for all of CLK high and its latch is enabled tp after CLK rises, as
* in the cell, which makes its own pulse.
.param tp=3n period=5.2n high=4n edge=20p held=0 vcm=0.6
.param low={period-high}

* Part 1 is the open-loop core, part 2 the cell and part 3 the latch of a
* core with CL and CR forced, which the session bisects. A sample runs them
* one after the other, each for its own number of cycles and maximum step.
* The session sets reltol for each part with the option command, because an
* .options line takes effect whether or not its .if holds.
.param part=2 cycles=9 step=200p

Vsupply vdd 0 {vdd}

* CLOCK
Vclk clk 0 PULSE(0 {vdd} {low-edge/2} {edge} {edge} {high-edge} {period})
Vclk_bar clk_bar 0 PULSE({vdd} 0 {low-edge/2} {edge} {edge} {high-edge} {period})
Vev ev 0 PULSE(0 {vdd} {low-edge/2} {edge} {edge} {high-edge} {period})
Vclkd clkd 0 PULSE(0 {vdd} {low+tp-edge/2} {edge} {edge} {high-tp-edge} {period})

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
* The same instance gives the all-high levels in cycle 1 and A low in cycle 2.
Xopen a b c d e f g h ev clk_bar clkd y_open vdd 0 ca8_core
.save v(xopen.cl) v(xopen.cr)
.endif

.if (part == 2)

* FUNCTION
Xcell y clk a b c d e f g h vdd 0 UNSTAK_NAND8_CA_X1
Cload y 0 5f
.save v(y)
.endif

.if (part == 3)

* LATCH OFFSET
Venable enable 0 PWL(0 0 {edge} 0 {2*edge} {vdd})
Xlatch 0 0 0 0 0 0 0 0 0 0 enable y_latch vdd 0 ca8_core
Vcr xlatch.cr 0 {vcm}
Vdiff xlatch.cl xlatch.cr 0
.save v(y_latch)
.endif

* Coupling charges of a femtofarad at millivolts lie far below ngspice's
* default charge tolerance of 1e-14 C.
.options chgtol=1e-18

.tran {step} {cycles*period} 0 {step}

.end

UNSTAK_NAND8_CA_X1 levels on CL and CR at the latch enable, and input offset of the latch

* char/ca_budget.tcl writes corner.inc into the run folder. It holds the
* corner's model section, temperature, vdd, kcomb, the step parameters of
* the netlist copy and the netlist itself, every capacitor times kcomb.
.include corner.inc

* Part 1 raises EV of two cores at start and enables their latches tp
* later, while EV is still high, as the cell does. Input A is the low input
* of Xone.
* Part 2 forces CR of a third core to vcm and CL to vdiff above it, and
* enables its latch at start; the session bisects vdiff.
.param part=1 tp=3n start=1n edge=20p vcm=0.6

Vsupply vdd 0 {vdd}
Vhigh high 0 {vdd}

.if (part == 1)

* LEVELS
Vev ev 0 PWL(0 0 {start-edge/2} 0 {start+edge/2} {vdd})
Vrst rst 0 PWL(0 {vdd} {start-edge/2} {vdd} {start+edge/2} 0)
Vclkd clkd 0 PWL(0 0 {start+tp-edge/2} 0 {start+tp+edge/2} {vdd})
Xall high high high high high high high high ev rst clkd y_all vdd 0 ca8_core
Xone 0 high high high high high high high ev rst clkd y_one vdd 0 ca8_core
.endif

.if (part == 2)

* LATCH OFFSET
Venable enable 0 PWL(0 0 {start-edge/2} 0 {start+edge/2} {vdd})
Xlatch 0 0 0 0 0 0 0 0 0 0 enable y vdd 0 ca8_core
Vcr xlatch.cr 0 {vcm}
Vdiff xlatch.cl xlatch.cr 0
.endif

* Coupling charges of a femtofarad at millivolts lie far below ngspice's
* default charge tolerance of 1e-14 C. At the default reltol the levels
* still move by about 1 mV with the maximum step.
.options chgtol=1e-18 reltol=1e-4

.tran 10p {start+tp+2*edge}

.end

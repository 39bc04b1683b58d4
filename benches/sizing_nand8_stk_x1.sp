UNSTAK_NAND8_STK_X1 against two sg13g2_nand4_1 into sg13g2_or2_1, typical corner

.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/sch/UNSTAK_NAND8_STK_X1.spice

.temp 25

* ramp is the 0 to 100% input transition. char/sizing.tcl sets it from the
* Liberty 20 to 80% slew with alterparam, and the default here is 0.0966 ns.
.param vdd=1.2 load=23.4f ramp={0.0966n/0.6}

* active selects the switching input, from 1 for A to 8 for H. The driver
* sets it and maxstep for every case.
.param active=1 lead=0.2n width=3n tail=2n maxstep=2p

.tran 1p {lead+2*ramp+width+tail} 0 {maxstep}

* STIMULUS
* .tran has no uic, so every case starts from the DC operating point with the
* active input low and the other seven high. The stack nodes above the active
* input then hold their steady-state charge, which a short low pulse would
* leave only partly built up. width must stay long enough for the stack to
* settle with every input high, so that the rising delay also starts from a
* steady state.
.subckt stimulus out number=0
.param initial={active == number ? 0 : vdd}
Vout out 0 PWL(0 {initial} {lead} {initial} {lead+ramp} {vdd} {lead+ramp+width} {vdd} {lead+2*ramp+width} {initial})
.ends

* SUPPLY
Vsupply vdd 0 {vdd}

* INPUTS
Xa a stimulus number=1
Xb b stimulus number=2
Xc c stimulus number=3
Xd d stimulus number=4
Xe e stimulus number=5
Xf f stimulus number=6
Xg g stimulus number=7
Xh h stimulus number=8

* TRIGGER
* A copy of the active input on a node of its own, so that the same
* measurements serve every case.
Xtrig trig stimulus number={active}

* UNSTAK CELL
Xunstak y_unstak a b c d e f g h vdd 0 UNSTAK_NAND8_STK_X1
Cunstak y_unstak 0 {load}

* KIT PATH
Xnand_low nand_low a b c d vdd 0 sg13g2_nand4_1
Xnand_high nand_high e f g h vdd 0 sg13g2_nand4_1
Xor y_kit nand_low nand_high vdd 0 sg13g2_or2_1
Ckit y_kit 0 {load}

.end

UNSTAK_NAND8_CA_X1 evaluation window and evaluate pulse

* char/ca_window.tcl writes corner.inc into the run folder. It holds the
* corner's model section, temperature, vdd and the schematic netlist.
.include corner.inc

* low is the inactive input, from 1 for A to 8 for H, or 0 for none.
* history 1 keeps that input high through the first evaluation and lets it
* fall during the reset, so that charge left in its branch would show.
* Plain CLK gating drives the accumulation core with ideal EV and RST, and
* holds its latch in reset with CLKD low, so that CL and CR are read as they
* accumulate. The cell proper makes its own evaluate pulse from CLK.
.param low=0 history=0 hold=40n maxstep=20p
.param first=0.5n reset=5.5n eval=10.5n edge=20p fall=8n

* STIMULUS
.subckt stimulus out number=0
.param held={low == number ? 0 : vdd}
.param before={low == number && history == 0 ? 0 : vdd}
Vout out 0 PWL(0 {before} {fall} {before} {fall+edge} {held})
.ends

Vsupply vdd 0 {vdd}
Vclock clk 0 PWL(0 0 {first} 0 {first+edge} {vdd} {reset} {vdd} {reset+edge} 0
+ {eval} 0 {eval+edge} {vdd} {eval+hold} {vdd} {eval+hold+edge} 0)
Vclock_bar clk_bar 0 PWL(0 {vdd} {first} {vdd} {first+edge} 0 {reset} 0 {reset+edge} {vdd}
+ {eval} {vdd} {eval+edge} 0 {eval+hold} 0 {eval+hold+edge} {vdd})

* INPUTS
Xa a stimulus number=1
Xb b stimulus number=2
Xc c stimulus number=3
Xd d stimulus number=4
Xe e stimulus number=5
Xf f stimulus number=6
Xg g stimulus number=7
Xh h stimulus number=8

* PLAIN CLK GATING
Xplain a b c d e f g h clk clk_bar 0 y_plain vdd 0 ca8_core
Cplain y_plain 0 5f

* CELL WITH ITS EVALUATE PULSE
Xcell y_cell clk a b c d e f g h vdd 0 UNSTAK_NAND8_CA_X1
Ccell y_cell 0 5f

* Tiny coupling charges need a charge tolerance far below ngspice's default.
.options chgtol=1e-18

.tran 10p {eval+hold} 0 {maxstep}

.end

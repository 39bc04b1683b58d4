UNSTAK_NAND8_CA_X1 decision against the scale of its combs

* The sign-based range of the designs set aside runs on this deck. The
* margins against k of the schematic and the extracted cell run on the
* Monte Carlo deck instead, through char/ca_extracted.tcl.
* char/ca_scale.tcl writes corner.inc into the run folder. It holds the
* corner's model section, temperature, vdd and a copy of the netlist in
* which every capacitor is multiplied by kcomb.
.include corner.inc

* low is the inactive input, from 1 for A to 8 for H, or 0 for none.
* history 1 keeps that input high through the first evaluation and lets it
* fall during the reset, as in the window bench.
.param kcomb=1 low=0 history=0 hold=10n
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

* INPUTS
Xa a stimulus number=1
Xb b stimulus number=2
Xc c stimulus number=3
Xd d stimulus number=4
Xe e stimulus number=5
Xf f stimulus number=6
Xg g stimulus number=7
Xh h stimulus number=8

* CELL WITH ITS EVALUATE PULSE
Xcell y clk a b c d e f g h vdd 0 UNSTAK_NAND8_CA_X1
Ccell y 0 5f

* Tiny coupling charges need a charge tolerance far below ngspice's default.
.options chgtol=1e-18

.end

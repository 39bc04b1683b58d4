UNSTAK_NAND8_CA_X1 leakage, node capacitance and step for the minimum frequency

* char/ca_fmin.tcl writes corner.inc into the run folder: the corner's model
* section, temperature, vdd and the schematic netlist.
.include corner.inc

* low is the inactive input, from 1 for A to 8 for H, or 0 for none.
* rhold ties CL to vhold for the leakage case and is open in the other
* cases.
.param low=0 rhold=1e15 vhold=0.5 inject=1u width=10p
.param start=1n edge=20p probe=30n stop=60n

* STIMULUS
.subckt level out number=0
Vout out 0 {low == number ? 0 : vdd}
.ends

Vsupply vdd 0 {vdd}
Vclock clk 0 PWL(0 0 {start} 0 {start+edge} {vdd})

Xa a level number=1
Xb b level number=2
Xc c level number=3
Xd d level number=4
Xe e level number=5
Xf f level number=6
Xg g level number=7
Xh h level number=8

* CELL
Xcell y clk a b c d e f g h vdd 0 UNSTAK_NAND8_CA_X1
Cload y 0 5f

* CL PROBES
Vhold hold 0 {vhold}
Rhold hold xcell.xcore.cl {rhold}
Iinject 0 xcell.xcore.cl PULSE(0 {inject} {probe} 1p 1p {width} 1)

.options chgtol=1e-18
.tran 10p {stop} 0 20p

.end

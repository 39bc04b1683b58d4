UNSTAK_OR8_DFT_X1 input noise level against the keeper

* char/dft_sizing.tcl writes corner.inc into the run folder. It holds the
* corner's model section, temperature, vdd and a copy of the schematic
* netlist with the keeper length under test.
.include corner.inc

* level is the DC input level. all 0 puts it on input A alone with the
* other inputs at 0 V, all 1 on all eight inputs. CLK is low for the
* precharge, then high for the evaluate phase.
.param level=0 all=0 load=23.4f ramp={0.0966n/0.6} precharge=1n evaluate=20n maxstep=20p

.tran 10p {precharge+ramp+evaluate} 0 {maxstep}

* SUPPLY AND CLOCK
Vsupply vdd 0 {vdd}
Vclock clk 0 PWL(0 0 {precharge} 0 {precharge+ramp} {vdd})

* INPUTS
Va a 0 {level}
Vb b 0 {all ? level : 0}
Vc c 0 {all ? level : 0}
Vd d 0 {all ? level : 0}
Ve e 0 {all ? level : 0}
Vf f 0 {all ? level : 0}
Vg g 0 {all ? level : 0}
Vh h 0 {all ? level : 0}

* DOMINO CELL
Xcell y clk a b c d e f g h vdd 0 UNSTAK_OR8_DFT_X1
Ccell y 0 {load}

.end

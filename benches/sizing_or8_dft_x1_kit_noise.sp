Two sg13g2_nor4_1 into sg13g2_nand2_1, input noise level

* char/dft_sizing.tcl writes corner.inc into the run folder. It holds the
* corner's model section, temperature, vdd and the kit cells.
.include corner.inc

* The same levels and the same run as the domino bench, so that both are
* judged over the same evaluate phase. The kit path has no clock.
.param level=0 all=0 load=23.4f ramp={0.0966n/0.6} precharge=1n evaluate=20n maxstep=20p

.tran 10p {precharge+ramp+evaluate} 0 {maxstep}

* SUPPLY
Vsupply vdd 0 {vdd}

* INPUTS
Va a 0 {level}
Vb b 0 {all ? level : 0}
Vc c 0 {all ? level : 0}
Vd d 0 {all ? level : 0}
Ve e 0 {all ? level : 0}
Vf f 0 {all ? level : 0}
Vg g 0 {all ? level : 0}
Vh h 0 {all ? level : 0}

* KIT PATH
Xnor_low nor_low a b c d vdd 0 sg13g2_nor4_1
Xnor_high nor_high e f g h vdd 0 sg13g2_nor4_1
Xnand y nor_low nor_high vdd 0 sg13g2_nand2_1
Ckit y 0 {load}

.end

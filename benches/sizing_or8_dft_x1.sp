UNSTAK_OR8_DFT_X1 against two sg13g2_nor4_1 into sg13g2_nand2_1, delays

* char/dft_sizing.tcl writes corner.inc into the run folder. It holds the
* corner's model section, temperature, vdd, the schematic netlist and the
* kit cells.
.include corner.inc

* ramp is the 0 to 100% time of every edge, set from the Liberty 20 to 80%
* slew. active selects the switching input, from 1 for A to 8 for H.
.param load=23.4f ramp={0.0966n/0.6} active=1 maxstep=2p

* Every edge of CLK and of the active input has an instant of its own. The
* kit path rises at in_rise and falls at in_fall, the cell rises at
* clk_rise, falls at clk_fall and rises again at late_rise, after CLK has
* risen at late_clk with every input low.
.param in_rise=1n clk_rise=3n clk_fall=5n in_fall=7n late_clk=9n late_rise=11n stop=13n

.tran 1p {stop} 0 {maxstep}

* SUPPLY AND CLOCK
Vsupply vdd 0 {vdd}
Vclock clk 0 PWL(0 0 {clk_rise} 0 {clk_rise+ramp} {vdd} {clk_fall} {vdd} {clk_fall+ramp} 0
+ {late_clk} 0 {late_clk+ramp} {vdd})

* INPUTS
* One PWL source drives the active input through a unit gain, and the other
* inputs sit at 0 V without a waveform of their own. Breakpoints of several
* sources at the same instant stopped a hand run with "Timestep too small".
Vstim stim 0 PWL(0 0 {in_rise} 0 {in_rise+ramp} {vdd} {in_fall} {vdd} {in_fall+ramp} 0
+ {late_rise} 0 {late_rise+ramp} {vdd})
Ea a 0 stim 0 {active == 1 ? 1 : 0}
Eb b 0 stim 0 {active == 2 ? 1 : 0}
Ec c 0 stim 0 {active == 3 ? 1 : 0}
Ed d 0 stim 0 {active == 4 ? 1 : 0}
Ee e 0 stim 0 {active == 5 ? 1 : 0}
Ef f 0 stim 0 {active == 6 ? 1 : 0}
Eg g 0 stim 0 {active == 7 ? 1 : 0}
Eh h 0 stim 0 {active == 8 ? 1 : 0}

* DOMINO CELL
Xcell y clk a b c d e f g h vdd 0 UNSTAK_OR8_DFT_X1
Ccell y 0 {load}

* KIT PATH
Xnor_low nor_low a b c d vdd 0 sg13g2_nor4_1
Xnor_high nor_high e f g h vdd 0 sg13g2_nor4_1
Xnand y_kit nor_low nor_high vdd 0 sg13g2_nand2_1
Ckit y_kit 0 {load}

.end

UNSTAK_OR8_DFT_X1 charge sharing at the start of the precharge

* char/dft_sizing.tcl writes corner.inc into the run folder. It holds the
* corner's model section, temperature, vdd and the schematic netlist.
.include corner.inc

* CLK is low for the first precharge and high for an evaluation with every
* input low, which leaves the foot node at 0 V. CLK falls at fall, and all
* eight inputs rise together lag later, before the precharge device has
* restored dyn. The run ends a precharge time after fall.
.param load=23.4f ramp={0.0966n/0.6} precharge=1n evaluate=2n lag=50p maxstep=5p
.param fall={precharge+ramp+evaluate}

.tran 1p {fall+precharge} 0 {maxstep}

* SUPPLY AND CLOCK
Vsupply vdd 0 {vdd}
Vclock clk 0 PWL(0 0 {precharge} 0 {precharge+ramp} {vdd} {fall} {vdd} {fall+ramp} 0)

* INPUTS
* One source drives all eight inputs, so that they rise exactly together.
Vinputs inputs 0 PWL(0 0 {fall+lag} 0 {fall+lag+ramp} {vdd})

* DOMINO CELL
Xcell y clk inputs inputs inputs inputs inputs inputs inputs inputs vdd 0 UNSTAK_OR8_DFT_X1
Ccell y 0 {load}

.end

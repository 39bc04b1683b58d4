UNSTAK_OR8_DFT_X1 leakage, capacitance and trip droop of the dynamic node

* char/dft_fmin.tcl writes bench.inc into the run folder. It includes the
* sign-off header of the corner and the netlist of the cell.
.include bench.inc

* held ties dyn to vdd through Rhold and keeps CLK high from the start, for
* the leakage and the trip sweep. With held=0, dyn is free, CLK rises at
* start and Idraw draws a short charge pulse out of dyn at probe.
.param held=0 draw=3u width=10p probe=3n
.param start=1n edge=50p

* STIMULUS
Vsupply vdd 0 {vdd}
Vclock clk 0 PWL(0 {held ? vdd : 0} {start} {held ? vdd : 0} {start+edge} {vdd})
Va a 0 0
Vb b 0 0
Vc c 0 0
Vd d 0 0
Ve e 0 0
Vf f 0 0
Vg g 0 0
Vh h 0 0

* CELL
Xdut y clk a b c d e f g h vdd 0 UNSTAK_OR8_DFT_X1
Cload y 0 5f

* DYN PROBES
Vhold hold 0 {vdd}
Rhold hold xdut.dyn {held ? 1 : 1e15}
Idraw xdut.dyn 0 PULSE(0 {draw} {probe} 1p 1p {width} 1)

.end

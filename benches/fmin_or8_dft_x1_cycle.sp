UNSTAK_OR8_DFT_X1 one precharge and one evaluate of half a period each

* char/dft_fmin.tcl writes bench.inc into the run folder. It includes the
* sign-off header of the corner and the netlist of the cell.
.include bench.inc

* high is the input held high in the evaluate, from 1 for A to 8 for H, or 0
* for none. Every run starts from the DC operating point of a fired evaluate
* (CLK and A high, Y high), so the precharge must pull Y down. CLK falls at
* fall and the inputs move to the vector hold later.
.param high=0 half=10u
.param fall=1n edge=50p hold=0.5n
.param rise={fall+half} stop={rise+half}

* The maximum step follows the half period. The PWL corners of CLK and the
* inputs stay breakpoints, so the edges are still resolved.
.param tmax={half/500}

* STIMULUS
.subckt drive out number=0
.param before={number == 1 ? vdd : 0} after={number == high ? vdd : 0}
Vout out 0 PWL(0 {before} {fall+hold} {before} {fall+hold+edge} {after})
.ends

Vsupply vdd 0 {vdd}
Vclock clk 0 PWL(0 {vdd} {fall} {vdd} {fall+edge} 0 {rise} 0 {rise+edge} {vdd})
Xa a drive number=1
Xb b drive number=2
Xc c drive number=3
Xd d drive number=4
Xe e drive number=5
Xf f drive number=6
Xg g drive number=7
Xh h drive number=8

* CELL
Xdut y clk a b c d e f g h vdd 0 UNSTAK_OR8_DFT_X1
Cload y 0 5f

* ANALYSIS
* The run goes one edge past stop, so that the readings at stop lie inside it.
.tran {edge/10} {stop+edge} 0 {tmax}
.meas tran max_step param='tmax'
.meas tran y_fired find v(y) at={fall}
.meas tran y_precharge find v(y) at={rise}
.meas tran y_evaluate find v(y) at={stop}
.meas tran y_peak max v(y) from={rise} to={stop}
.meas tran dyn_evaluate find v(xdut.dyn) at={stop}

.end

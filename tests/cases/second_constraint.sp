Second simulation of a setup and a pulse width of UNSTAK_OR8_DFT_X1, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2 ramp=0.161n offset=0 width=1n mode=0
.include @NETLIST@

* mode 0: A is high through the precharge and falls offset before CLK
* rises at 2 ns; Y must stay low. mode 1: A is high through a 2 ns
* evaluation and falls as CLK falls at 4 ns; CLK rises again width later,
* and Y must stay low in that evaluation.
.param afall={mode == 0 ? 2n - offset : 4n}
.param again={4n + width}
Vsupply vdd 0 {vdd}
Vclock clk 0 PWL(0 0 {2n - ramp/2} 0 {2n + ramp/2} {vdd} {4n - ramp/2} {vdd} {4n + ramp/2} 0
+ {again - ramp/2} 0 {again + ramp/2} {vdd})
Va a 0 PWL(0 {vdd} {afall - ramp/2} {vdd} {afall + ramp/2} 0)
Xdomino y clk a 0 0 0 0 0 0 0 vdd 0 UNSTAK_OR8_DFT_X1
Cload y 0 23.4f
.tran 1p 9n 0 2p
.end

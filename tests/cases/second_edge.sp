Second simulation of pin H of UNSTAK_NAND8_STK_X1 at the judged point, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include @NETLIST@

* H rises at 1 ns, falls at 6 ns and rises again at 11 ns, each over
* 0.161 ns, which is 0.0966 ns from 20 to 80%. The other inputs are high.
* VSS has a source of its own so that the charge into ground can be read.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vh h 0 PWL(0 0 1n 0 1.161n {vdd} 6n {vdd} 6.161n 0 11n 0 11.161n {vdd})
Vrest rest 0 {vdd}
X1 y rest rest rest rest rest rest rest h vdd vss UNSTAK_NAND8_STK_X1
C1 y 0 23.4f

.tran 1p 16n 0 2p
.end

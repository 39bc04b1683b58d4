Second simulation of the input capacitance of pin H of UNSTAK_NAND8_STK_X1, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include @NETLIST@

* A 5 uA source charges H from 0 V from 1 ns on. The 1G resistor only gives
* H a DC path for the operating point. Gate leakage of a few pA would lift H
* to several tenths of a volt through 1T, and 1G keeps it at millivolts.
Vdd vdd 0 {vdd}
Ih 0 h PWL(0 0 1n 0 1.001n 5u)
Rh h 0 1G
Vrest rest 0 {vdd}
X1 y rest rest rest rest rest rest rest h vdd 0 UNSTAK_NAND8_STK_X1
C1 y 0 23.4f

.tran 1p 4n 0 2p
.end

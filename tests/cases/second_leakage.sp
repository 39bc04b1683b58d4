Second simulation of the leakage of UNSTAK_NAND8_STK_X1 in two states, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include @NETLIST@

* Two copies on supplies of their own: every input high, and A low with the
* others high. The current is averaged once the transient has settled.
Vhigh vdd_high 0 {vdd}
Va_low vdd_a_low 0 {vdd}
Vrest rest 0 {vdd}
X1 y1 rest rest rest rest rest rest rest rest vdd_high 0 UNSTAK_NAND8_STK_X1
X2 y2 0 rest rest rest rest rest rest rest vdd_a_low 0 UNSTAK_NAND8_STK_X1

.tran 10p 20n
.end

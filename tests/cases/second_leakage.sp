Second simulation of the leakage of UNSTAK_NAND8_STK_X1 in two states, typical corner
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include @NETLIST@

* Two copies, each with its supply and its high inputs on sources of their
* own: every input high, and A low with the others high. The currents are
* averaged once the transient has settled.
Vhigh vdd_high 0 {vdd}
Vhigh_inputs inputs_high 0 {vdd}
Va_low vdd_a_low 0 {vdd}
Va_low_inputs inputs_a_low 0 {vdd}
X1 y1 inputs_high inputs_high inputs_high inputs_high inputs_high inputs_high inputs_high inputs_high
+ vdd_high 0 UNSTAK_NAND8_STK_X1
X2 y2 0 inputs_a_low inputs_a_low inputs_a_low inputs_a_low inputs_a_low inputs_a_low inputs_a_low
+ vdd_a_low 0 UNSTAK_NAND8_STK_X1

.tran 10p 20n
.end

* The inverting RC cell of char_rc.spice with its ports in another order.
.subckt UNSTAK_TEST_RC VDD VSS A Y
Bup VDD Y I = max(V(VDD) - V(A) - V(Y), 0) / 20e3
Bdown Y VSS I = max(V(Y) - V(VDD) + V(A), 0) / 10e3
Cin A VSS 2f
Rleak VDD VSS 1e9
.ends

* Inverting RC cell with a 20k pull-up and a 10k pull-down into the load,
* a 2f input capacitor and a 1G supply resistor. Each edge of Y is the
* load's RC response to the inverted input ramp.
.subckt UNSTAK_TEST_RC Y A VDD VSS
Bup VDD Y I = max(V(VDD) - V(A) - V(Y), 0) / 20e3
Bdown Y VSS I = max(V(Y) - V(VDD) + V(A), 0) / 10e3
Cin A VSS 2f
Rleak VDD VSS 1e9
.ends

Step into an RC load for the delay measurement of char/sizing.tcl

.param vdd=1.2 load=23.4f ramp=1p
.param lead=0.1n width=2n tail=2n

.tran 0.1p {lead+2*ramp+width+tail} 0 0.5p

* The same pulse as the active input of the sizing bench, so that both
* trigger edges are checked.
Vtrig trig 0 PWL(0 0 {lead} 0 {lead+ramp} {vdd} {lead+ramp+width} {vdd} {lead+2*ramp+width} 0)
Rseries trig out 10k
Cload out 0 {load}

.end

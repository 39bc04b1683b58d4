* UNSTAK_COMB_PROBE, 0.801 times the hand value in pF
.subckt UNSTAK_COMB_PROBE BRANCH CL
Cw0 BRANCH CL 0.000868464pF
.ends UNSTAK_COMB_PROBE

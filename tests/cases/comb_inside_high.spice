* UNSTAK_COMB_PROBE, 1.199 times the hand value
.subckt UNSTAK_COMB_PROBE BRANCH CL
Cw0 BRANCH CL 1.29999e-15
Cw1 BRANCH untied_substrate 9.5723e-16
.ends UNSTAK_COMB_PROBE

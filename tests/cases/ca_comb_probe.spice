* UNSTAK_COMB_PROBE, extracted by Magic (test case: 1.02 times the hand sum)
.subckt UNSTAK_COMB_PROBE BRANCH CL
Cw0 BRANCH CL 3.345331e-16
Cw1 BRANCH untied_substrate 9.5723e-17
.ends UNSTAK_COMB_PROBE

* UNSTAK_COMB_PROBE, a garbled value
.subckt UNSTAK_COMB_PROBE BRANCH CL
Cw0 BRANCH CL 1.1o763e-14
Cw1 BRANCH untied_substrate 9.5723e-16
.ends UNSTAK_COMB_PROBE

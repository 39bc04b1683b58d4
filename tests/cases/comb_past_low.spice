* UNSTAK_COMB_PROBE, 0.799 times the hand value, nets reversed
.subckt UNSTAK_COMB_PROBE BRANCH CL
Cw0 CL BRANCH 866.296a
Cw1 BRANCH untied_substrate 9.5723e-16
.ends UNSTAK_COMB_PROBE

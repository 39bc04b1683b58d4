* UNSTAK_COMB_PROBE, plates not coupled
.subckt UNSTAK_COMB_PROBE BRANCH CL
Cw1 BRANCH untied_substrate 9.5723e-16
Cw2 CL untied_substrate 9.5723e-16
Rfloat0 untied_substrate 0 1e15
.ends UNSTAK_COMB_PROBE

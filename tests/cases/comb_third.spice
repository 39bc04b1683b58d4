* UNSTAK_COMB_PROBE, coupling to a third net on both plates
.subckt UNSTAK_COMB_PROBE BRANCH CL VSS
C0 BRANCH CL 1.084225f
C1 BRANCH VSS 5f
C2 VSS CL 7f
C3 CL a_10_20# 2.5e-15
R0 BRANCH CL 1meg
.ends UNSTAK_COMB_PROBE

* UNSTAK_COMB_PROBE, two pieces of one coupling in both net orders
.subckt UNSTAK_COMB_PROBE BRANCH CL
C0 BRANCH CL 0.6f
C1 cl branch
+ 484.225a
.ends UNSTAK_COMB_PROBE

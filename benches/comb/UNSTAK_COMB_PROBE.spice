* The comb is no device, so the schematic holds only its two plates.
.subckt UNSTAK_COMB_PROBE BRANCH CL
.ends

* UNSTAK_NAND8_CA_X1, a hand-made flat netlist in the form of the extraction
.subckt UNSTAK_NAND8_CA_X1 Y CLK A B C D E F G H VDD VSS
X0 xcore_xbranch_a_DRAIN A xcore_xbranch_a_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u
X1 VDD EV xcore_xreplica_1_DRAIN VSS sg13_lv_nmos w=1u l=0.13u
X2 xcore_xreplica_1_DRAIN VDD xcore_xreplica_1_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u
X3 xcore_XL xcore_CL xcore_TAIL VDD sg13_lv_pmos ad=0.19p pd=1.38u
+ as=0.19p ps=1.38u w=1u l=0.26u
X4 xcore_TAIL xcore_cl xcore_XL VDD sg13_lv_pmos w=1u l=0.26u
X5 xcore_XL XCORE_CL xcore_TAIL VDD sg13_lv_pmos w=1u l=0.26u
X6 xcore_XR xcore_CR xcore_TAIL VDD sg13_lv_pmos w=3u l=0.26u
X7 xcore_CL RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X8 xcore_OUTL xcore_CL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X9 xcore_CL xcore_ENB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
Cw0 xcore_xbranch_a_PLATE xcore_CL 9.1e-16
Cw1 xcore_CR xcore_xreplica_1_PLATE 8.9e-16
Cw2 xcore_HIGH_PLATE VSS 3e-16
Cw3 xcore_HIGH_PLATE xcore_CR 6e-16
Cw4 xcore_CL 1.2e-17
Cw5 RST xcore_CL 4e-18
Cw6 xcore_CL xcore_CR 2e-18
Cw7 xcore_cr EV 3e-18
Cw8 EV VSS 5e-17
Cw9 xcore_xbranch_a_PLATE VSS 1e-17
Cw10 xcore_HIGH_PLATE xcore_CL 1e-18
Rfloat0 untied_substrate 0 1e15
.ends UNSTAK_NAND8_CA_X1

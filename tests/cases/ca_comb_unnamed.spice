* UNSTAK_NAND8_CA_X1, in the form of Magic's extraction (test case: the replica plate left unnamed)
.subckt UNSTAK_NAND8_CA_X1 Y CLK A B VDD VSS
X0 xcore_xbranch_a_DRAIN A xcore_xbranch_a_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u
X1 xcore_xbranch_b_DRAIN B xcore_xbranch_b_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u
Cw0 xcore_CL xcore_xbranch_a_PLATE 1.967842e-16
Cw1 XCORE_XBRANCH_A_PLATE xcore_cl 1.311895e-16
Cw2 xcore_xbranch_b_PLATE xcore_CL 3.410926e-16
Cw3 xcore_CR net_4_86_0_9 3.115749e-16
Cw4 xcore_CR xcore_HIGH_PLATE 3.345331e-16
Cw5 VSS xcore_HIGH_PLATE 2.958232e-16
Cw6 xcore_xbranch_a_PLATE xcore_CR 9.839209e-18
Cw7 VSS xcore_xbranch_a_PLATE 1.967842e-16
Cw8 xcore_CL xcore_CR 6.559473e-17
.ends UNSTAK_NAND8_CA_X1

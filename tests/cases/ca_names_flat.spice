* two branches with the follower on VDD and one input branch
.subckt UNSTAK_NAND8_CA_X1 Y CLK A B C D E F G H VDD VSS
X0 a_1# ev A VSS sg13_lv_nmos w=1u l=0.13u
X1 a_1# A xcore_xbranch_a_plate VSS sg13_lv_nmos w=0.5u l=0.13u
X2 VSS rst xcore_xbranch_a_plate VSS sg13_lv_nmos w=0.15u l=0.13u
X3 net_9_21_0_9 ev VDD VSS sg13_lv_nmos w=1u l=0.13u
X4 net_9_21_0_9 VDD net_4_86_0_9 VSS sg13_lv_nmos w=0.5u l=0.13u
X5 VSS rst net_4_86_0_9 VSS sg13_lv_nmos w=0.15u l=0.13u
X6 net_10_7_0_9 ev VDD VSS sg13_lv_nmos w=1u l=0.13u
X7 net_10_7_0_9 VDD net_20_89_0_9 VSS sg13_lv_nmos w=0.5u l=0.13u
X8 net_20_89_0_9 rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X9 xcore_CL rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u
Cw0 net_4_86_0_9 xcore_CR 9e-16
Cw1 net_20_89_0_9 xcore_CR 6e-16
Cw2 net_20_89_0_9 VDD 4e-16
Cw3 net_4_86_0_9 VSS 5e-17
Cw4 xcore_xbranch_a_plate xcore_CL 9e-16
.ends UNSTAK_NAND8_CA_X1

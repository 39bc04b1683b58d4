* two full replica branches whose layout names sort as strings in the opposite order to their places, and the high half
.subckt UNSTAK_NAND8_CA_X1 Y CLK A B C D E F G H VDD VSS
X3 net_9_21_0_9 ev VDD VSS sg13_lv_nmos w=1u l=0.13u
X4 net_9_21_0_9 VDD net_10_7_0_9 VSS sg13_lv_nmos w=0.5u l=0.13u
X5 VSS rst net_10_7_0_9 VSS sg13_lv_nmos w=0.15u l=0.13u
X6 net_3_37_0_9 ev VDD VSS sg13_lv_nmos w=1u l=0.13u
X7 net_3_37_0_9 VDD net_4_86_0_9 VSS sg13_lv_nmos w=0.5u l=0.13u
X8 VSS rst net_4_86_0_9 VSS sg13_lv_nmos w=0.15u l=0.13u
X9 net_15_05_0_9 ev VDD VSS sg13_lv_nmos w=1u l=0.13u
X10 net_15_05_0_9 VDD net_16_54_0_9 VSS sg13_lv_nmos w=0.5u l=0.13u
X11 VSS rst net_16_54_0_9 VSS sg13_lv_nmos w=0.15u l=0.13u
Cw0 net_10_7_0_9 xcore_CR 9e-16
Cw1 net_4_86_0_9 xcore_CR 9e-16
Cw2 net_16_54_0_9 xcore_CR 6e-16
Cw3 net_16_54_0_9 VDD 4e-16
.ends UNSTAK_NAND8_CA_X1

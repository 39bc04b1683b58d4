* UNSTAK_NAND8_CA_X1, the flattened schematic with wiring couplings added for the imbalance tests
.subckt UNSTAK_NAND8_CA_X1 Y CLK A B C D E F G H VDD VSS
X0 RST CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
X1 RST CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
X2 xpulse_D1 CLK VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=1
X3 xpulse_D1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
X4 VSS xpulse_D1 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
X5 xpulse_D2 xpulse_D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X6 xpulse_D2 xpulse_D1 VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1 m=1
X7 VDD xpulse_D2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
X8 xpulse_D3 xpulse_D2 VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=1
X9 xpulse_D3 xpulse_D2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
X10 VSS xpulse_D3 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
X11 CLKD xpulse_D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X12 CLKD xpulse_D3 VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1 m=1
X13 xpulse_NOR RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
X14 EV xpulse_CLKE xpulse_NOR VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
X15 EV RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
X16 EV xpulse_CLKE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
X17 xpulse_D5 CLKD VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=1
X18 xpulse_D5 CLKD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
X19 VSS xpulse_D5 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
X20 xpulse_CLKE xpulse_D5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X21 xpulse_CLKE xpulse_D5 VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1 m=1
X22 A EV xcore_xbranch_a_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X23 xcore_xbranch_a_DRAIN A xcore_xbranch_a_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X24 xcore_xbranch_a_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X25 B EV xcore_xbranch_b_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X26 xcore_xbranch_b_DRAIN B xcore_xbranch_b_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X27 xcore_xbranch_b_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X28 C EV xcore_xbranch_c_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X29 xcore_xbranch_c_DRAIN C xcore_xbranch_c_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X30 xcore_xbranch_c_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X31 D EV xcore_xbranch_d_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X32 xcore_xbranch_d_DRAIN D xcore_xbranch_d_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X33 xcore_xbranch_d_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X34 E EV xcore_xbranch_e_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X35 xcore_xbranch_e_DRAIN E xcore_xbranch_e_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X36 xcore_xbranch_e_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X37 F EV xcore_xbranch_f_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X38 xcore_xbranch_f_DRAIN F xcore_xbranch_f_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X39 xcore_xbranch_f_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X40 G EV xcore_xbranch_g_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X41 xcore_xbranch_g_DRAIN G xcore_xbranch_g_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X42 xcore_xbranch_g_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X43 H EV xcore_xbranch_h_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X44 xcore_xbranch_h_DRAIN H xcore_xbranch_h_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X45 xcore_xbranch_h_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X46 xcore_CL RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
X47 VDD EV xcore_xreplica_1_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X48 xcore_xreplica_1_DRAIN VDD xcore_xreplica_1_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X49 xcore_xreplica_1_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X50 VDD EV xcore_xreplica_2_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X51 xcore_xreplica_2_DRAIN VDD xcore_xreplica_2_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X52 xcore_xreplica_2_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X53 VDD EV xcore_xreplica_3_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X54 xcore_xreplica_3_DRAIN VDD xcore_xreplica_3_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X55 xcore_xreplica_3_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X56 VDD EV xcore_xreplica_4_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X57 xcore_xreplica_4_DRAIN VDD xcore_xreplica_4_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X58 xcore_xreplica_4_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X59 VDD EV xcore_xreplica_5_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X60 xcore_xreplica_5_DRAIN VDD xcore_xreplica_5_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X61 xcore_xreplica_5_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X62 VDD EV xcore_xreplica_6_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X63 xcore_xreplica_6_DRAIN VDD xcore_xreplica_6_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X64 xcore_xreplica_6_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X65 VDD EV xcore_xreplica_7_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X66 xcore_xreplica_7_DRAIN VDD xcore_xreplica_7_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X67 xcore_xreplica_7_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X68 VDD EV xcore_HIGH_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X69 xcore_HIGH_DRAIN VDD xcore_HIGH_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X70 xcore_HIGH_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X71 VSS EV xcore_LOW_DRAIN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
X72 xcore_LOW_DRAIN VSS xcore_LOW_PLATE VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
X73 xcore_LOW_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
X74 xcore_CR RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
X75 xcore_ENB CLKD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
X76 xcore_ENB CLKD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
X77 xcore_TAIL xcore_ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
X78 xcore_XL xcore_CL xcore_TAIL VDD sg13_lv_pmos w=3u l=0.26u ng=3 m=1
X79 xcore_XR xcore_CR xcore_TAIL VDD sg13_lv_pmos w=3u l=0.26u ng=3 m=1
X80 xcore_OUTL xcore_OUTR xcore_XL VDD sg13_lv_pmos w=1.8u l=0.13u ng=2 m=1
X81 xcore_OUTR xcore_OUTL xcore_XR VDD sg13_lv_pmos w=1.8u l=0.13u ng=2 m=1
X82 xcore_OUTL xcore_OUTR VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
X83 xcore_OUTR xcore_OUTL VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1 m=1
X84 xcore_OUTL xcore_ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
X85 xcore_OUTR xcore_ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
X86 xcore_XL xcore_ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
X87 xcore_XR xcore_ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
X88 xcore_DUMMY xcore_OUTL VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
X89 xcore_DUMMY xcore_OUTL VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
X90 Y xcore_OUTR VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
X91 Y xcore_OUTR VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Cw0 xcore_xbranch_a_PLATE xcore_CL 9e-16
Cw1 xcore_xbranch_b_PLATE xcore_CL 9e-16
Cw2 xcore_xbranch_c_PLATE xcore_CL 9e-16
Cw3 xcore_xbranch_d_PLATE xcore_CL 9e-16
Cw4 xcore_xbranch_e_PLATE xcore_CL 9e-16
Cw5 xcore_xbranch_f_PLATE xcore_CL 9e-16
Cw6 xcore_xbranch_g_PLATE xcore_CL 9e-16
Cw7 xcore_xbranch_h_PLATE xcore_CL 9e-16
Cw8 xcore_xreplica_1_PLATE xcore_CR 9e-16
Cw9 xcore_xreplica_2_PLATE xcore_CR 9e-16
Cw10 xcore_xreplica_3_PLATE xcore_CR 9e-16
Cw11 xcore_xreplica_4_PLATE xcore_CR 9e-16
Cw12 xcore_xreplica_5_PLATE xcore_CR 9e-16
Cw13 xcore_xreplica_6_PLATE xcore_CR 9e-16
Cw14 xcore_xreplica_7_PLATE xcore_CR 9e-16
Cw15 xcore_HIGH_PLATE xcore_CR 6e-16
Cw16 xcore_HIGH_PLATE VSS 3e-16
Cw17 xcore_LOW_PLATE xcore_CR 3e-16
Cw18 xcore_CL VSS 5e-17
Cw19 xcore_CR VSS 4e-17
Cw20 RST xcore_CL 1e-18
Cw21 xcore_CR RST 2.61e-17
Cw22 xcore_CL xcore_CR 3e-18
Cw23 xcore_CL xcore_XL 1e-17
Cw24 xcore_CR xcore_XR 1e-17
Cw25 xcore_CR xcore_xbranch_c_PLATE 1e-17
Cw26 xcore_CL xcore_HIGH_PLATE 5e-18
.ends UNSTAK_NAND8_CA_X1

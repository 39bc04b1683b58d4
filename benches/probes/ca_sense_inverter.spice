* UNSTAK_NAND8_CA_X1 as first sized, with the first inverter sensing CL
* against its own switching point. This was the schematic before the replica
* and latch design; it is kept to rerun its comb-scale range.
.subckt UNSTAK_NAND8_CA_X1 Y CLK A B C D E F G H VDD VSS
xpulse CLK EV RST VDD VSS ca8_pulse
xcore A B C D E F G H EV RST CLK Y VDD VSS ca8_core
.ends

.subckt ca8_pulse CLK EV RST VDD VSS
Xrst_n RST CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xrst_p RST CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xdelay1_n D1 CLK VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=1
Xdelay1_p D1 CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xload1 VSS D1 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
Xdelay2_n D2 D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xdelay2_p D2 D1 VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1 m=1
Xload2 VDD D2 VDD VDD sg13_lv_pmos w=2u l=1u ng=1 m=1
Xdelay3_n D3 D2 VSS VSS sg13_lv_nmos w=0.15u l=0.26u ng=1 m=1
Xdelay3_p D3 D2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xload3 VSS D3 VSS VSS sg13_lv_nmos w=2u l=1u ng=1 m=1
Xdelay4_n CLKD D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xdelay4_p CLKD D3 VDD VDD sg13_lv_pmos w=0.15u l=0.26u ng=1 m=1
Xev_pa NOR RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xev_pb EV CLKD NOR VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xev_na EV RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xev_nb EV CLKD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

.subckt ca8_core A B C D E F G H EV RST HOLD Y VDD VSS
xbranch_a A EV RST CL VSS ca8_branch
xbranch_b B EV RST CL VSS ca8_branch
xbranch_c C EV RST CL VSS ca8_branch
xbranch_d D EV RST CL VSS ca8_branch
xbranch_e E EV RST CL VSS ca8_branch
xbranch_f F EV RST CL VSS ca8_branch
xbranch_g G EV RST CL VSS ca8_branch
xbranch_h H EV RST CL VSS ca8_branch
Xclear_cl CL RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xsense_n SENSE CL VSS VSS sg13_lv_nmos w=1u l=0.26u ng=1 m=1
Xsense_p SENSE CL VDD VDD sg13_lv_pmos w=0.3u l=0.26u ng=1 m=1
Xrestore_n RESTORE SENSE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xrestore_p RESTORE SENSE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xkeeper SENSE RESTORE KEEP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xhold KEEP HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xout_n Y RESTORE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xout_p Y RESTORE VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

.subckt ca8_branch IN EV RST CL VSS
Xswitch IN EV DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xfollower DRAIN IN PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xclear PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Ccomb PLATE CL 0.9f m=1
.ends


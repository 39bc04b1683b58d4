* Candidate core of UNSTAK_NAND8_CA_X1 with a replica sense point. A replica
* branch, scaled by 7.5, drives 7.5 combs onto CR, and half a comb hangs on
* CR from a cleared plate, so that CR holds the same capacitance as CL and
* sits halfway between the levels of eight and seven high inputs for any
* comb value. A PMOS pair compares CL with CR while RST is low. The replica's
* devices are single fingers, wider than a row would draw them.
* TOP AND PULSE OF THE SCHEMATIC AS FIRST SIZED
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

* REPLICA
Xrswitch VDD EV RDRAIN VSS sg13_lv_nmos w=7.5u l=0.13u ng=1 m=1
Xrfollower RDRAIN VDD RPLATE VSS sg13_lv_nmos w=3.75u l=0.13u ng=1 m=1
Xrclear RPLATE RST VSS VSS sg13_lv_nmos w=1.125u l=0.13u ng=1 m=1
Crcomb RPLATE CR 6.75f
Xhclear HPLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Chcomb HPLATE CR 0.45f
Xclear_cr CR RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* COMPARATOR
Xtail TAIL RST VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
Xin_cl SENSE CL TAIL VDD sg13_lv_pmos w=1u l=0.26u ng=1 m=1
Xin_cr MIRROR CR TAIL VDD sg13_lv_pmos w=1u l=0.26u ng=1 m=1
Xmirror MIRROR MIRROR VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
Xmirror_out SENSE MIRROR VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
Xpreset SENSE HOLD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* LATCH AND OUTPUT
Xrestore_n RESTORE SENSE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xrestore_p RESTORE SENSE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xkeeper SENSE RESTORE KEEP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xhold KEEP HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xout_n Y RESTORE VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xout_p Y RESTORE VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

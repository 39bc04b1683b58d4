* Candidate UNSTAK_NAND8_CA_X1 with a matched replica sense point and a
* clocked latch. Nine copies of the branch set the reference node CR: seven
* with their input high and a full comb, one with its input high and half a
* comb, and one with its input low and half a comb, so that CR sits halfway
* between the levels of eight and seven high inputs on the same plates and
* junctions as CL. The pulse generator also gives out CLKD, and a PMOS-input
* latch compares CL with CR once CLKD is high and EV is low, then holds its
* decision for the rest of CLK high. A dummy inverter loads the latch's
* other output as Y's inverter loads OUTR.
.subckt UNSTAK_NAND8_CA_X1 Y CLK A B C D E F G H VDD VSS
xpulse CLK EV RST CLKD VDD VSS ca8_pulse
xcore A B C D E F G H EV RST CLKD Y VDD VSS ca8_core
.ends

.subckt ca8_pulse CLK EV RST CLKD VDD VSS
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

.subckt ca8_core A B C D E F G H EV RST CLKD Y VDD VSS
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
xreplica_1 VDD EV RST CR VSS ca8_branch
xreplica_2 VDD EV RST CR VSS ca8_branch
xreplica_3 VDD EV RST CR VSS ca8_branch
xreplica_4 VDD EV RST CR VSS ca8_branch
xreplica_5 VDD EV RST CR VSS ca8_branch
xreplica_6 VDD EV RST CR VSS ca8_branch
xreplica_7 VDD EV RST CR VSS ca8_branch
Xhigh_switch VDD EV HIGH_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xhigh_follower HIGH_DRAIN VDD HIGH_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xhigh_clear HIGH_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Chigh HIGH_PLATE CR 0.45f
Xlow_switch VSS EV LOW_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xlow_follower LOW_DRAIN VSS LOW_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlow_clear LOW_PLATE RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Clow LOW_PLATE CR 0.45f
Xclear_cr CR RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* LATCH ENABLE, AFTER THE PULSE
Xevb_n EVB EV VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xevb_p EVB EV VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xenb_pa ENB CLKD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xenb_pb ENB EVB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xenb_na ENB CLKD ENB_MID VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
Xenb_nb ENB_MID EVB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1

* LATCH
Xtail TAIL ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xin_cl XL CL TAIL VDD sg13_lv_pmos w=1u l=0.26u ng=1 m=1
Xin_cr XR CR TAIL VDD sg13_lv_pmos w=1u l=0.26u ng=1 m=1
Xcross_pl OUTL OUTR XL VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xcross_pr OUTR OUTL XR VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xcross_nl OUTL OUTR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcross_nr OUTR OUTL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xreset_ol OUTL ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xreset_or OUTR ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xreset_xl XL ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xreset_xr XR ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* OUTPUT, AND THE SAME LOAD ON THE OTHER SIDE
Xdummy_n DUMMY OUTL VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xdummy_p DUMMY OUTL VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xout_n Y OUTR VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
Xout_p Y OUTR VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends

** test schematic with a garbled capacitor value
.subckt UNSTAK_NAND8_CA_X1 Y CLK A B VDD VSS
xpulse CLK EV RST VDD VSS ca8_pulse
xcore A B EV RST Y VDD VSS ca8_core
.ends

.subckt ca8_pulse CLK EV RST VDD VSS
Xrst_n RST CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xev_n EV RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
.ends

.subckt ca8_core A B EV RST Y VDD VSS
xbranch_a A EV RST CL VSS ca8_branch
xbranch_b B EV RST CL VSS ca8_branch
xreplica_1 VDD EV RST CR VSS ca8_branch
Xhigh_follower VDD VDD HIGH_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Chigh HIGH_PLATE CR 0.6f m=1
Chigh_dummy HIGH_PLATE VSS 0.3f m=1
Xin_cl Y CL VDD VDD sg13_lv_pmos w=3u l=0.26u ng=3 m=1
.ends

.subckt ca8_branch IN EV RST CL VSS
Xswitch IN EV DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xfollower DRAIN IN PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Ccomb PLATE CL 0.9q m=1
.ends

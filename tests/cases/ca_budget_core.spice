** stand-in for the accumulation core: one branch on each side, the half branches and the latch
.subckt core A B EV RST CLKD Y VDD VSS
xbranch_a A EV RST CL VSS ca8_branch
xbranch_b B EV RST CL VSS ca8_branch
xreplica_1 VDD EV RST CR VSS ca8_branch
Xhigh_switch VDD EV HIGH_DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xhigh_follower HIGH_DRAIN VDD HIGH_PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Chigh HIGH_PLATE CR 0.45f m=1
Xlow_switch VSS EV LOW_DRAIN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xlow_follower LOW_DRAIN VSS LOW_PLATE VSS sg13_lv_nmos w=0.25u l=0.13u ng=1 m=1
Clow LOW_PLATE CR 0.45f m=1
Xin_cl XL CL TAIL VDD sg13_lv_pmos w=1u l=0.26u ng=1 m=1
Xin_cr XR CR TAIL VDD sg13_lv_pmos w=1u l=0.26u ng=1 m=1
Xcross_pl OUTL OUTR XL VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xcross_pr OUTR OUTL XR VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xcross_nl OUTL OUTR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xcross_nr OUTR OUTL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
.ends

.subckt ca8_branch IN EV RST CL VSS
Xswitch IN EV DRAIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xfollower DRAIN IN PLATE VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Ccomb PLATE CL 0.9f m=1
.ends

** two-branch stand-in for the accumulation cell
.subckt top Y A B EV RST VDD VSS
xbranch_a A EV RST CL VSS branch
xbranch_b B EV RST CL VSS branch
Xsense_n Y CL VSS VSS sg13_lv_nmos w=500n l=260n ng=1 m=2
Xsense_p Y CL VDD VDD sg13_lv_pmos w=6e-07 l=1.3e-07 ng=1 m=1
Xlong Y CL VSS VSS sg13_lv_nmos
+ w=0.3u l=2u ng=1 m=1
.ends

.subckt broken Y CL VSS
Xbad Y CL VSS VSS sg13_lv_nmos w=0.3q l=0.13u ng=1 m=1
Xshort Y CL VSS VSS sg13_lv_nmos w=0.3u ng=1 m=1
.ends

.subckt branch IN EV RST CL VSS
Xswitch IN EV DRAIN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
Xfollower DRAIN IN PLATE VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
Ccomb PLATE CL 1.5f m=2
.ends

.subckt spare IN OUT VSS
Xtwin OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

.subckt other IN OUT VSS
Xtwin OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

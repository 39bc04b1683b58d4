* Two levels below the top: a net of each level, ports renamed on the way
* down, a continued line, an m on a capacitor and the global node 0.
.subckt top OUT IN VDD VSS
xmid IN MIDNET VDD VSS mid
Xtop_n OUT MIDNET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Cload OUT 0 2f m=2
.ends

.subckt mid A Z VDD VSS
xleaf_1 A INNER VSS leaf
xleaf_2 INNER Z VSS leaf
Cmid INNER VDD 0.5f
.ends

.subckt leaf IN OUT VSS
Xn OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u
+ ng=1 m=1
Ccoupling IN LOCAL 1.5f m=1
Xp LOCAL IN 0 VSS sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends

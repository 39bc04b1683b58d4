* UNSTAK_OR8_DFT_X1 with CLK and A swapped in its port list
.subckt UNSTAK_OR8_DFT_X1 Y A CLK B C D E F G H VDD VSS
*.PININFO CLK:I A:I B:I C:I D:I E:I F:I G:I H:I Y:O VDD:B VSS:B
Xprecharge dyn CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xkeeper dyn Y VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
Xout_p Y dyn VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1
Xout_n Y dyn VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xinput_a dyn A foot VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xinput_b dyn B foot VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xinput_c dyn C foot VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xinput_d dyn D foot VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xinput_e dyn E foot VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xinput_f dyn F foot VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xinput_g dyn G foot VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xinput_h dyn H foot VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xfooter foot CLK VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=2 m=1
.ends

* UNSTAK_OR8_DFT_X1 with its dynamic node renamed, so that xdut.dyn is absent
.subckt UNSTAK_OR8_DFT_X1 Y CLK A B C D E F G H VDD VSS
*.PININFO CLK:I A:I B:I C:I D:I E:I F:I G:I H:I Y:O VDD:B VSS:B
Xprecharge pulldown CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
Xkeeper pulldown Y VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 m=1
Xout_p Y pulldown VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 m=1
Xout_n Y pulldown VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xinput_a pulldown A foot VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xinput_b pulldown B foot VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xinput_c pulldown C foot VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xinput_d pulldown D foot VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xinput_e pulldown E foot VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xinput_f pulldown F foot VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xinput_g pulldown G foot VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xinput_h pulldown H foot VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
Xfooter foot CLK VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=2 m=1
.ends

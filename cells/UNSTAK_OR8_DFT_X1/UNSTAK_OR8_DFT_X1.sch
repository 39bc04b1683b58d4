v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=precharge
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -250 20 -230 {lab=VDD}
N 20 -170 20 -150 {lab=dyn}
N 20 -200 40 -200 {lab=VDD}
N -40 -200 -20 -200 {lab=CLK}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l_precharge_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l_precharge_1 sig_type=std_logic lab=dyn}
C {devices/lab_pin.sym} 40 -200 2 0 {name=l_precharge_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l_precharge_3 sig_type=std_logic lab=CLK}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=keeper
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 220 -250 220 -230 {lab=VDD}
N 220 -170 220 -150 {lab=dyn}
N 220 -200 240 -200 {lab=VDD}
N 160 -200 180 -200 {lab=Y}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l_keeper_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l_keeper_1 sig_type=std_logic lab=dyn}
C {devices/lab_pin.sym} 240 -200 2 0 {name=l_keeper_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l_keeper_3 sig_type=std_logic lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=out_p
l=0.13u
w=2.0u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 620 -250 620 -230 {lab=VDD}
N 620 -170 620 -150 {lab=Y}
N 620 -200 640 -200 {lab=VDD}
N 560 -200 580 -200 {lab=dyn}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l_out_p_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l_out_p_1 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 640 -200 2 0 {name=l_out_p_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l_out_p_3 sig_type=std_logic lab=dyn}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=out_n
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 50 920 70 {lab=Y}
N 920 130 920 150 {lab=VSS}
N 920 100 940 100 {lab=VSS}
N 860 100 880 100 {lab=dyn}
C {devices/lab_pin.sym} 920 50 0 0 {name=l_out_n_0 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 920 150 0 0 {name=l_out_n_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 100 2 0 {name=l_out_n_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 100 0 0 {name=l_out_n_3 sig_type=std_logic lab=dyn}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=input_a
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -380 50 -380 70 {lab=dyn}
N -380 130 -380 150 {lab=foot}
N -380 100 -360 100 {lab=VSS}
N -440 100 -420 100 {lab=A}
C {devices/lab_pin.sym} -380 50 0 0 {name=l_input_a_0 sig_type=std_logic lab=dyn}
C {devices/lab_pin.sym} -380 150 0 0 {name=l_input_a_1 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} -360 100 2 0 {name=l_input_a_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -440 100 0 0 {name=l_input_a_3 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 100 0 0 {name=input_b
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -240 50 -240 70 {lab=dyn}
N -240 130 -240 150 {lab=foot}
N -240 100 -220 100 {lab=VSS}
N -300 100 -280 100 {lab=B}
C {devices/lab_pin.sym} -240 50 0 0 {name=l_input_b_0 sig_type=std_logic lab=dyn}
C {devices/lab_pin.sym} -240 150 0 0 {name=l_input_b_1 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} -220 100 2 0 {name=l_input_b_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -300 100 0 0 {name=l_input_b_3 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 100 0 0 {name=input_c
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -100 50 -100 70 {lab=dyn}
N -100 130 -100 150 {lab=foot}
N -100 100 -80 100 {lab=VSS}
N -160 100 -140 100 {lab=C}
C {devices/lab_pin.sym} -100 50 0 0 {name=l_input_c_0 sig_type=std_logic lab=dyn}
C {devices/lab_pin.sym} -100 150 0 0 {name=l_input_c_1 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} -80 100 2 0 {name=l_input_c_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -160 100 0 0 {name=l_input_c_3 sig_type=std_logic lab=C}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 100 0 0 {name=input_d
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 40 50 40 70 {lab=dyn}
N 40 130 40 150 {lab=foot}
N 40 100 60 100 {lab=VSS}
N -20 100 0 100 {lab=D}
C {devices/lab_pin.sym} 40 50 0 0 {name=l_input_d_0 sig_type=std_logic lab=dyn}
C {devices/lab_pin.sym} 40 150 0 0 {name=l_input_d_1 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 60 100 2 0 {name=l_input_d_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_input_d_3 sig_type=std_logic lab=D}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 100 0 0 {name=input_e
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 180 50 180 70 {lab=dyn}
N 180 130 180 150 {lab=foot}
N 180 100 200 100 {lab=VSS}
N 120 100 140 100 {lab=E}
C {devices/lab_pin.sym} 180 50 0 0 {name=l_input_e_0 sig_type=std_logic lab=dyn}
C {devices/lab_pin.sym} 180 150 0 0 {name=l_input_e_1 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 200 100 2 0 {name=l_input_e_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 100 0 0 {name=l_input_e_3 sig_type=std_logic lab=E}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=input_f
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 320 50 320 70 {lab=dyn}
N 320 130 320 150 {lab=foot}
N 320 100 340 100 {lab=VSS}
N 260 100 280 100 {lab=F}
C {devices/lab_pin.sym} 320 50 0 0 {name=l_input_f_0 sig_type=std_logic lab=dyn}
C {devices/lab_pin.sym} 320 150 0 0 {name=l_input_f_1 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 340 100 2 0 {name=l_input_f_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 100 0 0 {name=l_input_f_3 sig_type=std_logic lab=F}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 100 0 0 {name=input_g
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 460 50 460 70 {lab=dyn}
N 460 130 460 150 {lab=foot}
N 460 100 480 100 {lab=VSS}
N 400 100 420 100 {lab=G}
C {devices/lab_pin.sym} 460 50 0 0 {name=l_input_g_0 sig_type=std_logic lab=dyn}
C {devices/lab_pin.sym} 460 150 0 0 {name=l_input_g_1 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 480 100 2 0 {name=l_input_g_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 100 0 0 {name=l_input_g_3 sig_type=std_logic lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=input_h
l=0.13u
w=0.64u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 600 50 600 70 {lab=dyn}
N 600 130 600 150 {lab=foot}
N 600 100 620 100 {lab=VSS}
N 540 100 560 100 {lab=H}
C {devices/lab_pin.sym} 600 50 0 0 {name=l_input_h_0 sig_type=std_logic lab=dyn}
C {devices/lab_pin.sym} 600 150 0 0 {name=l_input_h_1 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 620 100 2 0 {name=l_input_h_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 100 0 0 {name=l_input_h_3 sig_type=std_logic lab=H}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=footer
l=0.13u
w=1.8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 250 120 270 {lab=foot}
N 120 330 120 350 {lab=VSS}
N 120 300 140 300 {lab=VSS}
N 60 300 80 300 {lab=CLK}
C {devices/lab_pin.sym} 120 250 0 0 {name=l_footer_0 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 120 350 0 0 {name=l_footer_1 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 140 300 2 0 {name=l_footer_2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 300 0 0 {name=l_footer_3 sig_type=std_logic lab=CLK}
C {devices/ipin.sym} -700 -400 0 0 {name=pin_clk lab=CLK}
C {devices/ipin.sym} -620 -400 0 0 {name=pin_a lab=A}
C {devices/ipin.sym} -540 -400 0 0 {name=pin_b lab=B}
C {devices/ipin.sym} -460 -400 0 0 {name=pin_c lab=C}
C {devices/ipin.sym} -380 -400 0 0 {name=pin_d lab=D}
C {devices/ipin.sym} -300 -400 0 0 {name=pin_e lab=E}
C {devices/ipin.sym} -220 -400 0 0 {name=pin_f lab=F}
C {devices/ipin.sym} -140 -400 0 0 {name=pin_g lab=G}
C {devices/ipin.sym} -60 -400 0 0 {name=pin_h lab=H}
C {devices/opin.sym} 20 -400 0 0 {name=pin_y lab=Y}
C {devices/iopin.sym} 100 -400 0 0 {name=pin_vdd lab=VDD}
C {devices/iopin.sym} 180 -400 0 0 {name=pin_vss lab=VSS}

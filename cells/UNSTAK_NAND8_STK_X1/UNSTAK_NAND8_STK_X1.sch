v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -250 20 -230 {lab=VDD}
N 20 -170 20 -150 {lab=Y}
N 20 -200 40 -200 {lab=VDD}
N -40 -200 -20 -200 {lab=A}
N 120 -250 120 -230 {lab=VDD}
N 120 -170 120 -150 {lab=Y}
N 120 -200 140 -200 {lab=VDD}
N 60 -200 80 -200 {lab=B}
N 220 -250 220 -230 {lab=VDD}
N 220 -170 220 -150 {lab=Y}
N 220 -200 240 -200 {lab=VDD}
N 160 -200 180 -200 {lab=C}
N 320 -250 320 -230 {lab=VDD}
N 320 -170 320 -150 {lab=Y}
N 320 -200 340 -200 {lab=VDD}
N 260 -200 280 -200 {lab=D}
N 420 -250 420 -230 {lab=VDD}
N 420 -170 420 -150 {lab=Y}
N 420 -200 440 -200 {lab=VDD}
N 360 -200 380 -200 {lab=E}
N 520 -250 520 -230 {lab=VDD}
N 520 -170 520 -150 {lab=Y}
N 520 -200 540 -200 {lab=VDD}
N 460 -200 480 -200 {lab=F}
N 620 -250 620 -230 {lab=VDD}
N 620 -170 620 -150 {lab=Y}
N 620 -200 640 -200 {lab=VDD}
N 560 -200 580 -200 {lab=G}
N 720 -250 720 -230 {lab=VDD}
N 720 -170 720 -150 {lab=Y}
N 720 -200 740 -200 {lab=VDD}
N 660 -200 680 -200 {lab=H}
N 420 50 420 70 {lab=Y}
N 420 130 420 170 {lab=n1}
N 420 100 440 100 {lab=VSS}
N 320 100 380 100 {lab=A}
N 420 230 420 270 {lab=n2}
N 420 200 440 200 {lab=VSS}
N 320 200 380 200 {lab=B}
N 420 330 420 370 {lab=n3}
N 420 300 440 300 {lab=VSS}
N 320 300 380 300 {lab=C}
N 420 430 420 470 {lab=n4}
N 420 400 440 400 {lab=VSS}
N 320 400 380 400 {lab=D}
N 420 530 420 570 {lab=n5}
N 420 500 440 500 {lab=VSS}
N 320 500 380 500 {lab=E}
N 420 630 420 670 {lab=n6}
N 420 600 440 600 {lab=VSS}
N 320 600 380 600 {lab=F}
N 420 730 420 770 {lab=n7}
N 420 700 440 700 {lab=VSS}
N 320 700 380 700 {lab=G}
N 420 830 420 850 {lab=VSS}
N 420 800 440 800 {lab=VSS}
N 320 800 380 800 {lab=H}
N 420 50 560 50 {lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=pull_up_a
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -250 0 0 {name=up_source_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -150 0 0 {name=up_drain_0 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 40 -200 2 0 {name=up_bulk_0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -40 -200 0 0 {name=up_gate_0 sig_type=std_logic lab=A}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=pull_up_b
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -250 0 0 {name=up_source_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -150 0 0 {name=up_drain_1 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 140 -200 2 0 {name=up_bulk_1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 -200 0 0 {name=up_gate_1 sig_type=std_logic lab=B}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=pull_up_c
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -250 0 0 {name=up_source_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -150 0 0 {name=up_drain_2 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 240 -200 2 0 {name=up_bulk_2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -200 0 0 {name=up_gate_2 sig_type=std_logic lab=C}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=pull_up_d
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -250 0 0 {name=up_source_3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -150 0 0 {name=up_drain_3 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 340 -200 2 0 {name=up_bulk_3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 260 -200 0 0 {name=up_gate_3 sig_type=std_logic lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=pull_up_e
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -250 0 0 {name=up_source_4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -150 0 0 {name=up_drain_4 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 440 -200 2 0 {name=up_bulk_4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 360 -200 0 0 {name=up_gate_4 sig_type=std_logic lab=E}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -200 0 0 {name=pull_up_f
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -250 0 0 {name=up_source_5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -150 0 0 {name=up_drain_5 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 540 -200 2 0 {name=up_bulk_5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 460 -200 0 0 {name=up_gate_5 sig_type=std_logic lab=F}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=pull_up_g
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -250 0 0 {name=up_source_6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 -150 0 0 {name=up_drain_6 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 640 -200 2 0 {name=up_bulk_6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -200 0 0 {name=up_gate_6 sig_type=std_logic lab=G}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=pull_up_h
l=0.13u
w=0.6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -250 0 0 {name=up_source_7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 -150 0 0 {name=up_drain_7 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 740 -200 2 0 {name=up_bulk_7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 660 -200 0 0 {name=up_gate_7 sig_type=std_logic lab=H}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=pull_down_a
l=0.13u
w=1.92u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 100 2 0 {name=down_bulk_0 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 320 100 0 0 {name=pin_a lab=A}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=pull_down_b
l=0.13u
w=1.92u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 200 2 0 {name=down_bulk_1 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 320 200 0 0 {name=pin_b lab=B}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=pull_down_c
l=0.13u
w=1.92u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 300 2 0 {name=down_bulk_2 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 320 300 0 0 {name=pin_c lab=C}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=pull_down_d
l=0.13u
w=1.92u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 400 2 0 {name=down_bulk_3 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 320 400 0 0 {name=pin_d lab=D}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=pull_down_e
l=0.13u
w=1.92u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 500 2 0 {name=down_bulk_4 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 320 500 0 0 {name=pin_e lab=E}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=pull_down_f
l=0.13u
w=1.92u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 600 2 0 {name=down_bulk_5 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 320 600 0 0 {name=pin_f lab=F}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=pull_down_g
l=0.13u
w=1.92u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 700 2 0 {name=down_bulk_6 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 320 700 0 0 {name=pin_g lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=pull_down_h
l=0.13u
w=1.92u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 800 2 0 {name=down_bulk_7 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 320 800 0 0 {name=pin_h lab=H}
C {devices/lab_pin.sym} 420 50 2 0 {name=down_drain_0 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 420 850 2 0 {name=down_source_7 sig_type=std_logic lab=VSS}
C {devices/opin.sym} 560 50 0 0 {name=pin_y lab=Y}
C {devices/iopin.sym} -200 -320 0 0 {name=pin_vdd lab=VDD}
C {devices/iopin.sym} -200 -280 0 0 {name=pin_vss lab=VSS}
C {devices/lab_pin.sym} 420 150 2 0 {name=stack_1 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 420 250 2 0 {name=stack_2 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 420 350 2 0 {name=stack_3 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 420 450 2 0 {name=stack_4 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 420 550 2 0 {name=stack_5 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 420 650 2 0 {name=stack_6 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 420 750 2 0 {name=stack_7 sig_type=std_logic lab=n7}

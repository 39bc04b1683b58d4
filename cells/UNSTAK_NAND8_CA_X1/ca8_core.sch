v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {UNSTAK_NAND8_CA_X1/ca8_branch.sym} 0 -400 0 0 {name=xbranch_a}
C {devices/lab_pin.sym} -80 -440 0 0 {name=l15 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -80 -400 0 0 {name=l16 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} -80 -360 0 0 {name=l17 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 80 -440 2 0 {name=l18 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {UNSTAK_NAND8_CA_X1/ca8_branch.sym} 300 -400 0 0 {name=xbranch_b}
C {devices/lab_pin.sym} 220 -440 0 0 {name=l20 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l21 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l22 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 380 -440 2 0 {name=l23 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {UNSTAK_NAND8_CA_X1/ca8_branch.sym} 600 -400 0 0 {name=xbranch_c}
C {devices/lab_pin.sym} 520 -440 0 0 {name=l25 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l26 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 520 -360 0 0 {name=l27 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 680 -440 2 0 {name=l28 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {UNSTAK_NAND8_CA_X1/ca8_branch.sym} 900 -400 0 0 {name=xbranch_d}
C {devices/lab_pin.sym} 820 -440 0 0 {name=l30 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l31 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 820 -360 0 0 {name=l32 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 980 -440 2 0 {name=l33 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {UNSTAK_NAND8_CA_X1/ca8_branch.sym} 1200 -400 0 0 {name=xbranch_e}
C {devices/lab_pin.sym} 1120 -440 0 0 {name=l35 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l36 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 1120 -360 0 0 {name=l37 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1280 -440 2 0 {name=l38 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {UNSTAK_NAND8_CA_X1/ca8_branch.sym} 1500 -400 0 0 {name=xbranch_f}
C {devices/lab_pin.sym} 1420 -440 0 0 {name=l40 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l41 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 1420 -360 0 0 {name=l42 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1580 -440 2 0 {name=l43 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {UNSTAK_NAND8_CA_X1/ca8_branch.sym} 1800 -400 0 0 {name=xbranch_g}
C {devices/lab_pin.sym} 1720 -440 0 0 {name=l45 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l46 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 1720 -360 0 0 {name=l47 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1880 -440 2 0 {name=l48 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {UNSTAK_NAND8_CA_X1/ca8_branch.sym} 2100 -400 0 0 {name=xbranch_h}
C {devices/lab_pin.sym} 2020 -440 0 0 {name=l50 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l51 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 2020 -360 0 0 {name=l52 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 2180 -440 2 0 {name=l53 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l54 sig_type=std_logic lab=VSS}
N 20 -50 20 -30 {lab=CL}
N 20 30 20 50 {lab=VSS}
N -40 0 -20 0 {lab=RST}
N 20 0 40 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=clear_cl
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -50 3 0 {name=l55 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 20 50 1 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 0 0 0 {name=l57 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 40 0 2 0 {name=l58 sig_type=std_logic lab=VSS}
N 220 50 220 70 {lab=SENSE}
N 220 130 220 150 {lab=VSS}
N 160 100 180 100 {lab=CL}
N 220 100 240 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=sense_n
l=0.26u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 50 3 0 {name=l59 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 220 150 1 0 {name=l60 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 100 0 0 {name=l61 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 240 100 2 0 {name=l62 sig_type=std_logic lab=VSS}
N 220 -150 220 -130 {lab=VDD}
N 220 -70 220 -50 {lab=SENSE}
N 160 -100 180 -100 {lab=CL}
N 220 -100 240 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=sense_p
l=0.26u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -150 3 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -50 1 0 {name=l64 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l65 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 240 -100 2 0 {name=l66 sig_type=std_logic lab=VDD}
N 420 50 420 70 {lab=RESTORE}
N 420 130 420 150 {lab=VSS}
N 360 100 380 100 {lab=SENSE}
N 420 100 440 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=restore_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 50 3 0 {name=l67 sig_type=std_logic lab=RESTORE}
C {devices/lab_pin.sym} 420 150 1 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 100 0 0 {name=l69 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 440 100 2 0 {name=l70 sig_type=std_logic lab=VSS}
N 420 -150 420 -130 {lab=VDD}
N 420 -70 420 -50 {lab=RESTORE}
N 360 -100 380 -100 {lab=SENSE}
N 420 -100 440 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=restore_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -150 3 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -50 1 0 {name=l72 sig_type=std_logic lab=RESTORE}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l73 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 440 -100 2 0 {name=l74 sig_type=std_logic lab=VDD}
N 620 50 620 70 {lab=SENSE}
N 620 130 620 150 {lab=KEEP}
N 560 100 580 100 {lab=RESTORE}
N 620 100 640 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=keeper
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 50 3 0 {name=l75 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 620 150 1 0 {name=l76 sig_type=std_logic lab=KEEP}
C {devices/lab_pin.sym} 560 100 0 0 {name=l77 sig_type=std_logic lab=RESTORE}
C {devices/lab_pin.sym} 640 100 2 0 {name=l78 sig_type=std_logic lab=VSS}
N 620 250 620 270 {lab=KEEP}
N 620 330 620 350 {lab=VSS}
N 560 300 580 300 {lab=HOLD}
N 620 300 640 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=hold
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 250 3 0 {name=l79 sig_type=std_logic lab=KEEP}
C {devices/lab_pin.sym} 620 350 1 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 560 300 0 0 {name=l81 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 640 300 2 0 {name=l82 sig_type=std_logic lab=VSS}
N 820 50 820 70 {lab=Y}
N 820 130 820 150 {lab=VSS}
N 760 100 780 100 {lab=RESTORE}
N 820 100 840 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=out_n
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 50 3 0 {name=l83 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 820 150 1 0 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 100 0 0 {name=l85 sig_type=std_logic lab=RESTORE}
C {devices/lab_pin.sym} 840 100 2 0 {name=l86 sig_type=std_logic lab=VSS}
N 820 -150 820 -130 {lab=VDD}
N 820 -70 820 -50 {lab=Y}
N 760 -100 780 -100 {lab=RESTORE}
N 820 -100 840 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=out_p
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -150 3 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -50 1 0 {name=l88 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l89 sig_type=std_logic lab=RESTORE}
C {devices/lab_pin.sym} 840 -100 2 0 {name=l90 sig_type=std_logic lab=VDD}
C {devices/ipin.sym} -300 200 0 0 {name=pa lab=A}
C {devices/ipin.sym} -300 240 0 0 {name=pb lab=B}
C {devices/ipin.sym} -300 280 0 0 {name=pc lab=C}
C {devices/ipin.sym} -300 320 0 0 {name=pd lab=D}
C {devices/ipin.sym} -300 360 0 0 {name=pe lab=E}
C {devices/ipin.sym} -300 400 0 0 {name=pf lab=F}
C {devices/ipin.sym} -300 440 0 0 {name=pg lab=G}
C {devices/ipin.sym} -300 480 0 0 {name=ph lab=H}
C {devices/ipin.sym} -300 520 0 0 {name=pev lab=EV}
C {devices/ipin.sym} -300 560 0 0 {name=prst lab=RST}
C {devices/ipin.sym} -300 600 0 0 {name=phold lab=HOLD}
C {devices/opin.sym} 1100 200 0 0 {name=py lab=Y}
C {devices/iopin.sym} 1100 240 0 0 {name=pvdd lab=VDD}
C {devices/iopin.sym} 1100 280 0 0 {name=pvss lab=VSS}

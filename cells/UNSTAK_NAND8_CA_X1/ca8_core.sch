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
T {REPLICA} -100 -1000 0 0 0.3 0.3 {}
C {UNSTAK_NAND8_CA_X1/ca8_branch.sym} 0 -800 0 0 {name=xreplica_1}
C {devices/lab_pin.sym} -80 -840 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -80 -800 0 0 {name=l60 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} -80 -760 0 0 {name=l61 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 80 -840 2 0 {name=l62 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {UNSTAK_NAND8_CA_X1/ca8_branch.sym} 300 -800 0 0 {name=xreplica_2}
C {devices/lab_pin.sym} 220 -840 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -800 0 0 {name=l65 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 220 -760 0 0 {name=l66 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 380 -840 2 0 {name=l67 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {UNSTAK_NAND8_CA_X1/ca8_branch.sym} 600 -800 0 0 {name=xreplica_3}
C {devices/lab_pin.sym} 520 -840 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -800 0 0 {name=l70 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 520 -760 0 0 {name=l71 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 680 -840 2 0 {name=l72 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {UNSTAK_NAND8_CA_X1/ca8_branch.sym} 900 -800 0 0 {name=xreplica_4}
C {devices/lab_pin.sym} 820 -840 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l75 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 820 -760 0 0 {name=l76 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 980 -840 2 0 {name=l77 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {UNSTAK_NAND8_CA_X1/ca8_branch.sym} 1200 -800 0 0 {name=xreplica_5}
C {devices/lab_pin.sym} 1120 -840 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -800 0 0 {name=l80 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 1120 -760 0 0 {name=l81 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1280 -840 2 0 {name=l82 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {UNSTAK_NAND8_CA_X1/ca8_branch.sym} 1500 -800 0 0 {name=xreplica_6}
C {devices/lab_pin.sym} 1420 -840 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 -800 0 0 {name=l85 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 1420 -760 0 0 {name=l86 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1580 -840 2 0 {name=l87 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 1480 -700 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {UNSTAK_NAND8_CA_X1/ca8_branch.sym} 1800 -800 0 0 {name=xreplica_7}
C {devices/lab_pin.sym} 1720 -840 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -800 0 0 {name=l90 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 1720 -760 0 0 {name=l91 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1880 -840 2 0 {name=l92 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l93 sig_type=std_logic lab=VSS}
N 20 -1450 20 -1430 {lab=VDD}
N 20 -1370 20 -1350 {lab=HIGH_DRAIN}
N -40 -1400 -20 -1400 {lab=EV}
N 20 -1400 40 -1400 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1400 0 0 {name=high_switch
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1450 3 0 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -1350 1 0 {name=l95 sig_type=std_logic lab=HIGH_DRAIN}
C {devices/lab_pin.sym} -40 -1400 0 0 {name=l96 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 40 -1400 2 0 {name=l97 sig_type=std_logic lab=VSS}
N 220 -1450 220 -1430 {lab=HIGH_DRAIN}
N 220 -1370 220 -1350 {lab=HIGH_PLATE}
N 160 -1400 180 -1400 {lab=VDD}
N 220 -1400 240 -1400 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1400 0 0 {name=high_follower
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -1450 3 0 {name=l98 sig_type=std_logic lab=HIGH_DRAIN}
C {devices/lab_pin.sym} 220 -1350 1 0 {name=l99 sig_type=std_logic lab=HIGH_PLATE}
C {devices/lab_pin.sym} 160 -1400 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -1400 2 0 {name=l101 sig_type=std_logic lab=VSS}
N 420 -1450 420 -1430 {lab=HIGH_PLATE}
N 420 -1370 420 -1350 {lab=VSS}
N 360 -1400 380 -1400 {lab=RST}
N 420 -1400 440 -1400 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1400 0 0 {name=high_clear
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1450 3 0 {name=l102 sig_type=std_logic lab=HIGH_PLATE}
C {devices/lab_pin.sym} 420 -1350 1 0 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -1400 0 0 {name=l104 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 440 -1400 2 0 {name=l105 sig_type=std_logic lab=VSS}
N 600 -1450 600 -1430 {lab=HIGH_PLATE}
N 600 -1370 600 -1350 {lab=CR}
C {devices/capa.sym} 600 -1400 0 0 {name=Chigh
m=1
value=0.6f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
}
C {devices/lab_pin.sym} 600 -1450 3 0 {name=l106 sig_type=std_logic lab=HIGH_PLATE}
C {devices/lab_pin.sym} 600 -1350 1 0 {name=l107 sig_type=std_logic lab=CR}
N 800 -1450 800 -1430 {lab=HIGH_PLATE}
N 800 -1370 800 -1350 {lab=VDD}
C {devices/capa.sym} 800 -1400 0 0 {name=Chigh_dummy
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
}
C {devices/lab_pin.sym} 800 -1450 3 0 {name=l108 sig_type=std_logic lab=HIGH_PLATE}
C {devices/lab_pin.sym} 800 -1350 1 0 {name=l109 sig_type=std_logic lab=VDD}
N 20 -1250 20 -1230 {lab=VSS}
N 20 -1170 20 -1150 {lab=LOW_DRAIN}
N -40 -1200 -20 -1200 {lab=EV}
N 20 -1200 40 -1200 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1200 0 0 {name=low_switch
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -1250 3 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -1150 1 0 {name=l111 sig_type=std_logic lab=LOW_DRAIN}
C {devices/lab_pin.sym} -40 -1200 0 0 {name=l112 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 40 -1200 2 0 {name=l113 sig_type=std_logic lab=VSS}
N 220 -1250 220 -1230 {lab=LOW_DRAIN}
N 220 -1170 220 -1150 {lab=LOW_PLATE}
N 160 -1200 180 -1200 {lab=VSS}
N 220 -1200 240 -1200 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1200 0 0 {name=low_follower
l=0.13u
w=0.25u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -1250 3 0 {name=l114 sig_type=std_logic lab=LOW_DRAIN}
C {devices/lab_pin.sym} 220 -1150 1 0 {name=l115 sig_type=std_logic lab=LOW_PLATE}
C {devices/lab_pin.sym} 160 -1200 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 240 -1200 2 0 {name=l117 sig_type=std_logic lab=VSS}
N 420 -1250 420 -1230 {lab=LOW_PLATE}
N 420 -1170 420 -1150 {lab=VSS}
N 360 -1200 380 -1200 {lab=RST}
N 420 -1200 440 -1200 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1200 0 0 {name=low_clear
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -1250 3 0 {name=l118 sig_type=std_logic lab=LOW_PLATE}
C {devices/lab_pin.sym} 420 -1150 1 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 -1200 0 0 {name=l120 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 440 -1200 2 0 {name=l121 sig_type=std_logic lab=VSS}
N 600 -1250 600 -1230 {lab=LOW_PLATE}
N 600 -1170 600 -1150 {lab=CR}
C {devices/capa.sym} 600 -1200 0 0 {name=Clow
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
}
C {devices/lab_pin.sym} 600 -1250 3 0 {name=l122 sig_type=std_logic lab=LOW_PLATE}
C {devices/lab_pin.sym} 600 -1150 1 0 {name=l123 sig_type=std_logic lab=CR}
N 1020 -1250 1020 -1230 {lab=CR}
N 1020 -1170 1020 -1150 {lab=VSS}
N 960 -1200 980 -1200 {lab=RST}
N 1020 -1200 1040 -1200 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1200 0 0 {name=clear_cr
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -1250 3 0 {name=l124 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 1020 -1150 1 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 -1200 0 0 {name=l126 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1040 -1200 2 0 {name=l127 sig_type=std_logic lab=VSS}
T {LATCH ENABLE ON CLKD} 100 -240 0 0 0.3 0.3 {}
N 220 50 220 70 {lab=ENB}
N 220 130 220 150 {lab=VSS}
N 160 100 180 100 {lab=CLKD}
N 220 100 240 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=enb_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 50 3 0 {name=l128 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 220 150 1 0 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 100 0 0 {name=l130 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 240 100 2 0 {name=l131 sig_type=std_logic lab=VSS}
N 220 -150 220 -130 {lab=VDD}
N 220 -70 220 -50 {lab=ENB}
N 160 -100 180 -100 {lab=CLKD}
N 220 -100 240 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=enb_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -150 3 0 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -50 1 0 {name=l133 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l134 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 240 -100 2 0 {name=l135 sig_type=std_logic lab=VDD}
T {LATCH} 460 -240 0 0 0.3 0.3 {}
N 520 -150 520 -130 {lab=VDD}
N 520 -70 520 -50 {lab=TAIL}
N 460 -100 480 -100 {lab=ENB}
N 520 -100 540 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=tail
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -150 3 0 {name=l136 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -50 1 0 {name=l137 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l138 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 540 -100 2 0 {name=l139 sig_type=std_logic lab=VDD}
N 720 -150 720 -130 {lab=TAIL}
N 720 -70 720 -50 {lab=XL}
N 660 -100 680 -100 {lab=CL}
N 720 -100 740 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -100 0 0 {name=in_cl
l=0.26u
w=3u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -150 3 0 {name=l140 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 720 -50 1 0 {name=l141 sig_type=std_logic lab=XL}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l142 sig_type=std_logic lab=CL}
C {devices/lab_pin.sym} 740 -100 2 0 {name=l143 sig_type=std_logic lab=VDD}
N 920 -150 920 -130 {lab=TAIL}
N 920 -70 920 -50 {lab=XR}
N 860 -100 880 -100 {lab=CR}
N 920 -100 940 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=in_cr
l=0.26u
w=3u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -150 3 0 {name=l144 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 920 -50 1 0 {name=l145 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l146 sig_type=std_logic lab=CR}
C {devices/lab_pin.sym} 940 -100 2 0 {name=l147 sig_type=std_logic lab=VDD}
N 1120 -150 1120 -130 {lab=XL}
N 1120 -70 1120 -50 {lab=OUTL}
N 1060 -100 1080 -100 {lab=OUTR}
N 1120 -100 1140 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=cross_pl
l=0.13u
w=1.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -150 3 0 {name=l148 sig_type=std_logic lab=XL}
C {devices/lab_pin.sym} 1120 -50 1 0 {name=l149 sig_type=std_logic lab=OUTL}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l150 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 1140 -100 2 0 {name=l151 sig_type=std_logic lab=VDD}
N 1320 -150 1320 -130 {lab=XR}
N 1320 -70 1320 -50 {lab=OUTR}
N 1260 -100 1280 -100 {lab=OUTL}
N 1320 -100 1340 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=cross_pr
l=0.13u
w=1.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -150 3 0 {name=l152 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 1320 -50 1 0 {name=l153 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 1260 -100 0 0 {name=l154 sig_type=std_logic lab=OUTL}
C {devices/lab_pin.sym} 1340 -100 2 0 {name=l155 sig_type=std_logic lab=VDD}
N 1120 50 1120 70 {lab=OUTL}
N 1120 130 1120 150 {lab=VSS}
N 1060 100 1080 100 {lab=OUTR}
N 1120 100 1140 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=cross_nl
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 50 3 0 {name=l156 sig_type=std_logic lab=OUTL}
C {devices/lab_pin.sym} 1120 150 1 0 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l158 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 1140 100 2 0 {name=l159 sig_type=std_logic lab=VSS}
N 1320 50 1320 70 {lab=OUTR}
N 1320 130 1320 150 {lab=VSS}
N 1260 100 1280 100 {lab=OUTL}
N 1320 100 1340 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=cross_nr
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 50 3 0 {name=l160 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 1320 150 1 0 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l162 sig_type=std_logic lab=OUTL}
C {devices/lab_pin.sym} 1340 100 2 0 {name=l163 sig_type=std_logic lab=VSS}
N 520 250 520 270 {lab=OUTL}
N 520 330 520 350 {lab=VSS}
N 460 300 480 300 {lab=ENB}
N 520 300 540 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 300 0 0 {name=reset_ol
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 250 3 0 {name=l164 sig_type=std_logic lab=OUTL}
C {devices/lab_pin.sym} 520 350 1 0 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 300 0 0 {name=l166 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 540 300 2 0 {name=l167 sig_type=std_logic lab=VSS}
N 720 250 720 270 {lab=OUTR}
N 720 330 720 350 {lab=VSS}
N 660 300 680 300 {lab=ENB}
N 720 300 740 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=reset_or
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 250 3 0 {name=l168 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 720 350 1 0 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 300 0 0 {name=l170 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 740 300 2 0 {name=l171 sig_type=std_logic lab=VSS}
N 920 250 920 270 {lab=XL}
N 920 330 920 350 {lab=VSS}
N 860 300 880 300 {lab=ENB}
N 920 300 940 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=reset_xl
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 250 3 0 {name=l172 sig_type=std_logic lab=XL}
C {devices/lab_pin.sym} 920 350 1 0 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 300 0 0 {name=l174 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 940 300 2 0 {name=l175 sig_type=std_logic lab=VSS}
N 1120 250 1120 270 {lab=XR}
N 1120 330 1120 350 {lab=VSS}
N 1060 300 1080 300 {lab=ENB}
N 1120 300 1140 300 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=reset_xr
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 250 3 0 {name=l176 sig_type=std_logic lab=XR}
C {devices/lab_pin.sym} 1120 350 1 0 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l178 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1140 300 2 0 {name=l179 sig_type=std_logic lab=VSS}
T {OUTPUT, AND THE SAME LOAD ON THE OTHER SIDE} 1560 -240 0 0 0.3 0.3 {}
N 1620 50 1620 70 {lab=DUMMY}
N 1620 130 1620 150 {lab=VSS}
N 1560 100 1580 100 {lab=OUTL}
N 1620 100 1640 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=dummy_n
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 50 3 0 {name=l180 sig_type=std_logic lab=DUMMY}
C {devices/lab_pin.sym} 1620 150 1 0 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l182 sig_type=std_logic lab=OUTL}
C {devices/lab_pin.sym} 1640 100 2 0 {name=l183 sig_type=std_logic lab=VSS}
N 1620 -150 1620 -130 {lab=VDD}
N 1620 -70 1620 -50 {lab=DUMMY}
N 1560 -100 1580 -100 {lab=OUTL}
N 1620 -100 1640 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=dummy_p
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -150 3 0 {name=l184 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 -50 1 0 {name=l185 sig_type=std_logic lab=DUMMY}
C {devices/lab_pin.sym} 1560 -100 0 0 {name=l186 sig_type=std_logic lab=OUTL}
C {devices/lab_pin.sym} 1640 -100 2 0 {name=l187 sig_type=std_logic lab=VDD}
N 1820 50 1820 70 {lab=Y}
N 1820 130 1820 150 {lab=VSS}
N 1760 100 1780 100 {lab=OUTR}
N 1820 100 1840 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=out_n
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 50 3 0 {name=l188 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1820 150 1 0 {name=l189 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 100 0 0 {name=l190 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 1840 100 2 0 {name=l191 sig_type=std_logic lab=VSS}
N 1820 -150 1820 -130 {lab=VDD}
N 1820 -70 1820 -50 {lab=Y}
N 1760 -100 1780 -100 {lab=OUTR}
N 1820 -100 1840 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=out_p
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -150 3 0 {name=l192 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 -50 1 0 {name=l193 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 1760 -100 0 0 {name=l194 sig_type=std_logic lab=OUTR}
C {devices/lab_pin.sym} 1840 -100 2 0 {name=l195 sig_type=std_logic lab=VDD}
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
C {devices/ipin.sym} -300 600 0 0 {name=pclkd lab=CLKD}
C {devices/opin.sym} 2200 200 0 0 {name=py lab=Y}
C {devices/iopin.sym} 2200 240 0 0 {name=pvdd lab=VDD}
C {devices/iopin.sym} 2200 280 0 0 {name=pvss lab=VSS}

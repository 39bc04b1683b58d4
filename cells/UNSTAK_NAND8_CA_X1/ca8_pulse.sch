v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 50 20 70 {lab=RST}
N 20 130 20 150 {lab=VSS}
N -40 100 -20 100 {lab=CLK}
N 20 100 40 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=rst_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 50 3 0 {name=l91 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 20 150 1 0 {name=l92 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -40 100 0 0 {name=l93 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 40 100 2 0 {name=l94 sig_type=std_logic lab=VSS}
N 20 -150 20 -130 {lab=VDD}
N 20 -70 20 -50 {lab=RST}
N -40 -100 -20 -100 {lab=CLK}
N 20 -100 40 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=rst_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -150 3 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -50 1 0 {name=l96 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} -40 -100 0 0 {name=l97 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 40 -100 2 0 {name=l98 sig_type=std_logic lab=VDD}
N 220 50 220 70 {lab=D1}
N 220 130 220 150 {lab=VSS}
N 160 100 180 100 {lab=CLK}
N 220 100 240 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=delay1_n
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 50 3 0 {name=l99 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 220 150 1 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 100 0 0 {name=l101 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 240 100 2 0 {name=l102 sig_type=std_logic lab=VSS}
N 220 -150 220 -130 {lab=VDD}
N 220 -70 220 -50 {lab=D1}
N 160 -100 180 -100 {lab=CLK}
N 220 -100 240 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=delay1_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -150 3 0 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -50 1 0 {name=l104 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 160 -100 0 0 {name=l105 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 240 -100 2 0 {name=l106 sig_type=std_logic lab=VDD}
N 370 200 370 220 {lab=VSS}
N 370 280 370 300 {lab=VSS}
N 310 250 330 250 {lab=D1}
N 370 250 390 250 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 250 0 0 {name=load1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 370 200 3 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 370 300 1 0 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 310 250 0 0 {name=l109 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 390 250 2 0 {name=l110 sig_type=std_logic lab=VSS}
N 520 50 520 70 {lab=D2}
N 520 130 520 150 {lab=VSS}
N 460 100 480 100 {lab=D1}
N 520 100 540 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=delay2_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 50 3 0 {name=l111 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 520 150 1 0 {name=l112 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 100 0 0 {name=l113 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 540 100 2 0 {name=l114 sig_type=std_logic lab=VSS}
N 520 -150 520 -130 {lab=VDD}
N 520 -70 520 -50 {lab=D2}
N 460 -100 480 -100 {lab=D1}
N 520 -100 540 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -100 0 0 {name=delay2_p
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -150 3 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -50 1 0 {name=l116 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 460 -100 0 0 {name=l117 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 540 -100 2 0 {name=l118 sig_type=std_logic lab=VDD}
N 670 -300 670 -280 {lab=VDD}
N 670 -220 670 -200 {lab=VDD}
N 610 -250 630 -250 {lab=D2}
N 670 -250 690 -250 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -250 0 0 {name=load2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 670 -300 3 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 670 -200 1 0 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 610 -250 0 0 {name=l121 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 690 -250 2 0 {name=l122 sig_type=std_logic lab=VDD}
N 820 50 820 70 {lab=D3}
N 820 130 820 150 {lab=VSS}
N 760 100 780 100 {lab=D2}
N 820 100 840 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=delay3_n
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 50 3 0 {name=l123 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 820 150 1 0 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 100 0 0 {name=l125 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 840 100 2 0 {name=l126 sig_type=std_logic lab=VSS}
N 820 -150 820 -130 {lab=VDD}
N 820 -70 820 -50 {lab=D3}
N 760 -100 780 -100 {lab=D2}
N 820 -100 840 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=delay3_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -150 3 0 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -50 1 0 {name=l128 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 760 -100 0 0 {name=l129 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 840 -100 2 0 {name=l130 sig_type=std_logic lab=VDD}
N 970 200 970 220 {lab=VSS}
N 970 280 970 300 {lab=VSS}
N 910 250 930 250 {lab=D3}
N 970 250 990 250 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 250 0 0 {name=load3
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 970 200 3 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 970 300 1 0 {name=l132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 910 250 0 0 {name=l133 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 990 250 2 0 {name=l134 sig_type=std_logic lab=VSS}
N 1120 50 1120 70 {lab=CLKD}
N 1120 130 1120 150 {lab=VSS}
N 1060 100 1080 100 {lab=D3}
N 1120 100 1140 100 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=delay4_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 50 3 0 {name=l135 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 1120 150 1 0 {name=l136 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l137 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1140 100 2 0 {name=l138 sig_type=std_logic lab=VSS}
N 1120 -150 1120 -130 {lab=VDD}
N 1120 -70 1120 -50 {lab=CLKD}
N 1060 -100 1080 -100 {lab=D3}
N 1120 -100 1140 -100 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -100 0 0 {name=delay4_p
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -150 3 0 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -50 1 0 {name=l140 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 1060 -100 0 0 {name=l141 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1140 -100 2 0 {name=l142 sig_type=std_logic lab=VDD}
N 1520 -250 1520 -230 {lab=VDD}
N 1520 -170 1520 -150 {lab=NOR}
N 1460 -200 1480 -200 {lab=RST}
N 1520 -200 1540 -200 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=ev_pa
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -250 3 0 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -150 1 0 {name=l144 sig_type=std_logic lab=NOR}
C {devices/lab_pin.sym} 1460 -200 0 0 {name=l145 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1540 -200 2 0 {name=l146 sig_type=std_logic lab=VDD}
N 1520 -100 1520 -80 {lab=NOR}
N 1520 -20 1520 0 {lab=EV}
N 1460 -50 1480 -50 {lab=CLKE}
N 1520 -50 1540 -50 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -50 0 0 {name=ev_pb
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -100 3 0 {name=l147 sig_type=std_logic lab=NOR}
C {devices/lab_pin.sym} 1520 0 1 0 {name=l148 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 1460 -50 0 0 {name=l149 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 1540 -50 2 0 {name=l150 sig_type=std_logic lab=VDD}
N 1520 100 1520 120 {lab=EV}
N 1520 180 1520 200 {lab=VSS}
N 1460 150 1480 150 {lab=RST}
N 1520 150 1540 150 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=ev_na
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 100 3 0 {name=l151 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 1520 200 1 0 {name=l152 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 150 0 0 {name=l153 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1540 150 2 0 {name=l154 sig_type=std_logic lab=VSS}
N 1720 100 1720 120 {lab=EV}
N 1720 180 1720 200 {lab=VSS}
N 1660 150 1680 150 {lab=CLKE}
N 1720 150 1740 150 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=ev_nb
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 100 3 0 {name=l155 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 1720 200 1 0 {name=l156 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1660 150 0 0 {name=l157 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 1740 150 2 0 {name=l158 sig_type=std_logic lab=VSS}
N 820 650 820 670 {lab=D5}
N 820 730 820 750 {lab=VSS}
N 760 700 780 700 {lab=CLKD}
N 820 700 840 700 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=delay5_n
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 650 3 0 {name=l159 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 820 750 1 0 {name=l160 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 760 700 0 0 {name=l161 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 840 700 2 0 {name=l162 sig_type=std_logic lab=VSS}
N 820 450 820 470 {lab=VDD}
N 820 530 820 550 {lab=D5}
N 760 500 780 500 {lab=CLKD}
N 820 500 840 500 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=delay5_p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 450 3 0 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 550 1 0 {name=l164 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 760 500 0 0 {name=l165 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 840 500 2 0 {name=l166 sig_type=std_logic lab=VDD}
N 970 800 970 820 {lab=VSS}
N 970 880 970 900 {lab=VSS}
N 910 850 930 850 {lab=D5}
N 970 850 990 850 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 850 0 0 {name=load5
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 970 800 3 0 {name=l168 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 970 900 1 0 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 910 850 0 0 {name=l170 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 990 850 2 0 {name=l171 sig_type=std_logic lab=VSS}
N 1120 650 1120 670 {lab=CLKE}
N 1120 730 1120 750 {lab=VSS}
N 1060 700 1080 700 {lab=D5}
N 1120 700 1140 700 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 700 0 0 {name=delay6_n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 650 3 0 {name=l172 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 1120 750 1 0 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l174 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1140 700 2 0 {name=l175 sig_type=std_logic lab=VSS}
N 1120 450 1120 470 {lab=VDD}
N 1120 530 1120 550 {lab=CLKE}
N 1060 500 1080 500 {lab=D5}
N 1120 500 1140 500 {lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=delay6_p
l=0.26u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 450 3 0 {name=l176 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 550 1 0 {name=l177 sig_type=std_logic lab=CLKE}
C {devices/lab_pin.sym} 1060 500 0 0 {name=l178 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 1140 500 2 0 {name=l179 sig_type=std_logic lab=VDD}
C {devices/ipin.sym} -300 300 0 0 {name=pclk lab=CLK}
C {devices/opin.sym} -300 340 0 0 {name=pev lab=EV}
C {devices/opin.sym} -300 380 0 0 {name=prst lab=RST}
C {devices/opin.sym} -300 420 0 0 {name=pclkd lab=CLKD}
C {devices/iopin.sym} -300 460 0 0 {name=pvdd lab=VDD}
C {devices/iopin.sym} -300 500 0 0 {name=pvss lab=VSS}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {UNSTAK_NAND8_CA_X1/ca8_pulse.sym} 0 0 0 0 {name=xpulse}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l147 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 80 -40 2 0 {name=l148 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 80 0 2 0 {name=l149 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 80 40 2 0 {name=l166 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l150 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {UNSTAK_NAND8_CA_X1/ca8_core.sym} 400 0 0 0 {name=xcore}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l152 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l153 sig_type=std_logic lab=B}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l154 sig_type=std_logic lab=C}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l155 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l156 sig_type=std_logic lab=E}
C {devices/lab_pin.sym} 320 0 0 0 {name=l157 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 320 40 0 0 {name=l158 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 320 80 0 0 {name=l159 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 320 120 0 0 {name=l160 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 320 160 0 0 {name=l161 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 320 200 0 0 {name=l162 sig_type=std_logic lab=CLKD}
C {devices/lab_pin.sym} 480 -200 2 0 {name=l163 sig_type=std_logic lab=Y}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 260 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} -300 300 0 0 {name=pclk lab=CLK}
C {devices/ipin.sym} -300 340 0 0 {name=pa lab=A}
C {devices/ipin.sym} -300 380 0 0 {name=pb lab=B}
C {devices/ipin.sym} -300 420 0 0 {name=pc lab=C}
C {devices/ipin.sym} -300 460 0 0 {name=pd lab=D}
C {devices/ipin.sym} -300 500 0 0 {name=pe lab=E}
C {devices/ipin.sym} -300 540 0 0 {name=pf lab=F}
C {devices/ipin.sym} -300 580 0 0 {name=pg lab=G}
C {devices/ipin.sym} -300 620 0 0 {name=ph lab=H}
C {devices/opin.sym} 700 300 0 0 {name=py lab=Y}
C {devices/iopin.sym} 700 340 0 0 {name=pvdd lab=VDD}
C {devices/iopin.sym} 700 380 0 0 {name=pvss lab=VSS}

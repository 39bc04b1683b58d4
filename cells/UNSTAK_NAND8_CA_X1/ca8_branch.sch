v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -50 20 -30 {lab=IN}
N 20 30 20 50 {lab=DRAIN}
N -40 0 -20 0 {lab=EV}
N 20 0 40 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=switch
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -50 3 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 50 1 0 {name=l2 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} -40 0 0 0 {name=l3 sig_type=std_logic lab=EV}
C {devices/lab_pin.sym} 40 0 2 0 {name=l4 sig_type=std_logic lab=VSS}
N 220 -50 220 -30 {lab=DRAIN}
N 220 30 220 50 {lab=PLATE}
N 160 0 180 0 {lab=IN}
N 220 0 240 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=follower
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -50 3 0 {name=l5 sig_type=std_logic lab=DRAIN}
C {devices/lab_pin.sym} 220 50 1 0 {name=l6 sig_type=std_logic lab=PLATE}
C {devices/lab_pin.sym} 160 0 0 0 {name=l7 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 240 0 2 0 {name=l8 sig_type=std_logic lab=VSS}
N 420 -50 420 -30 {lab=PLATE}
N 420 30 420 50 {lab=VSS}
N 360 0 380 0 {lab=RST}
N 420 0 440 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=clear
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -50 3 0 {name=l9 sig_type=std_logic lab=PLATE}
C {devices/lab_pin.sym} 420 50 1 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 360 0 0 0 {name=l11 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 440 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
N 600 -50 600 -30 {lab=PLATE}
N 600 30 600 50 {lab=CL}
C {devices/capa.sym} 600 0 0 0 {name=Ccomb
m=1
value=0.9f
footprint=1206
device="ceramic capacitor"
lvs_ignore=open
}
C {devices/lab_pin.sym} 600 -50 3 0 {name=l13 sig_type=std_logic lab=PLATE}
C {devices/lab_pin.sym} 600 50 1 0 {name=l14 sig_type=std_logic lab=CL}
C {devices/ipin.sym} -300 -100 0 0 {name=pin lab=IN}
C {devices/ipin.sym} -300 -60 0 0 {name=pev lab=EV}
C {devices/ipin.sym} -300 -20 0 0 {name=prst lab=RST}
C {devices/iopin.sym} -300 20 0 0 {name=pcl lab=CL}
C {devices/iopin.sym} -300 60 0 0 {name=pvss lab=VSS}

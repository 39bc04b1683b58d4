v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -240 60 -240 {}
L 4 -60 240 60 240 {}
L 4 -60 -240 -60 240 {}
L 4 60 -240 60 240 {}
L 4 -80 -200 -60 -200 {}
L 4 -80 -160 -60 -160 {}
L 4 -80 -120 -60 -120 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 -80 80 -60 80 {}
L 4 -80 120 -60 120 {}
L 4 -80 160 -60 160 {}
L 4 -80 200 -60 200 {}
L 4 60 -200 80 -200 {}
L 4 -20 -260 -20 -240 {}
L 4 -20 240 -20 260 {}
B 5 -82.5 -202.5 -77.5 -197.5 {name=A dir=in}
B 5 -82.5 -162.5 -77.5 -157.5 {name=B dir=in}
B 5 -82.5 -122.5 -77.5 -117.5 {name=C dir=in}
B 5 -82.5 -82.5 -77.5 -77.5 {name=D dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=E dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=F dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=G dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=H dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=EV dir=in}
B 5 -82.5 157.5 -77.5 162.5 {name=RST dir=in}
B 5 -82.5 197.5 -77.5 202.5 {name=CLKD dir=in}
B 5 77.5 -202.5 82.5 -197.5 {name=Y dir=out}
B 5 -22.5 -262.5 -17.5 -257.5 {name=VDD dir=inout}
B 5 -22.5 257.5 -17.5 262.5 {name=VSS dir=inout}
T {@symname} -45 -10 0 0 0.2 0.2 {}
T {A} -55 -205 0 0 0.15 0.15 {}
T {B} -55 -165 0 0 0.15 0.15 {}
T {C} -55 -125 0 0 0.15 0.15 {}
T {D} -55 -85 0 0 0.15 0.15 {}
T {E} -55 -45 0 0 0.15 0.15 {}
T {F} -55 -5 0 0 0.15 0.15 {}
T {G} -55 35 0 0 0.15 0.15 {}
T {H} -55 75 0 0 0.15 0.15 {}
T {EV} -55 115 0 0 0.15 0.15 {}
T {RST} -55 155 0 0 0.15 0.15 {}
T {CLKD} -55 195 0 0 0.15 0.15 {}
T {Y} 55 -205 0 1 0.15 0.15 {}
T {VDD} -15 -235 0 0 0.15 0.15 {}
T {VSS} -15 225 0 0 0.15 0.15 {}

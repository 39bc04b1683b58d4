v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 -80 -20 -60 {}
L 4 -20 60 -20 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CLK dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=EV dir=out}
B 5 77.5 17.5 82.5 22.5 {name=RST dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VSS dir=inout}
T {@symname} -45 -10 0 0 0.2 0.2 {}
T {CLK} -55 -25 0 0 0.15 0.15 {}
T {EV} 55 -25 0 1 0.15 0.15 {}
T {RST} 55 15 0 1 0.15 0.15 {}
T {VDD} -15 -55 0 0 0.15 0.15 {}
T {VSS} -15 45 0 0 0.15 0.15 {}

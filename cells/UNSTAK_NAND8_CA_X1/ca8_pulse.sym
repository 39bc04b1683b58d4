v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
L 4 -20 -100 -20 -80 {}
L 4 -20 80 -20 100 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CLK dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=EV dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=RST dir=out}
B 5 77.5 37.5 82.5 42.5 {name=CLKD dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VDD dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=VSS dir=inout}
T {@symname} -45 -10 0 0 0.2 0.2 {}
T {CLK} -55 -45 0 0 0.15 0.15 {}
T {EV} 55 -45 0 1 0.15 0.15 {}
T {RST} 55 -5 0 1 0.15 0.15 {}
T {CLKD} 55 35 0 1 0.15 0.15 {}
T {VDD} -15 -75 0 0 0.15 0.15 {}
T {VSS} -15 65 0 0 0.15 0.15 {}

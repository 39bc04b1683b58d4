v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -100 40 -100 {}
L 4 -40 100 40 100 {}
L 4 -40 -100 -40 100 {}
L 4 40 -100 40 100 {}
L 4 40 0 60 0 {}
L 4 -60 -80 -40 -80 {}
L 4 -60 -60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 -60 60 -40 60 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -62.5 -82.5 -57.5 -77.5 {name=A dir=in}
B 5 -62.5 -62.5 -57.5 -57.5 {name=B dir=in}
B 5 -62.5 -42.5 -57.5 -37.5 {name=C dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=D dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=E dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=F dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=G dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=H dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -35 -20 0 0 0.2 0.2 {}
T {@name} 45 -120 0 0 0.2 0.2 {}
T {Y} 35 -5 0 1 0.15 0.15 {}
T {A} -35 -85 0 0 0.15 0.15 {}
T {B} -35 -65 0 0 0.15 0.15 {}
T {C} -35 -45 0 0 0.15 0.15 {}
T {D} -35 -25 0 0 0.15 0.15 {}
T {E} -35 -5 0 0 0.15 0.15 {}
T {F} -35 15 0 0 0.15 0.15 {}
T {G} -35 35 0 0 0.15 0.15 {}
T {H} -35 55 0 0 0.15 0.15 {}
T {VDD} 5 -95 0 0 0.15 0.15 {}
T {VSS} 5 85 0 0 0.15 0.15 {}

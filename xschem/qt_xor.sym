v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 -40 30 40 30 {}
L 4 -40 -50 -40 30 {}
L 4 40 -50 40 30 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vddd dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=vss dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=b dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
T {vddd} -35 -46 0 0 0.15 0.15 {}
T {vss} -35 -26 0 0 0.15 0.15 {}
T {a} -35 -6 0 0 0.15 0.15 {}
T {b} -35 14 0 0 0.15 0.15 {}
T {y} 35 -6 0 1 0.15 0.15 {}
T {@symname} -30 35 0 0 0.2 0.2 {}
T {@name} -30 -65 0 0 0.2 0.2 {}

v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -40 -40 40 -40 40 40 -40 40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 -20 60 -20 {}
L 4 40 20 60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=rep dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=repb dir=in}
B 5 57.5 -22.5 62.5 -17.5 {name=vp dir=out}
B 5 57.5 17.5 62.5 22.5 {name=vn dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {rep} -35 -25 0 0 0.2 0.2 {}
T {repb} -35 15 0 0 0.2 0.2 {}
T {vp} 35 -25 0 1 0.2 0.2 {}
T {vn} 35 15 0 1 0.2 0.2 {}
T {vdd} 5 -35 0 0 0.2 0.2 {}
T {vss} 5 25 0 0 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}

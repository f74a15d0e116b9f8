v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -50 -60 50 -60 50 60 -50 60 -50 -60 {}
L 4 -70 -40 -50 -40 {}
L 4 -70 0 -50 0 {}
L 4 -70 40 -50 40 {}
L 4 50 -40 70 -40 {}
L 4 50 0 70 0 {}
L 4 50 40 70 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=clk dir=in}
B 5 -72.5 -2.5 -67.5 2.5 {name=gate_en dir=in}
B 5 -72.5 37.5 -67.5 42.5 {name=rst dir=in}
B 5 67.5 -42.5 72.5 -37.5 {name=out dir=out}
B 5 67.5 -2.5 72.5 2.5 {name=rep dir=out}
B 5 67.5 37.5 72.5 42.5 {name=repb dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {clk} -45 -45 0 0 0.2 0.2 {}
T {gate_en} -45 -5 0 0 0.2 0.2 {}
T {rst} -45 35 0 0 0.2 0.2 {}
T {out} 45 -45 0 1 0.2 0.2 {}
T {rep} 45 -5 0 1 0.2 0.2 {}
T {repb} 45 35 0 1 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 45 0 0 0.2 0.2 {}
T {@symname} -45 65 0 0 0.2 0.2 {}
T {@name} 55 -75 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vin dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=vout dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
P 4 4 -60 10 -50 20 -60 30 -60 10 {}
T {vin} -55 -26 0 0 0.2 0.2 {}
T {vout} 55 -6 0 1 0.2 0.2 {}
T {clk} -45 14 0 0 0.2 0.2 {}
T {vdd} 5 -48 0 0 0.2 0.2 {}
T {vss} 5 34 0 0 0.2 0.2 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 10 -80 0 0 0.25 0.25 {}

* Droop coupling stand-in
* The gate follows the clock through a resistor, so the switch opens at the clock edge. The plain
* capacitor from vin to vout sets the coupled step, against 1 pF of hold capacitance.
.subckt track_hold vin vout clk vdd vss
Rgate clk g 1k
XMS vout g vin vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0 mult=1 m=1
Ccouple vin vout 0.5f
Chold vout vss 1p
.ends

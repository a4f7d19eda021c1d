* Made-up extracted netlist of the block for the tests of the on-resistance bench: one sampling switch,
* its wires from vin and vout, and wire capacitors on g, q and n
.subckt track_hold vin vout clk vdd vss
Rw0 vin vin__n1 40
Rw1 vin__n1 vin__t1 60
Rw2 vout vout__t1 300
Rw3 vout__t1 vout 600
X0 vout__t1 g__t1 vin__t1 w sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 q p sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
Cw0 g__t1 vss 3f
Cw1 q vss 5f
Cw2 g phib 1f
Cw3 n vdd 2f
Cw4 g__t1 g 0.5f
.ends

* Made-up stand-in of an extracted block for the on-resistance deck: 500 ohm from vin to vout, of which
* 100 ohm of wire to MS's source piece, a 250 ohm switch between its pieces and 150 ohm of wire to vout
.subckt track_hold vin vout clk vdd vss
Rw0 vin vin__n1 40
Rw1 vin__n1 vin__a_512_80t1 60
Rw2 vout__a_900_80t2 vout 225
Rw3 vout vout__a_900_80t2 450
* The switch, a conductance of 4 mS that the reader does not take for wire
Gswitch vout__a_900_80t2 vin__a_512_80t1 vout__a_900_80t2 vin__a_512_80t1 4m
* MS, held off by its gate piece at vss, so that the switch alone joins its pieces
X0 vout__a_900_80t2 g__t1 vin__a_512_80t1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
Vgate g__t1 vss 0
* The node that the boost probe reads, 1.5 V above vin
Vboost g vin 1.5
.ends track_hold

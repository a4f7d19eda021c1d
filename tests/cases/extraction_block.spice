* Made-up test netlist for the extracted-netlist reader, not an extraction of the block
* The helper cell and the top-level lines lie outside track_hold and must be ignored.
.subckt helper g q
R1 g q 1
C1 g q 1p
.ends helper
Ltop g q 1n
.subckt track_hold vin vout clk vdd vss
* Series on vin
Rw0 vin vin__n1 100
Rw1 vin__n1 vin__t1 0.25k
* Parallel on vout
Rw2 vout vout__t1 300
Rw3 vout__t1 vout 600
* Bridge on clk, from clk to clk__t1 with clk__n1 and clk__n2 between
Rw4 clk clk__n1 100
Rw5 clk clk__n2 1k
Rw6 clk__n1 clk__t1 820
Rw7 clk__n2 clk__t1 150
Rw8 clk__n1 clk__n2 47
* Three pieces of g with a branch at g__n1
Rw9 g g__n1 10
Rw10 g__n1 g__t1 20
Rw11 g__n1 g__t2 30
* Wire capacitors
Cw0 g__t1 q 1f
Cw1 q__n1 g 2F
Cw2 g g__t2 5f
Cw3 g__t2 vss 0.5p
Cw4 q vss 3e-15
* Devices
X0 vout__t1 g__t1 vin__t1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 vin g__t2 vout vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X2 vout__t1 g vin vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 q g vdd q sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58
+ w=0.5 l=0.5
X4 vout vss sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5
.ends track_hold

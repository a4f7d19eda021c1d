* Stand-in track_hold for the stress bench, known stress planted by ideal sources
.subckt track_hold vin vout clk vdd vss
R1 vin vout 1k
C1 vout vss 1p

* Drain of XA to +1 V and gate to -1 V together, so only drain-gate sees 2.00 V,
* for 300 ps between 50 ps ramps
Vdrain ad 0 pwl(0 0 200n 0 200.05n 1 200.35n 1 200.4n 0)
Vgate ag 0 pwl(0 0 200n 0 200.05n -1 200.35n -1 200.4n 0)
XA ad ag vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* XN source junction forward by 0.20 V, its drain junction reverse by 0.40 V
Vnd nd 0 0.6
Vpw pw 0 0.2
XN nd vss vss pw sky130_fd_pr__nfet_01v8 w=1 l=0.15

* XP drain junction forward by 0.25 V, its source junction reverse by 0.30 V
Vpd pd 0 1.25
Vps ps 0 0.7
Vnw nw 0 1.0
XP pd vdd ps nw sky130_fd_pr__pfet_01v8 w=1 l=0.15

* A kit capacitor across the supply
XC vdd vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends

* Resistor stand-in for track_hold
.subckt track_hold vin vout clk vdd vss
Rload vdd vss 18k
Rpass vin vout 1k
Cout vout vss 100f
.ends

* Hold edge stand-in with a late step
* An ideal switch from vin to vout opens at the clock's 50 percent point and adds no charge. A plain
* capacitor couples the inverted clock, delayed 1 ns by a matched line, onto vout, so vout steps up
* by vdd x 2 fF / 1.002 pF 1 ns into each hold and then holds.
.subckt track_hold vin vout clk vdd vss
Sms vin vout clk vss standin_switch
Rgate clk g 1
Tdelay clk vss late vss z0=50 td=1n
Rline late vss 50
Ekick kick vss vdd late 1
Ckick kick vout 2f
Chold vout vss 1p
.model standin_switch sw(vt=0.9 vh=0 ron=100 roff=1e15)
.ends

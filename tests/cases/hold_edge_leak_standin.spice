* Hold edge stand-in with a steady leak
* An ideal switch from vin to vout opens at the clock's 50 percent point and adds no charge. A plain
* current of 20.8 nA leaves vout, so in hold vout falls by 20.8 uV/ns, 0.52 mV over 25 ns.
.subckt track_hold vin vout clk vdd vss
Sms vin vout clk vss standin_switch
Rgate clk g 1
Ileak vout vss 20.8n
Chold vout vss 1p
.model standin_switch sw(vt=0.9 vh=0 ron=100 roff=1e15)
.ends

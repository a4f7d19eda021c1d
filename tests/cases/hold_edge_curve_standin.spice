* Hold edge stand-in whose edge is still curving 3.5 ns into hold
* An ideal switch from vin to vout opens at the clock's 50 percent point and adds no charge. The
* inverted clock reaches vout through 1k and 2 pF, a 2 ns time constant, and 10 fF, so vout rises by
* about 18 mV x (1 - exp(-t / 2 ns)) after each hold edge.
.subckt track_hold vin vout clk vdd vss
Sms vin vout clk vss standin_switch
Rgate clk g 1
Ekick kick vss vdd clk 1
Rslow kick slow 1k
Cslow slow vss 2p
Ccouple slow vout 10f
Chold vout vss 1p
.model standin_switch sw(vt=0.9 vh=0 ron=100 roff=1e15)
.ends

* track_hold settling bench, full-scale steps in both directions
Vdd vdd 0 {vdd}
Vss vss 0 0

* input steps during hold, through the 50 ohm source
Vsrc src 0 pwl(0 0.3 40n 0.3 40.1n 1.5 90n 1.5 90.1n 0.3)
Rsrc src vin 50

* track while clk is high, 20 MS/s
Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)

Xdut vin vout clk vdd vss track_hold

.control
set num_threads=1
tran 10p 131n 0 20p
set wr_singlescale
set wr_vecnames
wrdata settling.dat v(clk) v(src) v(vout)
.endc
.end

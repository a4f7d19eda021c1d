* track_hold settling with a 125 ns track phase, to check the extrapolation of the settling bench
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsrc src 0 pwl(0 0.3 180n 0.3 180.1n 1.5 430n 1.5 430.1n 0.3)
Rsrc src vin 50
Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 124.9n 250n)
Xdut vin vout clk vdd vss track_hold

.control
set num_threads=1
tran 10p 631n 0 20p
set wr_singlescale
set wr_vecnames
wrdata settling.dat v(clk) v(src) v(vout)
.endc
.end

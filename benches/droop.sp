* track_hold droop bench, full-scale input moves while holding 0.3 V and 1.5 V
Vdd vdd 0 {vdd}
Vss vss 0 0

* input moves 5.05 ns into each hold, after the held value's line is fitted at every corner
Vsrc src 0 pwl(0 0.3 35.1n 0.3 35.2n 1.5 95.1n 1.5 95.2n 0.3)
Rsrc src vin 50

* track for 25 ns, hold for 35 ns, hold edges at 30.05 ns and 90.05 ns
Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 24.9n 60n)

Xdut vin vout clk vdd vss track_hold

.control
set num_threads=1
tran 10p 126n 0 20p
set wr_singlescale
set wr_vecnames
wrdata droop.dat v(clk) v(src) v(vin) v(vout) v(xdut.g)
.endc
.end

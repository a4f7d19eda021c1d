* track_hold SFDR bench, coherent sine near Nyquist, one held sample per period
.param samples=64
.csparam samples={samples}
Vdd vdd 0 {vdd}
Vss vss 0 0

* 31/64 of the sample rate, 1.2 Vpp around 0.9 V, through the 50 ohm source
Vsrc src 0 sin(0.9 0.6 9.6875meg)
Rsrc src vin 50

* track while clk is high, 20 MS/s
Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)

Xdut vin vout clk vdd vss track_hold

.save v(clk) v(vout) i(Vdd)

.control
set num_threads=1

* skip four whole periods, then one more rising edge than samples
let stop = 5n + (4 + samples) * 50n + 1n
tran 10p $&stop 0 20p
echo "sfdr_setup samples $&samples skip 4 fin 9.6875e6 fs 20e6"
set wr_singlescale
set wr_vecnames
wrdata sfdr.dat v(clk) v(vout) i(Vdd)
.endc
.end

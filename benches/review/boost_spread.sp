* boosted VGS of MS at both ends of the input range, and g less vout after full-scale steps
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsrc src 0 pwl(0 0.3 40n 0.3 40.1n 1.5 90n 1.5 90.1n 0.3)
Rsrc src vin 50
Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)
Xdut vin vout clk vdd vss track_hold

.control
set num_threads=1
tran 10p 131n 0 20p
let gate_source = v(xdut.g) - v(vin)
let gate_output = v(xdut.g) - v(vout)
meas tran boost_low_v find gate_source at=29n
meas tran boost_high_v find gate_source at=79n
let boost_spread_mv = (boost_low_v - boost_high_v) * 1000
print boost_spread_mv
meas tran gate_output_max_v max gate_output from=50n to=131n
.endc
.end

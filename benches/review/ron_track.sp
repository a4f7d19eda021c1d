* on-resistance of MS port to port and the boosted VGS during track, at vin = 0.3, 0.9 and 1.5 V
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk 0 pulse(0 {vdd} 20n 100p 100p 300n 600n)
Vlow vin_low 0 0.3
Vmid vin_mid 0 0.9
Vhigh vin_high 0 1.5
Ilow 0 vout_low pwl(0 0 100n 0 100.5n 10u)
Imid 0 vout_mid pwl(0 0 100n 0 100.5n 10u)
Ihigh 0 vout_high pwl(0 0 100n 0 100.5n 10u)
Xlow vin_low vout_low clk vdd vss track_hold
Xmid vin_mid vout_mid clk vdd vss track_hold
Xhigh vin_high vout_high clk vdd vss track_hold

.control
set num_threads=1
tran 20p 150n
let drop_low = v(vout_low) - v(vin_low)
let boost_low = v(xlow.g) - v(vin_low)
meas tran before_low find drop_low at=99n
meas tran after_low find drop_low at=149n
meas tran boost_low_v find boost_low at=99n
let ron_low_ohm = (after_low - before_low) / 10u
print ron_low_ohm
let drop_mid = v(vout_mid) - v(vin_mid)
let boost_mid = v(xmid.g) - v(vin_mid)
meas tran before_mid find drop_mid at=99n
meas tran after_mid find drop_mid at=149n
meas tran boost_mid_v find boost_mid at=99n
let ron_mid_ohm = (after_mid - before_mid) / 10u
print ron_mid_ohm
let drop_high = v(vout_high) - v(vin_high)
let boost_high = v(xhigh.g) - v(vin_high)
meas tran before_high find drop_high at=99n
meas tran after_high find drop_high at=149n
meas tran boost_high_v find boost_high at=99n
let ron_high_ohm = (after_high - before_high) / 10u
print ron_high_ohm
.endc
.end

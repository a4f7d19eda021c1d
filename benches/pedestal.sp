* track_hold pedestal bench, DC inputs at the ends and middle of the range
.param level=0.9
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsrc src 0 {level}
Rsrc src vin 50

* hold edges at 30.05 ns and 80.05 ns
Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)

Xdut vin vout clk vdd vss track_hold

.control
set num_threads=1
foreach input 0.3 0.9 1.5
  alterparam level=$input
  reset
  tran 10p 83n 0 20p
  meas tran held_before find v(vout) at=79.95n
  meas tran held_after find v(vout) at=82.05n
  let step_mv = (held_after - held_before) * 1000
  echo "pedestal_at $input $&step_mv"
end
.endc
.end

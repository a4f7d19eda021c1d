* track_hold pedestal bench, DC inputs at the ends and middle of the range
.param level=0.9
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsrc src 0 {level}
Rsrc src vin 50

* hold edges at 30.05 ns and 80.05 ns; the second is measured
Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)

Xdut vin vout clk vdd vss track_hold

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach input 0.3 0.9 1.5
  alterparam level=$input
  reset
  * keep 5 ns of track before the edge and 5.95 ns of hold after it
  tran 10p 86n 75n 20p
  wrdata pedestal_{$input}.dat v(clk) v(vout)
  echo "pedestal_run $input"
end
.endc
.end

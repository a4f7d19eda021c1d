* track_hold stress bench, near-Nyquist sine then full-scale steps, every node saved
.param fin=9.6875meg
.param handover={3.75 / fin}
Vdd vdd 0 {vdd}
Vss vss 0 0

* The sine of the SFDR bench hands over to the steps of the settling bench at its own minimum
* (0.3 V, zero slope) at 387.1 ns, in the hold phase after the eighth track phase. A behavioural
* source of time makes the switch, because a sin source can't be stopped, and the join adds no
* step of its own. The steps fall 10 ns into a hold phase, each followed by a whole track phase.
Vsteps steps 0 pwl(0 0.3 440n 0.3 440.1n 1.5 490n 1.5 490.1n 0.3)
Bsrc src 0 v = time < {handover} ? 0.9 + 0.6 * sin(2 * pi * {fin} * time) : v(steps)
Rsrc src vin 50

* track while clk is high, 20 MS/s
Vclk clk 0 pulse(0 {vdd} 5n 100p 100p 24.9n 50n)

Xdut vin vout clk vdd vss track_hold

.control
set num_threads=1
set filetype=binary
tran 10p 531n 0 20p
write stress.raw
.endc
.end

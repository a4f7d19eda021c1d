Benches of the track-and-hold block
===================================

Every bench is a plain ngspice deck under ``benches/`` that instantiates ``track_hold`` and takes its supply from ``{vdd}``. ``signoff run signoff/track_hold_20m.toml`` runs each one on the netlist that Magic extracts from the layout with wire resistance and capacitance, at tt, ss_cold_low and ff_hot_high, and judges the figures that the bench prints against the specification's rows. The stimulus and the measurement of each bench are described below. The post scripts and the stress command are the project's own measurements, with tests in ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 12 40 20 28

   * - Bench
     - Stimulus
     - Figures
     - Measured by
   * - settling
     - Input steps of 0.3 to 1.5 V and back during hold
     - ``settling_ns``
     - ``emmfit.bench.settling``
   * - pedestal
     - DC inputs of 0.3, 0.9 and 1.5 V, each held for 5.95 ns after the measured hold edge
     - ``pedestal_mv``
     - ``emmfit.bench.pedestal``
   * - sfdr
     - Sine of 9.6875 MHz (31/64 of 20 MHz), 1.2 Vpp around 0.9 V through 50 ohm, 64 held samples
     - ``sfdr_db``, ``avg_current_ua``, ``spur_bin``, ``spur_harmonic``
     - ``emmfit.bench.sfdr``
   * - droop
     - Holds at 0.3 V and 1.5 V of about 35 ns, with the input moved to the other end of its range 5.05 ns into each hold
     - ``droop_mv``
     - ``emmfit.bench.droop``
   * - stress
     - The sfdr bench's sine for eight track phases, then the settling bench's full-scale steps, with the clock started from hold
     - ``max_pair_v``, ``max_forward_v``
     - ``emmfit.bench.stress`` (a command bench)
   * - predict
     - Operating points of the sized gain-stage devices, and three copies of the block at DC inputs of 0.3, 0.9 and 1.5 V with 10 uA stepped into vout halfway through one track phase
     - ``gm_error_pct``, ``ft_error_pct`` and their margins, ``ron_error_pct``
     - ``emmfit.bench.predict`` (a command bench), with ``emmfit.bench.ron`` for the switch (see ``doc/switch.rst``)

SFDR and supply current
-----------------------

The sfdr bench drives the block at 20 MS/s with a coherent sine in bin 31 of 64. The first four whole clock periods are skipped, so the boost capacitor and the hold capacitor start from their steady state. One held sample is taken in each of the next 64 periods, 0.5 ns before the clock's rising edge at 50 percent, which is the last instant of the hold phase. The post script takes the FFT of these samples with no window. It stops with an error unless the fundamental sits in one bin, which means that fin N / fs is a whole number, that the fundamental's bin is the largest, and that both neighbouring bins lie at least 40 dB below it (the leakage of an offset of 0.01 bin). SFDR is the fundamental over the largest other bin from 1 to N/2. The script names the bin of that spur and the harmonic whose alias lands there.

The supply current is the charge drawn from vdd over the same whole periods, from the rising edge that starts the first sampled period to the one that ends the last, divided by their length.

Because fin is 31/64 of the sample rate, the input repeats every 64 samples. The long form (``make sfdr-long``, 512 samples, not run in CI) therefore holds each of the 64 input phases eight times and gives the same spur in bin 16, where the second harmonic of bin 248 aliases.

Terminal stress and forward bias
--------------------------------

The stress bench is a command bench, because it must read the extracted netlist to know which nets to judge. ``python3 -m emmfit.bench.stress benches/stress.sp`` writes the deck with the corner's models and the extracted netlist, runs it with every node saved, and reads the binary raw file. Magic renumbers the devices, so each transistor and capacitor is found from its line in the netlist, and each of its terminals is read at the net that the line names (the piece of a wire at that terminal, after the wire resistance). A net that has no vector in the raw file is an error.

For each transistor the bench judges all six pairs of drain, gate, source and bulk, and for each MIM capacitor the voltage across its plates. ``max_pair_v`` is the largest magnitude over the run. The forward bias is judged for every drain and source junction, for each isolated p-well against its deep n-well (the bulk net of every n-channel device other than vss, against vdd, to which the layout ties the deep n-well), and for each n-well against the substrate. ``max_forward_v`` is the largest. The log lists the worst ten pairs with the extracted device, the schematic device whose nets match, the pair, the peak, its time and the total time above 1.95 V, and the worst five junctions. The wiring resistors and capacitors of the extraction are counted and not judged, because they are not devices.

The sine joins the steps at its own minimum (0.3 V, zero slope) at 387.1 ns, inside a hold phase, through a behavioural source of time in the testbench. The steps come 10 ns into a hold phase and are each followed by a whole track phase.

The end of the hold edge
------------------------

The pedestal and droop benches split the held value at one instant, the end of the hold edge, so that every charge that the edge delivers is counted once. The gate of MS lets go about 0.2 to 0.4 ns after the clock's falling edge, but the well w, the rest of the gate's fall and the cancellation pair on phibd and phid still couple charge onto vout for a nanosecond or more after that. All of it belongs to the pedestal, and the droop is what the held value does afterwards.

``emmfit.bench.waveform.hold_edge_end`` fits a straight line to vout from 3.5 to 5 ns after the falling clock edge at 50 percent. The end of the edge is the first instant after the clock edge from which vout less that line stays within 20 uV up to 5 ns into hold. A steady leak is part of the line, so it counts as droop and not as pedestal. Where the residual is still outside the band inside the fit, the edge is taken to end 3.5 ns into hold and the log says that it had not ended there. Both figures are printed in that case too. Because the edge ends where vout enters the band, up to 20 uV of its tail falls into the droop.

Pedestal
--------

The pedestal bench runs the block at a DC input of 0.3, 0.9 and 1.5 V in turn, through 50 ohm, and writes vout and clk from 75 to 86 ns. The hold edge at 80.05 ns is measured. The pedestal at each level is vout at the end of the hold edge less vout 0.1 ns before the clock's falling edge at 50 percent, and ``pedestal_mv`` is the largest magnitude over the three levels. The log gives each level's step with its sign, as ``pedestal_at LEVEL STEP_MV``, and where its hold edge ended. The sizing reads these lines for the pedestal view of the last sign-off.

Droop
-----

The droop bench holds for about 35 ns. The input stays at 0.3 or 1.5 V until 5.05 ns into each hold, after the line of the hold edge has been fitted, and then moves to the other end of its range in 100 ps. The window of 25 ns starts at the end of the hold edge, and ``droop_mv`` is the worst magnitude of the change of vout over it. The post script stops with an error where the input leaves its level before 5 ns into hold, where the window reaches the next rising clock edge, or where the input has not settled 1 ns before the window ends. The log splits each droop into the step that the input move couples at once (vout 1 ns after the input has arrived less vout just before it leaves) and the rest, which is called the slope. It also gives the sampling instant, the first time after the falling clock edge at which the gate of MS lies below both vin and vout, which the switch terms' estimate of the sampling instant is held against.

How to run a bench
------------------

While designing, run one bench at one corner on the extracted netlist, for example::

    signoff sim signoff/track_hold_20m.toml sfdr --corner ss_cold_low

``--schematic`` runs it on the schematic netlist instead. ``make crossing`` runs the stress, sfdr and settling benches at ff, 1.89 V and 125 C with high R and C alone. That crossing of the specification's ranges is the configuration's fourth corner, ``ff_hot_high_rc``, so ``signoff run`` and CI run every bench there as well.

Results
-------

The figures of every row at every corner are in the README's results table. Those below come from the same run, ``signoff run signoff/track_hold_20m.toml`` of commit 8c79c23 on a clean clone, and give what the pedestal and droop benches found at the hold edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold_low
     - ff_hot_high
     - ff_hot_high_rc
   * - end of the hold edge after the clock's falling edge, pedestal bench at 0.3 / 0.9 / 1.5 V, ns
     - 1.578 / 1.621 / 1.669
     - 2.361 / 2.396 / 2.433
     - 1.244 / 1.330 / 1.412
     - 1.417 / 1.463 / 1.531
   * - hold step at 0.3 / 0.9 / 1.5 V, mV
     - +1.414 / -0.336 / -1.548
     - +1.640 / +0.170 / -0.956
     - +1.015 / -0.720 / -1.928
     - +2.075 / +0.648 / -0.360
   * - sampling instant after the clock's falling edge, droop bench, hold at 0.3 / 1.5 V, ns
     - 0.258 / 0.212
     - 0.355 / 0.315
     - 0.225 / 0.171
     - 0.226 / 0.173
   * - end of the hold edge, droop bench, hold at 0.3 / 1.5 V, ns
     - 1.578 / 1.668
     - 2.360 / 2.432
     - 1.243 / 1.384
     - 1.416 / 1.506
   * - droop, up and down move, mV
     - +0.415 / -0.372
     - +0.375 / -0.326
     - +0.465 / -0.423
     - +0.373 / -0.329
   * - coupled step of the move, up and down, mV
     - +0.394 / -0.394
     - +0.352 / -0.351
     - +0.444 / -0.444
     - +0.352 / -0.331

The hold edge ends 1.0 to 2.1 ns after the sampling instant, which is the charge that the earlier window counted twice. Every edge ended inside the 20 uV band before 3.5 ns into hold, so no log notes an edge that had not ended. Almost all of the droop is the input fed through from vin to vout while it moves by 1.2 V. The rest, +20 to +25 uV in seven of the eight holds and +2 uV in the down move at ff_hot_high_rc, is the tail of the hold edge inside the band and a slope of 0.2 to 2 uV/ns, and no leakage shows at this scale. The worst droop, 0.465 mV at ff_hot_high, leaves 0.035 mV of the row.

Second calculations
-------------------

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Figure
     - Compared with
     - Test
   * - sfdr_db
     - A synthetic sampled sine with a second harmonic at -65 dBc gives 65 dB within 0.5 dB, and ngspice's own FFT of the same samples (a PWL source, ``linearize`` and ``fft`` with no window) gives the same bins and 65.000 dB.
     - ``tests/test_sfdr.py``
   * - avg_current_ua
     - The bench run on a stand-in of 18 kohm from vdd to vss gives 100.0000 uA against 1.8 V / 18 kohm.
     - ``tests/test_sfdr.py``
   * - droop_mv
     - The bench run on a stand-in with 0.5 fF from vin to vout and 1 pF on vout gives a coupled step of 0.5987 mV against 0.5997 mV by hand. In the run of commit 8c79c23, 0.3554 fF of extracted wire from vin to vout over everything on vout (CH and the cancellation pair from the kit's MIM density at the corner, and 51.2 fF of wiring), times the 1.2 V move, gives 0.3947, 0.3523 and 0.4451 mV at the nominal, high and low capacitor corners, against 0.3942 mV at tt, 0.3521 mV at ss_cold_low and 0.4444 mV at ff_hot_high from the bench. The hand figure leaves out the junctions of MS.
     - ``tests/test_droop.py`` and the extracted netlist of the run
   * - pedestal_mv and the end of the hold edge
     - Stand-ins run through both decks: a step of 2 fF from a delayed copy of the inverted clock onto 1 pF gives +3.5728 mV against 3.5928 mV by hand less the 20 uV band at each level, and the same with the copy not inverted gives the step with its sign turned. A leak of 20.8 nA from 1 pF gives a pedestal under 1 uV and a droop of 0.5200 mV against 0.520 mV by hand.
     - ``tests/test_pedestal.py`` and ``tests/test_hold_edge.py``
   * - max_pair_v, max_forward_v
     - A stand-in with a planted 2.00 V pulse of 300 ps across one drain-gate pair reads back 2.00 V within 3 mV and 302.5 ps above 1.95 V within 5 ps, and planted forward biases of 0.25 V (p-channel drain) and 0.20 V (n-channel source) read back with their sense. On the schematic netlist at tt, the gate-to-drain voltage of MS in the middle of a track phase was 1.6245 V against 1.6443 V from the divider of CB against 15.5 fF on g and q plus the lag of vout.
     - ``tests/test_stress.py``

Switch terms
============

Emmfit sizes a switch by its on-resistance against its channel charge, each at the corner and input level where it is worst. Two terms are built so far: the on-resistance of a switch from the tables, and the boosted VGS of the sampling switch MS from the charge that the boost capacitor carries from hold into track. Together with the wire resistance of the extracted block, they give the on-resistance of MS that the predict bench holds against ngspice (the specification's row ron_prediction). The pedestal, tracking-distortion, settling and sampling-instant terms, the two bounds on the boost at ff, and the sizing of the block from these terms are not built yet (``emmfit:switch_terms`` in ``signoff/pending``).

On-resistance
-------------

The on-resistance of a switch of N fingers is 1 / (N gds) at VDS = 0 from the table of its corner, at its VGS and VSB (``emmfit.sizing.switch.on_resistance``). The tables take gds to the terminals through the kit's series resistances, so the figure includes them. The table's own ron, 5 mV over the terminal current at VDS = 5 mV, lies 0 to 1 percent above it, the bend of the I-V over 5 mV (``tests/test_switch.py``). MS has its bulk on the well w, which follows vin in track, so it is taken at VSB = 0.

Boosted VGS
-----------

In hold, M1 holds p at ground and M2 charges q, the top plate of CB, to vdd, while M7 and M8 hold g and n at ground. In track, M3 lifts p to vin, M4 joins q to g and M7 joins g to n until n nears vdd less its threshold. No current flows to the nets g, q and n from outside them, so their charge in track equals their charge in hold. ``emmfit.sizing.switch.boosted_voltage`` writes the charge of every element on these nets in both phases and finds the track voltage of g that balances them, by bisection.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Element
     - In hold
     - In track
   * - CB
     - vdd across it, from the kit's MIM density and width bias at the corner's capacitor level
     - V less vin
   * - Wire capacitors of g, q and n to other nets, from the extracted netlist
     - against each net's hold voltage
     - against its track voltage (vin for vout, w and p, the level of M5 for x, vdd for phi)
   * - Gates of MS, MB1 and M3
     - qg at VGS = 0 less their overlap times vin
     - qg at VGS = V less vin, and the overlap
   * - M2, all but its source
     - half its inversion charge and its overlap, lost to the source
     - its overlap to vdd
   * - M4, all but its gate x
     - minus its gate charge at VDS = vdd
     - minus its gate charge at VSG = V less x, and the overlaps
   * - M7, all but its gate, and the drain of M8
     - minus M7's gate charge at VGS = vdd; half M8's inversion charge
     - at the level of n; M8's drain capacitance at that level

The table's qg leaves out the overlap charge, which each term adds from cgs and cgd at zero bias. The level of n at a given time into track comes from the table's current of M7 charging n's capacitance, which is its wiring, the drain of M8 and M7's overlap, less the leakage of M8 (``emmfit.sizing.switch.boost``). n reaches 1.37 to 1.41 V at tt and 1.61 to 1.67 V at ff_hot_high by the end of a 25 ns track phase, far above vdd less the threshold of M7, because M7 goes on conducting below its threshold and its own bulk is n. With only the capacitors, the balance is exact, which ``tests/test_switch.py`` holds against a hand calculation.

The wiring of the extraction takes over 0.1 V of the boost. Its largest parts are 7.8 fF from q to p, which acts with CB, and 4.1 fF from q and 1.7 fF from g to vss.

The on-resistance of MS in the block
------------------------------------

The predict bench (``python3 -m emmfit.bench.predict design/gain_cases.toml --block design/track_hold_20m.toml``) measures MS on the extracted block at each corner. Three copies of the block hold vin at 0.3, 0.9 and 1.5 V, and the clock of the chip runs one hold phase and one track phase. A current of 10 uA steps into vout halfway through track, and the on-resistance is the change of vout less vin, from just before the step to the end of track, over 10 uA. This is port to port, so it includes the wires from vin and vout to MS. Emmfit's figure is the table's on-resistance at the boosted VGS at the end of track plus the wire resistance from the port vin to the source of MS and from the port vout to its drain, which ``emmfit.extraction`` finds by nodal analysis of the extracted resistors. ``ron_error_pct`` is the worst error over the three levels. The log gives, for the worst level, the charge of every element on g, q and n in hold and in track, with the source of each number (the size file and kit, the extraction or the table).

In ``signoff run`` of commit 84a089b the figures were as follows. The wire resistance is 103.5 ohm on the vin side and 106.4 ohm on the vout side, 209.9 ohm in all, at every corner. An ngspice operating point of the wire resistors alone gave the same two values.

.. list-table::
   :header-rows: 1

   * - Corner
     - vin, V
     - VB predicted, V
     - VB simulated, V
     - Ron predicted, ohm
     - Ron simulated, ohm
     - Error, %
   * - tt
     - 0.3
     - 1.5413
     - 1.5369
     - 670.4
     - 674.6
     - 0.62
   * - tt
     - 0.9
     - 1.4951
     - 1.4914
     - 688.8
     - 693.3
     - 0.65
   * - tt
     - 1.5
     - 1.4573
     - 1.4411
     - 705.8
     - 717.3
     - 1.60
   * - ss_cold_low
     - 0.3
     - 1.4204
     - 1.4044
     - 678.0
     - 692.2
     - 2.05
   * - ss_cold_low
     - 0.9
     - 1.3821
     - 1.3676
     - 700.5
     - 722.6
     - 3.06
   * - ss_cold_low
     - 1.5
     - 1.3490
     - 1.3243
     - 722.6
     - 767.6
     - 5.87
   * - ff_hot_high
     - 0.3
     - 1.5701
     - 1.5573
     - 726.0
     - 733.2
     - 0.98
   * - ff_hot_high
     - 0.9
     - 1.5182
     - 1.4502
     - 745.5
     - 778.7
     - 4.26
   * - ff_hot_high
     - 1.5
     - 1.4726
     - 1.3581
     - 764.8
     - 830.3
     - 7.88

At tt and ss_cold_low the boost lies within 16 mV of the simulation at 0.3 V and within 25 mV at 1.5 V. At ff_hot_high the estimate is 13 mV high at 0.3 V but 114 mV high at 1.5 V. At the start of track q rises with p faster than M4 can pass the charge to g, and while g lags, M2 conducts from q back to vdd. The charge that it returns grows with vin and with the speed of the ff devices, and the estimate, which looks only at the end states, leaves it out. This is the term that keeps the error at ff_hot_high and 1.5 V near 8 percent, and it belongs to the sizing of M4 and the clock phasing.

The measurement was checked on the schematic netlist, where no wire lies in series with MS. The review case ``python3 -m emmfit.review benches/review/ron_track.sp --corner tt,1.8,27,nom,nom`` forces the same current 80 ns into track. Its on-resistance lay within 0.5 percent of the table's 1/gds at the VGS that it measured at tt and ss_cold_low (429.3 against 427.7 ohm at 0.3 V, tt), and within 2.4 percent at ff_hot_high, where g droops during the 50 ns of the measurement. The same case on the extracted netlist gave the wire resistance as the difference, 212.6 to 214.9 ohm at tt and ss_cold_low.

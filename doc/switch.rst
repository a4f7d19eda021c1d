Switch terms
============

Emmfit sizes the bootstrapped switch of the track-and-hold by on-resistance against channel charge, each at the corner and input level where it is worst, and writes ``design/track_hold_20m.toml`` and the sizing report ``doc/track_hold_20m_sizing.md`` with one command::

    python3 -m emmfit size chips/track_hold_20m.toml

It reads the chip file, the specification's limits, the tables of nfet_01v8, pfet_01v8 and nfet_01v8_lvt at every corner of the sign-off configuration (the specification's three and ff at 1.89 V and 125 C with high R and C), and two small views of the last sign-off that are committed beside the size file. ``design/track_hold_20m_wiring.toml`` holds the wire capacitance from g, q, n, vout and phib to every other net of the extracted netlist, and ``design/track_hold_20m_pedestal.toml`` the hold steps of the pedestal bench at each corner and level. ``make design-block`` writes both views from ``build/signoff`` and then the size file, and ``make block-sizes`` sizes into ``build/sizing``, which sign-off holds against the committed files.

The block
---------

The switch is the bootstrapped switch of the plan with these changes. Two reviewers who had only the specification and the plan read them (``doc/design_review.rst``, rows V1 to X3), the second after M5B was drawn.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Device
     - Connections
     - Role
   * - MK
     - pfet, drain n, gate phib, source and bulk vdd
     - holds n at vdd in track, so n no longer creeps up through M7 and takes charge from g
   * - M7
     - four nfet_01v8_lvt fingers in the p-well n
     - lets g follow n down at the hold edge
   * - MT
     - two nfet fingers, drain and source on n, gate phi
     - takes back the charge that M8 leaves on n
   * - M5B
     - nfet in the p-well w, drain x, gate g, source p
     - keeps x at p over the whole input range, so M4's gate to source stays at VB
   * - MCN3, MCP3
     - inverter from phi to phibd
     - M1 releases p only after x has discharged
   * - MCN4, MCP4
     - inverter from phibd to phid
     - the falling phase of CC_FALL
   * - CC_RISE, CC_FALL
     - vout to phibd and to phid
     - both phases move after the gate of MS has let go, so the whole net charge of the pair lands on the held value

In track n sits at vdd and x at vin. M2 is drawn at L = 0.2 um.

The terms
---------

Each term is evaluated at every corner and at vin of 0.3, 0.9 and 1.5 V, and the report gives the worst with its corner, level and margin.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Term
     - Estimate
   * - Boosted VGS
     - the charge balance of g and q from hold to track (``emmfit.sizing.switch``), with CB from the kit's MIM density and width bias at the corner's capacitor level, the wiring of the view, the gate charges of MS, MB1, M3 and M5B from qg, the overlaps of M2, M4, M7, MK and MT, and n handed over by M7 to the keeper at vdd less M7's threshold
   * - On-resistance
     - 1 / gds at VDS = 0 and VSB = 0 at the boosted VGS, scaled from the table's 2 um finger to the device
   * - SFDR
     - the second harmonic omega CH dRon / 4 at 31/64 of the sample rate, with dRon the spread of the on-resistance over the three levels
   * - Settling
     - ln(1000) (Rs + Ron) (CH + Cout), plus the turn-on delay of M4 charging the gate node after the two clock inverters
   * - Pedestal
     - half the channel charge of MS, its overlap over the gate's fall from vin + VB, its drain junction while w returns to ground, and the wiring of vout to every net that moves at the hold edge, against the net charge of the pair; the wiring to clk and phib is left out, because those move while MS still conducts
   * - Fall of the gate
     - M8 pulling n from vdd to where M7 conducts, then g falling from vin + VB to vin through M7 and M8 in series
   * - Sampling instant
     - the rest of the clock's edge and phib's rise through one time constant, before the fall of the gate; its spread over the input is held to the spread whose second harmonic omega t / 4 meets the SFDR target
   * - Bound on VB
     - 0.1 V under the 1.95 V rating at every corner

The sizing takes the fewest fingers of MS and then the smallest CB, on a 0.5 um grid, whose SFDR estimate reaches 65 dB (the 60 dB row plus 5 dB, 3 dB of which the row keeps and 2 dB for the estimate's own error) and whose settling estimate keeps half of the 20 ns row, at every corner, with VB under its bound. CC_FALL is the generator's least capacitor of 2 x 2 um, and CC_RISE is as long as centres the pedestal. The estimates alone would centre it at 2.55 um, but they lie 0.7 to 1.7 mV above the bench (below), so once a pedestal bench of the layout exists the sizing centres its measured steps instead, moved by the change of the pair's charge at each corner. M8 takes the fewest fingers whose fall of the gate stays within 150 ps. The other devices keep the sizes of the rule table in the report.

The views come from the sign-off of the sizing before, so a change of size moves the wiring that the next sizing reads. The committed views are from the sign-off of the block with CB of 11 um, and the sizing from them chose 10.5 um.

Estimates against the benches
-----------------------------

``tests/test_track_hold_estimates.py`` holds each estimate of the committed block against the benches of its sign-off (``tests/cases/track_hold_20m_benches.toml``, written from the logs of ``signoff run`` of commit b05b6d0). The boost is taken at the end of track by the predict bench, the pedestal by the pedestal bench at each level, SFDR by the 64-sample SFDR bench, settling by the settling bench, and the sampling instant by the droop bench (the time from the clock's falling edge to the gate's passing below vin and vout).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold_low
     - ff_hot_high
     - ff_hot_high_rc
   * - VB at 0.3 V, estimated / simulated, V
     - 1.530 / 1.686
     - 1.421 / 1.529
     - 1.538 / 1.748
     - 1.608 / 1.775
   * - VB at 1.5 V, estimated / simulated, V
     - 1.467 / 1.599
     - 1.367 / 1.458
     - 1.463 / 1.603
     - 1.548 / 1.655
   * - Pedestal at 0.3, 0.9, 1.5 V, estimated, mV
     - 2.78, 1.32, -0.08
     - 2.85, 1.50, 0.22
     - 2.17, 0.48, -1.16
     - 3.04, 1.69, 0.40
   * - Pedestal at 0.3, 0.9, 1.5 V, bench, mV
     - 1.43, -0.32, -1.54
     - 1.57, 0.09, -1.05
     - 1.03, -0.70, -1.91
     - 2.09, 0.66, -0.35
   * - SFDR, estimated / bench, dB
     - 67.88 / 67.85
     - 65.05 / 64.03
     - 67.47 / 66.43
     - 69.03 / 66.21
   * - Settling, estimated / bench, ns
     - 4.11 / 7.02
     - 4.74 / 9.16
     - 4.07 / 6.24
     - 4.82 / 7.58
   * - Sampling instant at a hold of 0.3 V, estimated / bench, ns
     - 0.111 / 0.258
     - 0.121 / 0.355
     - 0.108 / 0.225
     - 0.109 / 0.226

The SFDR estimate lies within 2.9 dB of the bench and above it at every corner, which is why it aims 5 dB over the row. Settling is 0.52 to 0.65 of the bench, within a factor of 2, because the estimate leaves out the slewing of MS after a full-scale step. The pedestal's change over the input is within a factor of 2 of the bench's with the same sign, but its level lies 0.7 to 1.7 mV high, which fails at tt (``emmfit:pedestal_estimate``). VB is 0.09 to 0.21 V low at every level. The keeper charges g through M7 at the start of track, before CB lifts it, and the charge balance leaves that out (``emmfit:boost_with_keeper``). The predict bench's ``ron_error_pct``, taken on MS alone, therefore reaches 13.19 percent at ff_hot_high and 0.3 V, over the row of 10 (``track_hold_20m:spec:ron_prediction*``). The sampling instant is 2 to 3 times early (``emmfit:sampling_instant_estimate``), though it moves the right way with the input (later for a hold at 0.3 V). Neither of the two bounds on the boost at ff that the plan names, g less vout after a full-scale step and q less g while x is dumped onto p, is estimated yet (``emmfit:ff_bounds``). The sizing holds only VB under its bound, and the stress bench measures both pairs.

The on-resistance of MS in the block
------------------------------------

The predict bench (``python3 -m emmfit.bench.predict design/gain_cases.toml --block design/track_hold_20m.toml``) measures MS on the extracted block at each corner. Three copies of the block hold vin at 0.3, 0.9 and 1.5 V, and the clock of the chip runs one hold phase and one track phase. A current of 10 uA steps into vout halfway through track. The on-resistance is the change of the voltage between the drain and source pieces of MS, from just before the step to the end of track, over 10 uA. ``emmfit.bench.ron`` finds those pieces in the extracted netlist (the nodes that the device line of MS names) and probes them inside each copy, so the wire from vin and vout to MS is no part of the figure. ``ron_error_pct`` is the worst error of Emmfit's figure for the device alone over the three levels. The log prints the wire apart, as the effective resistance of the extracted resistors from vin to the source piece and from the drain piece to vout, and gives the port-to-port figure for information. It also gives, for the worst level, the charge of every element on g, q and n in hold and in track, with the source of each number.

In ``signoff run`` of commit 8c79c23 the on-resistance of MS alone was 417 to 443 ohm at tt, 421 to 452 at ss_cold_low, 467 to 507 at ff_hot_high and 461 to 492 at ff_hot_high_rc, and the worst errors were 11.49, 11.30, 13.19 and 9.32 percent, each at 0.3 V. The wire was 103.7 ohm on the vin side and 107.1 ohm on the vout side, 210.7 ohm in all, and the port-to-port figure less the device's was 210.7 to 210.9 ohm in the same runs, which checks the nodal analysis against the simulation. Port to port the errors would have been 7.64, 7.53, 9.09 and 6.40 percent, because the same wire stands on both sides.

The device-only measurement was checked on a stand-in block (``tests/cases/ron_resistor_standin.spice``) whose path from vin to vout is 100 ohm of wire, a 250 ohm conductance between the pieces of a switch, and 150 ohm more. The bench gave 250.0 ohm between the pieces and 500.0 ohm port to port at every level (``tests/test_ron.py``).

The measurement was checked on the schematic netlist of the first hand sizing, where no wire lies in series with MS. The review case ``python3 -m emmfit.review benches/review/ron_track.sp --corner tt,1.8,27,nom,nom`` forces the same current 80 ns into track. Its on-resistance lay within 0.5 percent of the table's 1/gds at the VGS that it measured at tt and ss_cold_low, and within 2.4 percent at ff_hot_high, where g drooped during the 50 ns of the measurement. That case was not run again on this block.

Design review
=============

This table follows each finding of the design review of the track-and-hold plan to its fix and to the test or run that covers it. Where the covering test belongs to a part that is not built yet, the row says so, and that part has its row in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The ff corner was locked at 1.95 V, so clock nodes that overshoot the rail break the 1.95 V rating in hold.
     - serious
     - The locked ff_hot_high corner is at 1.89 V, and the clock buffer is sized for slower edges.
     - The stress bench at ff_hot_high, in ``signoff run`` of commit e709bee. phi overshoots to 1.951 V at 330.15 ns, so MCN2 drain to bulk reaches 1.9514 V and M5 gate to bulk 1.9525 V, each for less than 60 ps. The clock buffer is not yet sized for slower edges, and ``track_hold_20m:spec:terminal_voltage*`` stays pending.
   * - R2
     - The pedestal at vin = 1.5 V at ff exceeds the 3 mV row at the planned width, and a dummy switch takes no charge there.
     - serious
     - MS is one finger of 2 um with no dummy. CC_RISE from phib and CC_FALL from phi cancel the constant part of the pedestal.
     - The pedestal bench runs 0.3, 0.9 and 1.5 V. The locked row takes its 20 mismatch samples at tt only, so the configuration adds the row pedestal_corners, which holds the same limit at every corner. ``signoff run`` of commit f9c8c38 gave -0.58 mV at vin = 1.5 V at ff_hot_high, and at most 1.75 mV over all corners and levels. Emmfit's own pedestal estimate is not built yet (``emmfit:switch_terms``).
   * - R3
     - The boosted VGS falls with vin through the ground-referenced capacitance on g and q, so a narrow switch fails SFDR.
     - serious
     - CB is 150 fF, and the layout keeps the capacitance on g and q small. Sizing CB from the Ron spread is part of the switch terms.
     - The SFDR bench at ss_cold_low gave 60.02 dB, and 57.91 dB at ff_hot_high, in ``signoff run`` of commit e709bee, with the second harmonic as the largest spur at every corner (``track_hold_20m:spec:sfdr*``). Emmfit's VB against a track-phase simulation is not built yet (``emmfit:switch_terms``).
   * - R4
     - Track start after a full-scale step drives g less vout above 1.95 V and forward-biases the drain junction of MS.
     - serious
     - M4 is one finger of 0.5 um at L = 0.5 um, which slows the rise of g. The bound on VB at ff belongs to the switch terms.
     - The stress bench with the settling bench's full-scale steps, in ``signoff run`` of commit e709bee. The largest g less vout of MS was 1.684, 1.612 and 1.610 V at tt, ss_cold_low and ff_hot_high, after the up-step, so the slow M4 holds this pair. The drain junction of MS was forward-biased by 0.709, 0.636 and 0.650 V at the start of track after the up-step (``emmfit:forward_bias``).
   * - R5
     - Ron as 1/gds leaves out the kit's series diffusion resistance.
     - serious
     - The schematic netlist and the table sweep write nrd and nrs in the extracted form. The tables take ron from the terminal current at VDS = 5 mV, and gm, gds, gmb, cgg and cgd are corrected for the series resistances that each sweep measures (34.16 ohm a side for a 2 um finger of nfet_01v8, 116.87 ohm for pfet_01v8).
     - ``tests/test_tables.py::test_table_matches_fresh_point_at_grid_points`` holds id, gm, fT, cgg, cgd and ron of fresh points within 1 percent at the nine tables (worst 0.0006 percent on the tables of commit 573235a). ``tests/test_tables_second_calculation.py`` compares ron with the slope of a DC sweep through VDS = 0 and gm with a finite difference of the terminal current, and shows that the table's gm lies 4.1 percent below the instance's at L = 0.15 um. The predict bench holds Emmfit's on-resistance of MS, the table's 1/gds at VDS = 0 at the estimated boost plus the extracted wires, against the block within 1.60, 5.87 and 7.88 percent at tt, ss_cold_low and ff_hot_high (``signoff run`` of commit 84a089b, ``doc/switch.rst``).
   * - R6
     - The table sweep breaks its time budget and CI's 60 minutes.
     - serious
     - One deck a device and corner with an instance for each L on shared sources, one run folder and one ngspice thread a worker, nine tables in CI. A table is swept again only where its record differs from the present kit and code.
     - ``.ci/run`` prints the time of ``make tables``. On a clean clone of commit 573235a on 2 cores the nine tables took 35.9 s against the budget of 4 minutes, and the whole CI run 202 s.
   * - R7
     - W = N with nf = N takes the wrong model bin in ngspice.
     - major
     - Every transistor of N fingers is an xschem instance array of N one-finger instances, and every finger width lies inside one model bin.
     - ``tests/test_netlist.py`` checks that the netlist holds one-finger instances in the counts of the size file. ``tests/test_tables.py::test_fingers_carry_n_times_one_finger`` holds 3 and 4 fingers, written by ``emmfit.netlist.finger_line``, within 1 percent of the count times the table's current at the nine tables. ``test_total_width_with_nf_takes_another_bin`` shows the failing case: W = 4 um with nf = 4 took another card and carried 0.568 of four 1 um fingers' current at tt.
   * - R8
     - The table axes stop short of the block's own biases.
     - major
     - The axes of the plan reach VSB = 1.8 V and VGS and VDS = 2.0 V.
     - ``tests/test_tables.py::test_block_biases_lie_inside_the_axes`` looks up every figure at VSB = 1.5 V, VGS = 1.95 V and VDS = 1.89 V at the nine tables, and ``test_lookup_just_past_an_axis_end_fails`` checks a lookup just past each end of each axis.
   * - R9
     - Linear interpolation of fT in L is 12 percent off between grid points.
     - major
     - fT, ID/W, the resistances and the other positive figures are interpolated in their logarithm against the logarithm of L, through the three points of a model bin where it has three, and never across a bin edge.
     - ``tests/test_tables.py::test_interpolation_in_length_between_grid_points`` holds fT and ID/W midway between grid lengths within 3 percent of fresh points at gm/ID of about 10 and 5, and ``test_interpolation_in_length_in_weak_inversion`` at about 20 (worst 2.68 and 2.26 percent on the tables of commit 573235a). The case ``nfet_between_grid`` of ``chips/gain_cases.toml`` is sized at L = 1.25 um, midway between 1.005 and 1.5 um, and the predict bench holds it at every corner. At ss_cold_low its gm and fT lay 0.18 and 0.16 percent from ngspice in ``signoff run`` (commit b029ed4). ``tests/test_sizing_second_simulation.py`` compares its sized VGS and self-gain at ss_cold_low with a fresh point. The same test of a case at L = 0.21 um, in the two-point bin of 0.185 to 0.25 um, is a listed miss, with the table's current 3.6 percent below the fresh point.
   * - R10
     - The undersized-switch fault voids the settling run instead of failing it.
     - major
     - The settling post script extrapolates the error's decay over the last 3 ns of track where vout has not settled, so a figure is always printed, and a record whose error does not decay is an error, not a pass.
     - ``tests/test_settling.py`` compares both the simulated and the extrapolated times with ln(1000) tau of a synthetic exponential. ``tests/test_settling_second_simulation.py`` compares the extrapolated time of the undersized switch at ss_cold_low with a run whose track phase lasts 125 ns (33.66 against 33.50 ns). The fault ``undersized_switch`` runs in ``signoff run`` and gave 31.6, 51.6 and 26.5 ns at tt, ss_cold_low and ff_hot_high in the run of commit f9c8c38.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - What holds
     - Fix
     - Test or run
   * - S1
     - The n-well of M2 and M4 is tied to q, so its junction to the substrate adds ground-referenced capacitance on q that the switch estimate must count.
     - M2 and M4 share one n-well in the layout. The switch estimate is not built yet, and its pending row carries the rule.
     - ``python3 -m emmfit.review benches/review/boost_spread.sp --corner ss,1.62,-40,high,high`` on the schematic netlist of the first sizing gave a spread of the boosted VGS of 29.8 mV between vin = 0.3 and 1.5 V. The same run with ``--add "Cq q vss 2f"`` gave 42.4 mV, so 2 fF of well junction on q raises the spread by 42 percent. The SFDR bench now exists, but it was not run with the added 2 fF, so the cost in dB is not measured.
   * - S2
     - Widening a device at the same ID cannot restore gm at the worst corner in weak inversion, and the prediction rows compare only prediction with simulation.
     - ``emmfit size`` raises the fT target until fT holds at every corner, then scales fingers and current together at the same density until the worst-gm corner meets gm, and fails, naming the case, the corner and the best figure, when either can't be met. The predict bench prints the least margin of the simulated gm and fT over their targets, which the configuration's rows gm_target_margin and ft_target_margin hold at 0 or more.
     - ``tests/test_sizing.py::test_hot_corner_in_weak_inversion_is_met_by_raising_the_current`` sizes 20 uS at 5 MHz on nfet_01v8. At tt it needs 14 fingers at gm/ID 22.3, and at ff_hot_high, where gm/ID is 17.4, the method gives 18 fingers and 20.9 uS. At the current of 14 fingers the largest gm/ID at ff_hot_high (18.9) gives at most 17.7 uS, whatever the width. In ``signoff run`` (commit b029ed4) the least simulated margins were 3.36 percent for gm and 3.22 percent for fT, both at ff_hot_high. ``python3 -m emmfit.review benches/review/gm_corners.sp`` holds one finger of 2 um at L = 0.5 um at 5.5 uA and VDS = 0.9 V. gm was 83.0 uS (gm/ID 15.1) at tt and 70.7 uS at ff_hot_high, 0.85 of the typical value. The largest gm/ID of the same device was 26.2 at tt and 19.8 at ff_hot_high, so a device sized at gm/ID 25 at tt reaches at most 0.79 of its gm at 125 C at the same ID, whatever its width.
   * - S3
     - The worst case for the terminal voltage is ff at 1.89 V with high C, which no corner of the configuration runs.
     - ff at 1.89 V and 125 C with high R and C is a corner of the configuration (``ff_hot_high_rc``), so ``signoff run`` judges every row there, and the switch terms size the block at it. The predict bench knows it by ``ff_hot_high`` with the capacitor level of its header (``--alias``). The other crossings are not run yet (``emmfit:crossings``).
     - ``python3 -m emmfit.review benches/review/boost_spread.sp`` after full-scale steps gave a largest g less vout of 1.93 V at ff, 1.89 V, 125 C with low R and C, 2.05 V at the same corner with high R and C, and 2.01 V at tt. The first sizing therefore breaks the 1.95 V rating already at tt, ``make crossing`` on commit e709bee, on the extracted netlist, gave ``max_pair_v`` of 2.159 V (M2 gate to bulk), against 2.159 V at ff_hot_high with low R and C (M4 drain to bulk), SFDR of 58.10 dB, settling of 9.06 ns, 4.74 uA and ``max_forward_v`` of 0.674 V. In the sign-off of the block that the switch terms sized (run 5 of the switch sizing), ``max_pair_v`` was 1.965 V at both ff corners (``track_hold_20m:spec:terminal_voltage*``).

Findings of the review of the first layout
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At ff_hot_high after a full-scale step, q less g exceeds 1.95 V at the start of track (M2 drain to gate, M4 drain to source), because M5 dumps the charge of x onto p while p floats.
     - serious
     - Not built yet. The switch terms must bound q less g when x is dumped onto p, and the sizing or the clock phasing must remove the dump (``emmfit:switch_terms``).
     - The stress bench judges all six pairs of every transistor at every corner. In ``signoff run`` of commit e709bee, M4 drain to bulk reached 2.159 V and M2 gate to bulk 2.158 V at 155.39 ns at ff_hot_high, for about 180 ps at each start of track, and 2.158 V after the up-step. M2 gate to bulk was 2.046 V at tt, so the rating is broken at tt as well. ``make crossing`` gave 2.159 V at ff with high R and C. ``track_hold_20m:spec:terminal_voltage*`` is pending.
   * - L2
     - SFDR is lost in the layout: about 12 fF of wiring on g and q lowers the boost and spreads it with vin.
     - serious
     - Not built yet. The boosted-VGS estimate must read the wiring on g and q from the last extraction, and CB must be sized against SFDR and the terminal voltage together (``emmfit:switch_terms``).
     - The SFDR bench, in ``signoff run`` of commit e709bee: 63.46, 60.02 and 57.91 dB at tt, ss_cold_low and ff_hot_high, the second harmonic largest at every corner. The fault half_boost_cap gave 54.41, 48.37 and 48.86 dB in the same run. ``track_hold_20m:spec:sfdr*`` and ``track_hold_20m:faults:half_boost_cap`` are pending.
   * - L3
     - A droop window that starts 0.5 ns after the clock edge measures the hold edge at ss_cold_low.
     - major
     - The droop bench starts its window at the sampling instant found in the waveform, where the gate of MS lies below both vin and vout, and holds for about 35 ns.
     - ``tests/test_droop.py`` takes the later of the gate's two crossings and refuses a window that reaches the next rising edge. In ``signoff run`` of commit e709bee the sampling instants lay 0.26 to 0.53 ns after the hold edge. See B1 for what the window then showed.

Findings of the benches
-----------------------

These came from the first runs of the SFDR, droop and stress benches on the extracted block.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The droop row fails at every corner (8.74 to 9.62 mV against 0.5 mV). phi falls after the gate of MS has let go, so the charge of CC_FALL reaches vout 0.3 to 0.5 ns after the sampling instant, inside the window. The step coupled by the input move is only 0.34 to 0.43 mV, and the leakage a few microvolts.
     - serious
     - Open. Three attempts were recorded on the extracted block: CC_FALL on clk (4.2 to 5.1 mV, with pedestals of 4.9 to 6.5 mV), no cancellation at all (3.0 to 3.8 mV, pedestal 5.8 mV) and the pair on the delayed phases phibd and phid of this design (3.41 to 5.52 mV). Without a cancellation, the rest of the hold edge that lands after the sampling instant (MS's gate overlap as g falls from vin to ground, and its drain junction as w returns to ground) is 0.2 mV for a hold at 0.3 V and 3.0 to 3.8 mV at 1.5 V, so no charge that does not grow with vin brings both holds under 0.5 mV (1.4 to 1.8 mV at best, half the difference between the two holds). The window is kept as the plan defines it, and the row stays on ``signoff/pending`` as out of reach with this topology.
     - The droop bench in ``signoff run`` of commit e709bee. A scratch run that started the window 2 ns later gave 0.38, 0.34 and 0.43 mV at tt, ss_cold_low and ff_hot_high, which shows the cause. ``track_hold_20m:spec:droop*`` is pending.
   * - B2
     - The source junction of M2 (vdd above its n-well q) is forward-biased by 0.34 V at the start of hold at ff_hot_high, against the kit's 0.1 V window for p-channel devices.
     - major
     - Open, smaller. In the block that the switch terms sized, M2's source junction is forward-biased by 0.196 V at ff_hot_high and 0.164 V at ff_hot_high_rc, and is not among the five worst junctions at tt and ss_cold_low, still above the kit's 0.1 V window for p-channel devices (``emmfit:forward_bias``).
     - The stress bench's junction list in ``signoff run`` of commit e709bee: 0.258 V at tt, 0.229 V at ss_cold_low and 0.340 V at ff_hot_high.

Review of the gain sizing and the tables
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - ID
     - Finding
     - Fix
     - Test or run
   * - M1
     - nfet_weak, lvt_weak and ota_1mhz are sized at L = 4 um, the end of the L axis, while their self-gain still rises.
     - The L axis runs to 20.2 um, the longest length of the kit's cards for a 2 um finger, and the summary line and the size file (``l_limit``) say when L sits at an axis end or at a bound of the case. The three cases now sit at 12.375, 13.1 and 8.16 um (G12).
     - ``tests/test_sizing.py::test_length_at_an_axis_end_or_bound_is_named`` and ``tests/test_lut_sweep.py::test_length_axis_ends_at_the_longest_card``.
   * - M2
     - At ss and 125 C the strong-inversion cases fall 4.5 to 4.7 percent short of their fT, and at fs and 125 C up to 1.4 percent.
     - ``emmfit size`` holds every case at all fifteen process and temperature corners, and the worst-gm corner is the worst of the fifteen. Evaluated on the forty-five tables, the old sizes fell 4.5 (nfet_strong) and 4.7 percent (lvt_strong) short of fT at ss_125C and 1.4 percent (nfet_strong) at fs_125C, and nfet_strong had its least gm at ss_125C (+5.9 percent), where the review had named fs_125C (+10.0 percent). Sized at fifteen corners, every case keeps at least 3.0 percent on both targets at every corner.
     - ``tests/test_fifteen_corners.py::test_strong_case_meets_both_targets_at_a_fresh_hot_point`` (fresh points at ss_125C and fs_125C, fT 20.9 to 21.9 GHz against 20 GHz), ``test_worst_gm_corner_of_fifteen_in_any_place`` and ``test_worst_of_fifteen_is_found_in_any_order``.
   * - M3
     - nfet_between_grid is sized at 1.25 um with self-gain 165.2, while the table's 0.75 um gives 166.4, because the samples of a bin skip its table lengths.
     - Every table length inside a bin is a sample of the L search, and nfet_between_grid holds L between 1.1 and 1.25 um with its own ``l_min_um`` (G13).
     - ``tests/test_sizing.py::test_length_has_the_highest_self_gain_of_every_table_length[below_1_25]``.
   * - M4
     - The sizing takes any file in a table slot, and a change of the raw reader leaves every table up to date.
     - The record's code hash covers the sweep, the raw reader and the batch run, and ``emmfit size`` checks each table's record against its slot and the present kit and code (G3, G4).
     - ``tests/test_table_records.py``.
   * - M5
     - The table's ron lies 0.5 to 1.0 percent above 1/slope at VDS = 0, while 1/gds at VDS = 0 agrees within 0.04 percent.
     - ``emmfit.sizing.switch.on_resistance`` takes 1/gds at VDS = 0 at the terminals, with the 5 mV figure as its second calculation.
     - ``tests/test_switch.py::test_on_resistance_against_the_five_millivolt_figure`` (0 to 1 percent) and ``tests/test_tables_second_calculation.py``, which compares ron with the slope of a DC sweep. The other switch terms are pending (``emmfit:switch_terms``).

Findings of the switch terms
----------------------------

These came from the first on-resistance and boost terms, held against the extracted block by the predict bench and against the schematic by the review case ``benches/review/ron_track.sp``.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The wires from the ports vin and vout to MS add 209.9 ohm in series with it (103.5 and 106.4 ohm), 31 percent of the 670 ohm from port to port at tt and 0.3 V. A 1/gds of the device alone is 30 percent low against the block.
     - major
     - Emmfit's on-resistance adds the wire resistance of the extraction. The wires themselves belong to the layout move of the switch sizing, which must widen them, because they add to the settling time constant as well.
     - ``tests/test_ron.py::test_wire_resistance_of_the_switch_by_hand`` and the predict bench in ``signoff run``. An ngspice operating point of the wire resistors alone gave 103.507 and 106.390 ohm.
   * - W2
     - The boost estimate is 114 mV high at ff_hot_high and vin = 1.5 V (1.473 against 1.358 V), because M2 returns charge from q to vdd while g lags q at the start of track, which an estimate of the end states leaves out. The on-resistance is then 7.9 percent low there.
     - major
     - M2 is now drawn at L = 0.2 um and the keeper holds n at vdd. In the block that the switch terms sized, the estimate is 0.09 to 0.21 V low instead, because the keeper charges g through M7 at the start of track (``emmfit:boost_with_keeper``).
     - The predict bench prints VB predicted and simulated at every level. ``doc/switch.rst`` gives the nine points.
   * - W3
     - M7 goes on conducting below its threshold in track, so n rises to 1.37 to 1.67 V, far above vdd less its threshold, and takes more charge from g at a higher vin.
     - minor
     - The keeper MK now holds n at vdd in track. The boost estimate hands n over to the keeper at vdd less M7's threshold, and integrates M7's current only where no keeper is drawn.
     - ``emmfit.sizing.switch.boost``, held against the simulated VB by the predict bench.

Review of the switch sizing and its topology change
---------------------------------------------------

Before the switch terms sized the block, two reviews read only the specification and the plan together with the proposed change. The first covered the keeper MK, M7 as four nfet_01v8_lvt fingers, M1 on the delayed phase phibd, the take-back device MT, M5 and M6 at 0.5 um, a larger CB and the re-phased cancellation pair. The second covered M5B and a move of M6's gate to phid. The rows below give each finding with what was done, and the runs named in them are ``signoff run signoff/track_hold_20m.toml`` of this change (run 4 of the switch sizing) unless another is named.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - Moving CC_FALL to clk lands its charge while MS still conducts, so part of it returns to the source, by an amount that depends on the corner and the input.
     - major
     - Not taken. A scratch run with CC_FALL on clk gave pedestals of 4.9 to 6.5 mV. The pair now sits on two delayed phases, phibd (CC_RISE) and phid (CC_FALL, from a fourth inverter), which both move after the gate of MS has let go, so the whole net charge lands on the held value.
     - The pedestal bench at four corners and the locked pedestal row with 20 mismatch samples at tt.
   * - V2
     - A capacitor on clk loads the block's input.
     - minor
     - Not taken (V1).
     - None needed.
   * - V3
     - The delay inverter of phibd overshoots its rail when lightly loaded.
     - major
     - Its devices are 0.5 um (nfet) and 0.75 um (pfet) at minimum length. The stress bench judges them with every other device.
     - The stress bench. phi, which drives MCN3, reached 1.94 V at ff_hot_high in the run of this change.
   * - V4
     - The keeper's and MT's widths were swapped against the plan's probe.
     - major
     - MK is one 0.5 um finger and MT two 0.5 um fingers.
     - ``design/track_hold_20m.toml``.
   * - V5
     - The keeper's VGS in track and VDS in hold leave 20 mV or less under the rating.
     - major
     - None beyond the edges. The stress bench judges MK's six pairs.
     - The stress bench. MK was not among the five worst pairs at any corner.
   * - V6
     - M7 as lvt leaks g into n, which the keeper holds at vdd, and its drain junction loads g.
     - minor
     - The boost term counts M7's gate, drain and source charges from the lvt table.
     - The predict bench (``ron_error_pct``) and the SFDR bench.
   * - V7
     - A larger CB raises VB and the stress at ff with high R and C.
     - major
     - CB is sized by the switch terms with VB held 0.1 V under the rating at all four corners, ff with high R and C among them.
     - ``doc/track_hold_20m_sizing.md`` and the stress bench at ff_hot_high_rc.
   * - V8
     - The node table of the plan still says n sits at vdd less the threshold of M7 in track, and x at the lower of vin and vdd less the threshold of M5.
     - minor
     - The plan is not the project's to edit. ``doc/switch.rst`` gives the levels of this block (n at vdd, x at vin).
     - None needed.
   * - X1
     - With M6 on phid, M6 feeds p through M5 for two stages after M1 lets go, which lifts q.
     - major
     - M6 stays on phi. The move was tried as the third attempt on the terminal voltage (1.9715 V at ff_hot_high_rc, with x less phid at the hold edge and phi at 1.952 V as the new worst pairs) and reverted.
     - A ``signoff run`` of the variant, recorded in ``signoff/pending``.
   * - X2
     - M5B's drain x to its bulk w is a new pair, which phi's kick on x and phib's pull on w add to at the start of track.
     - major
     - Open. It is the worst pair at ff_hot_high in this change.
     - The stress bench, ``track_hold_20m:spec:terminal_voltage``.
   * - X3
     - M5B's gate takes charge from the boosted node.
     - minor
     - The boost term counts it (``gate of M5B``).
     - ``tests/test_switch.py`` and the predict bench log, which lists every share of the charge.
   * - H1
     - The settling term took M4's 0.5 um finger for a table finger of 2 um, so its delay came out four times short, and one finger of MS passed where two were needed at the smallest CB.
     - major
     - Every resistance of a device is scaled from the table's finger to the device's width (``device_resistance``). The search now takes the fewest MS fingers and then the smallest CB that meet both estimates together.
     - ``tests/test_track_hold_sizing.py::test_turn_on_delay_by_hand``, which failed before the fix.
   * - H2
     - A limits file whose spec is not a list of tables crashed the sizing with a traceback.
     - minor
     - ``read_limits`` checks the form of every row.
     - ``tests/test_track_hold_sizing.py::test_garbled_spec_fails_in_one_line``, which failed before the fix.
   * - H3
     - A report that can't be written left a new size file behind.
     - minor
     - The size file is removed again when the report fails.
     - ``tests/test_track_hold_sizing.py::test_report_that_cannot_be_written_leaves_no_size_file``, which failed before the fix.
   * - H6
     - The level of x in track took the higher of vin and vdd less M5's threshold where the plan's node table, and M5's conduction, give the lower. It only mattered for a block without M5B.
     - minor
     - ``gate_of_connect`` takes the lower. The committed block has M5B, which keeps x at vin.
     - ``tests/test_switch.py::test_follower_puts_x_at_the_input``, which failed before the fix.
   * - H4
     - A configuration whose corner is a number, or whose corner has vdd = true, crashed the sizing or took 1.0 V.
     - minor
     - The configuration's corners are read by the same reader as the chip file's, and each error names the file and the corner.
     - ``tests/test_track_hold_sizing.py::test_garbled_configuration_fails_in_one_line``, whose two cases failed before the fix.
   * - H5
     - The sizing refused to write onto a pedestal view named on the command line but not onto the default one it reads, and overwrote the measured view.
     - minor
     - Every input, the default views and configuration among them, is refused as an output.
     - ``tests/test_track_hold_sizing.py::test_size_onto_the_default_pedestal_view_writes_nothing``, which failed before the fix.

Review of the sizing's inputs and worst-corner picks
----------------------------------------------------

A review of the gain sizing and the tables on a clean clone found the cases below. The tests of G1 to G6, G12, G13 and G15 were also run on a worktree of commit 51a0e3b, the code before the fix, with the new tables, and each failed there except ``test_old_output_is_removed_after_a_garbled_request_is_read``, which holds behaviour that the old code had. Cases G7 to G11 are edits of the product code that left every test passing. Each was made in a scratch copy of the package after the fix, and the tests named in the row failed under it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - ID
     - Failing case
     - Fix
     - Test or run
   * - G1
     - ``python3 -m emmfit.cli size design/my_cases.toml`` without ``--out`` deleted the request file and then said it was not found, and so did ``--out`` equal to the request.
     - An output or comparison path that is the request file (also through a link) is refused before anything is removed, and old outputs are removed only after the request has been read.
     - ``tests/test_sizing.py::test_request_inside_design_without_out_is_kept``, ``test_output_that_is_the_request_is_refused``, ``test_output_linked_to_the_request_is_refused`` and ``test_old_output_is_removed_after_a_garbled_request_is_read``.
   * - G2
     - A case with ``l_min_um = 0.201`` and ``l_max_um = 0.204`` was sized at L = 0.2 um with exit 0, and a negative ``l_min_um`` was accepted.
     - Each bin is cut to the grid lengths between the bounds, a case with none fails and writes nothing, and a bound that is not positive is a request error.
     - ``tests/test_sizing.py::test_length_bins_keep_to_the_bounds_and_the_grid``, ``test_no_grid_length_between_the_bounds_fails``, ``test_request_with_no_grid_length_between_its_bounds_writes_nothing`` and ``test_length_bound_that_is_not_positive_fails``.
   * - G3
     - ``emmfit size`` took any file in a table slot: the pfet table as the nfet one, the ff table as the tt one, or a table of older sweep code.
     - ``emmfit.lut.current.checked_table`` compares the record with the slot and the present kit and code, and the sizing stops with the file and each difference.
     - ``tests/test_table_records.py::test_table_of_another_device_or_corner_stops_the_sizing`` and ``test_table_of_other_sweep_code_stops_the_sizing``.
   * - G4
     - Doubling every value that ``emmfit/lut/raw.py`` returns left all nine tables up to date.
     - The code hash covers ``emmfit/lut/sweep.py``, ``emmfit/lut/raw.py`` and ``emmfit/ngspice.py``.
     - ``tests/test_table_records.py::test_doubled_raw_reader_makes_every_table_stale`` makes that edit in a copy of the package and finds all nine tables stale, after finding them up to date in an unedited copy.
   * - G5
     - ``--out`` naming a folder ended in an IsADirectoryError traceback, and ``--out`` under a file in a FileExistsError traceback.
     - Both are refused in one line before the sizing starts, and a write that fails for another reason is one line too.
     - ``tests/test_sizing.py::test_output_that_is_no_file_fails_in_one_line``.
   * - G6
     - ``ft_hz = 1.0`` said that the fastest point was 938.3 Hz, and 50 GHz failed at tt while ff_hot_high (51.1 GHz at its fastest) falls short.
     - A target below the fT at VGS = 0 at every length is named as such. A target that some corner can't reach names the corner of the least fastest point and lists every corner's.
     - ``tests/test_sizing.py::test_target_below_the_ft_at_zero_vgs_names_that_cause``, ``test_target_that_only_the_hot_corner_misses_names_that_corner`` and ``test_target_above_the_fastest_point_fails_with_its_message``.
   * - G7
     - The corner check compared the slowest fT with the bare target (``request.ft``), which left nfet_strong at +2.3 percent and pfet_strong at +2.7 percent.
     - No fix needed in the product. The tests hold the margin at every corner.
     - ``tests/test_sizing.py::test_every_corner_keeps_the_margin_on_both_targets``. Under the edit it failed for both cases, with 4 other tests.
   * - G8
     - ``low = min(low, l_min)`` in ``length_bins`` ignored the lower bound.
     - No fix needed in the product. Tests now size with ``l_min_um``.
     - ``tests/test_sizing.py::test_lower_length_bound_holds`` and ``test_length_bins_keep_to_the_bounds_and_the_grid``. Under the edit 8 tests failed.
   * - G9
     - The worst-gm or slowest-fT corner replaced by the last corner of the list passed, because ff_hot_high is last and worst in every case.
     - No fix needed in the product. The sizing is run with the worst corner first, in the middle and last.
     - ``tests/test_sizing.py::test_worst_corners_are_found_in_any_order``. Under the worst-gm edit it failed with the worst corner first and in the middle (weak case), and under the slowest-fT edit for both cases in the same two orders.
   * - G10
     - The interpolation's ends swapped in the reader's branch for figures that are not all positive, or the VDS > 0 mask dropped from gm/ID, passed every test.
     - No fix needed in the product. Tests on made-up tables with a sign change of cgd in L and in VGS, and with leakage at VDS = 0.
     - ``tests/test_lut_table.py::test_figure_changing_sign_between_lengths_is_linear_in_l``, ``test_figure_changing_sign_between_vgs_points_is_linear_in_vgs`` and ``test_gm_id_of_a_leaky_table_has_no_value_at_vds_zero``. Each of five edits (ends swapped, weights exchanged, in L and in VGS, and the mask dropped) failed at least one of them.
   * - G11
     - ``worst_figures`` picking the greatest fT passed, and nothing tested ``comparison_text`` or ``summary``.
     - No fix needed in the product. The comparison text, the summary line and the size file are tested on made-up results, with the least gm and fT first, in the middle and last, and with ties in both orders. The percent form of the fT margin gives way to the multiple at 99.95 percent, where it would print +100.0 %.
     - ``tests/test_sizing_report.py``. Under the greatest-fT edit of ``worst_figures`` 15 of its 22 tests failed, and under a greatest-gm edit of ``summary`` 5.
   * - G12
     - nfet_weak, lvt_weak and ota_1mhz were sized at L = 4 um, the end of the axis, while ota_1mhz's self-gain still rose from 192 at 3 um to 239 at 4 um.
     - As M1. The nine tables in CI have 22 lengths.
     - As M1. ``tests/test_sizing_second_simulation.py`` holds the three new sizes against fresh points (within 1.2 percent).
   * - G13
     - nfet_between_grid was sized at 1.25 um (self-gain 165.2) while the table's 0.75 um gives 166.4.
     - As M3.
     - As M3, and ``tests/test_sizing.py::test_length_bound_between_grid_points_is_taken``.
   * - G14
     - ``doc/method.rst`` gave 26.2 and 19.8 as the cap of gm/ID for nfet_01v8, which holds at L = 0.5 um only, and 56.8 GHz without its bias.
     - ``doc/method.rst`` names the review case, the length and the bias of the first two, the tables' caps over every length (28.5 and 21.2), and the bias of the fastest point.
     - Read from the tables of this release at VDS = 0.9 V and VSB = 0.
   * - G15
     - ``emmfit size chips/gain_cases.toml``, as the README wrote it, gave "command not found", since nothing installs a console script.
     - ``emmfit/__main__.py``, and the README writes ``python3 -m emmfit size chips/gain_cases.toml``.
     - ``tests/test_sizing.py::test_command_runs_as_python_module``.
   * - G16
     - The comparisons of capacitances and charges in ``tests/test_lut_table.py``, and of gm and cgg in ``tests/test_predict.py``, kept pytest.approx's absolute tolerance of 1e-12, so any femtofarad value passed them.
     - Those comparisons set ``abs=0``.
     - ``tests/test_lut_table.py`` and ``tests/test_predict.py::test_printed_values_are_read_with_signs_mirrored``.
   * - G17
     - The listed miss of ``tests/test_sizing_second_simulation.py``: in the two-point bin of 0.185 to 0.25 um the table's current at L = 0.21 um lay 3.6 percent below a fresh point (lvt_strong at ff_hot_high).
     - The L axis holds 0.215 um, so every bin from 0.185 um on has three points. lvt_strong now sits at 0.215 um, where the fresh current agrees within 0.12 percent, and the case is no longer an expected failure. New midway points at 0.2 and 0.235 um find nfet_01v8 at ff and 125 C 4.6 percent off at 0.2 um in weak inversion, which stays a listed miss (``emmfit:short_bin_nfet_ff``).
     - ``tests/test_sizing_second_simulation.py::test_sized_vgs_and_self_gain_match_a_fresh_point[lvt_strong]`` and ``tests/test_tables.py::test_interpolation_in_the_short_bin``.

Review of the third turn's plan changes
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - ID
     - Finding
     - Fix
     - Test or run
   * - T1
     - .noise takes the DC operating point, where CB is open and MS is nearly off at vin = 1.5 V, so the density comes out too high, and the integral of kT/C can't show it.
     - Not built yet. The .noise deck must hold CB at its track voltage and check that g sits at vin + VB.
     - None yet (``emmfit:noise_source``).
   * - T2
     - With the hold capacitor moved off vss, the 20 MS/s benches and faults would measure the wrong node of the 50 MS/s block.
     - The 50 MS/s block is a new topology with its own benches and faults, written before its limits are locked.
     - None yet (``track_hold_50m:*``).
   * - T3
     - Holding gain stages at fifteen corners only at the crossings would leave the committed size short of fT at ss and 125 C.
     - ``make tables`` sweeps the forty-five tables in CI, and ``emmfit size`` holds every gain stage at all fifteen corners, reading only the arrays and the VDS and VSB planes that it looks up. A missing table of any of the fifteen corners, or one whose record names another corner, stops the sizing with the file.
     - CI prints the sweep time (``tables took ... s``). ``tests/test_table_records.py::test_missing_table_of_one_of_the_fifteen_corners_stops_the_sizing`` and ``test_table_of_another_of_the_fifteen_corners_stops_the_sizing``. ``tests/test_fifteen_corners.py::test_sizing_reads_four_planes_of_each_table`` counts the arrays that a sizing reads (60 for one case), and failed when the sizing was made to load each table whole in a scratch copy.
   * - T4
     - An on-resistance from the instance's gds misses both series resistances.
     - The tables take gm and gds to the terminals through the series resistances that each sweep measures.
     - ``tests/test_tables_second_calculation.py`` compares ron with the slope of a DC sweep at the terminals. The on-resistance term uses it, and the predict bench holds it against the block (W1). The other switch terms are pending (``emmfit:switch_terms``).
   * - T5
     - A keeper that holds n at vdd puts the full vdd on M8 in track and on the keeper in hold, and makes M7's drain junction a ground-referenced load on g.
     - The keeper MK is drawn (one pfet finger of 0.5 um), M7 is four nfet_01v8_lvt fingers, and the boost term counts M7's drain junction with every other charge on g (rows V4 to V6).
     - The stress bench judges MK and M8 with every other device. Neither was among the five worst pairs at any corner in the sign-off of the committed block.

Review of the switch sizing (fourth turn)
-----------------------------------------

Main at commit 1345d4a was signed off on a clean clone and probed with decks outside the project. Rows D1, D8, D9, D13, P1 and P5 are fixed in this change, together with F1, which a stand-in of the 50 MS/s hold run showed. The other rows belong to the redesign of the hold edge and to the switch estimates, which are not built yet, and each names its row in ``signoff/pending``. The run named below is ``signoff run signoff/track_hold_20m.toml`` of commit 8c79c23 in ``.ci/run`` on a clean clone, whose block is the same layout as that of commit 1345d4a.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - ID
     - Failing case
     - Fix
     - Test or run
   * - D1
     - The droop window started at the sampling instant, so the charge that the well w, the rest of the gate's fall and the cancellation pair deliver after the gate lets go (3 to 7 mV) landed in the droop as well as in the pedestal, which read 2 ns after the clock edge. The droop read 3.41 to 5.52 mV.
     - Both benches split at the end of the hold edge, found once in ``emmfit.bench.waveform.hold_edge_end``. The pedestal is read there, and the droop window of 25 ns starts there. The earlier window rule of L3 is dropped.
     - ``tests/test_hold_edge.py`` runs both decks on three stand-ins: a step 1 ns into hold (in the pedestal, not the droop), a leak of 20.8 uV/ns (in the droop, 0.520 mV, and not the pedestal) and an edge still curving at 3.5 ns (both figures printed, the log says so). ``tests/test_droop.py::test_charge_after_the_sampling_instant_counts_in_the_edge_not_the_droop``. In that run the edge ended 1.24 to 2.43 ns after the clock's falling edge, 1.0 to 2.1 ns after the sampling instant, and the droop was 0.415, 0.375, 0.465 and 0.373 mV at tt, ss_cold_low, ff_hot_high and ff_hot_high_rc, so the droop row is met.
   * - D2
     - MB1 and MB2 conduct together at the hold edge, and 24 to 39 fC is drawn from vin through the source before MS opens.
     - Not built yet. The well is to be switched break-before-make.
     - None yet (``emmfit:break_before_make``).
   * - D3
     - 210.7 ohm of extracted wire lies between vin and vout in series with MS, against 420 to 500 ohm of the device.
     - The predict bench prints the wire from vin to the source piece of MS and from its drain piece to vout apart from the row. The layout does not yet keep it under 20 ohm.
     - ``tests/test_ron.py::test_wire_resistance_of_the_switch_by_hand`` and ``test_switch_turned_round_keeps_its_pieces``. In that run the wire was 103.7 ohm on the vin side and 107.1 ohm on the vout side (``emmfit:series_wire``).
   * - D4
     - The boost estimate leaves out the keeper's charge through M7 and M2's exchange with vdd, so VB is 8 to 12 percent low.
     - Not built yet.
     - None yet (``emmfit:boost_with_keeper``, ``track_hold_20m:spec:ron_prediction*``).
   * - D5
     - The pedestal estimate takes the source as ideal and divides by CH alone, and the sizing trims CC_RISE from the last pedestal bench.
     - Not built yet. The pedestal view is now read from the post script's ``pedestal_at`` lines, which the new bench prints at the end of the hold edge.
     - None yet (``emmfit:pedestal_estimate``).
   * - D6
     - The sampling instant is estimated 2 to 3 times early.
     - Not built yet.
     - None yet (``emmfit:sampling_instant_estimate``).
   * - D7
     - The settling estimate is 0.52 to 0.65 of the bench, because it leaves out the wire, the load beyond CH, the turn-on and slewing.
     - Not built yet.
     - None yet (``emmfit:settling_estimate``).
   * - D8
     - An nfet_01v8_lvt request (gm 877.1 uS, fT 2.365 MHz, VDS 0.342 V, VSB 0.169 V, margin 3 percent, max_fingers 200) needed 420 fingers at L = 14.6 um and was refused, although shorter lengths meet it.
     - Where the worst-gm corner needs more fingers than ``max_fingers`` at the length of highest self-gain, the sizing takes the length of highest self-gain among those whose fingers fit, at the least VGS that holds fT at every corner, and says so in the summary line and the size file (``traded_for_fingers``, ``untraded_l``, ``untraded_fingers``). The request now takes L = 6.67 um, 200 fingers and 65.67 uA, with fT raised to 12.92 MHz.
     - ``tests/test_sizing_second_simulation.py::test_length_traded_for_fingers_meets_both_targets_at_a_fresh_point`` at ss_125C and ff_hot_high (907.6 uS and 11.18 MHz, 925.5 uS and 11.42 MHz in fresh points). ``tests/test_sizing.py::test_finger_count_just_inside_the_limit_keeps_the_length``, ``test_finger_count_just_past_the_limit_trades_length_for_fingers``, ``test_size_file_says_when_length_was_traded``, ``test_traded_length_has_the_highest_self_gain_of_every_table_length_that_fits``, ``test_traded_length_is_found_in_any_order_of_the_corners`` and ``test_gm_that_fits_at_no_length_is_refused_naming_the_case``.
   * - D9
     - One refused case kept the other 19 sized cases of a request file out of the size file.
     - ``emmfit size`` writes every case it sizes, prints each refusal with its message, lists the refused cases under ``[[refused]]`` in the size file and as rows of the comparison, and exits with 1.
     - ``tests/test_sizing.py::test_command_with_a_refused_case_writes_the_others_and_fails`` with the refused case first and last, ``test_request_with_no_grid_length_between_its_bounds_is_refused``, and ``tests/test_sizing_report.py::test_size_file_names_the_traded_and_the_refused_cases``, ``test_size_file_of_refused_cases_alone_reads_back`` and ``test_comparison_gives_a_refused_case_one_row``.
   * - D10
     - A clean clone took 2314 s on 2 cores with other work on the machine, and the tables took 272 s against their budget of 4 minutes.
     - ``.ci/run`` prints the time of the tables and of the whole run, and the plan's budget table is measured at each review.
     - ``.ci/run`` on a clean clone of commit 8c79c23, held to two cores with ``taskset`` while one more pytest run used a third core: tables 265 s (over the 4-minute budget), unit tests 453 s (over the 5-minute budget, about 100 s of it the new sizings that trade length for fingers), benches 679 s and faults 808 s, 2311 s in all, within 60 minutes.
   * - D11
     - The stress bench's sine covers 8 of the 64 input phases, and a run of 65 periods found 1.9711 V at ff_hot_high against the bench's 1.9652 V.
     - Not built yet.
     - None yet (``emmfit:stress_phases``, ``track_hold_20m:spec:terminal_voltage*``).
   * - D12
     - Four edge effects hold the terminal voltage above 1.95 V at both ff corners.
     - Not built yet.
     - None yet (``track_hold_20m:spec:terminal_voltage*``).
   * - D13
     - Five planted slips passed every test: the on-resistance over 1 uA while 10 uA is forced, the test current reversed, the pedestal step with its sign flipped, the stress bench's time above the rating counted for one sign only, and the droop bench's track start taken from a falling edge.
     - A test for each, each shown to fail with its slip in a scratch copy of the package.
     - ``tests/test_ron.py::test_current_of_ten_microamperes_flows_into_vout_and_each_drop_is_divided_by_it`` and five stand-in runs against a known resistor (both on-resistance slips, 6 tests failed under each). ``tests/test_pedestal.py::test_step_keeps_its_sign`` and ``test_step_sign_of_each_level_on_a_standin`` (the sign, 6 tests failed). ``tests/test_stress.py::test_time_above_limit_with_either_terminal_higher`` and ``test_time_above_limit_counts_both_signs`` (3 tests failed). ``tests/test_droop.py::test_track_start_is_the_rising_edge_before_each_hold`` (1 test failed).
   * - P1
     - The on-resistance row was met at 9.09 percent only because 210.7 ohm of wire, read from the netlist that the bench simulates, sat on both sides of the comparison. MS alone is 11.3 to 13.2 percent off.
     - The predict bench takes the on-resistance between the drain and source pieces of MS in the extracted netlist against Emmfit's figure for the device alone, and prints the wire and the port-to-port figure apart.
     - ``tests/test_ron.py::test_device_alone_and_the_wire_on_the_stand_in_against_the_hand_figures`` (250.0 ohm between the pieces and 500.0 ohm port to port, as by hand) and ``tests/test_predict.py::test_switch_part_on_the_stand_in_takes_ms_alone_and_prints_the_wire_apart``. In that run the row read 11.49, 11.30, 13.19 and 9.32 percent at tt, ss_cold_low, ff_hot_high and ff_hot_high_rc (7.64, 7.53, 9.09 and 6.40 port to port), so it is back on ``signoff/pending``.
   * - P2
     - Straps along both strips of MS would cut the wire but take the 0.04 fF of coupling from vin to vout that the droop row leaves.
     - Not built yet.
     - None yet (``emmfit:series_wire``).
   * - P3
     - Two sign-offs with the 50 MS/s chip would pass 60 minutes of CI.
     - Not built yet. The second chip is the next release.
     - None yet (``track_hold_50m:*``).
   * - P4
     - MB2 on phibd has only tens of ps of margin at tt and ff, and a phase later than M1 would ground p while w floats.
     - Not built yet.
     - None yet (``emmfit:break_before_make``).
   * - P5
     - A leak of 20.8 uV/ns moves vout by the 20 uV band every nanosecond, so a rule that calls a moving vout unsettled would leave the droop row without a figure.
     - The end of the edge is found on vout less the line fitted from 3.5 to 5 ns into hold, and at the latest 3.5 ns into hold, with a note in the log.
     - ``tests/test_hold_edge.py::test_leak_is_fitted_out``, ``test_steady_leak_counts_in_the_droop_not_the_pedestal`` and ``test_edge_still_curving_ends_at_3_5_ns``.
   * - F1
     - A stand-in of the 50 MS/s hold run was refused by ``emmfit.bench.sfdr`` with "time does not increase" at a point that ngspice repeats at a breakpoint, and the stress bench's check was as strict.
     - ``emmfit.bench.waveform.kept_points`` keeps the last point at each instant and refuses time that goes back or is not finite. ``read_wrdata`` and the stress bench use it, and each post script prints a line when it drops a point.
     - ``tests/test_waveform.py::test_repeated_time_keeps_the_later_point``, ``test_time_that_goes_back_fails``, and the repeated-point cases of ``tests/test_sfdr.py``, ``tests/test_settling.py``, ``tests/test_stress.py``, ``tests/test_droop.py`` and ``tests/test_pedestal.py``.

Runs outside the configuration
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - ID
     - Failing case
     - Fix
     - Test or run
   * - R1
     - ff at 1.89 V and -40 C puts M4 further over the rating, and 100 fF on vout fails SFDR at ss, 1.62 V and 125 C (runs outside CI, not repeated here).
     - README and ``signoff/pending`` say so.
     - None.

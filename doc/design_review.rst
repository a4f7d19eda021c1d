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
     - The stress bench at ff_hot_high. Not built yet: ``track_hold_20m:spec:terminal_voltage*`` is pending.
   * - R2
     - The pedestal at vin = 1.5 V at ff exceeds the 3 mV row at the planned width, and a dummy switch takes no charge there.
     - serious
     - MS is one finger of 2 um with no dummy. CC_RISE from phib and CC_FALL from phi cancel the constant part of the pedestal.
     - The pedestal bench runs 0.3, 0.9 and 1.5 V. The locked row takes its 20 mismatch samples at tt only, so the configuration adds the row pedestal_corners, which holds the same limit at every corner. ``signoff run`` of commit f9c8c38 gave -0.58 mV at vin = 1.5 V at ff_hot_high, and at most 1.75 mV over all corners and levels. Emmfit's own pedestal estimate is not built yet (``emmfit:switch_terms``).
   * - R3
     - The boosted VGS falls with vin through the ground-referenced capacitance on g and q, so a narrow switch fails SFDR.
     - serious
     - CB is 150 fF, and the layout keeps the capacitance on g and q small. Sizing CB from the Ron spread is part of the switch terms.
     - Emmfit's VB against a track-phase simulation and the SFDR bench at ss_cold_low. Neither is built yet (``emmfit:switch_terms``, ``track_hold_20m:spec:sfdr*``).
   * - R4
     - Track start after a full-scale step drives g less vout above 1.95 V and forward-biases the drain junction of MS.
     - serious
     - M4 is one finger of 0.5 um at L = 0.5 um, which slows the rise of g. The bound on VB at ff belongs to the switch terms.
     - The stress bench with the settling bench's full-scale steps at ff_hot_high. Not built yet (``track_hold_20m:spec:terminal_voltage*``).
   * - R5
     - Ron as 1/gds leaves out the kit's series diffusion resistance.
     - serious
     - The schematic netlist and the table sweep write nrd and nrs in the extracted form. The tables take ron from the terminal current at VDS = 5 mV, and gm, gds, gmb, cgg and cgd are corrected for the series resistances that each sweep measures (34.16 ohm a side for a 2 um finger of nfet_01v8, 116.87 ohm for pfet_01v8).
     - ``tests/test_tables.py::test_table_matches_fresh_point_at_grid_points`` holds id, gm, fT, cgg, cgd and ron of fresh points within 1 percent at the nine tables (worst 0.0006 percent on the tables of commit 573235a). ``tests/test_tables_second_calculation.py`` compares ron with the slope of a DC sweep through VDS = 0 and gm with a finite difference of the terminal current, and shows that the table's gm lies 4.1 percent below the instance's at L = 0.15 um. The predict bench is not built yet (``track_hold_20m:spec:ron_prediction*``).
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
     - ``python3 -m emmfit.review benches/review/boost_spread.sp --corner ss,1.62,-40,high,high`` on the schematic netlist of the first sizing gave a spread of the boosted VGS of 29.8 mV between vin = 0.3 and 1.5 V. The same run with ``--add "Cq q vss 2f"`` gave 42.4 mV, so 2 fF of well junction on q raises the spread by 42 percent. The SFDR bench that would show the cost in dB is not built yet.
   * - S2
     - Widening a device at the same ID cannot restore gm at the worst corner in weak inversion, and the prediction rows compare only prediction with simulation.
     - ``emmfit size`` raises the fT target until fT holds at every corner, then scales fingers and current together at the same density until the worst-gm corner meets gm, and fails, naming the case, the corner and the best figure, when either can't be met. The predict bench prints the least margin of the simulated gm and fT over their targets, which the configuration's rows gm_target_margin and ft_target_margin hold at 0 or more.
     - ``tests/test_sizing.py::test_hot_corner_in_weak_inversion_is_met_by_raising_the_current`` sizes 20 uS at 5 MHz on nfet_01v8. At tt it needs 14 fingers at gm/ID 22.3, and at ff_hot_high, where gm/ID is 17.4, the method gives 18 fingers and 20.9 uS. At the current of 14 fingers the largest gm/ID at ff_hot_high (18.9) gives at most 17.7 uS, whatever the width. In ``signoff run`` (commit b029ed4) the least simulated margins were 3.36 percent for gm and 3.22 percent for fT, both at ff_hot_high. ``python3 -m emmfit.review benches/review/gm_corners.sp`` holds one finger of 2 um at L = 0.5 um at 5.5 uA and VDS = 0.9 V. gm was 83.0 uS (gm/ID 15.1) at tt and 70.7 uS at ff_hot_high, 0.85 of the typical value. The largest gm/ID of the same device was 26.2 at tt and 19.8 at ff_hot_high, so a device sized at gm/ID 25 at tt reaches at most 0.79 of its gm at 125 C at the same ID, whatever its width.
   * - S3
     - The worst case for the terminal voltage is ff at 1.89 V with high C, which no corner of the configuration runs.
     - Not built yet. The pending row ``emmfit:crossings`` requires the stress, SFDR and settling benches at the crossings, including ff at 1.89 V with high R and C.
     - ``python3 -m emmfit.review benches/review/boost_spread.sp`` after full-scale steps gave a largest g less vout of 1.93 V at ff, 1.89 V, 125 C with low R and C, 2.05 V at the same corner with high R and C, and 2.01 V at tt. The first sizing therefore breaks the 1.95 V rating already at tt, and ``track_hold_20m:spec:terminal_voltage*`` stays pending with these figures until the stress bench and the switch terms exist.

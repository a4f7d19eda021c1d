Sizing gain stages
==================

Emmfit sizes a gain-stage transistor from two numbers that the circuit sets, its transconductance gm and its transit frequency fT, in the manner of Analog Circuit Transfer Method Across Technology Nodes via Transistor Behavior (slide Solving F_T && Max. Self-gain). The gm follows from the block's own equation (gm = 2 pi GBW CL for a single-stage amplifier), and the fT follows from the bandwidth that the node must reach, about ten times the GBW for an input pair. You give these, and Emmfit chooses gm/ID and L, because fT fixes the current density at each L and the highest self-gain picks the L. The device is then sized where its gm is lowest, not at the typical corner, over all fifteen process and temperature corners of the kit.

The method
----------

``python3 -m emmfit size chips/gain_cases.toml`` reads the lookup tables of fifteen corners (see ``doc/tables.rst``): the specification's three by their names (tt, ss_cold_low and ff_hot_high), then tt, ss, ff, sf and fs at -40, 27 and 125 C where the three do not already hold them (for example ``ss_125C`` and ``fs_125C``). It refuses a table whose record does not match its slot and the present kit and code, and sizes every case in these steps:

1. At the design corner (tt), for each L, the VGS at which fT reaches the target is found by bisection, rising from weak inversion, so the root lies on the monotone part of fT(gm/ID). An L whose fastest point stays below the target has no solution.
2. The L of highest self-gain gm/gds is taken. Each model bin of the table is sampled at seven log-spaced lengths and at the table's own lengths inside it, the best sample is refined by a golden-section search with the tables' interpolation in L, and the result is put on the kit's 5 nm grid. L never crosses a bin edge, and the case may bound it (``l_min_um``, ``l_max_um``). Each bin is cut to the grid lengths between the bounds, so L never leaves them. The L axis runs from 0.15 to 20.2 um, and where L sits at an end of it or at a bound of the case, the summary line says which (for example ``L at its bound l_max_um``) and the size file gives it as ``l_limit``.
3. The current density ID/W at that point is kept, and the device gets the whole number of 2 um fingers that meets the gm target. ID is the fingers' width times the density.
4. With ID and W held, the VGS of each of the fifteen corners is found where the corner's table carries the same density, and gm, fT, gm/ID and the self-gain are read there. The corner of lowest gm is the worst-gm corner.
5. Where fT falls short at any of the fifteen corners, the design target is raised by the shortfall and steps 1 to 4 run again, at most 12 times. Where gm falls short, fingers and current are scaled together, so the density, and with it fT and gm/ID, stay as they are, until the worst-gm corner meets the target.
6. Where the worst-gm corner then needs more fingers than ``max_fingers``, length is traded for fingers. At each length that step 2 samples, VGS at the design corner is raised from the root of the fT target until the hold of step 4 meets fT at every corner and gm within ``max_fingers`` fingers, and the length of highest self-gain among those that fit is taken, refined and put on the grid as in step 2. fT then lies above its target as far as the finger limit needs. The summary line says so (for example ``L traded for fingers, since 14.62 um needs 420 against max_fingers = 200, and fT raised to 12.92 MHz at the design corner``), and the size file gives ``traded_for_fingers`` with the length and finger count that the limit ruled out (``untraded_l``, ``untraded_fingers``).

Widening a device at a fixed current can't restore gm. In strong inversion gm grows only as the root of W while fT falls, and in weak inversion gm/ID is capped by the temperature, so step 5 raises the current instead. One 2 um finger of nfet_01v8 at L = 0.5 um, VDS = 0.9 V and VSB = 0 reached a gm/ID of at most 26.2 at tt and 19.8 at ff_hot_high in the review case ``benches/review/gm_corners.sp``, which sweeps VGS from 0.05 to 1.2 V. Over every length of the tables at the same bias the cap is 28.5 at tt, 27 C (L = 1 um, VGS = 0.125 V) and 21.2 at ff, 125 C (L = 0.185 um, VGS = 0.225 V). Every case is sized ``margin_pct`` above both targets (3 percent in ``chips/gain_cases.toml``) to leave room for the tables' interpolation error.

A case that can't be met is refused with a message that names the case, the corner and the best figure reached. ``emmfit size`` still sizes every other case and writes the size file and the comparison, which name each refused case (``[[refused]]`` with its message in the size file, a row marked refused in the comparison), and then exits with 1. A case is refused in these cases:

- an fT above the fastest point that some corner reaches at any allowed length. The message names the corner whose fastest point lies furthest below the target and gives the fastest point of every corner. For nfet_01v8 at VDS = 0.9 V and VSB = 0 these are 56.8 GHz at tt (L = 0.15 um, VGS = 1.55 V), 61.9 GHz at ss_cold_low and 51.1 GHz at ff_hot_high, so a target of 50 GHz with its 3 percent margin fails at ff_hot_high.
- an fT below the fT at VGS = 0 at every allowed length, where the device would sit below the table's lowest bias (``ft_hz = 1.0``, say).
- no length on the 5 nm grid between ``l_min_um`` and ``l_max_um`` (0.201 and 0.204 um, say).
- an fT that some corner still misses after 12 raises, and a gm that needs more than ``max_fingers`` fingers at every allowed length, however far fT is raised.

The command also stops, before it reads any table, on an output path that is the request file (``--out`` left out for a request inside ``design/`` names the request itself), that is a folder, or that lies under a file. It reads the request before it removes an old output, and a run that stops on the request, a table or an output path leaves no output.

Cases and sizes
---------------

Each ``[[case]]`` of the request file holds these keys. The file also names the chip, whose corners are those of the specification, the design corner, and defaults for ``margin_pct`` and ``max_fingers``.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - name, device
     - case name, and nfet_01v8, pfet_01v8 or nfet_01v8_lvt
   * - gm_s, ft_hz
     - targets, in S and Hz
   * - vds_v, vsb_v
     - drain and bulk bias against the source, magnitudes for pfet_01v8
   * - l_min_um, l_max_um
     - optional bounds on L
   * - margin_pct, max_fingers
     - optional, in place of the file's defaults

``design/gain_cases.toml`` is written by the command and says so in its first line. For each case it holds L with ``l_limit`` (empty, or the axis ends and bounds that L sits at: ``axis_start``, ``axis_end``, ``l_min_um``, ``l_max_um``), the finger count before and after step 5, ``max_fingers``, ``traded_for_fingers`` (with ``untraded_l`` and ``untraded_fingers`` where it is true), ID, the raised fT target and the worst-gm corner, and at each of the fifteen corners VGS, gm, fT, gm/ID, the self-gain and the margin to each target in percent. The command prints a summary line for each case and a second line with the margins of gm and fT at every corner. ``make design-sizes`` writes it and ``doc/method_compare.rst`` again after a change of the cases or the tables. ``make sizes`` writes both into ``build/sizing``, and sign-off requires them to equal the committed files.

The cases of ``chips/gain_cases.toml`` put each device in weak, moderate and strong inversion. ``ota_1mhz`` is the input pair of the reference's 1 MHz OTA (slide Design Example: 1MHz OTA), 31.4 uS into 5 pF with fT at 10 MHz. ``nfet_between_grid`` holds L between 1.1 and 1.25 um, between the table's 1.005 and 1.5 um, so that its figures come from the interpolation in L. Without ``l_min_um`` the search would take the table's own 0.75 um, whose self-gain at the fT target is higher.

Holding every case at fifteen corners in place of three changed every size, because ss at 125 C, which the specification's three corners do not name, has the least gm and the least fT of almost every case. The worst-gm corner of all eleven cases moved from ff_hot_high to ss_125C, and the least fT of ten. Evaluated on the forty-five tables, the sizes held at three corners left nfet_strong and lvt_strong 4.5 and 4.7 percent short of their fT at ss_125C and nfet_strong 1.4 percent short at fs_125C, and put the least gm of nfet_strong at ss_125C (+5.9 percent). The fT target of nfet_moderate and lvt_strong took a second raise. The current rose by 0.0 to 13.4 percent (pfet_strong from 143.4 to 162.6 uA, nfet_strong from 449.1 to 493.6 uA), nfet_strong and lvt_strong went from 0.235 to 0.225 um, and the long cases moved by 1 to 2 percent in L (nfet_weak 12.245 um, lvt_weak 12.92 um, ota_1mhz 8.08 um, pfet_moderate 0.86 um). No finger count changed. Adding the table length 0.215 um afterwards moved nfet_strong to 0.23 um and 515.0 uA, lvt_strong to 0.215 um and 161.3 uA, and pfet_strong to 160.1 uA, and left the other cases as they were. The least margins at ss_125C are 3.0 to 3.6 percent, and fs at 125 C, which the review named, keeps 3.1 to 30.7 percent for gm and 3.8 to 7.5 percent for fT.

A sizing reads only the arrays that it looks up (id, gm, gds and cgg) and only the two VDS and the two VSB points around each case's bias, one array at a time, so the fifteen corners cost little memory. ``/usr/bin/time -v python3 -m emmfit size chips/gain_cases.toml --tables build/lut --out ... --compare ...`` on one core, on the forty-five tables of commit a015e60, took 24.1 s and peaked at 79.7 MiB, against 605 MiB for the first sizing, which loaded the nine tables of the specification's corners whole.

Taking the L axis from 4 to 20.2 um and sampling the table's own lengths, before the fifteen corners, changed three sizes in ``design/gain_cases.toml``. nfet_weak went from 4 um and 18 fingers to 12.375 um and 5 fingers, lvt_weak from 4 um and 19 fingers to 13.1 um and 5 fingers, and ota_1mhz from 4 um and 14 fingers to 8.16 um and 7 fingers. Their self-gain at tt rose from 228.7 to 444.9, 133.3 to 169.5 and 238.6 to 249.9, and their current from 1.20 to 1.95 uA, 1.09 to 2.10 uA and 1.95 to 3.20 uA. The current rises because a longer device needs a lower gm/ID to keep its fT, and the method trades current for self-gain at a fixed fT. Every other case kept its size.

The predict bench
-----------------

The predict bench holds every sized device against ngspice at each corner of the specification. It writes the device as its one-finger instances, biases it at the sized ID and VDS with a servo on the gate, and reads gm and the gate capacitance from a small-signal run at 1 MHz, with the kit's models of the corner that sign-off supplies. It prints the worst error of gm and of fT over the devices (``gm_error_pct``, ``ft_error_pct``, each at most 10 percent), and the least margin of the simulated gm and fT over their targets (``gm_target_margin_pct``, ``ft_target_margin_pct``, each at least 0). The prediction rows alone would pass a device that misses its targets, which the margin rows do not.

In ``signoff run`` of commit 55f0d0e, the worst errors were 0.619 percent for gm and 0.608 percent for fT at tt (both ``ota_1mhz``, whose VSB of 0.3 V lies between table points), 0.848 and 0.823 percent at ss_cold_low (``ota_1mhz``), and 0.662 percent for gm (``ota_1mhz``) and 0.671 percent for fT (``pfet_weak``) at ff_hot_high. Before the table length 0.215 um, the run of commit a015e60 gave 1.594 and 1.724 percent at ff_hot_high, both for ``nfet_strong`` in the bin of 0.185 to 0.25 um. The least margins were 3.36 percent for gm (``pfet_weak``) and 4.26 percent for fT (``nfet_between_grid``), both at ff_hot_high. The bench runs at the specification's three corners only, while ss_125C, which it does not run, sets the size of every case. The command's log of each corner, ``build/signoff/track_hold_20m/spec/predict/CORNER/command.log``, holds one line per device.

By habit and by Emmfit
----------------------

The table below sizes each case twice from the same tables. By habit, the device is biased at gm/ID = 10 with L = 0.5 um at tt, and given the width that meets gm there with the same 3 percent margin, not rounded to fingers. By Emmfit, it is sized as above. Both are then evaluated at each of the fifteen corners at their own ID and W, and the table gives the least gm and the least fT with the corner of each. It was written by ``make design-sizes`` from the tables of this release.

.. include:: method_compare.rst

By habit, every case misses gm at ss_125C by 13.2 to 15.0 percent, because gm/ID falls with temperature at a fixed current. The strong-inversion cases miss fT by 80 to 89 percent, because L = 0.5 um is too long for them, and Emmfit spends 1.9 to 3.2 times the habit's current to reach it. The weak-inversion cases and ``ota_1mhz`` reach 349 to 816 times the fT they need and spend 0.97 to 2.04 times Emmfit's current for it. Emmfit spends about the habit's current on nfet_weak, lvt_weak and ota_1mhz at 8.08 to 12.92 um, where the self-gain is far higher, and half of it on pfet_weak, which its bound holds at 0.5 um. The widths of the habit's weak-inversion devices, about 0.25 um, also lie below the kit's 0.42 um, and their figures scale one 2 um finger's, so they leave out the narrow-width effect.

Limits
------

- Every finger is 2 um wide, the tables' finger width. The least current at a given density is one finger's, so a small gm in strong inversion can be met with room to spare (``lvt_moderate`` has 11.7 percent of gm margin at its worst corner for that reason).
- The self-gain is interpolated linearly in L, so its maximum over L tends to fall on a table length, which is why every table length is a sample of the search.
- The bins above 4 um hold three table lengths each (4.005, 6 and 8 um, and 8.005, 12 and 20.2 um). At the sizes of nfet_weak (12.375 um), lvt_weak (13.1 um) and ota_1mhz (8.16 um) at the specification's corners the current and self-gain agreed with fresh points within 1.2 percent (``tests/test_sizing_second_simulation.py``).
- The bin of 0.185 to 0.25 um held only two table lengths until 0.215 um was added. With two, the table's current at L = 0.21 um at ff_hot_high lay 3.6 percent below a fresh point at the sized VGS of lvt_strong, and fresh points of nfet_strong and lvt_strong at 0.225 um at ss and fs at 125 C carried 2.3 to 2.8 percent more current than the size file. With the third point, lvt_strong sits at 0.215 um and nfet_strong at 0.23 um, and the fresh points at ss and fs at 125 C agree with the size file within 0.2 percent of current and meet both targets, with fT 20.6 to 21.5 GHz against 20 GHz (``tests/test_fifteen_corners.py``, ``tests/test_sizing_second_simulation.py``). Midway between 0.185 and 0.215 um the interpolation of nfet_01v8 at ff and 125 C is still 4.6 percent off in weak inversion (a listed miss of ``tests/test_tables.py``).

Lookup tables
=============

Emmfit sizes every transistor from tables swept in batch ngspice. A table holds one device at one process corner and temperature, over a grid of L, VGS, VDS and VSB, and every figure in it is what the kit's subcircuit shows at its four terminals. ``make tables`` sweeps all fifteen process and temperature corners, forty-five tables. The tables are written to ``build/lut/DEVICE/CORNER.npz`` (for example ``build/lut/nfet_01v8/ss_n40C.npz``) and are never committed.

Devices and corners
-------------------

Each table sweeps one finger in the form that Magic's extracted netlist carries and that ``emmfit.netlist`` writes for the schematic: nf = 1, drain and source areas for the kit symbols' 0.29 um diffusion length, and nrd = nrs = 0.14/W, the kit's default. The finger width lies strictly inside one W bin of the kit's model cards at every length, so a device of N fingers, written as N one-finger instances, carries N times the table's current.

.. list-table::
   :header-rows: 1

   * - Device
     - Finger width
     - W bin of the cards
     - Series resistance on each side
   * - nfet_01v8
     - 2 um
     - 1 to 3 um
     - 34.16 ohm
   * - pfet_01v8
     - 2 um
     - 1 to 3 um
     - 116.87 ohm
   * - nfet_01v8_lvt
     - 2 um
     - 1 to 3 um
     - 34.16 ohm

The series resistance is measured by each sweep from the drop between the terminals and the BSIM4 instance inside the subcircuit, in triode at VGS of 1.5 V and more. The figures above are those of every table of the run named under `Sweep time`_, at every length and temperature.

``make tables`` sweeps tt, ss, ff, sf and fs, each at -40, 27 and 125 C. The specification's corners are three of these (tt at 27 C, ss at -40 C and ff at 125 C), and the gain sizing holds every case at all fifteen. The tables do not depend on the supply or on the resistor and capacitor corners.

Axes
----

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
   * - L
     - 0.15, 0.18, 0.185, 0.215, 0.25, 0.255, 0.35, 0.5, 0.505, 0.75, 1, 1.005, 1.5, 2, 2.005, 3, 4, 4.005, 6, 8, 8.005, 12 and 20.2 um
   * - VGS
     - 0 to 2.0 V in 25 mV steps
   * - VDS
     - 0, 5 mV, then 50 mV to 2.0 V in 50 mV steps
   * - VSB
     - 0 to 1.8 V in 0.2 V steps

The L axis ends at the longest length that the kit's model cards take for a 2 um finger, 20.2 um for all three devices, which the sweep reads from the cards. The pfet_01v8 tables use the mirrored biases (gate and drain below a source at 0, bulk above it), and every bias, current and threshold of a pfet table is its magnitude. The block's own biases lie inside the axes, with VSB up to 1.5 V for the bulk at ground at the top of the input range, and VGS and VDS up to the 1.89 V of the ff_hot_high supply. A lookup outside an axis is an error that names the axis and the value.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - How it is taken
   * - id
     - A
     - terminal drain current
   * - ron
     - ohm
     - 5 mV over the terminal current at VDS = 5 mV, over L, VSB and VGS only
   * - gm, gds, gmb
     - S
     - the instance's values divided by 1 + (gm + gmb) Rs + gds (Rs + Rd), which gives the conductances at the terminals
   * - cgg
     - F
     - the instance's cgg with the three overlap capacitances, less gm (cgs Rs - cgd Rd), because the channel current moves the inner source and drain as the gate moves
   * - cgs, cgd
     - F
     - the instance's capacitance with its overlap, signed so that both are positive for a plain capacitor. cgd is corrected for the series resistances as cgg is, and cgs is not
   * - cdd
     - F
     - the instance's cdd with the gate-drain overlap and the drain junction
   * - vth, qg
     - V, C
     - as the instance reports them
   * - gm_id, id_w, ft, gm_gds
     - 1/V, A/um, Hz, 1
     - gm/ID, ID over the finger width, gm / (2 pi cgg) and gm/gds, from the figures above. gm/ID has no value at VDS = 0

The sweep saves the values that move with bias at every point. The inner voltages that give the series resistances are saved at VSB = 0 only, and so are the overlap capacitances of nfet_01v8, which the sweep checks to be the same at every bias of VSB = 0 and then holds at the other VSB. Those of pfet_01v8 and nfet_01v8_lvt move with bias by 1 to 2 percent and are saved at every point. Each value saved at every point adds about a twentieth to the run, so this saves about 15 percent of a sweep of nfet_01v8, and the tables are the same to the last bit (compared at ff and 125 C for nfet_01v8 and pfet_01v8).

The sweep sets gmin to 1e-18 S. The default of 1 pS across each junction would add about 1 pA a volt to the drain current, which is more than an off finger carries and would bend gm/ID and ron in weak inversion. Note that cgd turns negative for pfet_01v8 at L = 0.15 um at ff (about -0.03 fF at VGS = 1.0 V and VDS = 0.9 V), where the instance's own gate-drain term outweighs the overlap. A small-signal run at the terminals gives the same value.

Model bins
----------

The kit's cards are binned in L with edges at 0.18, 0.25, 0.5, 1, 2, 4 and 8 um inside the axis, for all three devices. ngspice takes the lower card for a length on an edge, so the axis holds every edge and a point 5 nm above it. Every sweep checks from ngspice's own listing that each finger took the card that its length implies. The reader never interpolates between two lengths on different cards, and a lookup between an edge and the point above it is an error. No length on the kit's 5 nm grid falls there.

The sweep measures the step in ID at each edge. It carries the upper card's curve, in log ID against log L, down to the edge and compares it with the lower card, at every bias with more than 1 nA. The table below gives the greatest step of each edge over every bias, and over VGS of 1.5 V and more, at the three corners of the specification, from the records of the nine tables that ``make tables`` swept for commit 7d58888. Every edge up to 0.5 um steps by more than 1 percent at some corner for each device. The edges from 2 um on step by 3.1 percent at most (nfet_01v8_lvt at 2 um), and those at 4 and 8 um by 0.8 percent at most.

.. list-table::
   :header-rows: 1

   * - Device
     - Edge
     - tt, 27 C
     - ss, -40 C
     - ff, 125 C
     - VGS >= 1.5 V, greatest of the three
   * - nfet_01v8
     - 0.18 um
     - 13.5 %
     - 89.4 %
     - 29.0 %
     - 4.3 %
   * - nfet_01v8
     - 0.25 um
     - 2.4 %
     - 30.9 %
     - 18.5 %
     - 2.5 %
   * - nfet_01v8
     - 0.5 um
     - 0.4 %
     - 4.4 %
     - 1.8 %
     - 0.4 %
   * - nfet_01v8
     - 1 um
     - 0.1 %
     - 2.4 %
     - 1.4 %
     - 0.2 %
   * - nfet_01v8
     - 2 um
     - 0.0 %
     - 0.6 %
     - 0.2 %
     - 0.1 %
   * - nfet_01v8
     - 4 um
     - 0.1 %
     - 0.8 %
     - 0.4 %
     - 0.1 %
   * - nfet_01v8
     - 8 um
     - 0.0 %
     - 0.1 %
     - 0.0 %
     - 0.0 %
   * - pfet_01v8
     - 0.18 um
     - 39.7 %
     - 73.6 %
     - 53.0 %
     - 21.0 %
   * - pfet_01v8
     - 0.25 um
     - 4.8 %
     - 24.3 %
     - 17.7 %
     - 7.6 %
   * - pfet_01v8
     - 0.5 um
     - 16.7 %
     - 59.2 %
     - 15.0 %
     - 28.9 %
   * - pfet_01v8
     - 1 um
     - 0.3 %
     - 0.9 %
     - 0.3 %
     - 0.6 %
   * - pfet_01v8
     - 2 um
     - 0.0 %
     - 0.3 %
     - 0.2 %
     - 0.1 %
   * - pfet_01v8
     - 4 um
     - 0.0 %
     - 0.1 %
     - 0.1 %
     - 0.1 %
   * - pfet_01v8
     - 8 um
     - 0.0 %
     - 0.0 %
     - 0.1 %
     - 0.0 %
   * - nfet_01v8_lvt
     - 0.18 um
     - 5.2 %
     - 17.2 %
     - 24.9 %
     - 2.1 %
   * - nfet_01v8_lvt
     - 0.25 um
     - 8.9 %
     - 16.1 %
     - 10.0 %
     - 1.9 %
   * - nfet_01v8_lvt
     - 0.5 um
     - 0.2 %
     - 2.8 %
     - 2.0 %
     - 0.8 %
   * - nfet_01v8_lvt
     - 1 um
     - 0.1 %
     - 0.7 %
     - 1.1 %
     - 0.2 %
   * - nfet_01v8_lvt
     - 2 um
     - 0.9 %
     - 3.1 %
     - 1.1 %
     - 3.1 %
   * - nfet_01v8_lvt
     - 4 um
     - 0.0 %
     - 0.1 %
     - 0.2 %
     - 0.2 %
   * - nfet_01v8_lvt
     - 8 um
     - 0.0 %
     - 0.0 %
     - 0.0 %
     - 0.0 %

The largest steps lie in weak and moderate inversion, where a small shift of the threshold between cards moves the current by a large fraction. Over all fifteen corners the greatest step is 189 percent, for pfet_01v8 at 0.18 um at ff and -40 C. The steps of pfet_01v8 at 0.18 and 0.5 um stay above 20 percent in strong inversion at ss and -40 C, so a pfet sized near those lengths must be checked on both sides of the edge. Each table records its steps, with the bias of the greatest point.

Interpolation
-------------

Between the points of the bias axes, a figure is interpolated linearly in VGS, VDS and VSB, in its logarithm where all the neighbouring values are positive, so that the exponential current of weak inversion is followed exactly. gm/ID, gm/gds, vth and qg are interpolated in their values.

Between lengths, gm/ID, gm/gds, vth and qg are interpolated linearly in L. Every other figure (fT, ID/W, ID, the conductances, the capacitances and ron) is interpolated in its logarithm against the logarithm of L, through the three points of its bin where the bin has three (every bin from 0.185 um on), and along a straight line through two points otherwise (0.15 to 0.18 um). The third point is used because a straight line through two points was off by up to 14 percent at fixed VGS in weak and moderate inversion, midway between 0.255 and 0.35 um and between 0.505 and 0.75 um. That figure comes from a probe script against fresh simulations at the nine tables of the specification's corners, run while the reader was written and not kept. With only two points in use, 8 tests of ``tests/test_tables.py`` and ``tests/test_lut_table.py`` fail. A lookup whose figure has no value, such as gm/ID at VDS = 0, is an error.

Records
-------

Each table records the device, the process and temperature, the finger width, the axes, the ngspice version, the SHA-256 of every model file that the deck loads, and a hash of the deck and of the code that runs between ngspice and the stored arrays. That code is the sweep (``emmfit/lut/sweep.py``), the reader of ngspice's raw files (``emmfit/lut/raw.py``) and the batch run (``emmfit/ngspice.py``). The deck in the hash carries the corner's header and the finger's instance line. A table also records the model card of each length, the series resistances, the bin-edge steps and the time the sweep took. ``make tables`` sweeps a table again where any of the first group differs from the present kit and code, or where the table can't be read, and leaves the others as they are. A missing, truncated or garbled table is an error that names the file.

``emmfit size`` reads the record of every table it takes and stops where it differs from what the slot and the present kit and code give, with the file and each difference: another device, process or temperature, another kit or ngspice, or other axes or sweep code. A table of pfet_01v8 linked into the slot of nfet_01v8, or the ff table in the slot of tt, is refused in this way (``tests/test_table_records.py``). After the record, the sizing reads only the arrays that it looks up, one at a time, and keeps only the two VDS and the two VSB points around the bias of each case. A lookup of a figure or bias that such a table did not read is an error.

Accuracy
--------

These figures come from ``python3 -m pytest -s tests/test_tables.py tests/test_tables_second_calculation.py`` on the nine tables of the specification's corners. The first two rows and the midway rows were run again on the tables with the L axis to 20.2 um, swept for commit 7d58888, and the rest on those swept by commit 573235a. The tests print every figure below. Each fresh point is a new ngspice operating point of one finger written by ``emmfit.netlist``, with gm, cgg and cgd taken from a small-signal run at 1 MHz at the terminals.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - Worst found
   * - id, gm, fT, cgg and cgd at grid points, and ron at VDS = 5 mV, against a fresh point
     - 1 %
     - 0.022 % (pfet_01v8 at ss, -40 C)
   * - 3 and 4 fingers against the table's current times the count
     - 1 %
     - below 0.001 %
   * - fT and ID/W midway in L (0.3 to 16 um) at gm/ID of about 10 and 5, at fixed VGS
     - 3 %
     - 2.68 % (fT of nfet_01v8_lvt at 2.5 um at ss, -40 C)
   * - the same at gm/ID of about 20
     - 3 %
     - 2.26 % (ID/W of pfet_01v8 at 0.3 um at ss, -40 C)
   * - fT and ID/W at 0.2 and 0.235 um, on both sides of 0.215 um, at gm/ID of about 20, 10 and 5
     - 3 %
     - 4.60 % (fT of nfet_01v8 at 0.2 um and VGS = 0.4 V at ff, 125 C, a listed miss); 1.83 % at every other device and corner

The kit symbols' form of four fingers, W = 4 um with nf = 4, took another card and carried 0.568 of the current of four separate 1 um fingers of nfet_01v8 at tt (``test_total_width_with_nf_takes_another_bin``).

The second calculations at tt and 27 C agree with the tables as follows. ron against the inverse slope of a DC sweep through VDS = 0 agrees within 0.012 percent once the bend of the I-V over 5 mV is taken out. fT against the unity current-gain frequency of an AC sweep agrees within 1.0 percent once the drain's own capacitive current, which puts the crossing 5 to 10 percent above gm / (2 pi cgg), is taken out. gm against a central difference of the terminal current over 2 mV agrees within 0.01 percent. The table's gm lies 4.1 percent (nfet_01v8) and 4.9 percent (pfet_01v8) below the instance's at L = 0.15 um and VGS = 1.2 V, which is the share that the series resistance takes.

Sweep time
----------

In CI, on a clean clone of commit a015e60 on 2 cores, ``make tables`` swept the forty-five tables, 22 lengths each, in 191 s with start-up. With 0.215 um added (23 lengths), CI of commit 55f0d0e swept them in 202 s, against a budget of 4 minutes. CI of commit 7d58888, before the fifteen corners, swept the nine tables of the specification's corners in 50 s, and CI of commit 573235a, with 16 lengths, in 35.9 s. A second ``make tables`` with every table up to date takes about 10 s, most of it spent reading the forty-five tables to check them.

Plots
-----

``make tables-plot`` writes three plots of each table of the chip's corners into ``build/lut/plots``: gm/ID against ID/W for each L, fT against gm/ID for each L, both at VDS = 0.9 V and VSB = 0, and ron against VGS for each VSB at L = 0.15 um.

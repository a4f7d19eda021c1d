# Emmfit

Emmfit is a sizing tool for analog blocks on the SkyWater SKY130 process (sky130A). It sizes transistors from lookup tables swept in ngspice at every process and temperature corner. Gain stages are sized with fT as the design variable, and sampling switches by on-resistance against channel charge, each at its own worst corner. Its first block is a single-ended bootstrapped track-and-hold, which Emmfit carries from one chip to the next by resizing it, not by redrawing it.

This release holds the block for the 20 MS/s chip as a first hand sizing, with its schematic, layout and sign-off, the lookup tables, and the sizing of gain stages. Of the switch terms, the on-resistance and the boosted VGS are built and held against the extracted block (`doc/switch.rst`). The sizing of the switch from its terms is not built yet (see [What is open](#what-is-open)).

## The track-and-hold block

The block samples vin onto a 1 pF MIM hold capacitor through a bootstrapped NMOS switch (Abo and Gray). It tracks while clk is high and holds while clk is low, and it buffers clk itself.

| Port | Direction | Description |
|---|---|---|
| vin | input | analog input, 0.3 to 1.5 V |
| vout | output | top plate of the hold capacitor |
| clk | input | sample clock, 0 to vdd, high to track |
| vdd | supply | 1.62 to 1.89 V |
| vss | ground | substrate and ground |

The sampling switch MS and the devices that drive its bulk sit in an isolated p-well (w) that follows vin during track, so the switch's threshold does not move with the input. The pair CC_RISE and CC_FALL couples a small net charge from the clock phases onto vout at the hold edge, which cancels the part of the pedestal that does not depend on the input. The conditions of the chip are in `chips/track_hold_20m.toml`, the sizes in `design/track_hold_20m.toml`, and the specification's limits in `signoff/track_hold_20m.limits.toml`.

## Lookup tables

`make tables` sweeps nfet_01v8, pfet_01v8 and nfet_01v8_lvt in batch ngspice at all five process corners (tt, ss, ff, sf and fs), each at -40, 27 and 125 C, forty-five tables in all, into `build/lut/DEVICE/CORNER.npz`. The specification's corners (tt at 27 C, ss at -40 C and ff at 125 C) are three of them. It sweeps a table again only where the kit's model files, the ngspice version, the axes or the sweep code differ from what the table records, so a second run takes about 10 s. `make tables-plot` writes plots of gm/ID, fT and on-resistance into `build/lut/plots`. `make test` runs `make tables` first, because the tests of the tables read them. The axes, the interpolation and the figures found are described in `doc/tables.rst`.

## Sizing gain stages

`python3 -m emmfit size chips/gain_cases.toml` sizes each gain-stage case from its gm and fT targets. At the typical corner it finds, for each L, the gm/ID at which fT meets the target, takes the L of highest self-gain and sets the current and whole 2 um fingers. It then holds the current and width at all fifteen process and temperature corners of the tables, raises the fT target until every corner meets it, and scales fingers and current together until the worst-gm corner meets gm. The sizes, with each corner's gm, fT, gm/ID, self-gain, VGS and margins, go to `design/gain_cases.toml`, which is generated. The tables run from L = 0.15 to 20.2 um, and a case whose L sits at an end of that axis or at its own bound says so. A case that can't be met stops the command with the case, the corner and the best figure, and so does a table whose record names another device, corner, kit or sweep code than its slot. The method, and a comparison with a sizing by habit (gm/ID of 10 at L = 0.5 um at tt), are in `doc/method.rst`.

Until the hold buffer is built, the cases of `chips/gain_cases.toml` are the gain-stage devices of the predict bench, which holds Emmfit's gm and fT of each against a fresh ngspice operating point at every corner.

## Layout

Magic's sky130 device generators draw every transistor with its guard ring and every capacitor (`layout/devices.tcl`), and `layout/track_hold.py` places and wires them with klayout.db. The 1 pF hold capacitor covers the transistors on metal 3 and 4, so its bottom plate on vss shields the devices below it, and the boost capacitor and the two cancellation capacitors sit to its right. MS, MB1 and M3 share the isolated p-well w, and M7 has an isolated p-well of its own tied to n. Both p-wells lie in one deep n-well, separated by n-well and ringed by n-well tied to vdd, which keeps the gate wire g short. M2 and M4 share one n-well tied to q. The transistors are wired on li, metal 1 and metal 2, and each port is a label on metal in the top cell (vout on metal 4, the others on metal 2).

![Layout of track_hold for the 20 MS/s chip](doc/track_hold_20m_layout.png)

## Using it

You need a machine with the sky130A kit under `$PDK_ROOT`, and these tools on the PATH: ngspice 45, xschem, Magic, netgen, KLayout (with its Python module in `$PYTHON_EXE`), GNU make and patch, Python 3.11 with NumPy, Matplotlib and pytest, and the sign-off command `signoff`, which this project needs and does not ship.

Build every view from source and run sign-off on the block:

    make

Run the unit tests:

    make test

`make` sweeps the lookup tables, reads the chip and size files, writes the schematic netlist with xschem, generates the devices with Magic, places and wires them with KLayout, and runs `signoff run signoff/track_hold_20m.toml`. Only a last line of SIGNOFF PASS from `signoff` means that the block is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints, and `make` then still exits with 0. Until every row of `signoff/pending` is met, `make` ends in SIGNOFF OPEN, so the block is not signed off yet. Other targets build single steps: `make sizes` (sizes the gain cases into `build/sizing`, which sign-off holds against the committed `design/gain_cases.toml` and `doc/method_compare.rst`), `make design-sizes` (writes those two files again after a change of the cases or the tables), `make check` (reads the chip and size files), `make netlist`, `make devices`, `make layout` and `make png`. `make sfdr-long` runs the SFDR bench with 512 held samples at every corner, and `make crossing` runs the stress, SFDR and settling benches at ff, 1.89 V and 125 C with high R and C. Neither runs in CI.

The short cases of the design review run on the schematic netlist at one corner. Write the netlist with `make netlist` first, then run for example `python3 -m emmfit.review benches/review/boost_spread.sp --corner ss,1.62,-40,high,high`. After a change of the size file, `python3 -m emmfit.netlist design/track_hold_20m.toml --resize-drawn` writes the new sizes into the drawn schematic.

A missing or garbled chip or size file, or a missing key, stops `make` with a message that names the file and the key. So does a size that the kit can't draw. Every finger width, length and capacitor side is held to the least and greatest value that Magic's device generators in the kit take for its model, and to the 5 nm manufacturing grid of the kit's DRC deck. `make check` also stops unless the corners of the chip file equal those of the specification's table, `signoff/track_hold_20m.limits.toml`, in name, process, supply, temperature and the R and C corners.

Each step removes its output before it starts, so a failed step leaves no view of an earlier run for the next step to use. A failed `make netlist` leaves no netlist behind.

## Results

Every figure below comes from one `signoff run signoff/track_hold_20m.toml` of commit f9c8c38 on 2026-12-25, on the netlist that Magic extracted from the layout with wire resistance and capacitance. The pedestal at each corner is without mismatch. At tt the locked pedestal row also runs 20 mismatch samples.

| Figure | tt | ss_cold_low | ff_hot_high | Limit |
|---|---|---|---|---|
| settling_ns, full-scale step to 0.1 percent | 8.88 | 12.70 | 7.76 | at most 20 |
| pedestal_mv, worst of 0.3, 0.9 and 1.5 V | 1.386 | 1.748 | 1.557 | at most 3 |
| pedestal at vin = 1.5 V, mV | -1.169 | -1.748 | -0.581 | |
| pedestal_mv over 20 mismatch samples | 1.312 to 1.593 | | | at most 3 |

| Figure | Value |
|---|---|
| Layout bounding box | 35.62 x 22.65 um, 806.8 um2 (stretch goal 1200 um2) |
| Extracted wiring capacitance | 156.1 fF, with 359 wire resistors |
| settling_ns with MS at one 0.42 um finger (fault undersized_switch) | 31.6, 51.6 and 26.5 ns at tt, ss_cold_low and ff_hot_high |

The settling bench extrapolates the decay of the error where vout has not settled by the end of track. At ss_cold_low with the undersized switch the extrapolated 33.66 ns agreed with 33.50 ns from a 125 ns track phase on the schematic netlist (`tests/test_settling_second_simulation.py`).

The predict bench gave these figures over the eleven gain cases, sized at all fifteen process and temperature corners, in one `signoff run signoff/track_hold_20m.toml` of commit 55f0d0e.

| Figure | tt | ss_cold_low | ff_hot_high | Limit |
|---|---|---|---|---|
| gm_error_pct, predicted against simulated gm | 0.619 | 0.848 | 0.662 | at most 10 |
| ft_error_pct, predicted against simulated fT | 0.608 | 0.823 | 0.671 | at most 10 |
| gm_target_margin_pct, simulated gm over its target | 15.24 | 11.38 | 3.36 | at least 0 |
| ft_target_margin_pct, simulated fT over its target | 16.68 | 18.15 | 4.26 | at least 0 |

The same bench measures the on-resistance of MS port to port in the extracted block at 0.3, 0.9 and 1.5 V at the end of track, against Emmfit's figure (the table's at the estimated boost, plus the wires of the extraction). In one `signoff run signoff/track_hold_20m.toml` of commit 84a089b the worst error was at 1.5 V at every corner, and the run of 55f0d0e gave the same figures.

| Figure | tt | ss_cold_low | ff_hot_high | Limit |
|---|---|---|---|---|
| ron_error_pct, predicted against simulated on-resistance of MS | 1.60 | 5.87 | 7.88 | at most 10 |
| on-resistance of MS at 1.5 V, simulated, ohm | 717.3 | 767.6 | 830.3 | |

The SFDR, droop and stress benches gave these figures in one `signoff run signoff/track_hold_20m.toml` of commit e709bee. `doc/benches.rst` describes each bench and its second calculation.

| Figure | tt | ss_cold_low | ff_hot_high | Limit |
|---|---|---|---|---|
| sfdr_db, 64 held samples at 9.6875 MHz | 63.46 | 60.02 | 57.91 | at least 60 |
| avg_current_ua, from vdd over the same periods | 3.93 | 3.64 | 4.34 | at most 100 |
| droop_mv, over 25 ns from the sampling instant | 9.05 | 9.62 | 8.74 | at most 0.5 |
| max_pair_v, any terminal pair of any device | 2.046 | 1.977 | 2.159 | at most 1.95 |
| max_forward_v, any junction (stretch row) | 0.709 | 0.636 | 0.650 | at most 0.3 |
| sfdr_db with CB halved (fault half_boost_cap) | 54.41 | 48.37 | 48.86 | |

The largest spur is the second harmonic at every corner. The droop is the charge of CC_FALL, which lands after the sampling instant, and the terminal voltage is exceeded between q and g at the start of track. SFDR, the terminal voltage and the droop stay on `signoff/pending` with these causes, and so does the fault, because sign-off can't count a catch on a row that already fails. The on-resistance prediction and the noise figure are not measured yet, because Emmfit does not predict on-resistance and the noise bench is not built.

## What is open

`signoff/pending` lists every row of the specification that is not yet met or not yet measured, every fault not yet planted, and every part of the sizing tool that is not built yet, each with its reason. The design review and its tests are in `doc/design_review.rst`.

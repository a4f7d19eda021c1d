# Emmfit

Emmfit is a sizing tool for analog blocks on the SkyWater SKY130 process (sky130A). It sizes transistors from lookup tables swept in ngspice at every process and temperature corner. Gain stages are sized with fT as the design variable, and sampling switches by on-resistance against channel charge, each at its own worst corner. Its first block is a single-ended bootstrapped track-and-hold, which Emmfit carries from one chip to the next by resizing it, not by redrawing it.

This release holds the block for the 20 MS/s chip, sized by Emmfit's switch terms, with its schematic, layout and sign-off, the lookup tables, and the sizing of gain stages. The block meets SFDR, settling, the pedestal, the droop and the supply current at all four corners of its configuration. It does not yet meet the terminal voltage, and Emmfit's on-resistance of MS is not yet within the specification's 10 percent of the simulated device (see [What is open](#what-is-open)).

## The track-and-hold block

The block samples vin onto a 1 pF MIM hold capacitor through a bootstrapped NMOS switch (Abo and Gray). It tracks while clk is high and holds while clk is low, and it buffers clk itself.

| Port | Direction | Description |
|---|---|---|
| vin | input | analog input, 0.3 to 1.5 V |
| vout | output | top plate of the hold capacitor, unloaded in every figure of this README |
| clk | input | sample clock, 0 to vdd, high to track |
| vdd | supply | 1.62 to 1.89 V |
| vss | ground | substrate and ground |

The sampling switch MS and the devices that drive its bulk sit in an isolated p-well (w) that follows vin during track, so the switch's threshold does not move with the input. A keeper holds the node n below the gate at vdd during track, and M5B keeps the gate of M4 at the bottom of the boost capacitor over the whole input range. Two small inverters make delayed copies of the clock phases. M1 releases the bottom of the boost capacitor on one of them, and the pair CC_RISE and CC_FALL couples a small net charge from both onto vout after the gate of MS has let go, which cancels the part of the pedestal that does not depend on the input. The conditions of the chip are in `chips/track_hold_20m.toml`, the sizes in `design/track_hold_20m.toml`, and the specification's limits in `signoff/track_hold_20m.limits.toml`.

## Lookup tables

`make tables` sweeps nfet_01v8, pfet_01v8 and nfet_01v8_lvt in batch ngspice at all five process corners (tt, ss, ff, sf and fs), each at -40, 27 and 125 C, forty-five tables in all, into `build/lut/DEVICE/CORNER.npz`. The specification's corners (tt at 27 C, ss at -40 C and ff at 125 C) are three of them. It sweeps a table again only where the kit's model files, the ngspice version, the axes or the sweep code differ from what the table records, so a second run takes about 10 s. `make tables-plot` writes plots of gm/ID, fT and on-resistance into `build/lut/plots`. `make test` runs `make tables` first, because the tests of the tables read them. The axes, the interpolation and the figures found are described in `doc/tables.rst`.

## Sizing gain stages

`python3 -m emmfit size chips/gain_cases.toml` sizes each gain-stage case from its gm and fT targets. At the typical corner it finds, for each L, the gm/ID at which fT meets the target, takes the L of highest self-gain and sets the current and whole 2 um fingers. It then holds the current and width at all fifteen process and temperature corners of the tables, raises the fT target until every corner meets it, and scales fingers and current together until the worst-gm corner meets gm. The sizes, with each corner's gm, fT, gm/ID, self-gain, VGS and margins, go to `design/gain_cases.toml`, which is generated. The tables run from L = 0.15 to 20.2 um, and a case whose L sits at an end of that axis or at its own bound says so. Where the worst-gm corner would need more than `max_fingers` fingers, it takes instead the length of highest self-gain whose fingers fit, raising fT as far as needed, and the summary line and the size file say so. A case that can't be met is refused with the case, the corner and the best figure. The other cases are still sized and written, the size file names each refused case with its message, and the command exits with 1. A table whose record names another device, corner, kit or sweep code than its slot stops the command. The method, and a comparison with a sizing by habit (gm/ID of 10 at L = 0.5 um at tt), are in `doc/method.rst`.

Until the hold buffer is built, the cases of `chips/gain_cases.toml` are the gain-stage devices of the predict bench, which holds Emmfit's gm and fT of each against a fresh ngspice operating point at every corner.

## Sizing the switch

`python3 -m emmfit size chips/track_hold_20m.toml` sizes the bootstrapped switch from its terms at the four corners of the sign-off configuration and writes `design/track_hold_20m.toml` and the report `doc/track_hold_20m_sizing.md`, both generated. It takes the fewest fingers of MS and the smallest boost capacitor whose SFDR estimate (the second harmonic from the spread of the on-resistance over the input) reaches 65 dB and whose settling estimate keeps half of its row, with the boosted VGS held 0.1 V under the rating. It sizes the discharge device M8 by the fall of the gate, and the cancellation pair by the pedestal, centred on the hold steps that the last pedestal bench measured. It reads the wire capacitance of the boosted nets and of vout from `design/track_hold_20m_wiring.toml`, which `make design-block` writes from the last extraction together with `design/track_hold_20m_pedestal.toml`. The terms, the sizing and each estimate against its bench are in `doc/switch.rst`.

## Layout

Magic's sky130 device generators draw every transistor with its guard ring and every capacitor (`layout/devices.tcl`), and `layout/track_hold.py` places and wires them with klayout.db. The 1 pF hold capacitor covers the transistors on metal 3 and 4, so its bottom plate on vss shields the devices below it, and the boost capacitor sits to its right with the two cancellation capacitors under it. MS, MB1, M3 and M5B share the isolated p-well w, and the four low-threshold fingers of M7 have an isolated p-well of their own tied to n. Both p-wells lie in one deep n-well, separated by n-well and ringed by n-well tied to vdd, which keeps the gate wire g short. M2 and M4 share one n-well tied to q, and the p-channel devices of the clock buffer, the two delay inverters, M6 and the keeper share one tied to vdd. The router lays g and q first and on their shortest paths, to keep the wire capacitance that lowers the boost small. The extraction of the sign-off run of commit b05b6d0 has 8.9 fF on g and 16.7 fF on q, 10.6 fF of it to p, which acts with CB. The transistors are wired on li, metal 1 and metal 2, and each port is a label on metal in the top cell (vout on metal 4, the others on metal 2).

![Layout of track_hold for the 20 MS/s chip](doc/track_hold_20m_layout.png)

## Using it

You need a machine with the sky130A kit under `$PDK_ROOT`, and these tools on the PATH: ngspice 45, xschem, Magic, netgen, KLayout (with its Python module in `$PYTHON_EXE`), GNU make and patch, Python 3.11 with NumPy, Matplotlib and pytest, and the sign-off command `signoff`, which this project needs and does not ship.

Build every view from source and run sign-off on the block:

    make

Run the unit tests:

    make test

`make` sweeps the lookup tables, reads the chip and size files, writes the schematic netlist with xschem, generates the devices with Magic, places and wires them with KLayout, and runs `signoff run signoff/track_hold_20m.toml`. Only a last line of SIGNOFF PASS from `signoff` means that the block is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints, and `make` then still exits with 0. Until every row of `signoff/pending` is met, `make` ends in SIGNOFF OPEN, so the block is not signed off yet. Other targets build single steps: `make sizes` (sizes the gain cases into `build/sizing`, which sign-off holds against the committed `design/gain_cases.toml` and `doc/method_compare.rst`), `make design-sizes` (writes those two files again after a change of the cases or the tables), `make block-sizes` (sizes the block into `build/sizing/track_hold_20m`, which sign-off holds against `design/track_hold_20m.toml` and `doc/track_hold_20m_sizing.md`), `make design-block` (writes the wiring and pedestal views from the last sign-off, then those two files), `make check` (reads the chip and size files), `make netlist`, `make devices`, `make layout` and `make png`. `make sfdr-long` runs the SFDR bench with 512 held samples at every corner, and `make crossing` runs the stress, SFDR and settling benches at ff, 1.89 V and 125 C with high R and C alone. Neither runs in CI, though that corner is the configuration's fourth and `make` runs every bench there.

The short cases of the design review run on the schematic netlist at one corner. Write the netlist with `make netlist` first, then run for example `python3 -m emmfit.review benches/review/boost_spread.sp --corner ss,1.62,-40,high,high`. After a change of the size file, `python3 -m emmfit.netlist design/track_hold_20m.toml --resize-drawn` writes the new sizes into the drawn schematic.

A missing or garbled chip or size file, or a missing key, stops `make` with a message that names the file and the key. So does a size that the kit can't draw. Every finger width, length and capacitor side is held to the least and greatest value that Magic's device generators in the kit take for its model, and to the 5 nm manufacturing grid of the kit's DRC deck. `make check` also stops unless the corners of the chip file equal those of the specification's table, `signoff/track_hold_20m.limits.toml`, in name, process, supply, temperature and the R and C corners.

Each step removes its output before it starts, so a failed step leaves no view of an earlier run for the next step to use. A failed `make netlist` leaves no netlist behind.

## Results

Every figure below comes from one `signoff run signoff/track_hold_20m.toml` of commit 8c79c23, run by `.ci/run` on a clean clone, on the netlist that Magic extracted from the layout with wire resistance and capacitance. ff_hot_high_rc is ff at 1.89 V and 125 C with high R and C, which the configuration adds to the specification's three corners. The pedestal at each corner is without mismatch. At tt the locked pedestal row also runs 20 mismatch samples. Every bench leaves vout unloaded. A load of 100 fF on vout fails the SFDR row at ss, 1.62 V and 125 C. `doc/benches.rst` describes each bench and its second calculation.

| Figure | tt | ss_cold_low | ff_hot_high | ff_hot_high_rc | Limit |
|---|---|---|---|---|---|
| sfdr_db, 64 held samples at 9.6875 MHz | 67.85 | 64.03 | 66.43 | 66.21 | at least 60 |
| settling_ns, full-scale step to 0.1 percent | 7.02 | 9.16 | 6.24 | 7.58 | at most 20 |
| pedestal_mv, worst of 0.3, 0.9 and 1.5 V, at the end of the hold edge | 1.548 | 1.640 | 1.928 | 2.075 | at most 3 |
| avg_current_ua, from vdd over the SFDR run | 4.91 | 4.50 | 5.43 | 5.77 | at most 100 |
| max_pair_v, any terminal pair of any device | 1.938 | 1.880 | 1.965 | 1.965 | at most 1.95 |
| droop_mv, over 25 ns from the end of the hold edge | 0.415 | 0.375 | 0.465 | 0.373 | at most 0.5 |
| ron_error_pct, predicted against simulated on-resistance of MS alone | 11.49 | 11.30 | 13.19 | 9.32 | at most 10 |
| max_forward_v, any junction (stretch row) | 0.710 | 0.596 | 0.663 | 0.680 | at most 0.3 |
| settling_ns with MS at one 0.42 um finger (fault undersized_switch) | 23.4 to 38.9 at the four corners | | | | |
| sfdr_db with CB halved (fault half_boost_cap) | 56.93 at ss_cold_low, 3 of 4 corners under 60 | | | | |

The pedestal over 20 mismatch samples at tt was 1.475 to 1.688 mV. The layout's bounding box is 870.8 um2 (stretch goal 1200 um2), with 190.9 fF of extracted wiring capacitance and 696 wire resistors. Both faults are caught. The largest spur is the second harmonic at every corner.

The pedestal and the droop are split at the end of the hold edge, which the benches find in vout 1.24 to 2.43 ns after the clock's falling edge. Every charge that the edge delivers, the well w and the cancellation pair included, counts in the pedestal, and the droop is what the held value does over the next 25 ns, almost all of it the input fed through while it moves by 1.2 V.

The terminal voltage is 15 mV over the rating at both ff corners of the configuration, where phi's edge kicks the gate of M4 above vdd at the start of track while phib's edge pulls the well w below ground. At ff, 1.89 V and -40 C it fails further over the rating, at M4 as g falls at the hold edge. It stays on `signoff/pending` with its attempts. The on-resistance row is taken between the drain and source of MS in the extracted netlist, so the 210.7 ohm of wire in series with MS is no part of it. Emmfit's estimate of the boosted VGS leaves out the keeper's charge, so its on-resistance of MS lies 9.3 to 13.2 percent above the simulated one, and the row stays on `signoff/pending` too. Port to port, with the wire on both sides, the error would be 6.4 to 9.1 percent.

The settling bench extrapolates the decay of the error where vout has not settled by the end of track. At ss_cold_low with the undersized switch of the first hand sizing, the extrapolated 33.66 ns agreed with 33.50 ns from a 125 ns track phase on the schematic netlist (`tests/test_settling_second_simulation.py`).

The predict bench gave these figures over the eleven gain cases, sized at all fifteen process and temperature corners, in the same run.

| Figure | tt | ss_cold_low | ff_hot_high | ff_hot_high_rc | Limit |
|---|---|---|---|---|---|
| gm_error_pct, predicted against simulated gm | 0.619 | 0.848 | 0.662 | 0.662 | at most 10 |
| ft_error_pct, predicted against simulated fT | 0.608 | 0.823 | 0.671 | 0.671 | at most 10 |

## What is open

`signoff/pending` lists every row of the specification that is not yet met or not yet measured, every fault not yet planted, and every part of the sizing tool that is not built yet, each with its reason. The design review and its tests are in `doc/design_review.rst`.

# Emmfit

Emmfit is a sizing tool for analog blocks on the SkyWater SKY130 process (sky130A). It sizes transistors from lookup tables swept in ngspice at every process and temperature corner. Gain stages are sized with fT as the design variable, and sampling switches by on-resistance against channel charge, each at its own worst corner. Its first block is a single-ended bootstrapped track-and-hold, which Emmfit carries from one chip to the next by resizing it, not by redrawing it.

This release holds the block for the 20 MS/s chip as a first hand sizing, with its schematic, layout and sign-off. The sizing tool itself is not built yet (see [What is open](#what-is-open)).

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

![Layout of track_hold for the 20 MS/s chip](doc/track_hold_20m_layout.png)

## Using it

You need a machine with the sky130A kit under `$PDK_ROOT`, and these tools on the PATH: ngspice 45, xschem, Magic, netgen, KLayout (with its Python module in `$PYTHON_EXE`), GNU make and patch, Python 3.11 with numpy, scipy, matplotlib and pytest, and the sign-off command `signoff`, which this project needs and does not ship.

Build every view from source and sign off the block:

    make

Run the unit tests:

    make test

`make` reads the chip and size files, writes the schematic netlist with xschem, generates the devices with Magic, places and wires them with KLayout, and runs `signoff run signoff/track_hold_20m.toml`. Only a last line of SIGNOFF PASS from `signoff` means that the block is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints. Other targets build single steps: `make netlist`, `make devices`, `make layout`, `make png`.

A missing or garbled chip or size file, or a missing key, stops `make` with a message that names the file and the key.

## Results

RESULTS

## What is open

`signoff/pending` lists every row of the specification that is not yet met or not yet measured, every fault not yet planted, and every part of the sizing tool that is not built yet, each with its reason. The design review and its tests are in `doc/design_review.rst`.

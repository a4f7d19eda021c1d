"""Terminal stress of the track-and-hold devices."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from emmfit.bench.waveform import MeasurementError, input_file, kept_points, repeated_note
from emmfit.extraction import (CELL, TERMINALS, TRANSISTORS, ExtractionError, base, logical_lines, positional,
                               read_extracted)
from emmfit.lut.raw import RawError, read_raw
from emmfit.ngspice import NgspiceError, run_batch

LIMIT_V = 1.95
WORST_PAIRS = 10
WORST_JUNCTIONS = 5
NGSPICE_TIMEOUT = 1200
SUPPLY = "vdd"
SUBSTRATE = "vss"
GROUND = ("0", "gnd")
PAIRS = ((0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3))


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple

    @property
    def polarity(self):
        return TRANSISTORS.get(self.model, 0)

    @property
    def is_transistor(self):
        return self.model in TRANSISTORS


@dataclass(frozen=True)
class Subcircuit:
    path: Path
    ports: tuple
    devices: tuple
    wiring: int
    sources: int


@dataclass(frozen=True)
class Stress:
    device: Device
    what: str
    value: float
    at: float
    above: float = 0.0


def read_subcircuit(path, cell=CELL):
    """Ports, devices and counts of wiring parasitics and sources of one .subckt."""
    try:
        extracted = read_extracted(path, cell)
    except ExtractionError as error:
        raise MeasurementError(str(error)) from None
    if not extracted.devices:
        raise MeasurementError(f"{path}: .subckt {cell} holds no transistor or capacitor")
    devices = tuple(Device(device.name, device.model, device.nodes) for device in extracted.devices)
    return Subcircuit(Path(path), extracted.ports, devices, len(extracted.resistors) + len(extracted.capacitors),
                      extracted.sources)


def read_instance(path, cell=CELL):
    """Instance name and testbench nets of the one instance of cell in a deck."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    found = []
    try:
        lines = logical_lines("\n".join(path.read_text(errors="replace").splitlines()[1:]), path)
    except ExtractionError as error:
        raise MeasurementError(str(error)) from None
    for _, line in lines:
        words = positional(line.split())
        if len(words) > 1 and words[0][0].upper() == "X" and words[-1].lower() == cell:
            found.append((words[0].lower(), tuple(word.lower() for word in words[1:-1])))
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} instances of {cell}, exactly one expected")
    return found[0]


def raw_name(path):
    """The file that the deck's write command names."""
    for _, line in logical_lines(Path(path).read_text(errors="replace"), path):
        words = line.split()
        if words[0].lower() == "write" and len(words) > 1:
            return words[1]
    raise MeasurementError(f"{path}: no write command, so the run leaves no raw file")


class Voltages:
    """Node voltages of the subcircuit's nets, looked up in the raw vectors."""

    def __init__(self, vectors, subcircuit, instance, testbench_nets, source="the raw file"):
        if len(testbench_nets) != len(subcircuit.ports):
            raise MeasurementError(f"{subcircuit.path}: {CELL} has {len(subcircuit.ports)} ports, "
                                   f"the instance {instance} {len(testbench_nets)} nets")
        self.source = source
        self.vectors = vectors
        self.instance = instance
        self.ports = {port.lower(): net for port, net in zip(subcircuit.ports, testbench_nets)}
        self.time = vectors["time"]

    def vector(self, net):
        # ngspice 45 writes the nodes inside the instance as v(xdut.net), all in lower case
        net = net.lower()
        if net in self.ports:
            outer = self.ports[net]
            return None if outer in GROUND else f"v({outer})"
        return f"v({self.instance}.{net})"

    def of(self, net, device=None):
        name = self.vector(net)
        if name is None:
            return np.zeros_like(self.time)
        if name not in self.vectors:
            owner = f"{device.name}: " if device else ""
            raise MeasurementError(f"{self.source}: {owner}net {net} has no vector {name}")
        values = self.vectors[name]
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{self.source}: vector {name} holds a value that is not finite")
        return values

    def port(self, name):
        if name not in self.ports:
            raise MeasurementError(f"{CELL} has no port {name}")
        return self.of(name)


def time_beyond(time, values, level):
    """Seconds for which values, linear between samples, lie above level."""
    before, after = values[:-1] - level, values[1:] - level
    span = np.diff(time)
    inside = (before > 0) & (after > 0)
    rising = (before <= 0) & (after > 0)
    falling = (before > 0) & (after <= 0)
    seconds = span[inside].sum()
    seconds += (span[rising] * after[rising] / (after[rising] - before[rising])).sum()
    seconds += (span[falling] * before[falling] / (before[falling] - after[falling])).sum()
    return float(seconds)


def pair_stress(time, first, second, limit=LIMIT_V):
    """Peak of |first - second|, its time, and the seconds spent above limit in either sign."""
    difference = first - second
    size = np.abs(difference)
    index = int(np.argmax(size))
    above = time_beyond(time, difference, limit) + time_beyond(time, -difference, limit)
    return float(size[index]), float(time[index]), above


def pair_waveform(voltages, device, first, second):
    return np.abs(voltages.of(device.nets[first], device) - voltages.of(device.nets[second], device))


def pairs(subcircuit, voltages, limit=LIMIT_V):
    """Every terminal pair of every transistor and the plates of every capacitor."""
    found = []
    for device in subcircuit.devices:
        named = [(first, second, f"{TERMINALS[first]}-{TERMINALS[second]}") for first, second in PAIRS]
        for first, second, what in named if device.is_transistor else [(0, 1, "c0-c1")]:
            found.append(Stress(device, what, *pair_stress(voltages.time, voltages.of(device.nets[first], device),
                                                           voltages.of(device.nets[second], device), limit)))
    return found


def forward(time, anode, cathode):
    bias = anode - cathode
    index = int(np.argmax(bias))
    return float(bias[index]), float(time[index])


def junctions(subcircuit, voltages):
    """Forward bias of every drain and source junction and of every well."""
    found, wells = [], set()
    supply, substrate = voltages.port(SUPPLY), voltages.port(SUBSTRATE)
    for device in subcircuit.devices:
        if not device.is_transistor:
            continue
        drain, _, source, bulk = (voltages.of(net, device) for net in device.nets)
        bulk_net = device.nets[3]
        for name, terminal in (("drain", drain), ("source", source)):
            anode, cathode = (bulk, terminal) if device.polarity > 0 else (terminal, bulk)
            found.append(Stress(device, f"{name} junction", *forward(voltages.time, anode, cathode)))

        # Judge each well once; the layout ties the deep n-wells under the isolated p-wells to vdd
        if bulk_net.lower() in wells:
            continue
        wells.add(bulk_net.lower())
        if device.polarity > 0 and base(bulk_net) != SUBSTRATE:
            found.append(Stress(device, f"p-well {bulk_net} to deep n-well", *forward(voltages.time, bulk, supply)))
        elif device.polarity < 0:
            found.append(Stress(device, f"n-well {bulk_net} to substrate", *forward(voltages.time, substrate, bulk)))
    return found


def matches(device, schematic):
    """Names of the schematic devices with the same model and the same net bases, drain and source either way."""
    bases = [base(net) for net in device.nets]
    names = []
    for candidate in schematic.devices:
        if candidate.model != device.model:
            continue
        other = [base(net) for net in candidate.nets]
        if device.is_transistor:
            same = bases[1] == other[1] and bases[3] == other[3] and sorted(bases[0::2]) == sorted(other[0::2])
        else:
            same = sorted(bases) == sorted(other)
        if same:
            name = candidate.name
            names.append(name[1:] if name[0] in "Xx" else name)
    return names


def schematic_names(subcircuit, schematic):
    if schematic is None:
        return {device.name: "no schematic" for device in subcircuit.devices}
    return {device.name: "/".join(matches(device, schematic)) or "no match" for device in subcircuit.devices}


def worst(rows, count):
    """The count greatest rows; the first in the netlist wins a tie."""
    return sorted(rows, key=lambda row: -row.value)[:count]


def count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def table(titles, cells):
    widths = [max(len(text) for text in column) for column in zip(titles, *cells)]
    return ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in [titles, *cells]]


def report(subcircuit, schematic, stresses, forwards, limit=LIMIT_V):
    names = schematic_names(subcircuit, schematic)
    transistors = sum(device.is_transistor for device in subcircuit.devices)
    lines = [f"{CELL} of {subcircuit.path}: {count(transistors, 'transistor')} and "
             f"{count(len(subcircuit.devices) - transistors, 'capacitor')} judged",
             f"{count(subcircuit.wiring, 'R or C line')} of wiring parasitics, not judged"]
    if subcircuit.sources:
        lines.append(f"{count(subcircuit.sources, 'ideal source')}, not devices and not judged")
    over = [row for row in stresses if row.value > limit]
    lines.append(f"{len(over)} of {len(stresses)} pairs exceed {limit:g} V; the worst {min(WORST_PAIRS, len(stresses))}:")
    lines += table(("device", "schematic", "pair", "peak V", "at ns", f"ps above {limit:g} V"),
                   [(row.device.name, names[row.device.name], row.what, f"{row.value:.4f}",
                     f"{row.at * 1e9:.3f}", f"{row.above * 1e12:.1f}") for row in worst(stresses, WORST_PAIRS)])
    lines.append(f"worst {min(WORST_JUNCTIONS, len(forwards))} of {len(forwards)} junctions by forward bias:")
    lines += table(("device", "schematic", "junction", "forward V", "at ns"),
                   [(row.device.name, names[row.device.name], row.what, f"{row.value:.4f}", f"{row.at * 1e9:.3f}")
                    for row in worst(forwards, WORST_JUNCTIONS)])
    return lines


def measure(raw, deck, subcircuit, schematic=None):
    """Log lines and the two figures from the raw file of a run of the deck."""
    instance, nets = read_instance(deck)
    try:
        vectors = read_raw(raw)
    except RawError as error:
        raise MeasurementError(str(error)) from None
    if "time" not in vectors:
        raise MeasurementError(f"{raw}: no time vector")

    # Keep one point at each time
    kept = kept_points(vectors["time"], raw)
    vectors = {name: values[kept.indices] for name, values in vectors.items()}
    time = vectors["time"]

    # Judge every pair and every junction over the whole run
    voltages = Voltages(vectors, subcircuit, instance, nets, raw)
    stresses = pairs(subcircuit, voltages)
    forwards = junctions(subcircuit, voltages)
    if not forwards:
        raise MeasurementError(f"{subcircuit.path}: no transistor, so no junction to judge")
    lines = [f"{raw}: {len(time)} points over {time[-1] * 1e9:.1f} ns, {len(vectors)} vectors"]
    if repeated_note(kept):
        lines.append(repeated_note(kept))
    lines += report(subcircuit, schematic, stresses, forwards)
    return lines, worst(stresses, 1)[0], worst(forwards, 1)[0]


def simulate(deck, header, netlist, folder):
    """Write the deck with the models and the netlist included, run it and return its raw file."""
    deck, folder = Path(deck), Path(folder)
    body = deck.read_text().splitlines()
    if not body:
        raise MeasurementError(f"{deck}: empty deck")
    raw = folder / raw_name(deck)
    raw.unlink(missing_ok=True)
    (folder / deck.name).write_text("\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:]]) + "\n")
    run_batch(folder, deck.name, NGSPICE_TIMEOUT, source=deck)
    return raw


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stress", description="Terminal voltages and junction bias of every device.")
    parser.add_argument("deck", help="stimulus deck that instantiates track_hold and writes a raw file")
    parser.add_argument("--schematic", help="schematic netlist, to name the extracted devices")
    parser.add_argument("--raw", help="judge this raw file of an earlier run in place of simulating")
    args = parser.parse_args(argv)
    try:
        # Read the deck and the netlists before the run
        deck = input_file(args.deck, "deck")
        netlist = input_file(setting("SIGNOFF_NETLIST"), "SIGNOFF_NETLIST")
        subcircuit = read_subcircuit(netlist)
        schematic = read_subcircuit(input_file(args.schematic, "--schematic")) if args.schematic else None
        read_instance(deck)

        # Simulate unless a raw file is given
        if args.raw:
            raw = Path(args.raw)
        else:
            header = input_file(setting("SIGNOFF_HEADER"), "SIGNOFF_HEADER")
            folder = Path(setting("SIGNOFF_DIR"))
            if not folder.is_dir():
                raise MeasurementError(f"{folder}: no such folder (SIGNOFF_DIR)")
            print(f"stress: simulating {args.deck} at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}", flush=True)
            raw = simulate(deck, header, netlist, folder)
        lines, pair, junction = measure(raw, deck, subcircuit, schematic)
    except (MeasurementError, NgspiceError, OSError) as error:
        print(f"stress: error: {error}", file=sys.stderr)
        return 2

    for line in lines:
        print(line)
    print(f"max_pair_v comes from {pair.device.name} {pair.what}, max_forward_v from {junction.device.name} {junction.what}")
    print(f"max_pair_v = {pair.value:.4f}")
    print(f"max_forward_v = {junction.value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""On-resistance of the sampling switch, predicted against ngspice."""

import math
import re
from dataclasses import dataclass, replace

from emmfit.bench.waveform import MeasurementError
from emmfit.ngspice import run_batch
from emmfit.extraction import coupling, effective_resistance, find_devices
from emmfit.sizing.switch import bootstrap, boost, on_resistance

DECK = "ron.sp"
NGSPICE_TIMEOUT = 600
TEST_CURRENT = 10e-6
LEVELS = ("low", "mid", "high")
SWITCH_MODEL = "sky130_fd_pr__nfet_01v8"
KINDS = ("ron", "port", "boost")
PRINTED = re.compile(r"^(ron|port|boost)_(low|mid|high)_(ohm|v)\s*=\s*(\S+)\s*$", re.MULTILINE)
PLAIN_NODE = re.compile(r"[a-z0-9_]+")
QUOTED_NODE = re.compile(r"[^\s\"'$\\`(),;=]+")


@dataclass(frozen=True)
class Wiring:
    """MS of the extracted block, its pieces on vin and vout, and the wire from each port to its piece."""
    device: object
    source: str
    drain: str
    source_ohm: float
    drain_ohm: float

    @property
    def total(self):
        return self.source_ohm + self.drain_ohm


@dataclass(frozen=True)
class Level:
    name: str
    vin: float
    predicted: float
    boost: float
    keeper: float
    terms: tuple = ()
    simulated: float = math.nan
    simulated_port: float = math.nan
    simulated_boost: float = math.nan

    @property
    def error_pct(self):
        return 100 * abs(self.predicted / self.simulated - 1)


def input_levels(chip):
    return dict(zip(LEVELS, (chip.input_low_v, chip.common_mode_v, chip.input_high_v)))


def timing(chip):
    """Hold first, then one track phase; the current steps into vout halfway through track."""
    period = 1 / chip.sample_rate_hz
    track = chip.duty_cycle * period
    hold = period - track
    return hold, track, hold + track / 2, hold + track - chip.edge_s


def outer_nodes(name):
    return {"vin": f"vin_{name}", "vout": f"vout_{name}", "clk": "clk", "vdd": "vdd", "vss": "vss"}


def node_voltage(name, node):
    """The voltage of a node of instance X{name} in ngspice's control language."""
    outer = outer_nodes(name)
    if node in outer:
        return f"v({outer[node]})"
    if PLAIN_NODE.fullmatch(node):
        return f"v(x{name}.{node})"

    # Quote a name that v() would read as an expression, such as one with brackets or a dash
    if QUOTED_NODE.fullmatch(node):
        return f'"x{name}.{node}"'
    raise MeasurementError(f"node {node!r} of the extracted block holds a character that ngspice's control "
                           f"language can't read in a vector name")


def deck(header, netlist, chip, vdd, wiring):
    hold, track, step, end = timing(chip)
    edge = chip.edge_s
    lines = ["* On-resistance of MS between its own pieces and port to port, and the boosted VGS, "
             "at the end of one track phase",
             f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0",
             f"Vclk clk 0 pulse(0 {vdd:g} {hold:g} {edge:g} {edge:g} {track - edge:g} {2 * (hold + track):g})"]
    for name, vin in input_levels(chip).items():
        lines += [f"V{name} vin_{name} 0 {vin:g}",
                  f"I{name} 0 vout_{name} pwl(0 0 {step:g} 0 {step + edge:g} {TEST_CURRENT:g})",
                  f"X{name} vin_{name} vout_{name} clk vdd vss track_hold"]
    lines += [".control", "set num_threads=1", f"tran {edge / 5:g} {end + edge / 2:g}"]
    for name in LEVELS:
        drain, source = node_voltage(name, wiring.drain), node_voltage(name, wiring.source)
        lines += [f"let ron_drop_{name} = {drain} - {source}",
                  f"let port_drop_{name} = v(vout_{name}) - v(vin_{name})",
                  f"let gate_{name} = v(x{name}.g) - v(vin_{name})"]
        for kind in ("ron", "port"):
            lines += [f"meas tran {kind}_before_{name} find {kind}_drop_{name} at={step - edge:g}",
                      f"meas tran {kind}_after_{name} find {kind}_drop_{name} at={end:g}",
                      f"let {kind}_{name}_ohm = ({kind}_after_{name} - {kind}_before_{name}) / {TEST_CURRENT:g}"]
        lines += [f"meas tran boost_{name}_v find gate_{name} at={end:g}",
                  f"print ron_{name}_ohm port_{name}_ohm boost_{name}_v"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_printed(text):
    """Simulated on-resistance of MS alone, port to port and boosted VGS of each level, every one present and positive."""
    found = {}
    for kind, name, _, number in PRINTED.findall(text):
        try:
            figure = float(number)
        except ValueError:
            raise MeasurementError(f"{kind}_{name} is {number!r}, not a number") from None
        if not math.isfinite(figure) or figure <= 0:
            raise MeasurementError(f"{kind}_{name} is {figure!r}, not a positive number")
        found[kind, name] = figure
    missing = [f"{kind}_{name}" for name in LEVELS for kind in KINDS if (kind, name) not in found]
    if missing:
        raise MeasurementError(f"ngspice printed no {', '.join(missing)}")
    return {name: tuple(found[kind, name] for kind in KINDS) for name in LEVELS}


def switch_wiring(extracted):
    """The sampling switch of the extracted block, its pieces on vin and vout, and the wire from each port to them."""
    found = [(device, "source", "drain")
             for device in find_devices(extracted, model=SWITCH_MODEL, gate="g", drain="vout", source="vin")]
    found += [(device, "drain", "source")
              for device in find_devices(extracted, model=SWITCH_MODEL, gate="g", drain="vin", source="vout")]
    if len(found) != 1:
        raise MeasurementError(f"{extracted.path}: {len(found)} devices from vin to vout gated by g, not one")

    # Name the piece on vout the drain, whichever terminal the extraction gave it
    device, on_vin, on_vout = found[0]
    source, drain = device.terminal(on_vin), device.terminal(on_vout)
    return Wiring(device, source, drain, effective_resistance(extracted, "vin", source),
                  effective_resistance(extracted, "vout", drain))


def predict(design, chip, corner, extracted, tables):
    """Emmfit's on-resistance of MS alone, with no wire, at each input level at the end of track."""
    nfet = tables["nfet_01v8"]
    switch = design.transistors.get("MS")
    if switch is None:
        raise MeasurementError(f"{design.path}: no device MS")
    if abs(switch.finger_width - nfet.finger_width) > 1e-9:
        raise MeasurementError(f"{design.path}: MS fingers of {switch.finger_width:g} um, the tables' are "
                               f"{nfet.finger_width:g} um")
    circuit = bootstrap(design, tables, {net: coupling(extracted, net) for net in ("g", "q", "n")}, corner.cap)
    hold, _, _, end = timing(chip)
    levels = []
    for name, vin in input_levels(chip).items():
        gate, keeper, terms = boost(circuit, corner.vdd, vin, end - hold)
        device = on_resistance(nfet, switch.length, gate - vin, 0.0, switch.fingers)
        shares = tuple((term.name, term.source, term.hold, term.at(gate)) for term in terms)
        levels.append(Level(name, vin, device, gate - vin, keeper, shares))
    return levels


def simulate(levels, wiring, header, netlist, chip, vdd, folder):
    (folder / DECK).write_text(deck(header, netlist, chip, vdd, wiring))
    printed = read_printed(run_batch(folder, DECK, NGSPICE_TIMEOUT))
    return [replace(level, simulated=printed[level.name][0], simulated_port=printed[level.name][1],
                    simulated_boost=printed[level.name][2]) for level in levels]


def report(levels, wiring):
    """One line a level, the wire apart, and the worst error of MS alone over the levels; the first level wins a tie."""
    if not levels:
        raise MeasurementError("no input level to compare")
    lines = [f"{'level':6} {'vin V':>6} {'VB pred':>8} {'VB sim':>8} {'n V':>6} {'Ron pred':>9} {'Ron sim':>9} "
             f"{'err %':>7} {'port sim':>9} {'wire sim':>9}"]
    for level in levels:
        lines.append(f"{level.name:6} {level.vin:6.3g} {level.boost:8.4f} {level.simulated_boost:8.4f} "
                     f"{level.keeper:6.3f} {level.predicted:9.1f} {level.simulated:9.1f} {level.error_pct:7.2f} "
                     f"{level.simulated_port:9.1f} {level.simulated_port - level.simulated:9.1f}")

    # Print the extracted wire in series apart, since it is no part of the row
    lines += ["wire in series with MS, from the extracted netlist and no part of ron_error_pct, ohm:",
              f"  {wiring.source_ohm:9.1f}  vin to the source piece {wiring.source}",
              f"  {wiring.drain_ohm:9.1f}  the drain piece {wiring.drain} to vout",
              f"  {wiring.total:9.1f}  in all"]
    lines += [f"port to port at the {level.name} level, for information: {level.simulated_port:.1f} ohm simulated, "
              f"{level.predicted + wiring.total:.1f} ohm predicted with the wire" for level in levels]

    # Pick the worst level
    worst = levels[0]
    for level in levels[1:]:
        if level.error_pct > worst.error_pct:
            worst = level
    lines.append(f"charge of g, q and n at the {worst.name} level, fC: hold, track, element (source of the number)")
    lines += [f"  {hold * 1e15:9.3f} {track * 1e15:9.3f}  {name} ({source})" for name, source, hold, track in worst.terms]
    lines += [f"ron_error_pct comes from the {worst.name} level, {worst.vin:g} V, MS alone between its own pieces",
              f"ron_error_pct = {worst.error_pct:.4f}"]
    return lines

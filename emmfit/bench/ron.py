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
PRINTED = re.compile(r"^(ron|boost)_(low|mid|high)_(ohm|v)\s*=\s*(\S+)\s*$", re.MULTILINE)


@dataclass(frozen=True)
class Level:
    name: str
    vin: float
    predicted: float
    device: float
    wiring: float
    boost: float
    keeper: float
    terms: tuple = ()
    simulated: float = math.nan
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


def deck(header, netlist, chip, vdd):
    hold, track, step, end = timing(chip)
    edge = chip.edge_s
    lines = ["* On-resistance of MS port to port and the boosted VGS at the end of one track phase",
             f".include {header}", f".include {netlist}",
             f"Vdd vdd 0 {vdd:g}", "Vss vss 0 0",
             f"Vclk clk 0 pulse(0 {vdd:g} {hold:g} {edge:g} {edge:g} {track - edge:g} {2 * (hold + track):g})"]
    for name, vin in input_levels(chip).items():
        lines += [f"V{name} vin_{name} 0 {vin:g}",
                  f"I{name} 0 vout_{name} pwl(0 0 {step:g} 0 {step + edge:g} {TEST_CURRENT:g})",
                  f"X{name} vin_{name} vout_{name} clk vdd vss track_hold"]
    lines += [".control", "set num_threads=1", f"tran {edge / 5:g} {end + edge / 2:g}"]
    for name in LEVELS:
        lines += [f"let drop_{name} = v(vout_{name}) - v(vin_{name})",
                  f"let gate_{name} = v(x{name}.g) - v(vin_{name})",
                  f"meas tran before_{name} find drop_{name} at={step - edge:g}",
                  f"meas tran after_{name} find drop_{name} at={end:g}",
                  f"meas tran boost_{name}_v find gate_{name} at={end:g}",
                  f"let ron_{name}_ohm = (after_{name} - before_{name}) / {TEST_CURRENT:g}",
                  f"print ron_{name}_ohm boost_{name}_v"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_printed(text):
    """Simulated on-resistance and boosted VGS of each level, every one present and positive."""
    found = {}
    for kind, name, _, number in PRINTED.findall(text):
        try:
            figure = float(number)
        except ValueError:
            raise MeasurementError(f"{kind}_{name} is {number!r}, not a number") from None
        if not math.isfinite(figure) or figure <= 0:
            raise MeasurementError(f"{kind}_{name} is {figure!r}, not a positive number")
        found[kind, name] = figure
    missing = [f"{kind}_{name}" for name in LEVELS for kind in ("ron", "boost") if (kind, name) not in found]
    if missing:
        raise MeasurementError(f"ngspice printed no {', '.join(missing)}")
    return {name: (found["ron", name], found["boost", name]) for name in LEVELS}


def switch_wiring(extracted):
    """The sampling switch of the extracted block and the wire resistance from vin and vout to its terminals."""
    found = find_devices(extracted, model=SWITCH_MODEL, gate="g", drain="vout", source="vin")
    if len(found) != 1:
        raise MeasurementError(f"{extracted.path}: {len(found)} devices from vin to vout gated by g, not one")
    device = found[0]
    return device, (effective_resistance(extracted, "vin", device.terminal("source"))
                    + effective_resistance(extracted, "vout", device.terminal("drain")))


def predict(design, chip, corner, extracted, tables):
    """Emmfit's on-resistance of MS port to port at each input level at the end of track."""
    nfet = tables["nfet_01v8"]
    switch = design.transistors.get("MS")
    if switch is None:
        raise MeasurementError(f"{design.path}: no device MS")
    if abs(switch.finger_width - nfet.finger_width) > 1e-9:
        raise MeasurementError(f"{design.path}: MS fingers of {switch.finger_width:g} um, the tables' are "
                               f"{nfet.finger_width:g} um")
    _, wiring = switch_wiring(extracted)
    circuit = bootstrap(design, tables, {net: coupling(extracted, net) for net in ("g", "q", "n")}, corner.cap)
    hold, _, _, end = timing(chip)
    levels = []
    for name, vin in input_levels(chip).items():
        gate, keeper, terms = boost(circuit, corner.vdd, vin, end - hold)
        device = on_resistance(nfet, switch.length, gate - vin, 0.0, switch.fingers)
        shares = tuple((term.name, term.source, term.hold, term.at(gate)) for term in terms)
        levels.append(Level(name, vin, device + wiring, device, wiring, gate - vin, keeper, shares))
    return levels


def simulate(levels, header, netlist, chip, vdd, folder):
    (folder / DECK).write_text(deck(header, netlist, chip, vdd))
    printed = read_printed(run_batch(folder, DECK, NGSPICE_TIMEOUT))
    return [replace(level, simulated=printed[level.name][0], simulated_boost=printed[level.name][1]) for level in levels]


def report(levels):
    """One line a level, and the worst error over the levels; the first level wins a tie."""
    if not levels:
        raise MeasurementError("no input level to compare")
    lines = [f"{'level':6} {'vin V':>6} {'VB pred':>8} {'VB sim':>8} {'n V':>6} {'device':>8} {'wiring':>8} "
             f"{'Ron pred':>9} {'Ron sim':>9} {'err %':>7}"]
    for level in levels:
        lines.append(f"{level.name:6} {level.vin:6.3g} {level.boost:8.4f} {level.simulated_boost:8.4f} "
                     f"{level.keeper:6.3f} {level.device:8.1f} {level.wiring:8.1f} {level.predicted:9.1f} "
                     f"{level.simulated:9.1f} {level.error_pct:7.2f}")
    worst = levels[0]
    for level in levels[1:]:
        if level.error_pct > worst.error_pct:
            worst = level
    lines.append(f"charge of g, q and n at the {worst.name} level, fC: hold, track, element (source of the number)")
    lines += [f"  {hold * 1e15:9.3f} {track * 1e15:9.3f}  {name} ({source})" for name, source, hold, track in worst.terms]
    lines += [f"ron_error_pct comes from the {worst.name} level, {worst.vin:g} V",
              f"ron_error_pct = {worst.error_pct:.4f}"]
    return lines

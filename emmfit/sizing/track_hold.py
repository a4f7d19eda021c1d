"""Switch sizing of the track-and-hold."""

import argparse
import hashlib
import math
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from emmfit.bench.pedestal import read_steps
from emmfit.bench.waveform import MeasurementError
from emmfit.design import Capacitor, Design, DesignError, Transistor, load_chip, load_design, read_corner
from emmfit.design import read_toml as design_toml
from emmfit.extraction import ExtractionError, coupling, read_extracted
from emmfit.kit import KitError
from emmfit.lut.current import checked_table
from emmfit.lut.sweep import Corner, SweepError, ngspice_version
from emmfit.lut.table import TableError
from emmfit.sizing.report import write_all
from emmfit.sizing.switch import SwitchError, bootstrap, boost, mim_capacitance, net_voltage, on_resistance

MODELS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")
WIRED = ("g", "q", "n", "vout", "phib")
BOOSTED = ("g", "q", "n")
LEVELS = 3
SETTLING_SHARE = 0.5
# The SFDR estimate holds the spread of Ron alone, and it lay 1 to 2 dB above the SFDR bench in the scratch runs
# of the new block, so it aims 5 dB above the row for the 3 dB that the row should keep
SFDR_MARGIN_DB = 5.0
BOOST_MARGIN_V = 0.1
FALL_LIMIT_S = 150e-12
CB_SIDES = tuple(round(6.0 + 0.5 * step, 1) for step in range(29))
CC_GRID = 0.05
CC_FALL_SIDE = 2.0
MS_FINGERS = range(1, 9)
M8_FINGERS = range(1, 9)
SWITCH_LENGTH = 0.15

# Nets of vout's wiring that do not move at the hold edge, and those that move before the gate falls, whose
# charge returns to the source through MS while it still conducts
STILL = ("vss", "vdd", "vin")
EARLY = ("clk", "phib")
FINGER = 2.0

# Devices whose size a term of this sizing does not set, with the reason written into the report
RULES = {
    "MB2": ("nfet_01v8", 2.0, 1, 0.15, "vss", "returns w to ground in hold; one finger as MS"),
    "M1": ("nfet_01v8", 2.0, 1, 0.15, "vss", "grounds p in hold from the delayed phase phibd; one finger as MS"),
    "M2": ("pfet_01v8", 2.0, 1, 0.2, "q", "charges q in hold; L = 0.2 um, long enough to return little charge from q "
           "to vdd while g lags q at the start of track, short enough to pull q to vdd as g falls at the hold edge"),
    "M4": ("pfet_01v8", 0.5, 1, 0.5, "q", "weak turn-on path, so that the gate rises no faster than vout follows "
           "after a full-scale step"),
    "M5": ("nfet_01v8", 0.5, 1, 0.15, "vss", "pulls x to p at the start of track; narrow, so that it dumps little "
           "charge onto p"),
    "M5B": ("nfet_01v8", 0.5, 1, 0.15, "w", "keeps x at p over the whole input range, with its gate on g"),
    "M6": ("pfet_01v8", 0.5, 1, 0.15, "vdd", "returns x to vdd in hold"),
    "M7": ("nfet_01v8_lvt", 2.0, 4, 0.15, "n", "four low-threshold fingers, so that g follows n down at the hold "
           "edge with the keeper on n"),
    "MK": ("pfet_01v8", 0.5, 1, 0.15, "vdd", "holds n at vdd in track"),
    "MT": ("nfet_01v8", 0.5, 2, 0.15, "vss", "takes back the charge that M8 leaves on n"),
    "MCN1": ("nfet_01v8", 0.75, 1, 0.15, "vss", "clock buffer, edges slow enough to keep its overshoot small"),
    "MCP1": ("pfet_01v8", 0.75, 2, 0.15, "vdd", "clock buffer"),
    "MCN2": ("nfet_01v8", 0.75, 1, 0.15, "vss", "clock buffer"),
    "MCP2": ("pfet_01v8", 0.75, 2, 0.15, "vdd", "clock buffer"),
    "MCN3": ("nfet_01v8", 0.5, 1, 0.15, "vss", "delayed phase phibd, which releases p after x has discharged"),
    "MCP3": ("pfet_01v8", 0.75, 1, 0.15, "vdd", "delayed phase phibd"),
    "MCN4": ("nfet_01v8", 0.5, 1, 0.15, "vss", "delayed phase phid for CC_FALL"),
    "MCP4": ("pfet_01v8", 0.75, 1, 0.15, "vdd", "delayed phase phid"),
}
ORDER = ("MS", "MB1", "MB2", "M1", "M2", "M3", "M4", "M5", "M5B", "M6", "M7", "M8", "MK", "MT",
         "MCN1", "MCP1", "MCN2", "MCP2", "MCN3", "MCP3", "MCN4", "MCP4")
WELLS = {"MS": "w", "MB1": "w", "M3": "w", "M8": "vss"}


SFDR_TERM = "SFDR from the spread of Ron"
SETTLING_TERM = "settling to 0.1 percent"


class TrackHoldError(Exception):
    """A sizing of the track-and-hold that can't be made or can't meet its terms."""


@dataclass(frozen=True)
class SizingCorner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str
    tables: dict
    hold: float


@dataclass(frozen=True)
class Estimate:
    """One figure of a term at one corner and input level."""
    term: str
    corner: str
    vin: float
    value: float
    unit: str
    limit: float
    kind: str

    @property
    def margin(self):
        return self.limit - self.value if self.kind == "max" else self.value - self.limit


def read_toml(path, missing=None):
    """A TOML file's data, read as the size and chip files are; a missing or garbled file is an error that names it."""
    path = Path(path)
    if not path.is_file():
        raise TrackHoldError(f"{path}: {missing or 'file not found'}")
    try:
        return design_toml(path)
    except DesignError as error:
        raise TrackHoldError(str(error)) from None
    except UnicodeDecodeError as error:
        raise TrackHoldError(f"{path}: not valid TOML ({error})") from None


def read_limits(path):
    """The specification's bounds that the terms size against."""
    path = Path(path)
    data = read_toml(path)
    specs = data.get("spec", [])
    if not isinstance(specs, list) or not all(isinstance(row, dict) for row in specs):
        raise TrackHoldError(f"{path}: spec is not a list of tables")
    rows = {}
    for row in specs:
        if not isinstance(row.get("name"), str):
            raise TrackHoldError(f"{path}: a spec row has no name")
        rows[row["name"]] = row
    wanted = {"sfdr": "min", "settling": "max", "pedestal": "max"}
    limits = {}
    for name, kind in wanted.items():
        value = rows.get(name, {}).get(kind)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise TrackHoldError(f"{path}: no positive {kind} for the row {name}")
        limits[name] = float(value)
    return limits


# Wiring view of the last extraction
def wiring_text(netlist):
    extracted = read_extracted(netlist)
    digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    lines = [f"# Generated by python3 -m emmfit.sizing.track_hold wiring {Path(netlist).as_posix()}, do not edit",
             "# Wire capacitance in fF from the boosted nets and vout to every other net, from an extraction of the block",
             f'netlist = "{Path(netlist).as_posix()}"', f'sha256 = "{digest}"']
    for net in WIRED:
        lines += ["", f"[{net}]"]
        for other, farads in sorted(coupling(extracted, net).items()):
            lines.append(f"{other} = {farads * 1e15:.4f}")
    return "\n".join(lines) + "\n"


def read_wiring(path):
    path = Path(path)
    data = read_toml(path, "wiring file not found; write it from an extraction with "
                           f"python3 -m emmfit.sizing.track_hold wiring NETLIST --out {path}")
    wiring = {}
    for net in WIRED:
        table = data.get(net)
        if not isinstance(table, dict):
            raise TrackHoldError(f"{path}: no table [{net}]")
        for other, value in table.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0 or not math.isfinite(value):
                raise TrackHoldError(f"{path}: {net}.{other} is {value!r}, not a capacitance in fF")
        wiring[net] = {other: value * 1e-15 for other, value in table.items()}
    source = data.get("netlist")
    if not isinstance(source, str):
        raise TrackHoldError(f"{path}: no netlist named")
    return wiring, source


# Pedestal view of the last sign-off
def pedestal_view_text(folder, design_path):
    """Hold steps of the pedestal bench at each corner without mismatch, with the pair they were run with."""
    folder = Path(folder)
    design = load_design(design_path)
    corners = sorted(entry.name for entry in folder.iterdir() if entry.is_dir() and "_sample_" not in entry.name) \
        if folder.is_dir() else []
    if not corners:
        raise TrackHoldError(f"{folder}: no pedestal runs")
    lines = [f"# Generated by python3 -m emmfit.sizing.track_hold pedestal {folder.as_posix()} --design "
             f"{Path(design_path).as_posix()}, do not edit",
             "# Hold steps in mV of the pedestal bench at each corner and input level, with the pair they were run with",
             f"cc_rise_length = {float(design.capacitors['CC_RISE'].length)!r}",
             f"cc_fall_length = {float(design.capacitors['CC_FALL'].length)!r}"]
    for corner in corners:
        log = folder / corner / "post.log"
        if not log.is_file():
            raise TrackHoldError(f"{log}: file not found")
        try:
            steps = read_steps(log.read_text(errors="replace"), log)
        except MeasurementError as error:
            raise TrackHoldError(str(error)) from None
        lines += ["", f"[{corner}]"] + [f'"{level:g}" = {step!r}' for level, step in sorted(steps.items())]
    return "\n".join(lines) + "\n"


def read_pedestal_view(path, corners, chip):
    """Measured hold steps in volts by corner and input level, and the CC_RISE length they were run with."""
    path = Path(path)
    data = read_toml(path)
    lengths = [data.get(key) for key in ("cc_rise_length", "cc_fall_length")]
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 for value in lengths):
        raise TrackHoldError(f"{path}: cc_rise_length and cc_fall_length must be positive numbers")
    if abs(lengths[1] - CC_FALL_SIDE) > 1e-9:
        raise TrackHoldError(f"{path}: measured with CC_FALL of {lengths[1]:g} um, not {CC_FALL_SIDE:g} um")
    measured = {}
    for corner in corners:
        table = data.get(corner.name)
        if not isinstance(table, dict):
            raise TrackHoldError(f"{path}: no table [{corner.name}]")
        steps = {}
        for vin in levels(chip):
            value = table.get(f"{vin:g}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TrackHoldError(f"{path}: {corner.name} has no hold step at {vin:g} V")
            steps[vin] = value * 1e-3
        measured[corner.name] = steps
    return measured, float(lengths[0])


def trimmed_length(measured, run_length, corners):
    """CC_RISE length on the grid that centres the measured hold steps, each moved by the change of the pair's
    charge at its corner, and the worst step that it leaves."""
    best = None
    length = CC_FALL_SIDE
    while length <= 6.0 + 1e-9:
        worst = 0.0
        for corner in corners:
            shift = (mim_capacitance(CC_FALL_SIDE, length, corner.cap)
                     - mim_capacitance(CC_FALL_SIDE, run_length, corner.cap)) * corner.vdd / corner.hold
            worst = max(worst, max(abs(step + shift) for step in measured[corner.name].values()))
        if best is None or worst < best[1] - 1e-12:
            best = (length, worst)
        length = round(length + CC_GRID, 2)
    return best


# Size file in the making
def transistor(name, model, finger_width, fingers, length, well):
    return Transistor(name, model, finger_width, fingers, length, well)


def mim_side(capacitance, level="nom"):
    """Smallest square side on a 0.1 um grid whose capacitor holds at least the capacitance at a level."""
    side = 2.0
    while mim_capacitance(side, side, level) < capacitance:
        side = round(side + 0.1, 1)
        if side > 30.0:
            raise TrackHoldError(f"no cap_mim_m3_1 of up to 30 um a side holds {capacitance * 1e12:g} pF")
    return side


def fingers_text(count):
    return f"{count} finger" if count == 1 else f"{count} fingers"


def draft(ms_fingers, cb_side, cc_length, m8_fingers, hold_side):
    transistors = {name: transistor(name, *entry[:5]) for name, entry in RULES.items()}
    for name in ("MS", "MB1", "M3"):
        transistors[name] = transistor(name, "nfet_01v8", FINGER, ms_fingers, SWITCH_LENGTH, "w")
    transistors["M8"] = transistor("M8", "nfet_01v8", FINGER, m8_fingers, SWITCH_LENGTH, "vss")
    capacitors = {"CH": Capacitor("CH", "cap_mim_m3_1", hold_side, hold_side),
                  "CB": Capacitor("CB", "cap_mim_m3_1", cb_side, cb_side),
                  "CC_RISE": Capacitor("CC_RISE", "cap_mim_m3_1", CC_FALL_SIDE, cc_length),
                  "CC_FALL": Capacitor("CC_FALL", "cap_mim_m3_1", CC_FALL_SIDE, CC_FALL_SIDE)}
    return Design(Path("design/track_hold_20m.toml"), "", "track_hold", {n: transistors[n] for n in ORDER}, capacitors)


# Terms at one corner
def levels(chip):
    step = (chip.input_high_v - chip.input_low_v) / (LEVELS - 1)
    return [round(chip.input_low_v + step * index, 6) for index in range(LEVELS)]


def track_time(chip):
    return chip.duty_cycle / chip.sample_rate_hz


def boosts(design, corner, wiring, chip):
    """VB at each input level, from the charge balance on g and q."""
    circuit = bootstrap(design, corner.tables, {net: wiring[net] for net in BOOSTED}, corner.cap)
    return {vin: boost(circuit, corner.vdd, vin, track_time(chip))[0] - vin for vin in levels(chip)}


def device_resistance(table, device, vgs):
    """On-resistance at VDS = 0 and VSB = 0 of a device of any finger width, from the table's finger."""
    return on_resistance(table, device.length, vgs, 0.0, 1) * table.finger_width / device.width


def switch_resistance(design, corner, vb):
    return device_resistance(corner.tables["nfet_01v8"], design.transistors["MS"], vb)


def gate_capacitance(design, corner, wiring, vb):
    """Capacitance that the discharge path pulls down: the gates on g, the drains of M7 and the wiring of g."""
    nfet, lvt = corner.tables["nfet_01v8"], corner.tables["nfet_01v8_lvt"]
    total = sum(wiring["g"].values())
    for name in ("MS", "MB1", "M3", "M5B"):
        device = design.transistors[name]
        total += device.width / nfet.finger_width * nfet.lookup("cgg", device.length, min(vb, 2.0), 0.0, 0.0)
    m7 = design.transistors["M7"]
    total += m7.width / lvt.finger_width * lvt.lookup("cdd", m7.length, 0.0, 1.0, 0.0)
    return total


# Gates that phib drives, with the table of each
PHIB_GATES = (("M8", "nfet_01v8"), ("MB2", "nfet_01v8"), ("MK", "pfet_01v8"), ("MCN2", "nfet_01v8"),
              ("MCP2", "pfet_01v8"))


def phib_time_constant(design, corner, wiring):
    """Time constant of phib's rise: the pull-up of the first inverter against the gates on phib and its wiring."""
    load = sum(wiring["phib"].values())
    for name, model in PHIB_GATES:
        table, device = corner.tables[model], design.transistors[name]
        load += device.width / table.finger_width * table.lookup("cgg", device.length, corner.vdd / 2, corner.vdd / 2, 0.0)
    return device_resistance(corner.tables["pfet_01v8"], design.transistors["MCP1"], corner.vdd) * load


def keeper_node_capacitance(design, corner, wiring):
    """Capacitance of n: its wiring, the sources of M7, the drains of M8 and MK and the channel of MT."""
    lvt, nfet, pfet = corner.tables["nfet_01v8_lvt"], corner.tables["nfet_01v8"], corner.tables["pfet_01v8"]
    total = sum(farads for net, farads in wiring["n"].items() if net != "g")
    for device, table in ((design.transistors["M7"], lvt), (design.transistors["M8"], nfet),
                          (design.transistors["MK"], pfet)):
        total += device.width / table.finger_width * table.lookup("cdd", device.length, 0.0, 1.0, 0.0)
    take_back = design.transistors["MT"]
    total += take_back.width / nfet.finger_width * nfet.lookup("cgg", take_back.length, corner.vdd / 2, 0.0, 0.0)
    return total


def fall_time(design, corner, wiring, vin, vb, edge):
    """Time from the clock's falling edge until g passes vin: the rest of the clock's edge, phib's rise through one
    time constant, M8 pulling n from vdd to where M7 conducts, then g's discharge from vin + VB to vin through M7
    and M8 in series."""
    lvt, nfet = corner.tables["nfet_01v8_lvt"], corner.tables["nfet_01v8"]
    m7, m8 = design.transistors["M7"], design.transistors["M8"]
    discharge8 = device_resistance(nfet, m8, corner.vdd)
    resistance = device_resistance(lvt, m7, corner.vdd) + discharge8
    threshold = lvt.lookup("vth", m7.length, 0.5, 0.05, 0.0)
    handover = discharge8 * keeper_node_capacitance(design, corner, wiring) * math.log(corner.vdd / (corner.vdd - threshold))
    discharge = resistance * gate_capacitance(design, corner, wiring, vb) * math.log((vin + vb) / vin)
    return edge / 2 + phib_time_constant(design, corner, wiring), handover + discharge


def hold_edge_move(net, corner, vin, vb):
    """Change of a net's voltage from track to hold, for a DC input."""
    if net in ("g", "q"):
        return (0.0 if net == "g" else corner.vdd) - (vin + vb)
    if net == "n":
        return -corner.vdd
    if net == "x":
        return corner.vdd - vin
    return net_voltage(net, "hold", corner.vdd, vin) - net_voltage(net, "track", corner.vdd, vin)


def pedestal(design, corner, vin, vb, wiring):
    """Hold step in volts: half the channel charge, the overlap over the gate's fall, the well's charge through
    the drain junction and the wiring of vout to every net that moves at the hold edge, against the net charge of
    the cancellation pair."""
    nfet = corner.tables["nfet_01v8"]
    switch = design.transistors["MS"]
    scale = switch.width / nfet.finger_width
    channel = scale * (nfet.lookup("qg", switch.length, min(vb, 2.0), 0.0, 0.0) - nfet.lookup("qg", switch.length, 0.0, 0.0, 0.0))
    overlap = scale * nfet.lookup("cgd", switch.length, 0.0, 0.0, 0.0) * (vin + vb)
    junction = 0.5 * scale * sum(nfet.lookup("cdd", switch.length, 0.0, bias, 0.0) - nfet.lookup("cgd", switch.length, 0.0, bias, 0.0)
                                 for bias in (0.0, vin)) * vin
    rise, fall = design.capacitors["CC_RISE"], design.capacitors["CC_FALL"]
    cancel = (mim_capacitance(rise.width, rise.length, corner.cap) - mim_capacitance(fall.width, fall.length, corner.cap)) * corner.vdd
    wires = sum(farads * hold_edge_move(net, corner, vin, vb) for net, farads in wiring["vout"].items()
                if net not in STILL + EARLY)
    return (cancel + wires - 0.5 * channel - overlap - junction) / corner.hold


def turn_on_delay(design, corner, wiring, vb):
    """Delay from the clock edge until g is up: M4 charging the gate node, after the two inverters."""
    pfet, nfet = corner.tables["pfet_01v8"], corner.tables["nfet_01v8"]
    m4 = design.transistors["M4"]
    gate = gate_capacitance(design, corner, wiring, vb)
    connect = device_resistance(pfet, design.transistors["M4"], min(corner.vdd, 2.0))
    inverter = device_resistance(nfet, design.transistors["MCN1"], min(corner.vdd, 2.0))
    load = 10e-15
    return math.log(2) * (connect * gate + 2 * inverter * load)


def sampling_spread_limit(limits, omega):
    """Spread of the sampling instant over the input range whose second harmonic, omega times the spread over 4,
    stays at the SFDR target."""
    return 4 * 10 ** (-(limits["sfdr"] + SFDR_MARGIN_DB) / 20) / omega


def estimates(design, corner, wiring, chip, limits):
    """Every term at one corner: SFDR from the spread of Ron, settling, pedestal, the gate's fall and the boost."""
    vbs = boosts(design, corner, wiring, chip)
    ron = {vin: switch_resistance(design, corner, vb) for vin, vb in vbs.items()}
    omega = 2 * math.pi * chip.sample_rate_hz * 31 / 64
    spread = max(ron.values()) - min(ron.values())
    hd2 = omega * corner.hold * spread / 4
    worst_ron = max(ron, key=ron.get)
    found = [Estimate(SFDR_TERM, corner.name, worst_ron,
                      -20 * math.log10(hd2) if hd2 > 0 else math.inf, "dB", limits["sfdr"] + SFDR_MARGIN_DB, "min")]
    switch = design.transistors["MS"]
    nfet = corner.tables["nfet_01v8"]
    out = switch.width / nfet.finger_width * nfet.lookup("cdd", switch.length, 0.0, 0.0, 0.0)
    tau = (chip.source_ohm + ron[worst_ron]) * (corner.hold + out)
    settle = math.log(1000) * tau + turn_on_delay(design, corner, wiring, vbs[worst_ron])
    found.append(Estimate(SETTLING_TERM, corner.name, worst_ron, settle * 1e9, "ns",
                          SETTLING_SHARE * limits["settling"], "max"))
    steps = {vin: pedestal(design, corner, vin, vb, wiring) for vin, vb in vbs.items()}
    top = max(steps, key=lambda vin: abs(steps[vin]))
    found.append(Estimate("pedestal", corner.name, top, steps[top] * 1e3, "mV", limits["pedestal"], "max"))
    found[-1] = replace(found[-1], value=abs(found[-1].value))
    timings = {vin: fall_time(design, corner, wiring, vin, vb, chip.edge_s) for vin, vb in vbs.items()}
    falls = {vin: fall for vin, (_, fall) in timings.items()}
    instants = {vin: delay + fall for vin, (delay, fall) in timings.items()}
    slow = max(falls, key=falls.get)
    found.append(Estimate("fall of the gate", corner.name, slow, falls[slow] * 1e12, "ps", FALL_LIMIT_S * 1e12, "max"))
    late = max(instants, key=instants.get)
    found.append(Estimate("spread of the sampling instant", corner.name, late,
                          (max(instants.values()) - min(instants.values())) * 1e12, "ps",
                          sampling_spread_limit(limits, omega) * 1e12, "max"))
    high = max(vbs, key=vbs.get)
    found.append(Estimate("boosted VGS", corner.name, high, vbs[high], "V", chip.supply.rating_v - BOOST_MARGIN_V, "max"))
    return found, vbs, ron, steps


def all_estimates(design, corners, wiring, chip, limits):
    return [estimate for corner in corners for estimate in estimates(design, corner, wiring, chip, limits)[0]]


def worst_of(found, term):
    """The estimate of a term with the least margin; the first wins a tie."""
    chosen = [estimate for estimate in found if estimate.term == term]
    if not chosen:
        raise TrackHoldError(f"no estimate of {term}")
    worst = chosen[0]
    for estimate in chosen[1:]:
        if estimate.margin < worst.margin:
            worst = estimate
    return worst


def cancellation_length(design, corners, wiring, chip):
    """CC_RISE length that centres the pedestal estimates of every corner and level, as the trim centres measured
    steps, starting from a pair of equal capacitors."""
    zero = draft_with(design, cc_length=CC_FALL_SIDE)
    estimated = {}
    for corner in corners:
        vbs = boosts(zero, corner, wiring, chip)
        estimated[corner.name] = {vin: pedestal(zero, corner, vin, vb, wiring) for vin, vb in vbs.items()}
    return trimmed_length(estimated, CC_FALL_SIDE, corners)[0]


def draft_with(design, **changes):
    sizes = {"ms_fingers": design.transistors["MS"].fingers, "cb_side": design.capacitors["CB"].width,
             "cc_length": design.capacitors["CC_RISE"].length, "m8_fingers": design.transistors["M8"].fingers,
             "hold_side": design.capacitors["CH"].width}
    sizes.update(changes)
    return draft(**sizes)


def size_block(chip, limits, corners, wiring, measured=None):
    """Sizes from the terms: MS by settling, CB by SFDR, CC_RISE by the pedestal and M8 by the gate's fall."""
    hold_side = mim_side(chip.hold_capacitance_f)
    design = draft(1, CB_SIDES[0], CC_FALL_SIDE, 1, hold_side)
    log = []

    # MS and CB: fewest fingers, then the smallest CB, whose SFDR and settling estimates keep their margins at
    # every corner, with VB below its bound
    chosen = None
    for fingers in MS_FINGERS:
        for side in CB_SIDES:
            design = draft_with(design, ms_fingers=fingers, cb_side=side)
            found = all_estimates(design, corners, wiring, chip, limits)
            sfdr, settle = worst_of(found, SFDR_TERM), worst_of(found, SETTLING_TERM)
            vb = worst_of(found, "boosted VGS")
            if vb.margin < 0:
                break
            if sfdr.margin >= 0 and settle.margin >= 0:
                chosen = fingers, side, sfdr, settle
                break
        if chosen:
            break
    if chosen is None:
        raise TrackHoldError(f"no MS of up to {MS_FINGERS[-1]} fingers and CB of up to {CB_SIDES[-1]:g} um meets "
                             f"the SFDR and settling estimates below the bound on VB (last tried: {sfdr.value:.1f} dB "
                             f"at {sfdr.corner}, {settle.value:.2f} ns at {settle.corner}, VB {vb.value:.3f} V at "
                             f"{vb.corner})")
    fingers, side, sfdr, settle = chosen
    log.append(f"MS: {fingers_text(fingers)} of {FINGER:g} um, the fewest that settle within "
               f"{SETTLING_SHARE * limits['settling']:g} ns ({settle.value:.2f} ns at {settle.corner})")
    log.append(f"CB: {side:g} x {side:g} um, the smallest on a 0.5 um grid whose SFDR estimate reaches "
               f"{sfdr.limit:g} dB at every corner ({sfdr.value:.1f} dB at {sfdr.corner})")

    # CC pair: CC_FALL at the generator's least side, CC_RISE longer by the net charge, from the estimates or,
    # once a layout has been signed off, from its pedestal bench
    length = cancellation_length(design, corners, wiring, chip)
    log.append(f"CC_RISE: {CC_FALL_SIDE:g} x {length:g} um against CC_FALL of {CC_FALL_SIDE:g} x {CC_FALL_SIDE:g} um "
               f"centres the pedestal estimates of every corner and level on zero")
    if measured is not None:
        steps, run_length = measured
        length, worst = trimmed_length(steps, run_length, corners)
        log.append(f"CC_RISE: {CC_FALL_SIDE:g} x {length:g} um taken, which centres the hold steps of the last pedestal "
                   f"bench, run with {run_length:g} um, and leaves {worst * 1e3:.2f} mV at worst")
    design = draft_with(design, cc_length=length)

    # M8: fewest fingers whose fall of g stays below the limit at every corner
    for fingers in M8_FINGERS:
        design = draft_with(design, m8_fingers=fingers)
        fall = worst_of(all_estimates(design, corners, wiring, chip, limits), "fall of the gate")
        if fall.margin >= 0:
            break
    else:
        raise TrackHoldError(f"the gate's fall misses {FALL_LIMIT_S * 1e12:g} ps with {M8_FINGERS[-1]} fingers of M8")
    log.append(f"M8: {fingers_text(fingers)}, the fewest whose fall of g stays within {FALL_LIMIT_S * 1e12:g} ps "
               f"({fall.value:.0f} ps at {fall.corner}, {fall.vin:g} V)")
    return design, all_estimates(design, corners, wiring, chip, limits), log


# Outputs
def design_text(chip, design, command):
    lines = [f"# Generated by {command}, do not edit", f'chip = "{chip.name}"', f'block = "{chip.block}"']
    for name, device in design.transistors.items():
        lines += ["", f"[device.{name}]", f'model = "{device.model}"',
                  f"finger_width = {float(device.finger_width)!r}", f"fingers = {device.fingers}",
                  f"length = {float(device.length)!r}", f'well = "{device.well}"']
    for name, capacitor in design.capacitors.items():
        lines += ["", f"[capacitor.{name}]", f'model = "{capacitor.model}"', f"width = {float(capacitor.width)!r}",
                  f"length = {float(capacitor.length)!r}"]
    return "\n".join(lines) + "\n"


def report_text(chip, found, log, command, wiring_path, source):
    lines = [f"<!-- Generated by {command}, do not edit -->", "", f"# Sizing of {chip.block} for {chip.name}", "",
             f"The terms take the wire capacitance of g, q and n from {wiring_path}, written from {source}, "
             "and every device figure from the tables of its model at each corner.", "", "## Sizes", ""]
    lines += [f"- {entry}" for entry in log]
    lines += ["", "The other devices are set by rule.", "", "| Device | Size | Reason |", "|---|---|---|"]
    for name, (model, width, count, length, _, reason) in RULES.items():
        lines.append(f"| {name} | {model}, {fingers_text(count)} of {width:g} x {length:g} um | {reason} |")
    lines += ["", "## Estimates", "", "| Term | Corner | vin V | Estimate | Limit | Margin |", "|---|---|---|---|---|---|"]
    for estimate in found:
        sense = "at least" if estimate.kind == "min" else "at most"
        lines.append(f"| {estimate.term} | {estimate.corner} | {estimate.vin:g} | {estimate.value:.3f} {estimate.unit} "
                     f"| {sense} {estimate.limit:g} | {estimate.margin:+.3f} |")
    lines += ["", f"The SFDR limit carries {SFDR_MARGIN_DB:g} dB of margin over the specification's row, settling keeps half of its row, "
              "and VB keeps 0.1 V below the rating. Each worst is the estimate with the least margin over the corners "
              "and the input levels."]
    return "\n".join(lines) + "\n"


def configured_corners(chip, config):
    """The chip's corners and those that the sign-off configuration adds."""
    corners = list(chip.corners)
    if config is None:
        return corners
    path = Path(config)
    data = read_toml(path)
    names = {corner.name for corner in corners}
    entries = data.get("corner", [])
    if not isinstance(entries, list):
        raise TrackHoldError(f"{path}: corner: can't read it, not a list of tables")
    for index, entry in enumerate(entries):
        where = f"{path}: corner {index + 1}"
        if not isinstance(entry, dict):
            raise TrackHoldError(f"{where}: can't read it, not a table")
        try:
            corner = read_corner(entry, path, f"corner[{index}].")
        except DesignError as error:
            raise TrackHoldError(f"{where}: can't read it ({error})") from None
        if corner.name not in names:
            corners.append(corner)
            names.add(corner.name)
    return corners


def sizing_corners(chip, tables_root, version, config=None):
    corners = []
    for entry in configured_corners(chip, config):
        tables = {model: checked_table(tables_root, model, Corner(entry.process, entry.temp), version) for model in MODELS}
        hold_side = mim_side(chip.hold_capacitance_f)
        corners.append(SizingCorner(entry.name, entry.process, entry.vdd, entry.temp, entry.cap, tables,
                                    mim_capacitance(hold_side, hold_side, entry.cap)))
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="emmfit size", description="Size the track-and-hold from its switch terms.")
    parser.add_argument("chip", help="chip file, such as chips/track_hold_20m.toml")
    parser.add_argument("--limits", help="the specification's limits (default signoff/CHIP.limits.toml)")
    parser.add_argument("--wiring", help="wiring of g, q, n, vout and phib (default design/CHIP_wiring.toml)")
    parser.add_argument("--config", help="sign-off configuration whose added corners the terms hold too "
                                         "(default signoff/CHIP.toml, where it exists)")
    parser.add_argument("--out", help="size file (default design/CHIP.toml)")
    parser.add_argument("--report", help="sizing report (default doc/CHIP_sizing.md)")
    parser.add_argument("--pedestal", help="hold steps of the last pedestal bench, to trim CC_RISE "
                                           "(default design/CHIP_pedestal.toml, where it exists)")
    parser.add_argument("--tables", default=None, help="table folder (default $EMMFIT_LUT or build/lut)")
    args = parser.parse_args(argv)
    try:
        chip = load_chip(args.chip)
        limits_path = Path(args.limits or f"signoff/{chip.name}.limits.toml")
        wiring_path = Path(args.wiring or f"design/{chip.name}_wiring.toml")
        out = Path(args.out or f"design/{chip.name}.toml")
        report = Path(args.report or f"doc/{chip.name}_sizing.md")
        config = args.config or (f"signoff/{chip.name}.toml" if Path(f"signoff/{chip.name}.toml").is_file() else None)
        pedestal_path = args.pedestal or (f"design/{chip.name}_pedestal.toml"
                                          if Path(f"design/{chip.name}_pedestal.toml").is_file() else None)
        inputs = [Path(args.chip), limits_path, wiring_path] + [Path(entry) for entry in (config, pedestal_path) if entry]
        for path in (out, report):
            if path.resolve() in [entry.resolve() for entry in inputs]:
                raise TrackHoldError(f"{path} is an input of the sizing; name another file")
            if path.is_dir():
                raise TrackHoldError(f"{path} is a folder; name a file")
        limits = read_limits(limits_path)
        wiring, source = read_wiring(wiring_path)
        tables_root = args.tables or os.environ.get("EMMFIT_LUT", "build/lut")
        corners = sizing_corners(chip, tables_root, ngspice_version(), config)
        measured = read_pedestal_view(pedestal_path, corners, chip) if pedestal_path else None
        design, found, log = size_block(chip, limits, corners, wiring, measured)
    except (DesignError, TrackHoldError, SwitchError, KitError, SweepError, TableError, ExtractionError) as error:
        print(f"emmfit size: {error}", file=sys.stderr)
        return 1
    command = f"python3 -m emmfit size {Path(args.chip).as_posix()}"
    for line in log:
        print(line, flush=True)
    for term in dict.fromkeys(estimate.term for estimate in found):
        worst = worst_of(found, term)
        print(f"{term}: {worst.value:.3f} {worst.unit} at {worst.corner}, {worst.vin:g} V, margin {worst.margin:+.3f}")
    return write_all([(out, design_text(chip, design, command)),
                      (report, report_text(chip, found, log, command, wiring_path.as_posix(), source))])


def wiring_main(argv):
    parser = argparse.ArgumentParser(prog="track_hold wiring", description="Write the wiring view of an extraction.")
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = wiring_text(args.netlist)
    except (ExtractionError, OSError) as error:
        print(f"track_hold wiring: {error}", file=sys.stderr)
        return 1
    try:
        Path(args.out).write_text(text)
    except OSError as error:
        print(f"track_hold wiring: can't write {args.out} ({error.strerror or error})", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


def pedestal_main(argv):
    parser = argparse.ArgumentParser(prog="track_hold pedestal", description="Write the pedestal view of a sign-off.")
    parser.add_argument("folder", help="the pedestal bench's folder of a sign-off run")
    parser.add_argument("--design", required=True, help="the size file that the run was built from")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = pedestal_view_text(args.folder, args.design)
        Path(args.out).write_text(text)
    except (TrackHoldError, DesignError, KitError, OSError) as error:
        print(f"track_hold pedestal: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments[:1] == ["wiring"]:
        sys.exit(wiring_main(arguments[1:]))
    if arguments[:1] == ["pedestal"]:
        sys.exit(pedestal_main(arguments[1:]))
    sys.exit(main(arguments))

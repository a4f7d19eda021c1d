"""Size and chip files."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from emmfit.corners import LEVELS, PROCESSES
from emmfit.kit import KitError, device_limits, manufacturing_grid, on_grid

TRANSISTOR_MODELS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")
CAPACITOR_MODELS = ("cap_mim_m3_1",)
TRANSISTOR_KEYS = ("model", "finger_width", "fingers", "length", "well")
CAPACITOR_KEYS = ("model", "width", "length")
KITS = ("sky130A",)
CHIP_KEYS = {
    "": ("chip", "block", "kit", "clock", "input", "hold", "supply", "corner"),
    "clock.": ("sample_rate_hz", "duty_cycle", "edge_s"),
    "input.": ("low_v", "high_v", "common_mode_v", "amplitude_vpp", "source_ohm"),
    "hold.": ("capacitance_f",),
    "supply.": ("low_v", "nominal_v", "high_v", "rating_v"),
    "corner.": ("name", "process", "vdd", "temp", "res", "cap"),
}
CORNER_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


class DesignError(Exception):
    """A size or chip file that can't be used, with the file and key named."""


@dataclass(frozen=True)
class Transistor:
    name: str
    model: str
    finger_width: float
    fingers: int
    length: float
    well: str

    @property
    def width(self):
        return self.finger_width * self.fingers


@dataclass(frozen=True)
class Capacitor:
    name: str
    model: str
    width: float
    length: float


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass(frozen=True)
class Supply:
    low_v: float
    nominal_v: float
    high_v: float
    rating_v: float


@dataclass(frozen=True)
class Chip:
    path: Path
    name: str
    block: str
    kit: str
    sample_rate_hz: float
    duty_cycle: float
    edge_s: float
    input_low_v: float
    input_high_v: float
    common_mode_v: float
    amplitude_vpp: float
    source_ohm: float
    hold_capacitance_f: float
    supply: Supply
    corners: tuple


@dataclass(frozen=True)
class Design:
    path: Path
    chip: str
    block: str
    transistors: dict
    capacitors: dict


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path}: file not found")
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None


def require(table, key, path, where, kind):
    if key not in table:
        raise DesignError(f"{path}: missing key {where}{key}")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise DesignError(f"{path}: key {where}{key} must be a {kind.__name__}, not {value!r}")
    return value


def positive(value, path, key):
    if not value > 0:
        raise DesignError(f"{path}: key {key} must be positive, not {value!r}")
    return value


def device_entries(data, path, table, keys, models, kind):
    """Name, key prefix and entry of every device in one table, with keys and model checked."""
    for name, entry in require(data, table, path, "", dict).items():
        where = f"{table}.{name}."
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: key {table}.{name} must be a table")
        unknown = set(entry) - set(keys)
        if unknown:
            raise DesignError(f"{path}: unknown key {where}{sorted(unknown)[0]}")
        model = require(entry, "model", path, where, str)
        if model not in models:
            raise DesignError(f"{path}: key {where}model names no {kind} of the kit: {model!r}")
        yield name, where, entry


def size(entry, key, path, where, kind=float):
    return positive(require(entry, key, path, where, kind), path, where + key)


def drawable(model, sizes, path, where):
    """Stop on a width or length that the kit's generator can't draw or that lies off the grid."""
    limits = device_limits(model)
    grid = manufacturing_grid()
    for key, value, axis in sizes:
        least, greatest = limits[axis + "min"], limits.get(axis + "max")
        if value < least - 1e-9:
            raise DesignError(f"{path}: key {where}{key} is {value:g} um, below the least {least:g} um of {model} in the kit")
        if greatest is not None and value > greatest + 1e-9:
            raise DesignError(f"{path}: key {where}{key} is {value:g} um, above the greatest {greatest:g} um of {model} in the kit")
        if not on_grid(value, grid):
            raise DesignError(f"{path}: key {where}{key} is {value:g} um, off the kit's {grid:g} um manufacturing grid")


def load_design(path):
    path = Path(path)
    data = read_toml(path)
    chip = require(data, "chip", path, "", str)
    block = require(data, "block", path, "", str)

    # Transistors
    transistors = {}
    for name, where, entry in device_entries(data, path, "device", TRANSISTOR_KEYS, TRANSISTOR_MODELS, "device"):
        device = Transistor(
            name,
            entry["model"],
            size(entry, "finger_width", path, where),
            size(entry, "fingers", path, where, int),
            size(entry, "length", path, where),
            require(entry, "well", path, where, str),
        )
        drawable(device.model, (("finger_width", device.finger_width, "w"), ("length", device.length, "l")), path, where)
        transistors[name] = device

    # Capacitors
    capacitors = {}
    for name, where, entry in device_entries(data, path, "capacitor", CAPACITOR_KEYS, CAPACITOR_MODELS, "capacitor"):
        capacitor = Capacitor(name, entry["model"], size(entry, "width", path, where), size(entry, "length", path, where))
        drawable(capacitor.model, (("width", capacitor.width, "w"), ("length", capacitor.length, "l")), path, where)
        capacitors[name] = capacitor

    return Design(path, chip, block, transistors, capacitors)


def known_keys(table, path, where):
    unknown = sorted(set(table) - set(CHIP_KEYS[re.sub(r"\[\d+\]", "", where)]))
    if unknown:
        raise DesignError(f"{path}: unknown key {where}{unknown[0]}")


def between(value, low, high, path, key, what):
    if not low <= value <= high:
        raise DesignError(f"{path}: key {key} is {value:g}, outside {what} ({low:g} to {high:g})")
    return value


def read_corner(entry, path, where, supply=None):
    """One [[corner]] table; res and cap default to nom, as in the specification's table."""
    corner = Corner(
        require(entry, "name", path, where, str),
        require(entry, "process", path, where, str),
        positive(require(entry, "vdd", path, where, float), path, where + "vdd"),
        require(entry, "temp", path, where, float),
        require(entry, "res", path, where, str) if supply or "res" in entry else "nom",
        require(entry, "cap", path, where, str) if supply or "cap" in entry else "nom",
    )
    if not CORNER_NAME.match(corner.name):
        raise DesignError(f"{path}: key {where}name must be a letter followed by letters, digits or _, not {corner.name!r}")
    if corner.process not in PROCESSES:
        raise DesignError(f"{path}: key {where}process must be one of {', '.join(PROCESSES)}, not {corner.process!r}")
    for key in ("res", "cap"):
        if getattr(corner, key) not in LEVELS:
            raise DesignError(f"{path}: key {where}{key} must be one of {', '.join(LEVELS)}")
    if supply:
        between(corner.vdd, supply.low_v, supply.high_v, path, where + "vdd", "the supply range")
    return corner


def read_corners(data, path, supply=None):
    corners = []
    entries = require(data, "corner", path, "", list)
    if not entries:
        raise DesignError(f"{path}: key corner holds no corner")
    for index, entry in enumerate(entries):
        where = f"corner[{index}]."
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: key corner[{index}] must be a table")
        if supply:
            known_keys(entry, path, where)
        corner = read_corner(entry, path, where, supply)
        if any(other.name == corner.name for other in corners):
            raise DesignError(f"{path}: key {where}name {corner.name!r} is given twice")
        corners.append(corner)
    return tuple(corners)


def load_chip(path):
    path = Path(path)
    data = read_toml(path)
    known_keys(data, path, "")
    name = require(data, "chip", path, "", str)
    block = require(data, "block", path, "", str)
    kit = require(data, "kit", path, "", str)
    if kit not in KITS:
        raise DesignError(f"{path}: key kit names a kit that is not installed: {kit!r}")
    tables = {}
    for key in ("clock", "input", "hold", "supply"):
        tables[key] = require(data, key, path, "", dict)
        known_keys(tables[key], path, key + ".")

    def number(table, key):
        return require(tables[table], key, path, table + ".", float)

    # Supply
    supply = Supply(*(positive(number("supply", key), path, "supply." + key) for key in CHIP_KEYS["supply."]))
    for lower, upper in zip(CHIP_KEYS["supply."], CHIP_KEYS["supply."][1:]):
        if not getattr(supply, lower) < getattr(supply, upper):
            raise DesignError(f"{path}: key supply.{upper} must lie above supply.{lower}")

    # Clock
    sample_rate = positive(number("clock", "sample_rate_hz"), path, "clock.sample_rate_hz")
    duty_cycle = number("clock", "duty_cycle")
    if not 0 < duty_cycle < 1:
        raise DesignError(f"{path}: key clock.duty_cycle is {duty_cycle:g}, not between 0 and 1")
    edge = positive(number("clock", "edge_s"), path, "clock.edge_s")
    shorter_phase = min(duty_cycle, 1 - duty_cycle) / sample_rate
    if not edge < shorter_phase:
        raise DesignError(f"{path}: key clock.edge_s is {edge:g} s, not shorter than the shorter clock phase ({shorter_phase:g} s)")

    # Input
    low = number("input", "low_v")
    high = number("input", "high_v")
    if not 0 <= low < high:
        raise DesignError(f"{path}: key input.high_v must lie above input.low_v, and input.low_v at or above 0")
    between(high, low, supply.low_v, path, "input.high_v", "input.low_v to supply.low_v")
    common_mode = between(number("input", "common_mode_v"), low, high, path, "input.common_mode_v", "the input range")
    amplitude = positive(number("input", "amplitude_vpp"), path, "input.amplitude_vpp")
    if common_mode - amplitude / 2 < low - 1e-9 or common_mode + amplitude / 2 > high + 1e-9:
        raise DesignError(f"{path}: key input.amplitude_vpp of {amplitude:g} V around input.common_mode_v of "
                          f"{common_mode:g} V leaves the input range ({low:g} to {high:g} V)")
    source_ohm = positive(number("input", "source_ohm"), path, "input.source_ohm")
    capacitance = positive(number("hold", "capacitance_f"), path, "hold.capacitance_f")

    corners = read_corners(data, path, supply)
    return Chip(path, name, block, kit, sample_rate, duty_cycle, edge, low, high, common_mode, amplitude,
                source_ohm, capacitance, supply, corners)


def check_limits(chip, limits_path):
    """Stop unless the specification's table has exactly the chip file's corners."""
    limits_path = Path(limits_path)
    expected = f"{chip.name}.limits.toml"
    if limits_path.name != expected:
        raise DesignError(f"{limits_path}: the specification's table of chip {chip.name} is named {expected}")
    specified = {corner.name: corner for corner in read_corners(read_toml(limits_path), limits_path)}
    drawn = {corner.name: corner for corner in chip.corners}
    for index, corner in enumerate(chip.corners):
        if corner.name not in specified:
            raise DesignError(f"{chip.path}: key corner[{index}].name {corner.name!r} is no corner of {limits_path}")
        other = specified[corner.name]
        for key in ("process", "vdd", "temp", "res", "cap"):
            if getattr(corner, key) != getattr(other, key):
                raise DesignError(f"{chip.path}: key corner[{index}].{key} is {getattr(corner, key)!r}, "
                                  f"but {limits_path} gives {getattr(other, key)!r} for corner {corner.name}")
    extra = [name for name in specified if name not in drawn]
    if extra:
        raise DesignError(f"{chip.path}: key corner lacks {', '.join(extra)} of {limits_path}")


def tcl_list(design):
    """One line a device for Magic: name, model, finger width, length, fingers."""
    lines = []
    for device in design.transistors.values():
        lines.append(f"{device.name} sky130_fd_pr__{device.model} {device.finger_width:g} {device.length:g} {device.fingers}")
    for capacitor in design.capacitors.values():
        lines.append(f"{capacitor.name} sky130_fd_pr__{capacitor.model} {capacitor.width:g} {capacitor.length:g} 1")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="emmfit-design", description="Read a size file.")
    parser.add_argument("design")
    parser.add_argument("--chip", help="a chip file to read as well")
    parser.add_argument("--limits", help="the specification's table, whose corners the chip file must hold")
    parser.add_argument("--tcl", action="store_true", help="print the device list for layout/devices.tcl")
    args = parser.parse_args(argv)
    if bool(args.chip) != bool(args.limits):
        parser.error("--chip and --limits go together")
    try:
        if args.chip:
            chip = load_chip(args.chip)
            check_limits(chip, args.limits)
        design = load_design(args.design)
        if args.chip and chip.name != design.chip:
            raise DesignError(f"{args.design}: key chip is {design.chip!r} but {args.chip} is for {chip.name!r}")
    except (DesignError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.tcl:
        sys.stdout.write(tcl_list(design))
        return 0
    if args.chip:
        print(f"{args.chip}: corners {', '.join(corner.name for corner in chip.corners)}, as in {args.limits}")
    for device in design.transistors.values():
        print(f"{device.name:6} {device.model:14} {device.fingers} x {device.finger_width:g} / {device.length:g} um")
    for capacitor in design.capacitors.values():
        print(f"{capacitor.name:8} {capacitor.model:14} {capacitor.width:g} x {capacitor.length:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

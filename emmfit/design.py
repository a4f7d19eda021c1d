"""Size and chip files."""

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from emmfit.corners import LEVELS, PROCESSES

TRANSISTOR_MODELS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")
CAPACITOR_MODELS = ("cap_mim_m3_1",)
TRANSISTOR_KEYS = ("model", "finger_width", "fingers", "length", "well")
CAPACITOR_KEYS = ("model", "width", "length")
KITS = ("sky130A",)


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
class Chip:
    path: Path
    name: str
    block: str
    kit: str
    sample_rate_hz: float
    input_low_v: float
    input_high_v: float
    common_mode_v: float
    source_ohm: float
    hold_capacitance_f: float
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


def load_design(path):
    path = Path(path)
    data = read_toml(path)
    chip = require(data, "chip", path, "", str)
    block = require(data, "block", path, "", str)

    # Transistors
    transistors = {}
    for name, where, entry in device_entries(data, path, "device", TRANSISTOR_KEYS, TRANSISTOR_MODELS, "device"):
        transistors[name] = Transistor(
            name,
            entry["model"],
            size(entry, "finger_width", path, where),
            size(entry, "fingers", path, where, int),
            size(entry, "length", path, where),
            require(entry, "well", path, where, str),
        )

    # Capacitors
    capacitors = {}
    for name, where, entry in device_entries(data, path, "capacitor", CAPACITOR_KEYS, CAPACITOR_MODELS, "capacitor"):
        capacitors[name] = Capacitor(name, entry["model"], size(entry, "width", path, where), size(entry, "length", path, where))

    return Design(path, chip, block, transistors, capacitors)


def load_chip(path):
    path = Path(path)
    data = read_toml(path)
    name = require(data, "chip", path, "", str)
    block = require(data, "block", path, "", str)
    kit = require(data, "kit", path, "", str)
    if kit not in KITS:
        raise DesignError(f"{path}: key kit names a kit that is not installed: {kit!r}")
    clock = require(data, "clock", path, "", dict)
    source = require(data, "input", path, "", dict)
    hold = require(data, "hold", path, "", dict)
    sample_rate = positive(require(clock, "sample_rate_hz", path, "clock.", float), path, "clock.sample_rate_hz")
    low = require(source, "low_v", path, "input.", float)
    high = require(source, "high_v", path, "input.", float)
    if not low < high:
        raise DesignError(f"{path}: key input.high_v must lie above input.low_v")
    common_mode = require(source, "common_mode_v", path, "input.", float)
    source_ohm = positive(require(source, "source_ohm", path, "input.", float), path, "input.source_ohm")
    capacitance = positive(require(hold, "capacitance_f", path, "hold.", float), path, "hold.capacitance_f")

    # Corners
    corners = []
    entries = require(data, "corner", path, "", list)
    if not entries:
        raise DesignError(f"{path}: key corner holds no corner")
    for index, entry in enumerate(entries):
        where = f"corner[{index}]."
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: key corner[{index}] must be a table")
        corner = Corner(
            require(entry, "name", path, where, str),
            require(entry, "process", path, where, str),
            positive(require(entry, "vdd", path, where, float), path, where + "vdd"),
            require(entry, "temp", path, where, float),
            require(entry, "res", path, where, str),
            require(entry, "cap", path, where, str),
        )
        if corner.process not in PROCESSES:
            raise DesignError(f"{path}: key {where}process must be one of {', '.join(PROCESSES)}, not {corner.process!r}")
        for key in ("res", "cap"):
            if getattr(corner, key) not in LEVELS:
                raise DesignError(f"{path}: key {where}{key} must be one of {', '.join(LEVELS)}")
        corners.append(corner)
    return Chip(path, name, block, kit, sample_rate, low, high, common_mode, source_ohm, capacitance, tuple(corners))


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
    parser.add_argument("--tcl", action="store_true", help="print the device list for layout/devices.tcl")
    args = parser.parse_args(argv)
    try:
        if args.chip:
            chip = load_chip(args.chip)
        design = load_design(args.design)
        if args.chip and chip.name != design.chip:
            raise DesignError(f"{args.design}: key chip is {design.chip!r} but {args.chip} is for {chip.name!r}")
    except DesignError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.tcl:
        sys.stdout.write(tcl_list(design))
    else:
        for device in design.transistors.values():
            print(f"{device.name:6} {device.model:14} {device.fingers} x {device.finger_width:g} / {device.length:g} um")
        for capacitor in design.capacitors.values():
            print(f"{capacitor.name:8} {capacitor.model:14} {capacitor.width:g} x {capacitor.length:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())

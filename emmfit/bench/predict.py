"""Predicted gm and fT against ngspice."""

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, replace, field
from pathlib import Path

from emmfit.bench import ron
from emmfit.bench.waveform import MeasurementError, input_file
from emmfit.design import DesignError, load_chip, load_design
from emmfit.kit import KitError
from emmfit.lut.current import checked_table
from emmfit.lut.sweep import DEVICES, Corner
from emmfit.lut.table import TableError
from emmfit.netlist import finger_line
from emmfit.ngspice import NgspiceError, run_batch
from emmfit.extraction import ExtractionError, read_extracted
from emmfit.sizing.switch import SwitchError

FORMAT = 1
DEFAULT_FILE = "design/gain_cases.toml"
DECK = "predict.sp"
NGSPICE_TIMEOUT = 600
FREQUENCY = 1e6
SERVO_GAIN = 1e6
CURRENT_TOLERANCE = 1e-3
INSTANCE_VALUES = ("vth",)
FIGURES = ("gm_error_pct", "ft_error_pct", "gm_target_margin_pct", "ft_target_margin_pct")
REPOSITORY = Path(__file__).resolve().parents[2]
OP_LINE = "predict_op"
AC_LINE = "predict_ac"
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")


class PredictionError(Exception):
    """A prediction file that is missing or garbled, naming the file and the key."""


@dataclass(frozen=True)
class Predicted:
    name: str
    device: str
    length: float
    finger_width: float
    fingers: int
    current: float
    vds: float
    vsb: float
    gm_target: float
    ft_target: float
    gm: float
    ft: float


@dataclass(frozen=True)
class Simulated:
    vgs: float
    current: float
    gm: float
    cgg: float
    instance: dict = field(default_factory=dict)

    @property
    def ft(self):
        return self.gm / (2 * math.pi * self.cgg)


@dataclass(frozen=True)
class Row:
    predicted: Predicted
    simulated: Simulated
    gm_error: float
    ft_error: float
    gm_margin: float
    ft_margin: float


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def number(table, key, where, positive=True):
    if key not in table:
        raise PredictionError(f"{where}: no {key}")
    value = table[key]
    if not is_number(value):
        raise PredictionError(f"{where}: {key} = {value!r} is not a number")
    if positive and not value > 0:
        raise PredictionError(f"{where}: {key} = {value!r} must be positive")
    if not positive and value < 0:
        raise PredictionError(f"{where}: {key} = {value!r} must not be negative")
    return float(value)


def read_device(entry, index, corner, where):
    if not isinstance(entry, dict):
        raise PredictionError(f"{where}: device {index + 1} is not a table")
    name = entry.get("name")
    if not isinstance(name, str) or not name.strip():
        raise PredictionError(f"{where}: device {index + 1}: no name" if name is None
                              else f"{where}: device {index + 1}: name = {name!r} is not a name")
    where = f"{where}: device {name}"

    # Check the model and the finger count
    if "device" not in entry:
        raise PredictionError(f"{where}: no device")
    if not isinstance(entry["device"], str) or entry["device"] not in DEVICES:
        raise PredictionError(f"{where}: device = {entry['device']!r} is not one of {', '.join(DEVICES)}")
    if "fingers" not in entry:
        raise PredictionError(f"{where}: no fingers")
    fingers = entry["fingers"]
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise PredictionError(f"{where}: fingers = {fingers!r} is not a positive whole number")

    # Read the predicted figures at the corner
    corners = entry.get("corner")
    if not isinstance(corners, dict):
        raise PredictionError(f"{where}: no corner table" if corners is None else f"{where}: corner is not a table")
    if corner not in corners:
        raise PredictionError(f"{where}: no corner.{corner}")
    if not isinstance(corners[corner], dict):
        raise PredictionError(f"{where}: corner.{corner} is not a table")
    predicted = corners[corner]
    corner_where = f"{where}: corner.{corner}"

    return Predicted(
        name=name,
        device=entry["device"],
        length=number(entry, "l", where),
        finger_width=number(entry, "finger_width", where),
        fingers=fingers,
        current=number(entry, "id", where),
        vds=number(entry, "vds", where),
        vsb=number(entry, "vsb", where, positive=False),
        gm_target=number(entry, "gm_target", where),
        ft_target=number(entry, "ft_target", where),
        gm=number(predicted, "gm", corner_where),
        ft=number(predicted, "ft", corner_where),
    )


def read_prediction(path, corner):
    """The devices of a prediction file with their predicted figures at one corner."""
    path = Path(path)
    if not path.is_file():
        raise PredictionError(f"{path}: file not found")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PredictionError(f"{path}: garbled TOML ({error})") from None
    if "format" not in data:
        raise PredictionError(f"{path}: no format")
    if data["format"] != FORMAT or isinstance(data["format"], bool):
        raise PredictionError(f"{path}: format = {data['format']!r}, only format {FORMAT} is read")
    entries = data.get("device")
    if entries is None or entries == []:
        raise PredictionError(f"{path}: no devices")
    if not isinstance(entries, list):
        raise PredictionError(f"{path}: device is not a list of tables")
    devices = [read_device(entry, index, corner, str(path)) for index, entry in enumerate(entries)]
    names = [device.name for device in devices]
    for name in names:
        if names.count(name) > 1:
            raise PredictionError(f"{path}: device {name} is given {names.count(name)} times")
    return devices


def spice(value):
    return f"{value + 0.0:.9g}"


def finger_name(role, index, finger):
    return f"{role}{index}_{finger}"


def instance_vector(device, index, value):
    return f"@m.x{finger_name('dut', index, 0)}.{DEVICES[device].instance}[{value}]"


def deck(devices, header, netlist, values=INSTANCE_VALUES):
    """One deck for every device: a servo copy that finds the gate voltage for id, and a copy driven from it."""
    lines = ["* Predict bench, operating points of the sized devices",
             f".include {header}",
             f".include {netlist}"]
    for index, device in enumerate(devices):
        polarity = DEVICES[device.device].polarity
        width, length = device.finger_width, device.length
        lines.append(f"* {device.name}, {device.device}, {device.fingers} x {width:g} um / {length:g} um")

        # Servo the gate until the drain sits at vds with id flowing in
        lines += [f"Iservo{index} 0 servo{index} dc {spice(polarity * device.current)}",
                  f"Vtarget{index} target{index} 0 dc {spice(polarity * device.vds)}",
                  f"Eservo{index} gate{index} 0 servo{index} target{index} {SERVO_GAIN:g}",
                  f"Vbulk{index} bulk{index} 0 dc {spice(-polarity * device.vsb)}"]
        lines += [finger_line(finger_name("servo", index, finger), (f"servo{index}", f"gate{index}", "0", f"bulk{index}"),
                              device.device, width, length) for finger in range(device.fingers)]

        # Drive a second copy from the servo's gate, drain held at vds
        lines += [f"Efollow{index} follow{index} 0 gate{index} 0 1",
                  f"Vgate{index} input{index} follow{index} dc 0 ac 1",
                  f"Vdrain{index} drain{index} 0 dc {spice(polarity * device.vds)}"]
        lines += [finger_line(finger_name("dut", index, finger), (f"drain{index}", f"input{index}", "0", f"bulk{index}"),
                              device.device, width, length) for finger in range(device.fingers)]

    # Echo the operating point, then the currents at one frequency
    lines += [".control", "set num_threads=1", "op"]
    for index, device in enumerate(devices):
        words = [OP_LINE, str(index), f"$&v(gate{index})", f"$&i(vdrain{index})"]
        words += [f"$&{instance_vector(device.device, index, value)}" for value in values]
        lines.append(f'echo "{" ".join(words)}"')
    lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
    for index in range(len(devices)):
        lines += [f"let drain_real{index} = real(i(vdrain{index}))",
                  f"let gate_imag{index} = imag(i(vgate{index}))",
                  f'echo "{AC_LINE} {index} $&drain_real{index} $&gate_imag{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_points(text, devices, values=INSTANCE_VALUES):
    """Simulated figures of each device from the lines that the deck echoes."""
    fields = {OP_LINE: 4 + len(values), AC_LINE: 4}
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in fields:
            continue
        if len(words) != fields[words[0]]:
            raise MeasurementError(f"unreadable line {line.strip()!r}")
        try:
            index = int(words[1])
            numbers = [float(word) for word in words[2:]]
        except ValueError:
            raise MeasurementError(f"unreadable line {line.strip()!r}") from None
        if not 0 <= index < len(devices):
            raise MeasurementError(f"line for no device: {line.strip()!r}")
        if not all(math.isfinite(value) for value in numbers):
            raise MeasurementError(f"{devices[index].name}: a value that is not a finite number in {line.strip()!r}")
        if (words[0], index) in found:
            raise MeasurementError(f"{devices[index].name}: {words[0]} given twice")
        found[words[0], index] = numbers

    points = []
    for index, device in enumerate(devices):
        missing = [kind for kind in fields if (kind, index) not in found]
        if missing:
            raise MeasurementError(f"{device.name}: ngspice printed no {' or '.join(missing)} line")
        polarity = DEVICES[device.device].polarity
        gate, drain, *instance = found[OP_LINE, index]
        drain_real, gate_imag = found[AC_LINE, index]
        point = Simulated(vgs=polarity * gate, current=-polarity * drain, gm=abs(drain_real),
                          cgg=abs(gate_imag) / (2 * math.pi * FREQUENCY), instance=dict(zip(values, instance)))
        if not point.gm > 0 or not point.cgg > 0:
            raise MeasurementError(f"{device.name}: simulated gm {point.gm:g} S and cgg {point.cgg:g} F must be positive")
        points.append(point)
    return points


def check_current(device, simulated):
    """The driven copy must carry the file's id, or the bias is not the predicted one."""
    deviation = simulated.current / device.current - 1
    if not abs(deviation) <= CURRENT_TOLERANCE:
        raise MeasurementError(f"{device.name}: the driven copy carries {simulated.current:.6g} A, "
                               f"{100 * deviation:+.3f} percent off id {device.current:.6g} A "
                               f"(within {100 * CURRENT_TOLERANCE:g} percent expected)")
    return deviation


def simulate(devices, header, netlist, folder, values=INSTANCE_VALUES):
    """Write and run the deck in folder and return the simulated figures of each device."""
    folder = Path(folder)
    (folder / DECK).write_text(deck(devices, header, netlist, values))
    printed = run_batch(folder, DECK, NGSPICE_TIMEOUT)
    return read_points(printed, devices, values)


def error_pct(predicted, simulated):
    return 100 * abs(predicted - simulated) / simulated


def margin_pct(simulated, target):
    return 100 * (simulated / target - 1)


def compare(device, simulated):
    return Row(device, simulated,
               gm_error=error_pct(device.gm, simulated.gm),
               ft_error=error_pct(device.ft, simulated.ft),
               gm_margin=margin_pct(simulated.gm, device.gm_target),
               ft_margin=margin_pct(simulated.ft, device.ft_target))


def worst(pairs):
    """(name, value) of the greatest value; the first in the file wins a tie."""
    return max(pairs, key=lambda pair: pair[1])


def least(pairs):
    """(name, value) of the least value; the first in the file wins a tie."""
    return min(pairs, key=lambda pair: pair[1])


def figures(rows):
    """Each figure with the device that gives it."""
    if not rows:
        raise MeasurementError("no devices to judge")
    return {
        "gm_error_pct": worst([(row.predicted.name, row.gm_error) for row in rows]),
        "ft_error_pct": worst([(row.predicted.name, row.ft_error) for row in rows]),
        "gm_target_margin_pct": least([(row.predicted.name, row.gm_margin) for row in rows]),
        "ft_target_margin_pct": least([(row.predicted.name, row.ft_margin) for row in rows]),
    }


COLUMNS = (
    ("device", "{name}"), ("model", "{model}"), ("L um", "{length:g}"), ("fingers", "{fingers}"),
    ("id uA", "{current:.5g}"), ("copy uA", "{copy:.5g}"),
    ("gm uS pred", "{gm_predicted:.5g}"), ("gm uS sim", "{gm_simulated:.5g}"),
    ("gm err %", "{gm_error:.3f}"), ("gm margin %", "{gm_margin:+.3f}"),
    ("fT MHz pred", "{ft_predicted:.5g}"), ("fT MHz sim", "{ft_simulated:.5g}"),
    ("fT err %", "{ft_error:.3f}"), ("fT margin %", "{ft_margin:+.3f}"),
    ("VGS V", "{vgs:.4f}"),
)


def report(rows):
    """The device table, the device behind each figure and the figures, as printed lines."""
    cells = []
    for row in rows:
        device, simulated = row.predicted, row.simulated
        values = dict(name=device.name, model=device.device, length=device.length, fingers=device.fingers,
                      current=device.current * 1e6, copy=simulated.current * 1e6,
                      gm_predicted=device.gm * 1e6, gm_simulated=simulated.gm * 1e6,
                      gm_error=row.gm_error, gm_margin=row.gm_margin,
                      ft_predicted=device.ft / 1e6, ft_simulated=simulated.ft / 1e6,
                      ft_error=row.ft_error, ft_margin=row.ft_margin, vgs=simulated.vgs)
        cells.append([template.format(**values) for _, template in COLUMNS])
    titles = [title for title, _ in COLUMNS]
    widths = [max(len(text) for text in column) for column in zip(titles, *cells)]
    lines = ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in [titles, *cells]]

    found = figures(rows)
    lines += [f"{name} comes from {found[name][0]}" for name in FIGURES]
    lines += [f"{name} = {found[name][1]:.4f}" for name in FIGURES]
    return lines


def environment():
    values = {}
    for name in ENVIRONMENT:
        value = os.environ.get(name, "")
        if not value:
            raise MeasurementError(f"{name} is not set")
        values[name] = value
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="predict", description="Predicted gm and fT of the sized devices against ngspice.")
    parser.add_argument("file", nargs="?", default=DEFAULT_FILE, help=f"prediction file of emmfit size (default: {DEFAULT_FILE})")
    parser.add_argument("--block", help="size file of the block: also predict the on-resistance of its switch MS")
    parser.add_argument("--chip", default="chips/track_hold_20m.toml", help="chip file, for the clock, input and corners")
    parser.add_argument("--tables", default=os.environ.get("EMMFIT_LUT", str(REPOSITORY / "build" / "lut")),
                        help="table folder (default $EMMFIT_LUT or build/lut)")
    parser.add_argument("--alias", action="append", default=[], metavar="CORNER=CHIP_CORNER",
                        help="a corner of the configuration that the size files know by a chip corner of the same "
                             "process, temperature and supply, with its own capacitor level")
    args = parser.parse_args(argv)
    try:
        settings = environment()
        settings["CHIP_CORNER"] = aliased(args.alias, settings["SIGNOFF_CORNER"])
        devices = read_prediction(args.file, settings["CHIP_CORNER"])
        header = input_file(settings["SIGNOFF_HEADER"], "SIGNOFF_HEADER")
        netlist = input_file(settings["SIGNOFF_NETLIST"], "SIGNOFF_NETLIST")
        if not re.search(r"^\s*\.subckt\s", netlist.read_text(errors="replace"), re.MULTILINE | re.IGNORECASE):
            raise MeasurementError(f"{netlist}: no .subckt line (SIGNOFF_NETLIST)")
        folder = Path(settings["SIGNOFF_DIR"])
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: no such folder (SIGNOFF_DIR)")

        # Simulate, then check the bias of each driven copy
        points = simulate(devices, header, netlist, folder)
        for device, point in zip(devices, points):
            check_current(device, point)
        lines = report([compare(device, point) for device, point in zip(devices, points)])

        # On-resistance of the sampling switch in the extracted block
        ron_lines = switch_lines(args, settings, header, netlist, folder) if args.block else []
    except (PredictionError, MeasurementError, NgspiceError, OSError, DesignError, KitError, TableError,
            ExtractionError, SwitchError) as error:
        print(f"predict: error: {error}", file=sys.stderr)
        return 2

    print(f"{len(devices)} devices of {args.file} at {settings['SIGNOFF_CORNER']}, {FREQUENCY / 1e6:g} MHz")
    for line in lines + ron_lines:
        print(line)
    return 0


def aliased(aliases, name):
    """The chip corner that stands for a corner of the configuration."""
    for entry in aliases:
        if entry.count("=") != 1 or not all(entry.split("=")):
            raise MeasurementError(f"--alias {entry!r} is not CORNER=CHIP_CORNER")
        corner, chip_corner = entry.split("=")
        if corner == name:
            return chip_corner
    return name


def header_level(header, kind):
    """The res or cap level that the corner's header includes."""
    found = set(re.findall(rf"parameters_{kind}_(\w+)\.spice", Path(header).read_text(errors="replace")))
    if len(found) != 1:
        raise MeasurementError(f"{header}: {len(found)} {kind} levels included, not one")
    return found.pop()


def switch_lines(args, settings, header, netlist, folder):
    """The on-resistance of MS alone in the extracted block against Emmfit's at each input level, the wire apart."""
    chip = load_chip(args.chip)
    corner = next((entry for entry in chip.corners if entry.name == settings["CHIP_CORNER"]), None)
    if corner is None:
        raise MeasurementError(f"{args.chip}: no corner {settings['CHIP_CORNER']} (SIGNOFF_CORNER "
                               f"{settings['SIGNOFF_CORNER']})")
    if settings["CHIP_CORNER"] != settings["SIGNOFF_CORNER"]:
        process, temperature = os.environ.get("SIGNOFF_PROCESS", ""), os.environ.get("SIGNOFF_TEMP", "")
        try:
            same = process == corner.process and float(temperature) == corner.temp
        except ValueError:
            same = False
        if not same:
            raise MeasurementError(f"corner {settings['SIGNOFF_CORNER']} ({process}, {temperature} C) is not "
                                   f"{corner.name} ({corner.process}, {corner.temp:g} C) of {args.chip}")
        corner = replace(corner, cap=header_level(header, "cap"), res=header_level(header, "res"))
    tables = {name: checked_table(args.tables, name, Corner(corner.process, corner.temp))
              for name in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")}
    design, extracted = load_design(args.block), read_extracted(netlist)
    wiring = ron.switch_wiring(extracted)
    levels = ron.predict(design, chip, corner, extracted, tables)
    title = (f"MS of {args.block} at {corner.name}, {ron.TEST_CURRENT * 1e6:g} uA into vout at the end of track, "
             f"Ron between MS's own pieces {wiring.drain} and {wiring.source}")
    return [title] + ron.report(ron.simulate(levels, wiring, header, netlist, chip, corner.vdd, folder), wiring)


if __name__ == "__main__":
    sys.exit(main())

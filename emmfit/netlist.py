"""Schematic netlister."""

import argparse
import os
import pwd
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from emmfit.design import DesignError, load_design
from emmfit.kit import KitError, kit_file

REPOSITORY = Path(__file__).resolve().parents[1]
XSCHEM_TIMEOUT = 300
TRANSISTOR_SYMBOLS = {f"sky130_fd_pr/{model}.sym": model for model in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")}
CAPACITOR_SYMBOLS = {"sky130_fd_pr/cap_mim_m3_1.sym": "cap_mim_m3_1"}
INSTANCE = re.compile(r"^C \{([^}]*)\} (\S+) (\S+) (\S+) (\S+) \{", re.MULTILINE)
INSTANCE_NAME = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+):(\d+)\])?$")
DEVICE_LINE = re.compile(r"^X([A-Za-z_][A-Za-z0-9_]*)(?:\[(\d+)\])? (.*)$")


class NetlistError(Exception):
    """A schematic or xschem run that gives no usable netlist."""


def say(message):
    print(f"netlist: {message}", flush=True)


def number(value):
    return f"{value:.6g}"


def display(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def closing_brace(text, start):
    """Index of the brace closing the one at start; xschem escapes literal braces with a backslash."""
    depth = 0
    index = start
    while index < len(text):
        char = text[index]
        if char == "\\":
            index += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index
        index += 1
    raise NetlistError(f"unclosed brace at offset {start}")


def parse_attributes(body, where):
    attributes = {}
    index = 0
    while index < len(body):
        if body[index].isspace():
            index += 1
            continue
        match = re.match(r"([A-Za-z_][A-Za-z0-9_]*)=", body[index:])
        if not match:
            raise NetlistError(f"{where}: can't read attribute at {body[index:index + 30]!r}")
        key = match.group(1)
        index += match.end()
        if index < len(body) and body[index] == '"':
            end = index + 1
            while end < len(body) and body[end] != '"':
                end += 2 if body[end] == "\\" else 1
            if end >= len(body):
                raise NetlistError(f"{where}: unclosed quote in attribute {key}")
            value = body[index:end + 1]
            index = end + 1
        else:
            end = index
            while end < len(body) and not body[end].isspace():
                end += 1
            value = body[index:end]
            index = end
        if key in attributes:
            raise NetlistError(f"{where}: attribute {key} given twice")
        attributes[key] = value
    return attributes


def format_attributes(attributes):
    return "\n".join(f"{key}={value}" for key, value in attributes.items())


def finger_sizes(finger_width, length):
    """Sizes of one transistor finger in the form of Magic's extracted netlists."""
    return {
        "L": number(length),
        "W": number(finger_width),
        "nf": "1",
        # Keep the kit symbols' 0.29 um diffusion length for the drain and source areas
        "ad": number(finger_width * 0.29),
        "as": number(finger_width * 0.29),
        "pd": number(2 * (finger_width + 0.29)),
        "ps": number(2 * (finger_width + 0.29)),
        # Write nrd and nrs as 0.14 / W, the kit model's default, because Magic's
        # extracted netlists leave them out and the kit symbols' 0.29 / W would
        # double the source and drain series resistance against them.
        "nrd": number(0.14 / finger_width),
        "nrs": number(0.14 / finger_width),
        "sa": "0",
        "sb": "0",
        "sd": "0",
        "mult": "1",
    }


def finger_line(name, nodes, model, finger_width, length):
    """One transistor finger as xschem writes it into the schematic netlist."""
    sizes = " ".join(f"{key}={value}" for key, value in finger_sizes(finger_width, length).items())
    return f"X{name} {' '.join(nodes)} sky130_fd_pr__{model} {sizes} m=1"


def transistor_attributes(attributes, device, where):
    """Sizes of one finger: the drain and source areas and nrd, nrs become numbers."""
    if attributes.get("model") != device.model:
        raise NetlistError(f"{where}: model {attributes.get('model')!r} is not {device.model} of the size file")
    finger = finger_sizes(device.finger_width, device.length)
    sizes = {
        "name": device.name if device.fingers == 1 else f"{device.name}[{device.fingers - 1}:0]",
        "W": finger["W"],
        "L": finger["L"],
        "nf": "1",
        "mult": "1",
        **{key: finger[key] for key in ("ad", "pd", "as", "ps", "nrd", "nrs")},
    }
    updated = dict(sizes)
    for key, value in attributes.items():
        if key not in updated:
            updated[key] = value
    return updated


def capacitor_attributes(attributes, capacitor, where):
    if attributes.get("model") != capacitor.model:
        raise NetlistError(f"{where}: model {attributes.get('model')!r} is not {capacitor.model} of the size file")
    if attributes.get("MF", "1") != "1":
        raise NetlistError(f"{where}: MF={attributes['MF']}; repeat the capacitor instead")
    updated = dict(attributes)
    updated.update(name=capacitor.name, W=number(capacitor.width), L=number(capacitor.length), MF="1")
    return updated


def sized_schematic(text, design, schematic):
    """The schematic text with every device sized from the design, and the names of the devices found."""
    devices = {**design.transistors, **design.capacitors}
    found = {}
    pieces = []
    position = 0
    for match in INSTANCE.finditer(text):
        symbol = match.group(1)
        if not symbol.startswith("sky130_fd_pr/"):
            continue
        where = f"{schematic}: instance of {symbol} at {match.group(2)},{match.group(3)}"
        if symbol not in TRANSISTOR_SYMBOLS and symbol not in CAPACITOR_SYMBOLS:
            raise NetlistError(f"{where}: device not handled by the netlister")
        start = match.end() - 1
        end = closing_brace(text, start)
        attributes = parse_attributes(text[start + 1:end], where)
        name_match = INSTANCE_NAME.match(attributes.get("name", ""))
        if not name_match:
            raise NetlistError(f"{where}: can't read instance name {attributes.get('name')!r}")
        name = name_match.group(1)
        where = f"{schematic}: {name}"
        if name in found:
            raise NetlistError(f"{where}: drawn twice")
        if name not in devices:
            raise NetlistError(f"{where}: not in the size file {design.path}")
        device = devices[name]
        if symbol in TRANSISTOR_SYMBOLS:
            if name not in design.transistors:
                raise NetlistError(f"{where}: a transistor in the schematic but a capacitor in {design.path}")
            if TRANSISTOR_SYMBOLS[symbol] != device.model:
                raise NetlistError(f"{where}: drawn as {symbol} but {device.model} in {design.path}")
            updated = transistor_attributes(attributes, device, where)
        else:
            if name not in design.capacitors:
                raise NetlistError(f"{where}: a capacitor in the schematic but a transistor in {design.path}")
            updated = capacitor_attributes(attributes, device, where)
        found[name] = symbol
        pieces.append(text[position:start + 1])
        pieces.append(format_attributes(updated) + "\n")
        position = end
    pieces.append(text[position:])

    missing = [name for name in devices if name not in found]
    if missing:
        raise NetlistError(f"{schematic}: no instance of {', '.join(missing)} of {design.path}")
    return "".join(pieces), found


def mark_generated(text, note):
    """Put the generator's note in the schematic's first line, inside the version record xschem reads."""
    if not text.startswith("v {"):
        raise NetlistError("schematic does not begin with a version record")
    return f"v {{{note}; " + text[3:]


def symbol_pins(symbol):
    pins = re.findall(r"^B 5 [^{]*\{[^}]*\bname=(\S+)", symbol.read_text(), re.MULTILINE)
    if not pins:
        raise NetlistError(f"{symbol}: no pins")
    return pins


def xschem_environment():
    """The environment for xschem, with a home that holds the .xschem folder it needs."""
    environment = dict(os.environ)
    home = environment.get("HOME") or pwd.getpwuid(os.getuid()).pw_dir
    environment["HOME"] = home
    try:
        (Path(home) / ".xschem").mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise NetlistError(f"can't make {home}/.xschem for xschem: {error}") from None
    return environment


def run_xschem(schematic, folder, rcfile):
    output = Path(folder) / f"{schematic.stem}.spice"
    command = [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(rcfile),
        "--tcl", "set undo_type memory; set top_is_subckt 1",
        "-o", str(folder), "-N", output.name,
        str(schematic),
    ]
    try:
        result = subprocess.run(command, env=xschem_environment(), capture_output=True, text=True, timeout=XSCHEM_TIMEOUT)
    except FileNotFoundError:
        raise NetlistError("xschem not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem took more than {XSCHEM_TIMEOUT} s on {schematic}") from None
    if result.returncode != 0:
        raise NetlistError(f"xschem exited with status {result.returncode}:\n{result.stdout}{result.stderr}".rstrip())
    if not output.is_file() or output.stat().st_size == 0:
        raise NetlistError(f"xschem wrote no netlist for {schematic}\n{result.stdout}{result.stderr}".rstrip())
    return output.read_text()


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def check_device_line(line, design, counts):
    match = DEVICE_LINE.match(line)
    if not match:
        raise NetlistError(f"netlist line not understood: {line}")
    name, index, rest = match.groups()
    words = rest.split()
    models = [position for position, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if len(models) != 1:
        raise NetlistError(f"netlist line names no kit device: {line}")
    model = words[models[0]][len("sky130_fd_pr__"):]
    parameters = {}
    for word in words[models[0] + 1:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"netlist line has a word that is no parameter ({word}): {line}")
        try:
            parameters[key] = float(value)
        except ValueError:
            raise NetlistError(f"netlist line has a parameter left to resolve ({word}): {line}") from None
    for key in ("m", "mult", "MF"):
        if parameters.get(key, 1.0) != 1.0:
            raise NetlistError(f"netlist line has {key} other than 1: {line}")

    if name in design.transistors:
        device = design.transistors[name]
        if models[0] != 4:
            raise NetlistError(f"transistor line without four nodes: {line}")
        expected = {"W": device.finger_width, "L": device.length, "nf": 1.0}
    elif name in design.capacitors:
        device = design.capacitors[name]
        if models[0] != 2:
            raise NetlistError(f"capacitor line without two nodes: {line}")
        expected = {"W": device.width, "L": device.length}
    else:
        raise NetlistError(f"netlist device X{name} is not in the size file {design.path}")
    if model != device.model:
        raise NetlistError(f"X{name} is {model} in the netlist but {device.model} in {design.path}")
    for key, value in expected.items():
        if key not in parameters or abs(parameters[key] - value) > 1e-9:
            raise NetlistError(f"X{name} has {key}={parameters.get(key)} in the netlist, {value:g} in {design.path}")
    fingers = getattr(device, "fingers", 1)
    if (index is None) != (fingers == 1) or (index is not None and int(index) >= fingers):
        raise NetlistError(f"X{name}{'[' + index + ']' if index else ''} does not fit {fingers} finger(s) of {design.path}")
    counts.setdefault(name, set())
    if index in counts[name]:
        raise NetlistError(f"X{name} line repeated: {line}")
    counts[name].add(index)


def finished_netlist(raw, design, ports, header):
    """The netlist from xschem, checked line by line, one line a device."""
    if "IS MISSING" in raw:
        missing = [line for line in raw.splitlines() if "IS MISSING" in line]
        raise NetlistError("xschem found no symbol for:\n" + "\n".join(missing))
    block = design.block
    subckt = f".subckt {block} {' '.join(ports)}"
    body = []
    counts = {}
    state = "before"
    for line in joined_lines(raw):
        if not line or line.startswith("**"):
            continue
        if line.startswith("*"):
            body.append(line)
            continue
        if state == "before":
            if line != subckt:
                raise NetlistError(f"netlist opens with {line!r}, not {subckt!r}")
            state = "inside"
        elif state == "inside" and line.startswith(".ends"):
            state = "after"
        elif state == "inside":
            check_device_line(line, design, counts)
        elif line != ".end":
            raise NetlistError(f"netlist line after .ends: {line}")
        body.append(line)
    if state != "after":
        raise NetlistError(f"netlist has no complete subcircuit {block}")

    wrong = []
    for device in design.transistors.values():
        lines = len(counts.get(device.name, ()))
        if lines != device.fingers:
            wrong.append(f"{device.name}: {lines} lines, {device.fingers} fingers")
    for capacitor in design.capacitors.values():
        lines = len(counts.get(capacitor.name, ()))
        if lines != 1:
            wrong.append(f"{capacitor.name}: {lines} lines")
    if wrong:
        raise NetlistError("netlist device counts differ from the size file: " + "; ".join(wrong))
    return "\n".join(header + body) + "\n", counts


def write_new(path, text):
    """Write through a temporary name, so that a reader never sees half a file."""
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    partial.replace(path)


def netlist(design_path, out, schematic=None, symbol=None):
    say(f"reading {design_path}")
    design = load_design(design_path)
    out = Path(out)
    copy = out / f"{design.block}.sch"
    target = out / f"{design.block}.spice"

    # Remove the views of an earlier run
    for path in (copy, target):
        path.unlink(missing_ok=True)

    rcfile = kit_file("libs.tech/xschem/xschemrc")
    schematic = Path(schematic) if schematic else REPOSITORY / "xschem" / f"{design.block}.sch"
    symbol = Path(symbol) if symbol else schematic.with_suffix(".sym")
    for path in (schematic, symbol):
        if not path.is_file():
            raise NetlistError(f"{path}: file not found")
    ports = symbol_pins(symbol)
    say(f"ports of {design.block} from {display(symbol)}: {' '.join(ports)}")

    # Size the schematic copy
    text, found = sized_schematic(schematic.read_text(), design, display(schematic))
    note = f"Generated by emmfit.netlist from {display(schematic)} and {display(design_path)}, do not edit"
    out.mkdir(parents=True, exist_ok=True)
    write_new(copy, mark_generated(text, note))
    instances = sum(design.transistors[name].fingers if name in design.transistors else 1 for name in found)
    say(f"wrote {display(copy)}: {len(found)} devices, {instances} instances")

    # Netlist the copy
    say(f"running xschem on {display(copy)}")
    with tempfile.TemporaryDirectory(prefix="emmfit-xschem-") as folder:
        raw = run_xschem(copy.resolve(), folder, rcfile)
    header = [
        f"* {note}",
        "* One line a transistor finger (nf=1); nrd and nrs are 0.14/W as in Magic's extracted netlists",
    ]
    spice, counts = finished_netlist(raw, design, ports, header)
    write_new(target, spice)
    transistors = sum(len(lines) for name, lines in counts.items() if name in design.transistors)
    capacitors = sum(len(lines) for name, lines in counts.items() if name in design.capacitors)
    say(f"wrote {display(target)}: subckt {design.block}, {transistors} transistor lines, {capacitors} capacitor lines")
    return target


def resize_drawn(design_path, schematic=None):
    """Write the size file's numbers into the drawn schematic, so that it shows the sizes it is built with."""
    design = load_design(design_path)
    schematic = Path(schematic) if schematic else REPOSITORY / "xschem" / f"{design.block}.sch"
    if not schematic.is_file():
        raise NetlistError(f"{schematic}: file not found")
    text = schematic.read_text()
    sized, _ = sized_schematic(text, design, display(schematic))
    if sized == text:
        say(f"{display(schematic)} already holds the sizes of {display(design_path)}")
        return False
    write_new(schematic, sized)
    say(f"wrote the sizes of {display(design_path)} into {display(schematic)}")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="emmfit-netlist", description="Size the block's schematic and netlist it with xschem.")
    parser.add_argument("design", help="size file, for example design/track_hold_20m.toml")
    parser.add_argument("--out", help="output folder, for example build/track_hold_20m")
    parser.add_argument("--schematic", help="schematic to size (default xschem/BLOCK.sch)")
    parser.add_argument("--resize-drawn", action="store_true", help="write the sizes into the drawn schematic instead")
    args = parser.parse_args(argv)
    if not args.resize_drawn and not args.out:
        parser.error("--out is required")
    try:
        if args.resize_drawn:
            resize_drawn(args.design, args.schematic)
        else:
            netlist(args.design, args.out, args.schematic)
    except (DesignError, KitError, NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1 if isinstance(error, NetlistError) else 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

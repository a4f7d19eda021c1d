"""Lookup table sweep."""

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from emmfit.corners import PROCESSES, header
from emmfit.kit import kit_file
from emmfit.lut.raw import RawError, read_raw
from emmfit.lut.table import TableError, load_table
from emmfit.netlist import finger_line
from emmfit.ngspice import NgspiceError, run_batch

FORMAT = 1
MODEL_FOLDER = Path("libs.tech/combined/continuous")
NGSPICE_TIMEOUT = 900
TEMPERATURES = (-40, 27, 125)
GRID = 0.005

# Lengths in um, to which the longest length of the model cards, each bin edge
# inside and a point 5 nm above it are added
LENGTHS = (0.15, 0.18, 0.215, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 12.0)
VGS = tuple(round(0.025 * step, 3) for step in range(81))
VDS_TRIODE = (0.0, 0.005)
VDS = VDS_TRIODE + tuple(round(0.05 * step, 3) for step in range(1, 41))
VSB = tuple(round(0.2 * step, 3) for step in range(10))
RON_VDS = 0.005

# The modules that run between ngspice and the stored arrays: the sweep, the
# reader of its raw files and the batch run. The deck, in the record's hash as
# well, carries the corner header and the finger line.
CODE_MODULES = ("lut/sweep.py", "lut/raw.py", "ngspice.py")

# Values saved at every point, and those saved at VSB = 0 only: the inner
# voltages that give the series resistances and, where the device's cards hold
# them constant, the overlap capacitances. Every saved value adds about a
# twentieth to the run.
BIASED_VALUES = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "capbd", "qg", "vth")
OVERLAP_VALUES = ("cgso", "cgdo", "cgbo")
INNER_VALUES = ("vgs", "vds")
INSTANCE_VALUES = BIASED_VALUES + OVERLAP_VALUES + INNER_VALUES
MODEL_LINE = re.compile(r"^\s*model\s+(xf\d+):(\S+)\s*$", re.MULTILINE)
BIN_CARD = re.compile(r"^\.model\s+(\S+)\s+[np]mos\b(.*?)(?=^\.model|\Z)", re.MULTILINE | re.DOTALL)


class SweepError(Exception):
    """A sweep that can't run or gives a table that can't be trusted."""


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int
    finger_width: float
    overlaps_move: bool = False

    @property
    def biased_values(self):
        """Values saved at every bias point."""
        return BIASED_VALUES + (OVERLAP_VALUES if self.overlaps_move else ())

    @property
    def zero_vsb_values(self):
        """Values saved at VSB = 0 only."""
        return (() if self.overlaps_move else OVERLAP_VALUES) + INNER_VALUES

    @property
    def subcircuit(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def instance(self):
        return f"m{self.subcircuit}"


# Finger widths lie strictly inside one W bin of every L bin (1 um is an edge of all three).
# The overlap capacitances of pfet_01v8 and nfet_01v8_lvt move with bias by 1 to 2 percent.
DEVICES = {
    "nfet_01v8": Device("nfet_01v8", 1, 2.0),
    "pfet_01v8": Device("pfet_01v8", -1, 2.0, overlaps_move=True),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", 1, 2.0, overlaps_move=True),
}


@dataclass(frozen=True)
class Corner:
    process: str
    temp: float

    @property
    def name(self):
        sign = "n" if self.temp < 0 else ""
        return f"{self.process}_{sign}{abs(self.temp):g}C"


def say(message):
    print(f"lut: {message}", flush=True)


def table_path(root, device, corner):
    return Path(root) / device.name / f"{corner.name}.npz"


def model_folder():
    return kit_file(MODEL_FOLDER / "models_fet.spice").parent


def model_files(process):
    """Every file that the deck's header loads at the process corner."""
    if process not in PROCESSES:
        raise SweepError(f"process {process!r} is not one of {', '.join(PROCESSES)}")
    return [Path(name) for name in re.findall(r"^\.include (\S+)$", header(process, 1.8, 27), re.MULTILINE)]


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def ngspice_version():
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice not found on PATH")
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired:
        raise SweepError("ngspice --version did not answer within 60 s") from None
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise SweepError(f"can't read the ngspice version from {result.stdout.strip()!r}")
    return match.group(1)


def device_bins(device, text=None):
    """Length bins (least, greatest) in um of the model cards that hold the device's finger width."""
    if text is None:
        text = (model_folder() / "models_fet.spice").read_text(errors="replace")
    start = re.search(rf"^\.subckt\s+{device.subcircuit}\s", text, re.MULTILINE)
    if not start:
        raise SweepError(f"the kit's models_fet.spice has no subcircuit {device.subcircuit}")
    end = text.find("\n.ends", start.end())
    body = text[start.end():end if end > 0 else len(text)]
    width = device.finger_width * 1e-6
    bins = set()
    for name, card in BIN_CARD.findall(body):
        limits = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            found = re.search(rf"\b{key}\s*=\s*([0-9.eE+-]+)", card)
            if not found:
                raise SweepError(f"model card {name} of {device.subcircuit} gives no {key}")
            limits[key] = float(found.group(1))
        if math.isclose(width, limits["wmin"], rel_tol=1e-9) or math.isclose(width, limits["wmax"], rel_tol=1e-9):
            raise SweepError(f"finger width {device.finger_width:g} um of {device.name} lies on a W bin edge of model card {name}")
        if limits["wmin"] < width < limits["wmax"]:
            bins.add((round(limits["lmin"] * 1e6, 6), round(limits["lmax"] * 1e6, 6)))
    if not bins:
        raise SweepError(f"no model card of {device.subcircuit} holds a finger width of {device.finger_width:g} um")
    return sorted(bins)


def length_axis(bins, lengths=LENGTHS):
    """The lengths up to the longest of the cards, with each bin edge inside the axis and one point a grid step above it."""
    outside = [value for value in lengths if not any(low <= value <= high for low, high in bins)]
    if outside:
        raise SweepError(f"no model bin holds L = {outside[0]:g} um")
    lengths = tuple(sorted(set(lengths) | {max(high for _, high in bins)}))
    edges = {edge for pair in bins for edge in pair if lengths[0] < edge < lengths[-1]}
    return tuple(sorted(set(lengths) | edges | {round(edge + GRID, 6) for edge in edges}))


def expected_bin(length, bins):
    """The bin that ngspice takes for a length: at an edge it is the lower one."""
    for low, high in bins:
        if low < length <= high:
            return (low, high)
    for low, high in bins:
        if length == low:
            return (low, high)
    raise SweepError(f"no model bin holds L = {length:g} um")


def code_text():
    """The source of every module that shapes the numbers of a table, in a fixed order."""
    folder = Path(__file__).resolve().parents[1]
    return "".join((folder / name).read_text() for name in CODE_MODULES)


def current_record(device, corner, version=None):
    """What a table of the device at the corner must record to count as swept on the present kit and code."""
    lengths = length_axis(device_bins(device))
    code = deck(device, corner, lengths) + code_text()
    return {
        "format": FORMAT,
        "device": device.name,
        "process": corner.process,
        "temp": corner.temp,
        "finger_width": device.finger_width,
        "ngspice": version or ngspice_version(),
        "models": {path.name: file_hash(path) for path in model_files(corner.process)},
        "axes": {"l": list(lengths), "vgs": list(VGS), "vds": list(VDS), "vsb": list(VSB)},
        "sweep": hashlib.sha256(code.encode()).hexdigest(),
    }


SWEPT_KEYS = ("format", "device", "process", "temp", "finger_width", "ngspice", "models", "axes", "sweep")


def differences(record, expected):
    return [key for key in SWEPT_KEYS if record.get(key) != expected[key]]


def vector(device, index, value):
    return f"@m.xf{index}.{device.instance}[{value}]"


def deck(device, corner, lengths):
    sign = device.polarity
    lines = [
        f"* Lookup table sweep of {device.name} at {corner.process}, {corner.temp:g} C",
        header(corner.process, 1.8, corner.temp).rstrip(),
        # Keep gmin far below the leakage of an off finger, which the default 1 pS would swamp
        ".option reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-18",
        "Vg g 0 0",
        "Vd d 0 0",
        "Vb b 0 0",
    ]
    saves = ["v(g)", "v(d)"]
    for index, length in enumerate(lengths):
        lines.append(f"Vi{index} d d{index} 0")
        lines.append(finger_line(f"F{index}", (f"d{index}", "g", "0", "b"), device.name, device.finger_width, length))
        saves.append(f"i(vi{index})")
    biased = saves + [vector(device, index, value) for index in range(len(lengths)) for value in device.biased_values]
    zero_vsb = [vector(device, index, value) for index in range(len(lengths)) for value in device.zero_vsb_values]

    # Sweep VDS inside VGS at each VSB, the triode points apart
    lines += [".control", "set num_threads=1", "set filetype=binary", "save " + " ".join(biased + zero_vsb)]
    stop_vgs, step_vgs = sign * VGS[-1], sign * (VGS[1] - VGS[0])
    for position, vsb in enumerate(VSB):
        if position == 1:
            lines += ["delete all", "save " + " ".join(biased)]
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        lines.append(f"dc vd {sign * VDS[2]:g} {sign * VDS[-1]:g} {sign * (VDS[3] - VDS[2]):g} vg 0 {stop_vgs:g} {step_vgs:g}")
        lines.append(f"write sat{position}.raw")
        lines.append(f"dc vd 0 {sign * VDS[1]:g} {sign * VDS[1]:g} vg 0 {stop_vgs:g} {step_vgs:g}")
        lines.append(f"write triode{position}.raw")
        lines.append("destroy all")

    # Name the model card of each finger
    lines.append("op")
    lines += [f"show m.xf{index}.{device.instance} : model" for index in range(len(lengths))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_axis(values, expected, name, path):
    if values.shape != expected.shape or not np.allclose(values, expected, rtol=0, atol=1e-9):
        raise SweepError(f"{path}: the swept {name} does not follow the table's axis")


def read_block(path, device, lengths, vds, values=INSTANCE_VALUES):
    """One VSB of the sweep: arrays (L, VDS, VGS) of the raw quantities."""
    data = read_raw(path)
    sign = device.polarity
    shape = (len(VGS), len(vds))
    check_axis(sign * data_vector(data, "v(g)", path), np.repeat(VGS, len(vds)), "VGS", path)
    check_axis(sign * data_vector(data, "v(d)", path), np.tile(vds, len(VGS)), "VDS", path)
    block = {}
    for index in range(len(lengths)):
        current = sign * data_vector(data, f"i(vi{index})", path)
        found = {"id": current}
        for value in values:
            name = vector(device, index, value)
            found[value] = data_vector(data, name if name in data else f"v({name})", path)
        for key, series in found.items():
            block.setdefault(key, []).append(series.reshape(shape).T)
    return {key: np.array(series) for key, series in block.items()}


def data_vector(data, name, path):
    if name not in data:
        raise SweepError(f"{path}: raw file holds no vector {name}")
    series = data[name]
    if not np.all(np.isfinite(series)):
        raise SweepError(f"{path}: vector {name} holds a value that is not a finite number")
    return series


def series_resistance(raw, lengths, vgs, vds, path):
    """Source and drain series resistance of each finger, from the drop to the instance in strong inversion."""
    sources, drains = [], []
    for index in range(len(lengths)):
        current = raw["id"][index]
        # Stay in triode, where no impact ionization current leaves through the bulk
        strong = (vgs >= 1.5) & (vds >= 0.05) & (vds <= 0.3) & (current > 0)
        if strong.sum() < 4:
            raise SweepError(f"{path}: finger at L = {lengths[index]:g} um carries no current to measure its series resistance")
        source = (vgs[strong] - raw["vgs"][index][strong]) / current[strong]
        both = (vds[strong] - raw["vds"][index][strong]) / current[strong]
        for name, values in (("source", source), ("drain", both - source)):
            spread = values.max() - values.min()
            if values.min() <= 0 or spread > 1e-3 * values.mean():
                raise SweepError(f"{path}: {name} resistance of the finger at L = {lengths[index]:g} um "
                                 f"runs from {values.min():.4g} to {values.max():.4g} ohm, not one positive value")
        sources.append(float(np.median(source)))
        drains.append(float(np.median(both - source)))
    return np.array(sources), np.array(drains)


def build_arrays(folder, device, lengths):
    """The table's arrays from the raw files of one run folder."""
    folder = Path(folder)
    blocks = []
    for position in range(len(VSB)):
        values = INSTANCE_VALUES if position == 0 else device.biased_values
        triode = read_block(folder / f"triode{position}.raw", device, lengths, np.array(VDS_TRIODE), values)
        saturation = read_block(folder / f"sat{position}.raw", device, lengths, np.array(VDS[2:]), values)
        blocks.append({key: np.concatenate([triode[key], saturation[key]], axis=1) for key in triode})
    raw = {key: np.stack([block[key] for block in blocks], axis=1) for key in ("id",) + device.biased_values}
    at_zero = blocks[0]

    # Overlap capacitances of each finger, held over the biases of VSB = 0
    for name in (value for value in device.zero_vsb_values if value in OVERLAP_VALUES):
        values = at_zero[name].reshape(len(lengths), -1)
        spread = values.max(axis=1) - values.min(axis=1)
        if np.any(spread > 1e-6 * np.abs(values).max(axis=1) + 1e-24):
            index = int(np.argmax(spread))
            raise SweepError(f"{folder}: {name} of the finger at L = {lengths[index]:g} um moves with bias, "
                             f"from {values[index].min():.6g} to {values[index].max():.6g} F")
        raw[name] = np.broadcast_to(values[:, :1, None, None], raw["gm"].shape)

    # Series resistance from the full-bias points at VSB = 0
    vgs_grid, vds_grid = np.meshgrid(np.array(VGS), np.array(VDS))
    flat = {key: at_zero[key].reshape(len(lengths), -1) for key in ("id", "vgs", "vds")}
    rs, rd = series_resistance(flat, lengths, vgs_grid.ravel(), vds_grid.ravel(), folder)
    rs4 = rs[:, None, None, None]
    rd4 = rd[:, None, None, None]

    # Terminal conductances through the series resistances
    divider = 1 + (raw["gm"] + raw["gmbs"]) * rs4 + raw["gds"] * (rs4 + rd4)
    gm = raw["gm"] / divider
    cgs = -raw["cgs"] + raw["cgso"]
    cgd = -raw["cgd"] + raw["cgdo"]

    # Gate capacitance at the terminals: the channel current moves the inner
    # source up and the inner drain down as the gate rises, which takes charge
    # off the gate through cgs and puts it back through cgd.
    cgg = raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"] - gm * (cgs * rs4 - cgd * rd4)
    gds = raw["gds"] / divider
    cgd = cgd * (1 - gds * rd4) + cgs * gds * rs4
    arrays = {
        "id": raw["id"],
        "gm": gm,
        "gds": gds,
        "gmb": raw["gmbs"] / divider,
        "cgg": cgg,
        "cgs": cgs,
        "cgd": cgd,
        "cdd": raw["cdd"] + raw["cgdo"] + raw["capbd"],
        "vth": raw["vth"],
        "qg": raw["qg"],
    }
    ron_index = VDS.index(RON_VDS)
    current = raw["id"][:, :, ron_index, :]
    if np.any(current <= 0):
        raise SweepError(f"{folder}: a finger carries no forward current at VDS = {RON_VDS * 1e3:g} mV, so its on-resistance is undefined")
    arrays["ron"] = RON_VDS / current
    return {key: value.astype(np.float64) for key, value in arrays.items()}, rs, rd


def model_names(log, lengths, path):
    found = dict(MODEL_LINE.findall(log))
    names = []
    for index, length in enumerate(lengths):
        if f"xf{index}" not in found:
            raise SweepError(f"{path}: ngspice named no model card for the finger at L = {length:g} um")
        names.append(found[f"xf{index}"])
    return names


def check_bins(names, lengths, bins, path):
    """Fingers share a model card exactly where the kit's cards put their lengths in one bin."""
    for index in range(1, len(lengths)):
        same_bin = expected_bin(lengths[index], bins) == expected_bin(lengths[index - 1], bins)
        if same_bin != (names[index] == names[index - 1]):
            raise SweepError(f"{path}: ngspice took model cards {names[index - 1]} and {names[index]} for L = "
                             f"{lengths[index - 1]:g} and {lengths[index]:g} um, whose bins are "
                             f"{expected_bin(lengths[index - 1], bins)} and {expected_bin(lengths[index], bins)}")

    # A card further up the axis must not come back for another bin
    cards = {}
    for length, name in zip(lengths, names):
        found = expected_bin(length, bins)
        if cards.setdefault(name, found) != found:
            raise SweepError(f"{path}: ngspice took model card {name} for bin {cards[name]} and again for "
                             f"L = {length:g} um in bin {found}")


def edge_steps(arrays, lengths, names, axes=None):
    """Step in ID at each bin edge: the upper bin's curve in log-log, carried down to the edge, against the lower.

    With the bias axes given, each step also names the bias of its greatest point and
    gives the greatest step at VGS of 1.5 V and more."""
    steps = []
    current = arrays["id"][:, :, 2:, :]
    for index in range(1, len(lengths) - 1):
        if names[index] == names[index - 1] or names[index] != names[index + 1]:
            continue
        edge, above, next_up = lengths[index - 1], lengths[index], lengths[index + 1]
        low, high, further = current[index - 1], current[index], current[index + 1]
        usable = (low > 1e-9) & (high > 1e-9) & (further > 1e-9)
        if not usable.any():
            continue
        with np.errstate(divide="ignore", invalid="ignore"):
            slope = np.log(further / np.where(usable, high, 1)) / math.log(next_up / above)
            carried = np.log(np.where(usable, high, 1)) + slope * math.log(edge / above)
            ratio = np.where(usable, np.abs(np.exp(carried - np.log(np.where(usable, low, 1))) - 1), -1.0)
        step = {"edge": edge, "above": above, "step": float(ratio.max())}
        if axes is not None:
            vsb, vds, vgs = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
            step.update(vsb=axes["vsb"][vsb], vds=axes["vds"][vds + 2], vgs=axes["vgs"][vgs])
            strong = np.array(axes["vgs"]) >= 1.5
            step["strong_step"] = float(max(ratio[:, :, strong].max(), 0.0))
        steps.append(step)
    return steps


def sweep_table(device_name, corner, root, version):
    """Sweep one table in its own run folder and write it; the time in seconds is returned."""
    started = time.monotonic()
    device = DEVICES[device_name]
    record = current_record(device, corner, version)
    lengths = tuple(record["axes"]["l"])
    folder = Path(root) / "run" / device.name / corner.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "sweep.sp").write_text(deck(device, corner, lengths))
    try:
        log = run_batch(folder, "sweep.sp", NGSPICE_TIMEOUT)
    except NgspiceError as error:
        raise SweepError(str(error)) from None

    try:
        arrays, rs, rd = build_arrays(folder, device, lengths)
    except RawError as error:
        raise SweepError(str(error)) from None
    names = model_names(log, lengths, folder / "sweep.log")
    check_bins(names, lengths, device_bins(device), folder / "sweep.log")
    record["models_of_l"] = names
    record["rs"] = [round(value, 4) for value in rs]
    record["rd"] = [round(value, 4) for value in rd]
    record["steps"] = edge_steps(arrays, lengths, names, {"vsb": VSB, "vds": VDS, "vgs": VGS})
    record["seconds"] = round(time.monotonic() - started, 1)
    path = table_path(root, device, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".partial.npz")
    np.savez(partial, record=np.array(json.dumps(record, sort_keys=True)), **arrays)
    partial.replace(path)
    for raw in folder.glob("*.raw"):
        raw.unlink()
    return record["seconds"]


def stale_reason(path, expected):
    """Why the table at path must be swept again, or None when its record matches the present kit."""
    if not Path(path).is_file():
        return "no table"
    try:
        record = load_table(path).record
    except TableError as error:
        return f"unreadable ({error})"
    changed = differences(record, expected)
    return f"{', '.join(changed)} changed" if changed else None


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def sweep(devices, corners, root, jobs=None, force=False):
    """Sweep every stale table of the devices at the corners over a pool of workers."""
    root = Path(root)
    version = ngspice_version()
    todo = []
    for name in devices:
        if name not in DEVICES:
            raise SweepError(f"no table is defined for device {name!r}; the devices are {', '.join(DEVICES)}")
        for corner in corners:
            path = table_path(root, DEVICES[name], corner)
            reason = "forced" if force else stale_reason(path, current_record(DEVICES[name], corner, version))
            if reason:
                todo.append((name, corner))
                say(f"{name} at {corner.name}: sweep ({reason})")
            else:
                say(f"{name} at {corner.name}: up to date")
    started = time.monotonic()
    jobs = jobs or workers()
    if todo:
        with ProcessPoolExecutor(max_workers=min(jobs, len(todo))) as pool:
            futures = [(name, corner, pool.submit(sweep_table, name, corner, root, version)) for name, corner in todo]
            failures = []
            for name, corner, future in futures:
                try:
                    say(f"{name} at {corner.name}: swept in {future.result():.1f} s")
                except SweepError as error:
                    failures.append(f"{name} at {corner.name}: {error}")
            if failures:
                raise SweepError("; ".join(failures))
    elapsed = time.monotonic() - started
    say(f"{len(todo)} of {len(devices) * len(corners)} tables swept in {elapsed:.1f} s on {jobs} workers")
    return elapsed, len(todo)


def all_corners():
    return [Corner(process, temp) for process in PROCESSES for temp in TEMPERATURES]

"""Reading ngspice wrdata files."""

import argparse
import math
import os
from pathlib import Path


class MeasurementError(Exception):
    """A bench output that can't be measured, with the reason."""


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasurementError(f"{path}: no vector names on the first line")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where {len(names)} were named")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if len(time) < 2:
        raise MeasurementError(f"{path}: fewer than two points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path}: time does not increase")
    return columns


def crossings(time, values, level, rising):
    """Times where values cross level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def clock_phases(time, clock, vdd, rising):
    """(start, end) of every whole phase that begins on a rising or a falling clock edge at 50 percent."""
    half = vdd / 2
    starts = crossings(time, clock, half, rising=rising)
    ends = crossings(time, clock, half, rising=not rising)
    phases = []
    for start in starts:
        later = [end for end in ends if end > start]
        if later:
            phases.append((start, later[0]))
    return phases


def track_phases(time, clock, vdd):
    """(start, end) of every whole track phase, from clock edges at 50 percent."""
    return clock_phases(time, clock, vdd, rising=True)


def value_at(time, values, at):
    """Linear interpolation of values at one time inside the record."""
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"time {at:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    for index in range(1, len(time)):
        if time[index] >= at:
            span = time[index] - time[index - 1]
            fraction = (at - time[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def post_parser(prog, description, data_name):
    """Arguments of a post script: the record and the supply, both defaulting to signoff's run."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("data", nargs="?", help=f"wrdata file (default: {data_name} in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    return parser


def post_inputs(args, data_name):
    """Record path and supply from the arguments, else from SIGNOFF_DIR and SIGNOFF_VDD."""
    try:
        data = Path(args.data) if args.data else Path(os.environ["SIGNOFF_DIR"]) / data_name
        supply = os.environ["SIGNOFF_VDD"] if args.vdd is None else args.vdd
    except KeyError as error:
        raise MeasurementError(f"{error.args[0]} is not set") from None
    try:
        vdd = float(supply)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD {supply!r} is not a number") from None
    if not vdd > 0:
        raise MeasurementError(f"supply {supply!r} is not positive")
    return data, vdd


def input_file(value, name):
    """The resolved path of an input that must exist, named in the error by its role."""
    path = Path(value).resolve()
    if not path.is_file():
        raise MeasurementError(f"{value}: file not found ({name})")
    return path

"""Reading ngspice wrdata files."""

import argparse
import math
import os
from dataclasses import dataclass
from pathlib import Path


class MeasurementError(Exception):
    """A bench output that can't be measured, with the reason."""


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, one point at each time."""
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
    numbers = []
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
        numbers.append(number)
    if len(numbers) < 2:
        raise MeasurementError(f"{path}: fewer than two points")

    # Keep one point at each time
    kept = kept_points(columns[names[0]], path, lambda index: f"{path}:{numbers[index]}")
    return Record({name: [values[index] for index in kept.indices] for name, values in columns.items()},
                  kept.repeated, kept.dropped)


class Record(dict):
    """Columns of a record by vector name, with the count of repeated time points and of points dropped."""

    def __init__(self, columns, repeated=0, dropped=0):
        super().__init__(columns)
        self.repeated = repeated
        self.dropped = dropped


class KeptPoints:
    """Indices of the points kept, with the count of repeated time points and of points dropped."""

    def __init__(self, indices, repeated, dropped):
        self.indices = indices
        self.repeated = repeated
        self.dropped = dropped


def kept_points(time, source, where=None):
    """Indices of the last point at each time, refusing time that goes back or is not finite.

    ngspice writes two points at one instant at some breakpoints. The later of them is
    kept, since the run goes on from it.
    """
    where = where or (lambda index: f"{source}: point {index + 1}")
    indices, repeated, dropped, run = [], 0, 0, 0
    for index, now in enumerate(time):
        if not math.isfinite(now):
            raise MeasurementError(f"{where(index)}: time that is not finite")
        if indices and now < time[indices[-1]]:
            raise MeasurementError(f"{where(index)}: time goes back from {time[indices[-1]]:.12g} s to {now:.12g} s")
        if indices and now == time[indices[-1]]:
            if run == 1:
                repeated += 1
            dropped += 1
            run += 1
            indices[-1] = index
        else:
            run = 1
            indices.append(index)
    if len(indices) < 2:
        raise MeasurementError(f"{source}: fewer than two points at distinct times")
    return KeptPoints(indices, repeated, dropped)


def repeated_note(record):
    """The log line on the repeated time points of a record or of kept_points, or None where there were none."""
    repeated, dropped = getattr(record, "repeated", 0), getattr(record, "dropped", 0)
    if not repeated:
        return None
    if dropped > repeated and repeated == 1:
        return f"1 repeated time point at a breakpoint, with {dropped + 1} points at it; the last kept"
    if dropped > repeated:
        return (f"{repeated} repeated time points at breakpoints, with {dropped + repeated} points at them; "
                f"the last at each kept")
    if repeated == 1:
        return "1 repeated time point at a breakpoint; the later of the two kept"
    return f"{repeated} repeated time points at breakpoints; the later of each kept"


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


FIT_FROM_S = 3.5e-9
FIT_TO_S = 5e-9
EDGE_BAND_V = 20e-6
BEFORE_EDGE_S = 0.1e-9


@dataclass(frozen=True)
class EdgeEnd:
    """End of the hold edge on vout, with the line fitted to the held value."""
    edge: float
    instant: float
    ended: bool
    slope: float
    residual: float

    @property
    def delay(self):
        return self.instant - self.edge

    def note(self):
        """What the log says of the edge."""
        text = (f"hold edge at {self.edge * 1e9:.3f} ns ends {self.delay * 1e9:.3f} ns into hold, "
                f"held value moving {self.slope * 1e-3:+.3f} uV/ns")
        if not self.ended:
            text += (f"; the edge had not ended {FIT_FROM_S * 1e9:g} ns into hold (residual "
                     f"{self.residual * 1e6:.1f} uV), so its end is taken there")
        return text


def hold_edge_end(time, vout, edge):
    """First instant after the falling clock edge from which vout less the line fitted from 3.5 to 5 ns into
    hold stays within 20 uV, and 3.5 ns into hold at the latest."""
    fit_from, fit_to = edge + FIT_FROM_S, edge + FIT_TO_S
    if not time[0] < edge:
        raise MeasurementError(f"the record starts at {time[0] * 1e9:.3f} ns, not before the hold edge at "
                               f"{edge * 1e9:.3f} ns")
    if time[-1] < fit_to:
        raise MeasurementError(f"the record ends at {time[-1] * 1e9:.3f} ns, before {FIT_TO_S * 1e9:g} ns into "
                               f"the hold from {edge * 1e9:.3f} ns")

    # Fit a straight line to the held value
    fitted = [(t - edge, v) for t, v in zip(time, vout) if fit_from <= t <= fit_to]
    if len(fitted) < 3:
        raise MeasurementError(f"{len(fitted)} points from {FIT_FROM_S * 1e9:g} to {FIT_TO_S * 1e9:g} ns into the "
                               f"hold from {edge * 1e9:.3f} ns, fewer than three to fit a line")
    count = len(fitted)
    mean_t = sum(t for t, _ in fitted) / count
    mean_v = sum(v for _, v in fitted) / count
    slope = (sum((t - mean_t) * (v - mean_v) for t, v in fitted)
             / sum((t - mean_t) ** 2 for t, _ in fitted))

    # Walk back from the end of the fit to the last point outside the band
    points = [(t, v - mean_v - slope * (t - edge - mean_t)) for t, v in zip(time, vout) if edge < t <= fit_to]
    residual = max(abs(r) for t, r in points if t >= fit_from)
    outside = [index for index, (_, r) in enumerate(points) if abs(r) > EDGE_BAND_V]
    if not outside:
        instant = edge
    elif outside[-1] == len(points) - 1:
        instant = math.inf
    else:
        (t0, r0), (t1, r1) = points[outside[-1]], points[outside[-1] + 1]
        target = math.copysign(EDGE_BAND_V, r0)
        instant = t0 + (r0 - target) / (r0 - r1) * (t1 - t0)
    ended = instant <= fit_from
    return EdgeEnd(edge, instant if ended else fit_from, ended, slope, residual)


def held_before(time, vout, edge):
    """vout just before the falling clock edge."""
    return value_at(time, vout, edge - BEFORE_EDGE_S)

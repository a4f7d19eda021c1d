"""Lookup table reader."""

import json
import math
import numbers
import zipfile
from collections import Counter
from pathlib import Path

import numpy as np

STORED = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "qg")
DERIVED = ("gm_id", "id_w", "ft", "gm_gds")
RESISTANCES = ("ron",)
QUANTITIES = STORED + DERIVED + RESISTANCES
LINEAR = ("gm_id", "gm_gds", "vth", "qg")
BIAS_AXES = ("vsb", "vds", "vgs")
RECORD_KEYS = ("format", "device", "process", "temp", "finger_width", "ngspice", "models", "axes", "models_of_l")
UNITS = {"l": "um", "vgs": "V", "vds": "V", "vsb": "V"}
TOLERANCE = 1e-9

# Arrays read from table files, by figure, for the tests of what a sizing loads
ARRAYS_READ = Counter()

# What each derived figure is computed from
SOURCES = {"gm_id": ("gm", "id"), "id_w": ("id",), "ft": ("gm", "cgg"), "gm_gds": ("gm", "gds")}


class TableError(Exception):
    """A table that is missing or garbled, or a lookup it can't answer."""


def open_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table missing; sweep it with make tables")
    try:
        return np.load(path, allow_pickle=False)
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: not a readable table ({error})") from None


def parse_record(text, path):
    try:
        record = json.loads(text)
    except (TypeError, ValueError) as error:
        raise TableError(f"{path}: garbled record ({error})") from None
    if not isinstance(record, dict):
        raise TableError(f"{path}: garbled record (not a table of keys)")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise TableError(f"{path}: garbled record (no {', '.join(missing)})")
    axes = record["axes"]
    if not isinstance(axes, dict) or sorted(axes) != sorted(UNITS):
        raise TableError(f"{path}: garbled record (axes must be {', '.join(UNITS)})")
    for name, values in axes.items():
        if not isinstance(values, list) or len(values) < 2 or not all(isinstance(value, (int, float)) for value in values):
            raise TableError(f"{path}: garbled record (axis {name} is not a list of numbers)")
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise TableError(f"{path}: garbled record (axis {name} does not rise)")
    if not isinstance(record["models_of_l"], list) or len(record["models_of_l"]) != len(axes["l"]):
        raise TableError(f"{path}: garbled record (one model card a length expected)")
    if not isinstance(record["finger_width"], (int, float)) or record["finger_width"] <= 0:
        raise TableError(f"{path}: garbled record (finger width {record['finger_width']!r})")
    return record


def read_record(path):
    with open_table(path) as data:
        try:
            text = str(data["record"])
        except KeyError:
            raise TableError(f"{path}: garbled table (no record)") from None
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: not a readable table ({error})") from None
    return parse_record(text, path)


def load_table(path):
    path = Path(path)
    with open_table(path) as data:
        try:
            stored = {name: data[name] for name in data.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: not a readable table ({error})") from None
    if "record" not in stored:
        raise TableError(f"{path}: garbled table (no record)")
    record = parse_record(str(stored.pop("record")), path)
    arrays = {}
    for name, values in stored.items():
        if values.dtype.kind != "f":
            raise TableError(f"{path}: garbled table ({name} holds {values.dtype}, not numbers)")
        arrays[name] = values.astype(np.float64)
        ARRAYS_READ[name] += 1
    return Table(path, arrays, record)


def on_axis(axis, name, value, path):
    """The value, held to the axis' ends where it lies within the tolerance outside them."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise TableError(f"{path}: {name} = {value!r} is not a number")
    if value < axis[0] - TOLERANCE or value > axis[-1] + TOLERANCE:
        raise TableError(f"{path}: {name} = {value:g} {UNITS[name]} is outside the table's axis, "
                         f"{axis[0]:g} to {axis[-1]:g} {UNITS[name]}")
    return min(max(float(value), axis[0]), axis[-1])


def plane_indices(axis, value, name, path):
    """The two points of an axis around a value, as a slice."""
    axis = np.asarray(axis, dtype=np.float64)
    value = on_axis(axis, name, value, path)
    upper = min(max(int(np.searchsorted(axis, value - TOLERANCE)), 1), len(axis) - 1)
    return slice(upper - 1, upper + 1)


def load_planes(path, figures, vds, vsb):
    """A table of the figures named at the VDS and VSB points around one bias only, read one array at a time."""
    path = Path(path)
    names = []
    for figure in figures:
        if figure not in QUANTITIES:
            raise TableError(f"{path}: no figure {figure!r}; the table holds {', '.join(QUANTITIES)}")
        for name in SOURCES.get(figure, (figure,)):
            if name not in names:
                names.append(name)
    with open_table(path) as data:
        try:
            if "record" not in data.files:
                raise TableError(f"{path}: garbled table (no record)")
            record = parse_record(str(data["record"]), path)
            vsb_slice = plane_indices(record["axes"]["vsb"], vsb, "vsb", path)
            vds_slice = plane_indices(record["axes"]["vds"], vds, "vds", path)
            arrays = {}
            for name in names:
                if name not in data.files:
                    raise TableError(f"{path}: garbled table (no {name})")
                values = data[name]
                ARRAYS_READ[name] += 1
                if values.dtype.kind != "f":
                    raise TableError(f"{path}: garbled table ({name} holds {values.dtype}, not numbers)")
                expected = (len(record["axes"]["l"]), len(record["axes"]["vsb"]))
                if values.shape[:2] != expected:
                    raise TableError(f"{path}: garbled table ({name} has shape {values.shape}, axes give {expected} first)")
                cut = values[:, vsb_slice] if name in RESISTANCES else values[:, vsb_slice, vds_slice]
                arrays[name] = np.array(cut, dtype=np.float64)
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: not a readable table ({error})") from None
    axes = dict(record["axes"], vsb=record["axes"]["vsb"][vsb_slice], vds=record["axes"]["vds"][vds_slice])
    return Table(path, arrays, record, figures=tuple(figures), axes=axes)


class Table:
    """One device at one corner, with interpolated lookups."""

    def __init__(self, path, stored, record, figures=None, axes=None):
        self.path = Path(path)
        self.record = record
        self.figures = figures
        self.axes = {name: np.array(values, dtype=np.float64) for name, values in (axes or record["axes"]).items()}
        self.models_of_l = list(record["models_of_l"])
        self.finger_width = float(record["finger_width"])
        shape = tuple(len(self.axes[name]) for name in ("l",) + BIAS_AXES)
        ron_shape = (shape[0], shape[1], shape[3])
        self.arrays = {}
        for name in STORED + RESISTANCES:
            if name not in stored:
                if figures is not None:
                    continue
                raise TableError(f"{path}: garbled table (no {name})")
            expected = ron_shape if name in RESISTANCES else shape
            if stored[name].shape != expected:
                raise TableError(f"{path}: garbled table ({name} has shape {stored[name].shape}, axes give {expected})")
            if not np.all(np.isfinite(stored[name])):
                raise TableError(f"{path}: garbled table ({name} holds a value that is not a finite number)")
            self.arrays[name] = stored[name]

        # Derived figures; gm/ID has no value without drain bias
        def have(name):
            return all(source in self.arrays for source in SOURCES[name])

        with np.errstate(divide="ignore", invalid="ignore"):
            if have("gm_id"):
                current = self.arrays["id"]
                biased = (current > 0) & (self.arrays["gm"] > 0) & (self.axes["vds"][None, None, :, None] > 0)
                self.arrays["gm_id"] = np.where(biased, self.arrays["gm"] / current, np.nan)
            if have("id_w"):
                self.arrays["id_w"] = self.arrays["id"] / self.finger_width
            if have("ft"):
                self.arrays["ft"] = self.arrays["gm"] / (2 * math.pi * self.arrays["cgg"])
            if have("gm_gds"):
                self.arrays["gm_gds"] = self.arrays["gm"] / self.arrays["gds"]

    @property
    def device(self):
        return self.record["device"]

    @property
    def corner(self):
        temp = self.record["temp"]
        return f"{self.record['process']}, {temp:g} C"

    def check_axis(self, name, value):
        return on_axis(self.axes[name], name, value, self.path)

    def bracket(self, name, value):
        """Indices and weight of the upper point for one axis."""
        axis = self.axes[name]
        upper = int(np.searchsorted(axis, value))
        if upper < len(axis) and abs(axis[upper] - value) <= TOLERANCE:
            return upper, upper, 0.0
        lower = upper - 1
        return lower, upper, (value - axis[lower]) / (axis[upper] - axis[lower])

    def length_points(self, length):
        """The one or two lengths to interpolate between, never across a bin edge."""
        lower, upper, weight = self.bracket("l", length)
        if lower != upper and self.models_of_l[lower] != self.models_of_l[upper]:
            axis = self.axes["l"]
            raise TableError(f"{self.path}: L = {length:g} um falls between {axis[lower]:g} and {axis[upper]:g} um, "
                             f"on two sides of a model bin edge ({self.models_of_l[lower]} and {self.models_of_l[upper]})")
        return lower, upper, weight

    def length_neighbours(self, lower, upper):
        """The two lengths around the point and a third of the same bin where the bin has one."""
        model = self.models_of_l[lower]
        for extra in (lower - 1, upper + 1):
            if 0 <= extra < len(self.models_of_l) and self.models_of_l[extra] == model:
                return sorted((lower, upper, extra))
        return [lower, upper]

    def bias_value(self, name, index, point):
        """Multilinear interpolation over the bias axes at one length, in the logarithm where the figure is positive."""
        array = self.arrays[name][index]
        axes = ("vsb", "vgs") if name in RESISTANCES else BIAS_AXES
        brackets = [self.bracket(axis, point[axis]) for axis in axes]
        corners = []
        for position in range(1 << len(axes)):
            spot, weight = [], 1.0
            for bit, (lower, upper, fraction) in enumerate(brackets):
                if position >> bit & 1:
                    spot.append(upper)
                    weight *= fraction
                else:
                    spot.append(lower)
                    weight *= 1 - fraction
            if weight:
                corners.append((weight, array[tuple(spot)]))
        return combine(corners, name)

    def lookup(self, name, l, vgs, vds=None, vsb=0.0):
        """One figure at a length in um and a bias in V; vds is not used for ron, which is taken at 5 mV."""
        if name not in QUANTITIES:
            raise TableError(f"{self.path}: no figure {name!r}; the table holds {', '.join(QUANTITIES)}")
        if name not in self.arrays:
            raise TableError(f"{self.path}: {name} was not read; this table holds {', '.join(self.figures)} only")
        point = {"vgs": self.check_axis("vgs", vgs), "vsb": self.check_axis("vsb", vsb)}
        if name not in RESISTANCES:
            point["vds"] = self.check_axis("vds", vds)
        length = self.check_axis("l", l)
        lower, upper, weight = self.length_points(length)
        if lower == upper:
            value = self.bias_value(name, lower, point)
        elif name in LINEAR:
            low, high = (self.bias_value(name, index, point) for index in (lower, upper))
            value = low + weight * (high - low)
        else:
            indices = self.length_neighbours(lower, upper)
            values = [self.bias_value(name, index, point) for index in indices]
            if all(value > 0 for value in values):
                logs = [math.log(self.axes["l"][index]) for index in indices]
                value = math.exp(lagrange(logs, [math.log(value) for value in values], math.log(length)))
            else:
                low, high = (self.bias_value(name, index, point) for index in (lower, upper))
                value = low + weight * (high - low)
        if not math.isfinite(value):
            where = ", ".join(f"{key} = {value:g}" for key, value in point.items())
            raise TableError(f"{self.path}: {name} has no value at L = {length:g} um, {where}")
        return value


def combine(corners, name):
    values = np.array([value for _, value in corners])
    weights = np.array([weight for weight, _ in corners])
    if not np.all(np.isfinite(values)):
        return math.nan
    if name not in LINEAR and np.all(values > 0):
        return float(np.exp(np.dot(weights, np.log(values))))
    return float(np.dot(weights, values))


def lagrange(xs, ys, x):
    """The polynomial through the points, at x."""
    total = 0.0
    for index, (xi, yi) in enumerate(zip(xs, ys)):
        term = yi
        for other, xj in enumerate(xs):
            if other != index:
                term *= (x - xj) / (xi - xj)
        total += term
    return total

"""Gain request files."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from emmfit.design import DesignError, load_chip, read_toml
from emmfit.lut.sweep import DEVICES
from emmfit.sizing.gain import Request, SizingError

FILE_KEYS = ("chip", "design_corner", "margin_pct", "max_fingers", "case")
CASE_KEYS = ("name", "device", "gm_s", "ft_hz", "vds_v", "vsb_v", "l_min_um", "l_max_um", "margin_pct", "max_fingers", "about")
REQUIRED = ("name", "device", "gm_s", "ft_hz", "vds_v", "vsb_v")
NAME = re.compile(r"^[a-z][a-z0-9_]*$")


@dataclass(frozen=True)
class Cases:
    path: Path
    chip: object
    design_corner: str
    requests: tuple


def number(table, key, path, where, default=None):
    if key not in table:
        if default is None:
            raise SizingError(f"{path}: missing key {where}{key}")
        return default
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{path}: key {where}{key} must be a number, not {value!r}")
    return float(value)


def whole(table, key, path, where, default):
    value = table.get(key, default)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"{path}: key {where}{key} must be a whole number of 1 or more, not {value!r}")
    return value


def unknown(table, keys, path, where):
    extra = sorted(set(table) - set(keys))
    if extra:
        raise SizingError(f"{path}: unknown key {where}{extra[0]}")


def read_case(entry, path, where, defaults):
    unknown(entry, CASE_KEYS, path, where)
    for key in REQUIRED:
        if key not in entry:
            raise SizingError(f"{path}: missing key {where}{key}")
    name = entry["name"]
    if not isinstance(name, str) or not NAME.match(name):
        raise SizingError(f"{path}: key {where}name must be lower-case letters, digits and _, not {name!r}")
    device = entry["device"]
    if device not in DEVICES:
        raise SizingError(f"{path}: key {where}device must be one of {', '.join(DEVICES)}, not {device!r}")
    gm = number(entry, "gm_s", path, where)
    ft = number(entry, "ft_hz", path, where)
    vds = number(entry, "vds_v", path, where)
    vsb = number(entry, "vsb_v", path, where)
    for key, value in (("gm_s", gm), ("ft_hz", ft), ("vds_v", vds)):
        if not value > 0:
            raise SizingError(f"{path}: key {where}{key} must be positive, not {value:g}")
    if vsb < 0:
        raise SizingError(f"{path}: key {where}vsb_v must be 0 or more, not {vsb:g}")
    l_min = number(entry, "l_min_um", path, where) if "l_min_um" in entry else None
    l_max = number(entry, "l_max_um", path, where) if "l_max_um" in entry else None
    for key, value in (("l_min_um", l_min), ("l_max_um", l_max)):
        if value is not None and not value > 0:
            raise SizingError(f"{path}: key {where}{key} must be positive, not {value:g}")
    if l_min is not None and l_max is not None and not l_min <= l_max:
        raise SizingError(f"{path}: key {where}l_max_um lies below l_min_um")
    margin = number(entry, "margin_pct", path, where, defaults["margin_pct"])
    if margin < 0:
        raise SizingError(f"{path}: key {where}margin_pct must be 0 or more, not {margin:g}")
    max_fingers = whole(entry, "max_fingers", path, where, defaults["max_fingers"])
    if "about" in entry and not isinstance(entry["about"], str):
        raise SizingError(f"{path}: key {where}about must be a string")
    return Request(name, device, gm, ft, vds, vsb, l_min, l_max, margin, max_fingers)


def load_cases(path):
    path = Path(path)
    try:
        data = read_toml(path)
    except DesignError as error:
        raise SizingError(str(error)) from None
    unknown(data, FILE_KEYS, path, "")
    if not isinstance(data.get("chip"), str):
        raise SizingError(f"{path}: key chip must name the chip file")
    try:
        chip = load_chip(data["chip"])
    except DesignError as error:
        raise SizingError(f"{path}: key chip: {error}") from None
    names = [corner.name for corner in chip.corners]
    design_corner = data.get("design_corner", names[0])
    if design_corner not in names:
        raise SizingError(f"{path}: key design_corner {design_corner!r} is no corner of {data['chip']}")
    defaults = {"margin_pct": number(data, "margin_pct", path, "", 0.0),
                "max_fingers": whole(data, "max_fingers", path, "", 200)}
    if defaults["margin_pct"] < 0:
        raise SizingError(f"{path}: key margin_pct must be 0 or more")
    entries = data.get("case")
    if not isinstance(entries, list) or not entries:
        raise SizingError(f"{path}: key case holds no case")
    requests = []
    for index, entry in enumerate(entries):
        where = f"case[{index}]."
        if not isinstance(entry, dict):
            raise SizingError(f"{path}: key case[{index}] must be a table")
        request = read_case(entry, path, where, defaults)
        if any(other.name == request.name for other in requests):
            raise SizingError(f"{path}: key {where}name {request.name!r} is given twice")
        requests.append(request)
    return Cases(path, chip, design_corner, tuple(requests))

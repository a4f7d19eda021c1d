"""Drawing limits of the kit."""

import os
import re
from functools import lru_cache
from pathlib import Path

KIT = "sky130A"
GENERATORS = Path("libs.tech/magic/sky130A.tcl")
DRC_DECK = Path("libs.tech/klayout/drc/sky130A_mr.drc")
DEFAULTS = re.compile(r"proc sky130::sky130_fd_pr__(\w+)_defaults \{\} \{\s*return \{(.*?)\}\s*\n\}", re.DOTALL)
ON_GRID = re.compile(r"^\s*(?:diff|poly)\.ongrid\(([0-9.]+)\)", re.MULTILINE)
LIMIT_KEYS = ("wmin", "wmax", "lmin", "lmax")


class KitError(Exception):
    """A kit file that is missing or does not say what Emmfit reads from it."""


def kit_path(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root) / KIT / relative


def kit_file(relative):
    path = kit_path(relative)
    if not path.is_file():
        raise KitError(f"{path}: kit file missing")
    return path


def kit_folder(relative):
    path = kit_path(relative)
    if not path.is_dir():
        raise KitError(f"{path}: kit folder missing")
    return path


@lru_cache(maxsize=None)
def _generator_limits(path):
    limits = {}
    for model, body in DEFAULTS.findall(path.read_text(errors="replace")):
        words = body.replace("\\\n", " ").split()
        entry = {}
        for key, value in zip(words[::2], words[1::2]):
            if key in LIMIT_KEYS:
                try:
                    entry[key] = float(value)
                except ValueError:
                    raise KitError(f"{path}: {model} has {key} {value!r}, not a number") from None
        limits[model] = entry
    return limits


def device_limits(model):
    """Least and greatest width and length in um that Magic's generator takes for one model."""
    path = kit_file(GENERATORS)
    limits = _generator_limits(path).get(model)
    if limits is None:
        raise KitError(f"{path}: no generator defaults for sky130_fd_pr__{model}")
    for key in ("wmin", "lmin"):
        if key not in limits:
            raise KitError(f"{path}: sky130_fd_pr__{model} defaults give no {key}")
    return limits


@lru_cache(maxsize=None)
def _grid(path):
    values = {float(value) for value in ON_GRID.findall(path.read_text(errors="replace"))}
    if len(values) != 1:
        raise KitError(f"{path}: expected one off-grid rule for diff and poly, found {sorted(values)}")
    return values.pop()


def manufacturing_grid():
    """Grid in um that the kit's DRC deck holds diffusion and poly to."""
    return _grid(kit_file(DRC_DECK))


def on_grid(value, grid):
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6

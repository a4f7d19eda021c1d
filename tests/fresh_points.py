"""Fresh operating points of single devices, for checks of the tables."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from emmfit.corners import header
from emmfit.lut.sweep import DEVICES, Corner, table_path
from emmfit.lut.table import load_table
from emmfit.netlist import finger_line
from emmfit.ngspice import NgspiceError, run_batch

REPOSITORY = Path(__file__).resolve().parents[1]
TABLES = Path(os.environ.get("EMMFIT_LUT", REPOSITORY / "build" / "lut"))
CORNERS = (Corner("tt", 27), Corner("ss", -40), Corner("ff", 125))
FREQUENCY = 1e6
PRINTED = re.compile(r"^(\S+)\s*=\s*(\S+)\s*$", re.MULTILINE)


@dataclass(frozen=True)
class Point:
    length: float
    vgs: float
    vds: float
    vsb: float
    fingers: int = 1
    line: str = ""


def table(device, corner):
    path = table_path(TABLES, DEVICES[device], corner)
    if not path.is_file():
        pytest.fail(f"{path} missing; run make tables first")
    return load_table(path)


def deck(device, corner, points):
    polarity = DEVICES[device].polarity
    width = DEVICES[device].finger_width
    lines = [f"* Fresh points of {device} at {corner.name}", header(corner.process, 1.8, corner.temp).rstrip(),
             ".option reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-18"]
    for index, point in enumerate(points):
        lines += [f"Vg{index} g{index} 0 dc {polarity * point.vgs:g} ac 1",
                  f"Vd{index} d{index} 0 dc {polarity * point.vds:g}",
                  f"Vb{index} b{index} 0 dc {-polarity * point.vsb:g}"]
        nodes = (f"d{index}", f"g{index}", "0", f"b{index}")

        # Copy with the drain driven, for the gate-drain capacitance
        lines += [f"Vgc{index} gc{index} 0 dc {polarity * point.vgs:g}",
                  f"Vdc{index} dc{index} 0 dc {polarity * point.vds:g} ac 1",
                  finger_line(f"C{index}", (f"dc{index}", f"gc{index}", "0", f"b{index}"), device, width, point.length)]
        if point.line:
            lines.append(point.line.format(nodes=" ".join(nodes)))
        elif point.fingers == 1:
            lines.append(finger_line(f"P{index}", nodes, device, width, point.length))
        else:
            lines += [finger_line(f"P{index}[{finger}]", nodes, device, width, point.length) for finger in range(point.fingers)]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print i(vd{index})" for index in range(len(points))]
    lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    lines += [f"print real(i(vd{index})) imag(i(vg{index})) imag(i(vgc{index}))" for index in range(len(points))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(folder, text, name="fresh.sp"):
    """Run one deck with ngspice and return what it printed, by name in print order."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    try:
        printed = run_batch(folder, name, 600)
    except NgspiceError as error:
        pytest.fail(str(error))
    values = {}
    for key, text_value in PRINTED.findall(printed):
        values.setdefault(key, []).append(float(text_value))
    return values


def measure(device, corner, points, folder):
    """Terminal current, low-frequency gm and gate capacitance, and fT of each point."""
    values = run(folder, deck(device, corner, points))
    figures = []
    for index, point in enumerate(points):
        current = abs(values[f"i(vd{index})"][0])
        gm = abs(values[f"real(i(vd{index}))"][0])
        cgg = abs(values[f"imag(i(vg{index}))"][0]) / (2 * math.pi * FREQUENCY)
        # Keep the sign of cgd, which turns negative at L = 0.15 um at ff
        cgd = values[f"imag(i(vgc{index}))"][0] / (2 * math.pi * FREQUENCY)
        figures.append({"id": current, "gm": gm, "cgg": cgg, "cgd": cgd, "ft": gm / (2 * math.pi * cgg),
                        "id_w": current / (point.fingers * DEVICES[device].finger_width),
                        "ron": point.vds / current})
    return figures


def unity_crossing(frequencies, gain):
    """Frequency at which the log of the current gain crosses 0, interpolated in the logarithms."""
    assert gain[0] > 0, f"current gain {math.exp(gain[0]):.3g} at {frequencies[0]:g} Hz"
    below = np.flatnonzero(gain < 0)
    assert below.size, f"current gain stays above 1 up to {frequencies[-1]:g} Hz"
    upper = int(below[0])
    logs = np.log(frequencies)
    fraction = gain[upper - 1] / (gain[upper - 1] - gain[upper])
    return math.exp(logs[upper - 1] + fraction * (logs[upper] - logs[upper - 1]))

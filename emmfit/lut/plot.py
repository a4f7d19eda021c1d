"""Lookup table plots."""

from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from emmfit.lut.sweep import RON_VDS
from emmfit.lut.table import TOLERANCE, TableError, load_table

VDS_POINT = 0.9
FIGURE_SIZE = (9.0, 6.0)
DPI = 100


@dataclass
class Plot:
    name: str
    title: str
    x_label: str
    y_label: str
    x_log: bool
    y_log: bool
    curves: list = field(default_factory=list)

    def add(self, label, x, y):
        if len(x):
            self.curves.append((label, x, y))


def nearest_index(axis, value):
    """Index of the axis point nearest the value, the lower one on a tie."""
    return int(np.argmin(np.abs(np.asarray(axis, dtype=float) - value)))


def zero_index(table, name):
    axis = table.axes[name]
    found = np.flatnonzero(np.abs(axis) <= TOLERANCE)
    if not len(found):
        raise TableError(f"{table.path}: the {name} axis has no point at 0 V")
    return int(found[0])


def plots(table):
    """The gm/ID, fT and ron plots of a table, each with at least one curve."""
    axes = table.axes
    vds = nearest_index(axes["vds"], VDS_POINT)
    vsb = zero_index(table, "vsb")
    least = int(np.argmin(axes["l"]))
    heading = f"{table.device} at {table.corner}, finger W = {table.finger_width:g} um"
    bias = f"VDS = {axes['vds'][vds]:g} V, VSB = {axes['vsb'][vsb]:g} V"

    gm_id = Plot("gm_id", f"{heading}\ngm/ID at {bias}", "ID/W (A/um)", "gm/ID (1/V)", True, False)
    ft = Plot("ft", f"{heading}\nfT at {bias}", "gm/ID (1/V)", "fT (GHz)", False, True)
    ron = Plot("ron", f"{heading}\nron at L = {axes['l'][least]:g} um, VDS = {RON_VDS * 1e3:g} mV",
               "VGS (V)", "ron (ohm)", False, True)

    # Collect one curve a length at the chosen bias
    for position, length in enumerate(axes["l"]):
        ratio = table.arrays["gm_id"][position, vsb, vds]
        density = table.arrays["id_w"][position, vsb, vds]
        frequency = table.arrays["ft"][position, vsb, vds]
        label = f"L = {length:g} um"
        keep = np.isfinite(ratio) & (density > 0)
        gm_id.add(label, density[keep], ratio[keep])
        keep = np.isfinite(ratio) & np.isfinite(frequency) & (frequency > 0)
        ft.add(label, ratio[keep], frequency[keep] / 1e9)

    # Collect one curve a VSB at the least length
    for position, value in enumerate(axes["vsb"]):
        resistance = table.arrays["ron"][least, position]
        keep = np.isfinite(resistance) & (resistance > 0)
        ron.add(f"VSB = {value:g} V", axes["vgs"][keep], resistance[keep])

    result = [gm_id, ft, ron]
    for plot in result:
        if not plot.curves:
            raise TableError(f"{table.path}: the {plot.name} plot has no curve, no point of the table can be drawn")
    return result


def write_plot(plot, path):
    figure = plt.figure(figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")
    try:
        axes = figure.add_subplot()
        colors = plt.colormaps["viridis"](np.linspace(0, 0.9, len(plot.curves)))
        for (label, x, y), color in zip(plot.curves, colors):
            axes.plot(x, y, color=color, linewidth=1.2, marker=".", markersize=3, label=label)
        axes.set_xscale("log" if plot.x_log else "linear")
        axes.set_yscale("log" if plot.y_log else "linear")
        axes.set_xlabel(plot.x_label)
        axes.set_ylabel(plot.y_label)
        axes.set_title(plot.title, fontsize="medium")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize="small")

        # Save under a temporary name so that a failed save never leaves a half PNG
        partial = path.with_name(path.stem + ".partial.png")
        try:
            figure.savefig(partial, format="png", dpi=DPI)
            partial.replace(path)
        except BaseException:
            partial.unlink(missing_ok=True)
            raise
    finally:
        plt.close(figure)


def plot_table(table_path, out_folder):
    """Write the gm/ID, fT and ron plots of one table into out_folder and return their paths."""
    table_path = Path(table_path)
    table = load_table(table_path)
    drawn = plots(table)

    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for plot in drawn:
        path = out_folder / f"{table.device}_{table_path.stem}_{plot.name}.png"
        write_plot(plot, path)
        paths.append(path)
    return paths

"""Lookup table plots"""

import os
import re
import struct
from pathlib import Path

import matplotlib.figure
import matplotlib.pyplot as plt
import numpy as np
import pytest

from emmfit.lut.plot import DPI, FIGURE_SIZE, nearest_index, plot_table, plots
from emmfit.lut.table import TableError, load_table
from synthetic_tables import LENGTHS, VDS, VGS, VSB, arrays, record, write_table

REPOSITORY = Path(__file__).resolve().parent.parent
SIGNATURE = b"\x89PNG\r\n\x1a\n"
NAMES = ("gm_id", "ft", "ron")


def png_size(path):
    data = path.read_bytes()
    assert data.startswith(SIGNATURE), f"{path} is not a PNG file"
    return struct.unpack(">II", data[16:24])


def table_with(tmp_path, change=None, **axes):
    entry = record()
    entry["axes"].update(axes)
    values = arrays(entry)
    if change:
        change(values)
    return write_table(tmp_path / "tt_27C.npz", entry, values)


def by_name(table):
    return {plot.name: plot for plot in plots(table)}


# Files of a synthetic table
def test_plots_are_named_pngs(tmp_path):
    out = tmp_path / "plots" / "tt"
    paths = plot_table(write_table(tmp_path / "tt_27C.npz"), out)
    assert paths == [out / f"nfet_01v8_tt_27C_{name}.png" for name in NAMES]
    for path in paths:
        assert png_size(path) == (FIGURE_SIZE[0] * DPI, FIGURE_SIZE[1] * DPI)
    assert sorted(out.iterdir()) == sorted(paths)
    assert plt.get_fignums() == []


def test_curves_one_a_length_and_one_a_vsb(tmp_path):
    drawn = by_name(load_table(write_table(tmp_path / "tt_27C.npz")))
    labels = [f"L = {length:g} um" for length in LENGTHS]
    assert [label for label, _, _ in drawn["gm_id"].curves] == labels
    assert [label for label, _, _ in drawn["ft"].curves] == labels
    assert [label for label, _, _ in drawn["ron"].curves] == [f"VSB = {value:g} V" for value in VSB]


def test_bias_and_length_in_titles(tmp_path):
    drawn = by_name(load_table(write_table(tmp_path / "tt_27C.npz")))
    for name in ("gm_id", "ft"):
        assert "nfet_01v8 at tt, 27 C, finger W = 2 um" in drawn[name].title
        assert "VDS = 1 V, VSB = 0 V" in drawn[name].title
    assert "L = 0.15 um, VDS = 5 mV" in drawn["ron"].title


# Bias point of the gm/ID and fT plots
@pytest.mark.parametrize("axis, index", [
    ((0.5, 0.85, 1.0), 1),
    ((0.5, 0.8, 0.95), 2),
    ((0.95, 1.2, 1.5), 0),
])
def test_nearest_vds(axis, index):
    assert nearest_index(axis, 0.9) == index


def test_nearest_vds_tie_takes_lower():
    assert nearest_index((0.5, 1.5), 1.0) == 0


def test_curves_taken_at_nearest_vds_and_zero_vsb(tmp_path):
    table = load_table(write_table(tmp_path / "tt_27C.npz"))
    drawn = by_name(table)
    column = VDS.index(1.0)
    _, density, ratio = drawn["gm_id"].curves[2]
    assert np.array_equal(density, table.arrays["id_w"][2, 0, column])
    assert np.array_equal(ratio, table.arrays["gm_id"][2, 0, column])
    _, ratio, frequency = drawn["ft"].curves[2]
    assert np.allclose(frequency * 1e9, table.arrays["ft"][2, 0, column])


def test_ron_at_least_length(tmp_path):
    table = load_table(write_table(tmp_path / "tt_27C.npz"))
    _, vgs, resistance = by_name(table)["ron"].curves[1]
    assert np.array_equal(vgs, np.array(VGS))
    assert np.array_equal(resistance, table.arrays["ron"][0, 1])


def test_falling_length_axis_fails(tmp_path):
    path = table_with(tmp_path, l=list(reversed(LENGTHS)))
    with pytest.raises(TableError, match="axis l does not rise"):
        plot_table(path, tmp_path / "plots")


def test_vsb_axis_just_off_zero_is_taken(tmp_path):
    table = load_table(table_with(tmp_path, vsb=[0.5e-9, 0.9, 1.8]))
    assert len(by_name(table)["gm_id"].curves) == len(LENGTHS)


def test_vsb_axis_just_past_zero_fails(tmp_path):
    path = table_with(tmp_path, vsb=[2e-9, 0.9, 1.8])
    with pytest.raises(TableError, match=re.escape(f"{path}: the vsb axis has no point at 0 V")):
        plot_table(path, tmp_path / "plots")


# Points and curves that can't be drawn
def test_points_without_current_left_out(tmp_path):
    def no_current_below_one_volt(values):
        values["id"][..., :2] = 0.0

    drawn = by_name(load_table(table_with(tmp_path, no_current_below_one_volt)))
    for name in ("gm_id", "ft"):
        for _, x, y in drawn[name].curves:
            assert len(x) == len(y) == len(VGS) - 2
            assert np.all(np.isfinite(x)) and np.all(np.isfinite(y))


def test_length_without_current_skipped(tmp_path):
    def no_current_at_shortest(values):
        values["id"][0] = 0.0

    drawn = by_name(load_table(table_with(tmp_path, no_current_at_shortest)))
    labels = [f"L = {length:g} um" for length in LENGTHS[1:]]
    assert [label for label, _, _ in drawn["gm_id"].curves] == labels
    assert [label for label, _, _ in drawn["ft"].curves] == labels


def test_no_current_anywhere_fails(tmp_path):
    def no_current(values):
        values["id"][...] = 0.0

    path = table_with(tmp_path, no_current)
    out = tmp_path / "plots"
    with pytest.raises(TableError, match=re.escape(f"{path}: the gm_id plot has no curve")):
        plot_table(path, out)
    assert not out.exists()


# Tables that can't be read
def test_missing_table_fails(tmp_path):
    path = tmp_path / "tt_27C.npz"
    with pytest.raises(TableError, match=re.escape(f"{path}: table missing")):
        plot_table(path, tmp_path / "plots")


def test_garbled_table_fails(tmp_path):
    path = write_table(tmp_path / "tt_27C.npz", raw_record="not json")
    with pytest.raises(TableError, match=re.escape(f"{path}: garbled record")):
        plot_table(path, tmp_path / "plots")


# Failed save
def test_failed_save_leaves_no_file(tmp_path, monkeypatch):
    def save_half(self, name, **options):
        Path(name).write_bytes(SIGNATURE)
        raise OSError("no space left on device")

    monkeypatch.setattr(matplotlib.figure.Figure, "savefig", save_half)
    out = tmp_path / "plots"
    with pytest.raises(OSError, match="no space left"):
        plot_table(write_table(tmp_path / "tt_27C.npz"), out)
    assert list(out.iterdir()) == []
    assert plt.get_fignums() == []


# Table from the sweep
def test_real_table(tmp_path):
    root = Path(os.environ.get("EMMFIT_LUT", REPOSITORY / "build" / "lut"))
    path = root / "nfet_01v8" / "tt_27C.npz"
    if not path.is_file():
        pytest.fail(f"{path}: table missing; run make tables, or set EMMFIT_LUT to a folder of swept tables")
    table = load_table(path)
    paths = plot_table(path, tmp_path)
    assert [item.name for item in paths] == [f"nfet_01v8_tt_27C_{name}.png" for name in NAMES]
    for item in paths:
        assert png_size(item) == (FIGURE_SIZE[0] * DPI, FIGURE_SIZE[1] * DPI)
    drawn = by_name(table)
    assert len(drawn["gm_id"].curves) == len(table.axes["l"])
    assert len(drawn["ron"].curves) == len(table.axes["vsb"])

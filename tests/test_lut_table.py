"""Table reader on small made-up tables."""

import json
import math

import numpy as np
import pytest

from emmfit.lut.table import TableError, lagrange, load_table, read_record
from synthetic_tables import FINGER_WIDTH, arrays, record, write_table


@pytest.fixture
def table(tmp_path):
    return load_table(write_table(tmp_path / "tt_27C.npz"))


def stored(name, length, vsb, vds, vgs):
    entry = record()
    axes = entry["axes"]
    index = (axes["l"].index(length), axes["vsb"].index(vsb), axes["vds"].index(vds), axes["vgs"].index(vgs))
    return arrays(entry)[name][index]


# Grid points and derived figures
@pytest.mark.parametrize("name", ["id", "gm", "gds", "cgg", "vth", "qg"])
def test_grid_point_gives_stored_value(table, name):
    assert table.lookup(name, 0.35, 1.0, 1.0, 0.9) == pytest.approx(stored(name, 0.35, 0.9, 1.0, 1.0), rel=1e-12, abs=0)


def test_derived_figures_by_hand(table):
    current = stored("id", 0.35, 0.0, 1.0, 1.5)
    gm = stored("gm", 0.35, 0.0, 1.0, 1.5)
    cgg = stored("cgg", 0.35, 0.0, 1.0, 1.5)
    gds = stored("gds", 0.35, 0.0, 1.0, 1.5)
    assert table.lookup("gm_id", 0.35, 1.5, 1.0, 0.0) == pytest.approx(gm / current, rel=1e-12, abs=0)
    assert table.lookup("id_w", 0.35, 1.5, 1.0, 0.0) == pytest.approx(current / FINGER_WIDTH, rel=1e-12, abs=0)
    assert table.lookup("ft", 0.35, 1.5, 1.0, 0.0) == pytest.approx(gm / (2 * math.pi * cgg), rel=1e-12, abs=0)
    assert table.lookup("gm_gds", 0.35, 1.5, 1.0, 0.0) == pytest.approx(gm / gds, rel=1e-12, abs=0)


def test_ron_takes_no_drain_bias(table):
    entry = record()
    expected = arrays(entry)["ron"][entry["axes"]["l"].index(0.15), 0, entry["axes"]["vgs"].index(2.0)]
    assert table.lookup("ron", 0.15, 2.0, vsb=0.0) == pytest.approx(expected, rel=1e-12, abs=0)


# Interpolation in L
def test_power_law_in_l_is_exact_between_points(table):
    for length in (0.165, 0.25, 0.6):
        assert table.lookup("cgg", length, 1.0, 1.0, 0.0) == pytest.approx(1e-14 * length, rel=1e-9, abs=0)
        assert table.lookup("gds", length, 0.0, 1.0, 0.0) == pytest.approx(1e-6 / length ** 2, rel=1e-9, abs=0)


def test_three_points_of_a_bin_are_used(tmp_path):
    """A curve that bends in log-log is exact through three points of one bin, off with two."""
    entry = record()
    values = arrays(entry)
    length = np.array(entry["axes"]["l"])[:, None, None, None]
    bent = 1e-14 * np.exp(0.3 * np.log(length) ** 2) * np.ones_like(values["cgg"])
    values["cgg"] = bent
    table = load_table(write_table(tmp_path / "bent.npz", entry, values))
    exact = 1e-14 * math.exp(0.3 * math.log(0.25) ** 2)
    assert table.lookup("cgg", 0.25, 1.0, 1.0, 0.0) == pytest.approx(exact, rel=1e-9, abs=0)
    straight = math.exp(lagrange([math.log(0.185), math.log(0.35)],
                                 [math.log(1e-14 * math.exp(0.3 * math.log(value) ** 2)) for value in (0.185, 0.35)],
                                 math.log(0.25)))
    assert abs(straight / exact - 1) > 1e-3


def test_third_point_never_from_another_bin(tmp_path):
    entry = record()
    values = arrays(entry)
    values["cgg"][:2] *= 1e3
    table = load_table(write_table(tmp_path / "other_bin.npz", entry, values))
    assert table.lookup("cgg", 0.25, 1.0, 1.0, 0.0) == pytest.approx(1e-14 * 0.25, rel=1e-9, abs=0)
    assert table.lookup("cgg", 0.165, 1.0, 1.0, 0.0) == pytest.approx(1e3 * 1e-14 * 0.165, rel=1e-9, abs=0)


def test_linear_figures_are_linear_in_l(table):
    assert table.lookup("vth", 0.25, 1.0, 1.0, 0.0) == pytest.approx(0.5 + 0.01 * 0.25, rel=1e-12, abs=0)
    low, high = (table.lookup("gm_id", length, 1.0, 1.0, 0.0) for length in (0.185, 0.35))
    weight = (0.25 - 0.185) / (0.35 - 0.185)
    assert table.lookup("gm_id", 0.25, 1.0, 1.0, 0.0) == pytest.approx(low + weight * (high - low), rel=1e-12, abs=0)


def test_lookup_between_the_points_of_a_bin_edge_fails(table):
    with pytest.raises(TableError, match=r"L = 0.1825 um falls between 0.18 and 0.185 um.*card.1 and card.2"):
        table.lookup("id", 0.1825, 1.0, 1.0, 0.0)


def test_lookup_at_a_bin_edge_takes_its_own_point(table):
    assert table.lookup("cgg", 0.18, 1.0, 1.0, 0.0) == pytest.approx(1e-14 * 0.18, rel=1e-12, abs=0)
    assert table.lookup("cgg", 0.185, 1.0, 1.0, 0.0) == pytest.approx(1e-14 * 0.185, rel=1e-12, abs=0)


# Interpolation in bias
def test_exponential_in_vgs_is_exact_in_the_logarithm(tmp_path):
    entry = record()
    values = arrays(entry)
    vgs = np.array(entry["axes"]["vgs"])[None, None, None, :]
    values["gm"] = 1e-9 * np.exp(vgs / 0.05) * np.ones_like(values["gm"])
    table = load_table(write_table(tmp_path / "exponential.npz", entry, values))
    assert table.lookup("gm", 0.35, 0.7, 1.0, 0.0) == pytest.approx(1e-9 * math.exp(0.7 / 0.05), rel=1e-9, abs=0)


def test_figure_through_zero_is_linear_in_bias(table):
    low = stored("id", 0.35, 0.0, 0.0, 1.5)
    high = stored("id", 0.35, 0.0, 0.005, 1.5)
    assert low == 0
    assert table.lookup("id", 0.35, 1.5, 0.0025, 0.0) == pytest.approx(0.5 * high, rel=1e-9, abs=0)


def test_figure_without_value_fails(table):
    with pytest.raises(TableError, match="gm_id has no value"):
        table.lookup("gm_id", 0.35, 1.0, 0.0, 0.0)


# Axes
@pytest.mark.parametrize("axis,value", [("l", 0.15), ("l", 1.0), ("vgs", 0.0), ("vgs", 2.0),
                                        ("vds", 0.005), ("vds", 2.0), ("vsb", 0.0), ("vsb", 1.8)])
def test_lookup_at_each_axis_end(table, axis, value):
    point = {"l": 0.35, "vgs": 1.0, "vds": 1.0, "vsb": 0.9, axis: value}
    assert math.isfinite(table.lookup("id", point["l"], point["vgs"], point["vds"], point["vsb"]))


@pytest.mark.parametrize("axis,value", [("l", 0.149), ("l", 1.001), ("vgs", -0.001), ("vgs", 2.001),
                                        ("vds", -0.001), ("vds", 2.001), ("vsb", -0.001), ("vsb", 1.801)])
def test_lookup_just_past_each_axis_end_fails(table, axis, value):
    point = {"l": 0.35, "vgs": 1.0, "vds": 1.0, "vsb": 0.9, axis: value}
    with pytest.raises(TableError, match=rf"tt_27C.npz: {axis} = {value:g} .*outside the table's axis"):
        table.lookup("id", point["l"], point["vgs"], point["vds"], point["vsb"])


@pytest.mark.parametrize("value", [None, "1.0", True, math.nan, math.inf])
def test_bias_that_is_no_number_fails(table, value):
    with pytest.raises(TableError, match="vgs = .* is not a number"):
        table.lookup("id", 0.35, value, 1.0, 0.0)


def test_bias_as_numpy_number(table):
    assert table.lookup("id", 0.35, np.float32(1.0), np.int64(1), 0.9) == pytest.approx(stored("id", 0.35, 0.9, 1.0, 1.0), rel=1e-12, abs=0)


def test_unknown_figure_fails(table):
    with pytest.raises(TableError, match="no figure 'fmax'"):
        table.lookup("fmax", 0.35, 1.0, 1.0, 0.0)


# Files
def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match=r"absent.npz: table missing"):
        load_table(tmp_path / "absent.npz")


def test_truncated_table_fails(tmp_path):
    path = write_table(tmp_path / "cut.npz")
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    with pytest.raises(TableError, match=r"cut.npz: not a readable table"):
        load_table(path)
    with pytest.raises(TableError, match=r"cut.npz: not a readable table"):
        read_record(path)


def test_text_file_fails(tmp_path):
    path = tmp_path / "text.npz"
    path.write_text("L VGS VDS VSB ID\n")
    with pytest.raises(TableError, match=r"text.npz: not a readable table"):
        load_table(path)


def test_garbled_record_fails(tmp_path):
    path = write_table(tmp_path / "garbled.npz", raw_record="{'format': 1,")
    with pytest.raises(TableError, match=r"garbled.npz: garbled record"):
        load_table(path)
    with pytest.raises(TableError, match=r"garbled.npz: garbled record"):
        read_record(path)


@pytest.mark.parametrize("change,message", [
    ({"axes": None}, "axes must be"),
    ({"axes": {"l": [0.15, 0.18], "vgs": [0, 1], "vds": [0, 1]}}, "axes must be"),
    ({"models_of_l": ["card.1"]}, "one model card a length"),
    ({"finger_width": 0}, "finger width"),
])
def test_record_that_says_too_little_fails(tmp_path, change, message):
    path = write_table(tmp_path / "short.npz", raw_record=json.dumps(record(**change)))
    with pytest.raises(TableError, match=rf"short.npz: garbled record \({message}"):
        load_table(path)


@pytest.mark.parametrize("key", ["format", "device", "axes", "models_of_l", "models"])
def test_record_without_key_fails(tmp_path, key):
    entry = record()
    del entry[key]
    path = write_table(tmp_path / "short.npz", raw_record=json.dumps(entry))
    with pytest.raises(TableError, match=rf"short.npz: garbled record \(no {key}"):
        load_table(path)


def test_axis_that_does_not_rise_fails(tmp_path):
    entry = record()
    entry["axes"]["vgs"] = [0.0, 1.0, 0.5, 1.5, 2.0]
    path = write_table(tmp_path / "falling.npz", raw_record=json.dumps(entry))
    with pytest.raises(TableError, match=r"axis vgs does not rise"):
        load_table(path)


def test_array_of_wrong_shape_fails(tmp_path):
    values = arrays(record())
    values["cgd"] = values["cgd"][:, :, :, :-1]
    with pytest.raises(TableError, match=r"shape.npz: garbled table \(cgd has shape"):
        load_table(write_table(tmp_path / "shape.npz", values=values))


def test_array_missing_fails(tmp_path):
    values = arrays(record())
    del values["qg"]
    with pytest.raises(TableError, match=r"garbled table \(no qg\)"):
        load_table(write_table(tmp_path / "no_qg.npz", values=values))


def test_value_that_is_no_number_fails(tmp_path):
    values = arrays(record())
    values["gm"][1, 0, 2, 3] = np.nan
    with pytest.raises(TableError, match=r"garbled table \(gm holds a value that is not a finite number\)"):
        load_table(write_table(tmp_path / "nan.npz", values=values))


def test_text_in_place_of_numbers_fails(tmp_path):
    values = arrays(record())
    values["vth"] = np.full(values["vth"].shape, "x")
    with pytest.raises(TableError, match=r"garbled table \(vth holds"):
        load_table(write_table(tmp_path / "text_values.npz", values=values))


def test_table_without_record_fails(tmp_path):
    path = tmp_path / "no_record.npz"
    np.savez(path, **arrays(record()))
    with pytest.raises(TableError, match=r"no_record.npz: garbled table \(no record\)"):
        load_table(path)
    with pytest.raises(TableError, match=r"no_record.npz: garbled table \(no record\)"):
        read_record(path)


# Figures that change sign
def grid(entry):
    """L and VGS at every point of the table."""
    axes = entry["axes"]
    length, _, _, vgs = np.meshgrid(*(np.array(axes[name], dtype=float) for name in ("l", "vsb", "vds", "vgs")),
                                    indexing="ij")
    return length, vgs


@pytest.mark.parametrize("lower,upper", [(0.15, 0.18), (0.185, 0.35)])
def test_figure_changing_sign_between_lengths_is_linear_in_l(tmp_path, lower, upper):
    """cgd goes from -0.1 fF to +0.5 fF between two lengths of one bin, as pfet_01v8 cgd does at ff.

    Every comparison sets abs=0, because the default absolute tolerance of pytest.approx (1e-12)
    would pass any capacitance."""
    entry = record()
    values = arrays(entry)
    length, _ = grid(entry)
    values["cgd"] = np.where(length == lower, -1e-16, np.where(length == upper, 5e-16, 1e-15))
    table = load_table(write_table(tmp_path / "cgd_sign.npz", entry, values))

    # Look up a quarter of the way from the lower length
    expected = -1e-16 + 0.25 * (5e-16 - -1e-16)
    assert expected == pytest.approx(0.5e-16, rel=1e-12, abs=0)
    assert table.lookup("cgd", lower + 0.25 * (upper - lower), 1.0, 1.0, 0.0) == pytest.approx(expected, rel=1e-9, abs=0)

    # Look up three quarters of the way
    expected = -1e-16 + 0.75 * (5e-16 - -1e-16)
    assert table.lookup("cgd", lower + 0.75 * (upper - lower), 1.0, 1.0, 0.0) == pytest.approx(expected, rel=1e-9, abs=0)


def test_figure_changing_sign_between_vgs_points_is_linear_in_vgs(tmp_path):
    """cgd = 1 fF/V x (VGS - 0.6 V) crosses zero between the 0.5 and 1.0 V points."""
    entry = record()
    values = arrays(entry)
    _, vgs = grid(entry)
    values["cgd"] = 1e-15 * (vgs - 0.6)
    table = load_table(write_table(tmp_path / "cgd_vgs.npz", entry, values))

    # Look up a quarter and three quarters of the way from 0.5 V
    assert table.lookup("cgd", 0.35, 0.625, 1.0, 0.0) == pytest.approx(0.75 * -1e-16 + 0.25 * 4e-16, rel=1e-9, abs=0)
    assert table.lookup("cgd", 0.35, 0.875, 1.0, 0.0) == pytest.approx(0.25 * -1e-16 + 0.75 * 4e-16, rel=1e-9, abs=0)


# gm/ID without drain bias
def leaky(tmp_path):
    """A table whose current and gm stay positive at VDS = 0, as junction leakage makes them."""
    entry = record()
    values = arrays(entry)
    values["id"] = values["id"] + 1e-12
    values["gm"] = values["gm"] + 1e-11
    return entry, values, load_table(write_table(tmp_path / "leaky.npz", entry, values))


def test_gm_id_of_a_leaky_table_has_no_value_at_vds_zero(tmp_path):
    entry, values, table = leaky(tmp_path)
    index = (entry["axes"]["l"].index(0.35), 0, entry["axes"]["vds"].index(0.0), entry["axes"]["vgs"].index(1.0))
    assert values["id"][index] > 0 and values["gm"][index] > 0
    with pytest.raises(TableError, match=r"leaky.npz: gm_id has no value at L = 0.35 um"):
        table.lookup("gm_id", 0.35, 1.0, 0.0, 0.0)
    with pytest.raises(TableError, match="gm_id has no value"):
        table.lookup("gm_id", 0.35, 1.0, 0.0025, 0.0)


def test_gm_id_of_a_leaky_table_has_a_value_at_5_mv(tmp_path):
    entry, values, table = leaky(tmp_path)
    index = (entry["axes"]["l"].index(0.35), 0, entry["axes"]["vds"].index(0.005), entry["axes"]["vgs"].index(1.0))
    assert table.lookup("gm_id", 0.35, 1.0, 0.005, 0.0) == pytest.approx(values["gm"][index] / values["id"][index], rel=1e-12)

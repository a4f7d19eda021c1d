"""Lookup table sweep"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from emmfit.kit import KitError
from emmfit.lut.sweep import (DEVICES, LENGTHS, SWEPT_KEYS, VDS_TRIODE, VGS, Corner, Device, SweepError, check_bins,
                              device_bins, differences, edge_steps, expected_bin, length_axis, model_names, read_block,
                              series_resistance, stale_reason, sweep)
from synthetic_tables import record, write_table
from test_lut_raw import write_raw

REPOSITORY = Path(__file__).resolve().parent.parent
KIT_EDGES = (0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 20.2)
KIT_BINS = tuple(zip(KIT_EDGES, KIT_EDGES[1:]))
ADDED_LENGTHS = (0.185, 0.255, 0.505, 1.005, 2.005, 4.005, 8.0, 8.005, 20.2)

# Three bins of the finger's subcircuit, and a neighbour whose cards must not be read
MODELS = """\
* Made-up model cards
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__nfet_01v8_lvt d g s b nlowvt_model l = {l} w = {w}
.model nlowvt_model.0 nmos
+ level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}

.model nshort_model.0 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
+ rdswmin = 0 vth0 = 0.5
.model nshort_model.1 nmos
+ level = 54 lmin = 1.8E-7 lmax = 2.5E-7 wmin = 1E-6
+ wmax = 3E-6 version = 4.5
.model nshort_model.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 3E-6
+ wmax = 7E-6 version = 4.5
.ends sky130_fd_pr__nfet_01v8
"""


def finger(width):
    return Device("nfet_01v8", 1, width)


# Model bins

@pytest.mark.parametrize("width, bins", [(2.0, [(0.15, 0.18), (0.18, 0.25)]), (5.0, [(0.15, 0.18)])])
def test_device_bins(width, bins):
    assert device_bins(finger(width), MODELS) == bins


@pytest.mark.parametrize("width", [1.0, 3.0, 7.0])
def test_device_bins_width_on_edge(width):
    with pytest.raises(SweepError, match=rf"finger width {width:g} um of nfet_01v8 lies on a W bin edge"):
        device_bins(finger(width), MODELS)


@pytest.mark.parametrize("width", [0.5, 10.0])
def test_device_bins_width_in_no_card(width):
    with pytest.raises(SweepError, match=rf"no model card of sky130_fd_pr__nfet_01v8 holds a finger width of {width:g} um"):
        device_bins(finger(width), MODELS)


def without(key, card="nshort_model.0"):
    """The models text with one limit taken off one card."""
    head, rest = MODELS.split(f".model {card} ", 1)
    body, tail = rest.split(".model", 1)
    body = re.sub(rf"\b{key} = \S+", "", body)
    assert not re.search(rf"\b{key}\b", body)
    return f"{head}.model {card} {body}.model{tail}"


# Card 0 keeps rdswmin, which must not be read as its wmin
@pytest.mark.parametrize("key", ["lmin", "lmax", "wmin", "wmax"])
def test_device_bins_card_without_limit(key):
    with pytest.raises(SweepError, match=rf"model card nshort_model.0 of sky130_fd_pr__nfet_01v8 gives no {key}"):
        device_bins(finger(2.0), without(key))


def test_device_bins_missing_subcircuit():
    with pytest.raises(SweepError, match="no subcircuit sky130_fd_pr__pfet_01v8"):
        device_bins(Device("pfet_01v8", -1, 2.0), MODELS)


@pytest.mark.parametrize("name", sorted(DEVICES))
def test_device_bins_of_kit(name):
    bins = device_bins(DEVICES[name])
    assert sorted({edge for pair in bins for edge in pair}) == list(KIT_EDGES)
    assert tuple(bins) == KIT_BINS


# Length axis

def test_length_axis_of_kit():
    axis = length_axis(KIT_BINS)
    assert axis == tuple(sorted(LENGTHS + ADDED_LENGTHS))
    assert set(axis) - set(LENGTHS) == set(ADDED_LENGTHS)


def test_length_axis_adds_only_inner_edges():
    assert length_axis([(0.15, 0.18), (0.18, 0.25)], (0.15, 0.2, 0.25)) == (0.15, 0.18, 0.185, 0.2, 0.25)


def test_length_axis_ends_at_the_longest_card():
    assert length_axis([(0.15, 0.18), (0.18, 0.25)], (0.15, 0.2)) == (0.15, 0.18, 0.185, 0.2, 0.25)
    assert length_axis(KIT_BINS)[-1] == max(high for _, high in KIT_BINS) == 20.2


@pytest.mark.parametrize("bins, lengths, outside", [
    ([(0.15, 0.18), (0.18, 0.25)], (0.15, 0.3), 0.3),
    ([(0.15, 0.18), (0.18, 0.25)], (0.1, 0.2), 0.1),
    ([(0.15, 0.18), (0.25, 0.5)], (0.15, 0.2, 0.5), 0.2),
])
def test_length_axis_length_in_no_bin(bins, lengths, outside):
    with pytest.raises(SweepError, match=rf"no model bin holds L = {outside:g} um"):
        length_axis(bins, lengths)


@pytest.mark.parametrize("length, bin", [
    (0.3, (0.25, 0.5)),
    (0.185, (0.18, 0.25)),
    (0.25, (0.18, 0.25)),
    (1.0, (0.5, 1.0)),
    (0.15, (0.15, 0.18)),
    (20.2, (8.0, 20.2)),
])
def test_expected_bin(length, bin):
    assert expected_bin(length, KIT_BINS) == bin


@pytest.mark.parametrize("length", [0.1, 0.149, 20.3])
def test_expected_bin_outside(length):
    with pytest.raises(SweepError, match=rf"no model bin holds L = {length:g} um"):
        expected_bin(length, KIT_BINS)


# Model cards that ngspice took

CARDS = ("card.32", "card.32", "card.31", "card.31", "card.30")
CARD_LENGTHS = (0.15, 0.18, 0.185, 0.25, 0.255)


def test_check_bins_agree():
    check_bins(list(CARDS), CARD_LENGTHS, KIT_BINS, "sweep.log")


@pytest.mark.parametrize("lengths", [(0.185, 0.25), (0.25, 0.185), (0.15, 0.18), (0.18, 0.15)])
def test_check_bins_one_bin_on_two_cards(lengths):
    with pytest.raises(SweepError, match=rf"sweep.log: ngspice took model cards a and b for L = {lengths[0]:g} and {lengths[1]:g} um"):
        check_bins(["a", "b"], lengths, KIT_BINS, "sweep.log")


@pytest.mark.parametrize("lengths", [(0.18, 0.185), (0.185, 0.18), (0.15, 0.185), (0.5, 0.505)])
def test_check_bins_two_bins_on_one_card(lengths):
    with pytest.raises(SweepError, match=rf"took model cards a and a for L = {lengths[0]:g} and {lengths[1]:g} um"):
        check_bins(["a", "a"], lengths, KIT_BINS, "sweep.log")


@pytest.mark.parametrize("position", [1, 3])
def test_check_bins_card_change_inside_axis(position):
    names = list(CARDS)
    names[position] = "card.99"
    with pytest.raises(SweepError, match="card.99"):
        check_bins(names, CARD_LENGTHS, KIT_BINS, "sweep.log")


def test_check_bins_card_taken_again_further_up():
    with pytest.raises(SweepError):
        check_bins(["a", "b", "a"], (0.15, 0.185, 0.255), KIT_BINS, "sweep.log")


# Series resistance

WINDOW_VGS = (1.0, 1.5, 1.65, 1.8)
WINDOW_VDS = (0.0, 0.005, 0.05, 0.1, 0.2, 0.3, 0.5)


def bias_grid():
    vgs, vds = np.meshgrid(np.array(WINDOW_VGS), np.array(WINDOW_VDS))
    return vgs.ravel(), vds.ravel()


def in_window(vgs, vds):
    return (vgs >= 1.5) & (vds >= 0.05) & (vds <= 0.3)


def triode(source, both, current=None):
    """Raw arrays of one finger whose inner node voltages drop exactly over the given resistances."""
    vgs, vds = bias_grid()
    if current is None:
        current = 1e-4 * vgs * (vds + 0.01)
    return {
        "id": np.array([current]),
        "vgs": np.array([vgs - source * current]),
        "vds": np.array([vds - both * current]),
    }


def resistance(raw):
    vgs, vds = bias_grid()
    return series_resistance(raw, (0.15,), vgs, vds, "run")


def spread_values(limit_fraction, high_first, base):
    """Resistances on two levels, their spread the given fraction of the 1e-3 limit on the mean."""
    vgs, vds = bias_grid()
    window = in_window(vgs, vds)
    high = np.zeros(len(vgs), dtype=bool)
    chosen = np.flatnonzero(window)
    high[chosen[:len(chosen) // 3] if high_first else chosen[-(len(chosen) // 3):]] = True
    share = high[window].mean()
    target = 1e-3 * limit_fraction
    step = target / (1 - target * share)
    return np.where(high, base * (1 + step), base)


def test_series_resistance_exact():
    vgs, vds = bias_grid()
    raws = [triode(30.0, 30.0 + 45.0), triode(12.5, 12.5 + 7.5)]
    raw = {key: np.concatenate([entry[key] for entry in raws]) for key in raws[0]}
    sources, drains = series_resistance(raw, (0.15, 0.5), vgs, vds, "run")
    np.testing.assert_allclose(sources, [30.0, 12.5], rtol=1e-9)
    np.testing.assert_allclose(drains, [45.0, 7.5], rtol=1e-9)


def test_series_resistance_ignores_points_outside_window():
    vgs, vds = bias_grid()
    raw = triode(30.0, 75.0)
    outside = ~in_window(vgs, vds)
    raw["vgs"][0][outside] = 0.0
    raw["vds"][0][outside] = 0.0
    sources, drains = resistance(raw)
    np.testing.assert_allclose([sources[0], drains[0]], [30.0, 45.0], rtol=1e-9)


def spread_triode(name, limit_fraction, high_first):
    if name == "source":
        source = spread_values(limit_fraction, high_first, 30.0)
        return triode(source, source + 40.0)
    return triode(30.0, 30.0 + spread_values(limit_fraction, high_first, 40.0))


@pytest.mark.parametrize("high_first", [True, False])
@pytest.mark.parametrize("name", ["source", "drain"])
def test_series_resistance_spread_past_limit(name, high_first):
    with pytest.raises(SweepError, match=rf"run: {name} resistance of the finger at L = 0.15 um runs from"):
        resistance(spread_triode(name, 1.01, high_first))


@pytest.mark.parametrize("high_first", [True, False])
@pytest.mark.parametrize("name", ["source", "drain"])
def test_series_resistance_spread_under_limit(name, high_first):
    sources, drains = resistance(spread_triode(name, 0.99, high_first))
    assert sources[0] == pytest.approx(30.0, rel=2e-3)
    assert drains[0] == pytest.approx(40.0, rel=2e-3)


def test_series_resistance_no_current():
    vgs, vds = bias_grid()
    current = np.where(in_window(vgs, vds), 0.0, 1e-4)
    with pytest.raises(SweepError, match="run: finger at L = 0.15 um carries no current"):
        resistance(triode(30.0, 75.0, current))


@pytest.mark.parametrize("usable, fails", [(3, True), (4, False)])
def test_series_resistance_count_of_points(usable, fails):
    vgs, vds = bias_grid()
    current = 1e-4 * vgs * (vds + 0.01)
    window = np.flatnonzero(in_window(vgs, vds))
    current[window[usable:]] = -1e-6
    raw = triode(30.0, 75.0, current)
    if fails:
        with pytest.raises(SweepError, match="carries no current"):
            resistance(raw)
    else:
        np.testing.assert_allclose(resistance(raw)[0], [30.0], rtol=1e-9)


@pytest.mark.parametrize("source, both", [(-30.0, 45.0), (0.0, 45.0), (30.0, -45.0)])
def test_series_resistance_negative(source, both):
    with pytest.raises(SweepError, match="resistance of the finger at L = 0.15 um"):
        resistance(triode(source, both))


def test_series_resistance_negative_drain():
    with pytest.raises(SweepError):
        resistance(triode(30.0, 20.0))


# Steps at bin edges

STEP_LENGTHS = (0.15, 0.18, 0.185, 0.25, 0.255, 0.35)
STEP_CARDS = ("a", "a", "b", "b", "c", "c")


def stepped_current(first, second):
    """ID in (L, VSB, VDS, VGS) on one power law of L a bin, the bins scaled apart by the steps at each point."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    lengths = np.array(STEP_LENGTHS)[:, None, None, None]
    bias = np.array([1.0, 2.0, 3.0])[None, None, None, :] * np.ones((1, 1, 4, 1))
    current = 1e-5 * lengths ** -1.3 * bias
    scale = np.ones((len(STEP_LENGTHS), 1, 4, 3))
    scale[2:4, 0, 2:] = 1 + first
    scale[4:, 0, 2:] = (1 + first) * (1 + second)
    current = current * scale

    # Step the triode columns, which the measure must leave out
    current[1, :, :2, :] *= 10
    return current


@pytest.mark.parametrize("first, second", [
    ([[0.01, -0.05, 0.02], [0.0, 0.03, 0.0]], [[0.002, 0.0, 0.0], [0.0, 0.0, -0.004]]),
    ([[0.002, 0.0, 0.0], [0.0, 0.0, -0.004]], [[0.01, -0.05, 0.02], [0.0, 0.03, 0.0]]),
])
def test_edge_steps(first, second):
    steps = edge_steps({"id": stepped_current(first, second)}, STEP_LENGTHS, STEP_CARDS)
    assert [(step["edge"], step["above"]) for step in steps] == [(0.18, 0.185), (0.25, 0.255)]
    assert steps[0]["step"] == pytest.approx(np.abs(first).max(), rel=1e-6)
    assert steps[1]["step"] == pytest.approx(np.abs(second).max(), rel=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_edge_steps_name_the_bias_of_their_greatest_point(swap):
    large = [[0.01, -0.05, 0.02], [0.0, 0.03, 0.0]]
    small = [[0.002, 0.0, 0.0], [0.0, 0.0, -0.004]]
    first, second = (small, large) if swap else (large, small)
    axes = {"vsb": [0.0], "vds": [0.0, 0.005, 0.5, 1.0], "vgs": [0.5, 1.0, 1.5]}
    steps = edge_steps({"id": stepped_current(first, second)}, STEP_LENGTHS, STEP_CARDS, axes)
    at_large = {"vsb": 0.0, "vds": 0.5, "vgs": 1.0}
    at_small = {"vsb": 0.0, "vds": 1.0, "vgs": 1.5}
    for step, where, strong in zip(steps, (at_small, at_large) if swap else (at_large, at_small), (0.004, 0.02) if swap else (0.02, 0.004)):
        assert {key: step[key] for key in where} == where
        assert step["strong_step"] == pytest.approx(strong, rel=1e-6)


def test_edge_steps_none_without_step():
    steps = edge_steps({"id": stepped_current(np.zeros((2, 3)), np.zeros((2, 3)))}, STEP_LENGTHS, STEP_CARDS)
    assert [step["step"] for step in steps] == pytest.approx([0.0, 0.0], abs=1e-9)


def test_edge_steps_leaves_out_edge_without_current():
    current = stepped_current(np.full((2, 3), 0.01), np.full((2, 3), 0.02))
    current[5] = 1e-12
    steps = edge_steps({"id": current}, STEP_LENGTHS, STEP_CARDS)
    assert [step["edge"] for step in steps] == [0.18]
    assert steps[0]["step"] == pytest.approx(0.01, rel=1e-6)


@pytest.mark.parametrize("cards, edges", [
    (("a", "a", "b", "c", "c", "c"), [(0.185, 0.25)]),
    (("a", "a", "a", "a", "a", "a"), []),
])
def test_edge_steps_needs_two_lengths_above(cards, edges):
    steps = edge_steps({"id": stepped_current(np.full((2, 3), 0.01), np.full((2, 3), 0.02))}, STEP_LENGTHS, cards)
    assert [(step["edge"], step["above"]) for step in steps] == edges


# One point of the first edge has a step near 1 and its least current at the limit
@pytest.mark.parametrize("current, counted", [(1e-9, False), (1.01e-9, True)])
def test_edge_steps_least_usable_current(current, counted):
    values = stepped_current(np.zeros((2, 3)), np.zeros((2, 3)))
    values[1, 0, 2, 0] = current
    values[2, 0, 2, 0] = 2 * current
    values[3, 0, 2, 0] = 2 * current * (0.25 / 0.185) ** -1.3
    step = edge_steps({"id": values}, STEP_LENGTHS, STEP_CARDS)[0]["step"]
    if counted:
        assert step == pytest.approx(2 * (0.18 / 0.185) ** -1.3 - 1, rel=1e-6)
    else:
        assert step == pytest.approx(0.0, abs=1e-9)


# One VSB block of a raw file

INSTANCE = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "cgso", "cgdo", "cgbo", "capbd", "qg", "vth", "vgs", "vds")


def block_vectors(device, lengths=(0.15, 0.5)):
    sign = device.polarity
    vgs = np.repeat(VGS, len(VDS_TRIODE))
    vds = np.tile(VDS_TRIODE, len(VGS))
    vectors = {"v(v-sweep)": sign * vds, "v(g)": sign * vgs, "v(d)": sign * vds}
    for index in range(len(lengths)):
        vectors[f"i(vi{index})"] = sign * (1e-4 * (index + 1) * vgs + vds)
        for position, name in enumerate(INSTANCE):
            vectors[f"@m.xf{index}.{device.instance}[{name}]"] = 100 * index + position + vgs + 10 * vds
    return vectors


@pytest.mark.parametrize("name", ["nfet_01v8", "pfet_01v8"])
def test_read_block(tmp_path, name):
    device = DEVICES[name]
    path = write_raw(tmp_path / "triode0.raw", block_vectors(device))
    block = read_block(path, device, (0.15, 0.5), np.array(VDS_TRIODE))
    assert sorted(block) == sorted(("id",) + INSTANCE)
    assert block["id"].shape == (2, len(VDS_TRIODE), len(VGS))
    vds, vgs = np.meshgrid(np.array(VDS_TRIODE), np.array(VGS), indexing="ij")
    np.testing.assert_allclose(block["id"][1], 2e-4 * vgs + vds, rtol=1e-12)
    np.testing.assert_allclose(block["cgg"][1], 103 + vgs + 10 * vds, rtol=1e-12)


@pytest.mark.parametrize("vector, axis", [("v(g)", "VGS"), ("v(d)", "VDS")])
def test_read_block_off_axis(tmp_path, vector, axis):
    device = DEVICES["nfet_01v8"]
    vectors = block_vectors(device)
    vectors[vector][7] += 2e-9
    path = write_raw(tmp_path / "triode0.raw", vectors)
    with pytest.raises(SweepError, match=rf"{re.escape(str(path))}: the swept {axis} does not follow the table's axis"):
        read_block(path, device, (0.15, 0.5), np.array(VDS_TRIODE))


@pytest.mark.parametrize("vector", ["v(g)", "v(d)"])
def test_read_block_inside_axis_tolerance(tmp_path, vector):
    device = DEVICES["nfet_01v8"]
    vectors = block_vectors(device)
    vectors[vector][7] += 5e-10
    path = write_raw(tmp_path / "triode0.raw", vectors)
    assert read_block(path, device, (0.15, 0.5), np.array(VDS_TRIODE))["id"].shape == (2, 2, len(VGS))


def test_read_block_wrong_polarity(tmp_path):
    path = write_raw(tmp_path / "triode0.raw", block_vectors(DEVICES["nfet_01v8"]))
    with pytest.raises(SweepError, match="the swept VGS does not follow"):
        read_block(path, DEVICES["pfet_01v8"], (0.15, 0.5), np.array(VDS_TRIODE))


def test_read_block_other_vds(tmp_path):
    device = DEVICES["nfet_01v8"]
    path = write_raw(tmp_path / "triode0.raw", block_vectors(device))
    with pytest.raises(SweepError, match="the swept VGS does not follow"):
        read_block(path, device, (0.15, 0.5), np.array((0.0, 0.005, 0.05)))


@pytest.mark.parametrize("vector", ["v(d)", "i(vi1)", "@m.xf1.msky130_fd_pr__nfet_01v8[cgg]"])
def test_read_block_missing_vector(tmp_path, vector):
    device = DEVICES["nfet_01v8"]
    vectors = block_vectors(device)
    del vectors[vector]
    path = write_raw(tmp_path / "triode0.raw", vectors)
    with pytest.raises(SweepError, match=rf"{re.escape(str(path))}: raw file holds no vector .*{re.escape(vector)}"):
        read_block(path, device, (0.15, 0.5), np.array(VDS_TRIODE))


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_read_block_non_finite(tmp_path, value):
    device = DEVICES["nfet_01v8"]
    vectors = block_vectors(device)
    vectors["@m.xf0.msky130_fd_pr__nfet_01v8[gm]"][-1] = value
    path = write_raw(tmp_path / "triode0.raw", vectors)
    words = re.escape("vector @m.xf0.msky130_fd_pr__nfet_01v8[gm] holds a value that is not a finite number")
    with pytest.raises(SweepError, match=words):
        read_block(path, device, (0.15, 0.5), np.array(VDS_TRIODE))


# Model lines of the log

def model_log(lengths, left_out=()):
    lines = ["Circuit: * lookup table sweep"]
    for index in range(len(lengths)):
        if index not in left_out:
            lines += [f" device                   m.xf{index}.msky130_fd_pr__nfet_01v8",
                      f"      model   xf{index}:nshort_model.{30 - index}", "      model             ?????????"]
    return "\n".join(lines) + "\n"


def test_model_names():
    lengths = (0.15, 0.18, 0.185)
    assert model_names(model_log(lengths), lengths, "sweep.log") == ["nshort_model.30", "nshort_model.29", "nshort_model.28"]


@pytest.mark.parametrize("left_out, length", [(0, 0.15), (1, 0.18), (10, 3.0)])
def test_model_names_line_missing(left_out, length):
    lengths = (0.15, 0.18, 0.185, 0.25, 0.255, 0.35, 0.5, 0.505, 0.75, 1.0, 3.0, 4.0)
    with pytest.raises(SweepError, match=rf"sweep.log: ngspice named no model card for the finger at L = {length:g} um"):
        model_names(model_log(lengths, (left_out,)), lengths, "sweep.log")


# Staleness of a table

def expected_record():
    entry = record()
    return {key: entry[key] for key in SWEPT_KEYS}


CHANGES = {
    "format": 2,
    "device": "pfet_01v8",
    "process": "ss",
    "temp": -40,
    "finger_width": 3.0,
    "ngspice": "44",
    "models": {"models_fet.spice": "1" * 64},
    "axes": {**record()["axes"], "vgs": [0.0, 0.5, 1.0, 1.5, 1.8]},
    "sweep": "1" * 64,
}


def test_changes_cover_swept_keys():
    assert tuple(CHANGES) == SWEPT_KEYS
    for key, value in CHANGES.items():
        assert value != expected_record()[key]


def test_up_to_date_table(tmp_path):
    path = write_table(tmp_path / "tt_27C.npz")
    assert stale_reason(path, expected_record()) is None
    assert differences(record(), expected_record()) == []


@pytest.mark.parametrize("key", list(CHANGES))
def test_stale_key(tmp_path, key):
    path = write_table(tmp_path / "tt_27C.npz")
    expected = {**expected_record(), key: CHANGES[key]}
    assert differences(record(), expected) == [key]
    assert stale_reason(path, expected) == f"{key} changed"


def test_stale_keys_listed_together(tmp_path):
    path = write_table(tmp_path / "tt_27C.npz")
    expected = {**expected_record(), "temp": CHANGES["temp"], "models": CHANGES["models"]}
    assert stale_reason(path, expected) == "temp, models changed"


def test_stale_model_file_added(tmp_path):
    path = write_table(tmp_path / "tt_27C.npz")
    expected = expected_record()
    expected["models"]["models_global.spice"] = "2" * 64
    assert stale_reason(path, expected) == "models changed"


def test_no_table(tmp_path):
    assert stale_reason(tmp_path / "tt_27C.npz", expected_record()) == "no table"


@pytest.mark.parametrize("content", [b"not a table", b"PK\x03\x04cut short"])
def test_unreadable_table(tmp_path, content):
    path = tmp_path / "tt_27C.npz"
    path.write_bytes(content)
    assert stale_reason(path, expected_record()).startswith("unreadable (")


def test_table_with_garbled_record(tmp_path):
    entry = record()
    del entry["ngspice"]
    path = write_table(tmp_path / "tt_27C.npz", entry)
    reason = stale_reason(path, expected_record())
    assert reason.startswith("unreadable (") and "no ngspice" in reason


# Corners

@pytest.mark.parametrize("process, temp, name", [("tt", 27, "tt_27C"), ("ss", -40, "ss_n40C"), ("ff", 125, "ff_125C")])
def test_corner_name(process, temp, name):
    assert Corner(process, temp).name == name


# Runs that can't start

def test_sweep_without_kit(tmp_path, monkeypatch):
    missing = tmp_path / "nokit"
    monkeypatch.setenv("PDK_ROOT", str(missing))
    with pytest.raises((KitError, SweepError)) as caught:
        sweep(["nfet_01v8"], [Corner("tt", 27)], tmp_path / "lut", jobs=1)
    assert str(missing) in str(caught.value)
    assert not (tmp_path / "lut").exists()


def test_sweep_without_ngspice(tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(SweepError, match="ngspice not found on PATH"):
        sweep(["nfet_01v8"], [Corner("tt", 27)], tmp_path / "lut", jobs=1)


def test_sweep_unknown_device(tmp_path):
    with pytest.raises(SweepError, match="no table is defined for device 'nfet_g5v0d10v5'"):
        sweep(["nfet_g5v0d10v5"], [Corner("tt", 27)], tmp_path / "lut", jobs=1)
    assert not (tmp_path / "lut").exists()


@pytest.mark.parametrize("jobs", ["0", "-1"])
def test_command_rejects_jobs(jobs):
    result = subprocess.run([sys.executable, "-m", "emmfit.lut", "--jobs", jobs], cwd=REPOSITORY,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "--jobs must be 1 or more" in result.stderr

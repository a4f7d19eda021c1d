"""Swept tables against fresh simulations at the nine corners."""

import math

import numpy as np
import pytest

from emmfit.lut.sweep import DEVICES, current_record, device_bins, stale_reason, table_path
from emmfit.lut.table import QUANTITIES, TableError
from emmfit.netlist import finger_line
from fresh_points import CORNERS, TABLES, Point, measure, table

CASES = [(device, corner) for device in DEVICES for corner in CORNERS]
IDS = [f"{device}-{corner.name}" for device, corner in CASES]

# Grid points of the table
GRID_POINTS = (
    Point(0.15, 1.0, 0.9, 0.0),
    Point(0.5, 0.8, 1.2, 0.2),
    Point(1.0, 0.7, 0.6, 0.0),
    Point(4.0, 1.95, 1.9, 1.8),
    Point(2.005, 1.2, 0.3, 0.2),
    Point(12.0, 0.9, 0.9, 0.0),
    Point(20.2, 1.5, 1.8, 0.4),
)
RON_POINTS = (
    Point(0.15, 1.8, 0.005, 0.4),
    Point(0.15, 1.2, 0.005, 1.4),
    Point(0.5, 1.0, 0.005, 0.0),
)
FINGER_POINTS = (
    Point(0.15, 1.8, 0.005, 0.4, fingers=4),
    Point(0.5, 1.0, 0.9, 0.0, fingers=3),
)
# Midway in the bin of 0.185 to 0.25 um, on both sides of its middle point 0.215 um
SHORT_MIDPOINTS = (0.2, 0.235)
MIDPOINTS = (0.3, 0.425, 0.625, 0.87, 1.25, 1.75, 2.5, 3.5, 5.0, 7.0, 10.0, 16.0)
MIDPOINT_GM_ID = (10.0, 5.0)
WEAK_GM_ID = 20.0


def vgs_at_gm_id(lookup_table, length, target):
    """The grid VGS whose gm/ID at the length, VDS = 0.9 V and VSB = 0 lies nearest the target."""
    axis = lookup_table.axes["vgs"]
    values = np.array([lookup_table.lookup("gm_id", length, vgs, 0.9, 0.0) if vgs > 0 else np.nan for vgs in axis])
    peak = int(np.nanargmax(values))
    index = peak + int(np.nanargmin(np.abs(values[peak:] - target)))
    return float(axis[index])


def lower_grid_length(lookup_table, length):
    axis = lookup_table.axes["l"]
    return float(axis[np.searchsorted(axis, length) - 1])


def midpoint_cases(lookup_table, targets, lengths=MIDPOINTS):
    points = []
    for length in lengths:
        for target in targets:
            points.append(Point(length, vgs_at_gm_id(lookup_table, lower_grid_length(lookup_table, length), target), 0.9, 0.0))
    return points


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """One deck a device and corner with every point of the module's tests."""
    results = {}
    for device, corner in CASES:
        lookup_table = table(device, corner)
        groups = {
            "grid": list(GRID_POINTS),
            "ron": list(RON_POINTS),
            "fingers": list(FINGER_POINTS),
            "single": [Point(point.length, point.vgs, point.vds, point.vsb) for point in FINGER_POINTS],
            "midpoint": midpoint_cases(lookup_table, MIDPOINT_GM_ID),
            "weak": midpoint_cases(lookup_table, (WEAK_GM_ID,)),
            "short": midpoint_cases(lookup_table, MIDPOINT_GM_ID + (WEAK_GM_ID,), SHORT_MIDPOINTS),
        }
        points = [point for group in groups.values() for point in group]
        print(f"fresh points of {device} at {corner.name}: {len(points)}", flush=True)
        figures = measure(device, corner, points, tmp_path_factory.mktemp(f"{device}_{corner.name}"))
        position = 0
        results[device, corner] = {"table": lookup_table}
        for name, group in groups.items():
            results[device, corner][name] = list(zip(group, figures[position:position + len(group)]))
            position += len(group)
    return results


def error(table_value, fresh_value):
    return table_value / fresh_value - 1


@pytest.mark.parametrize("device,corner", CASES, ids=IDS)
def test_table_matches_fresh_point_at_grid_points(fresh, device, corner):
    lookup_table = fresh[device, corner]["table"]
    worst = 0.0
    for point, figures in fresh[device, corner]["grid"]:
        for name in ("id", "gm", "ft", "cgg", "cgd"):
            value = lookup_table.lookup(name, point.length, point.vgs, point.vds, point.vsb)
            worst = max(worst, abs(error(value, figures[name])))
            assert abs(error(value, figures[name])) < 0.01, (name, point, value, figures[name])
    for point, figures in fresh[device, corner]["ron"]:
        value = lookup_table.lookup("ron", point.length, point.vgs, vsb=point.vsb)
        worst = max(worst, abs(error(value, figures["ron"])))
        assert abs(error(value, figures["ron"])) < 0.01, ("ron", point, value, figures["ron"])
    print(f"{device} at {corner.name}: worst error at grid points {100 * worst:.4f} percent")


@pytest.mark.parametrize("device,corner", CASES, ids=IDS)
def test_fingers_carry_n_times_one_finger(fresh, device, corner):
    lookup_table = fresh[device, corner]["table"]
    single = dict((point.length, figures) for point, figures in fresh[device, corner]["single"])
    for point, figures in fresh[device, corner]["fingers"]:
        from_table = point.fingers * lookup_table.lookup("id", point.length, point.vgs, point.vds, point.vsb)
        print(f"{device} at {corner.name}: {point.fingers} fingers at L = {point.length:g} um carry "
              f"{figures['id'] / from_table:.6f} of the table's current times {point.fingers}")
        assert abs(error(from_table, figures["id"])) < 0.01, (point, from_table, figures["id"])
        assert abs(figures["id"] / single[point.length]["id"] / point.fingers - 1) < 0.01


def test_total_width_with_nf_takes_another_bin(tmp_path):
    """The form that the kit's symbols write, W = 4 and nf = 4, does not carry four 1 um fingers' current."""
    fingers = "\n".join(finger_line(f"F[{index}]", ("{nodes}",), "nfet_01v8", 1.0, 0.15) for index in range(4))
    total = ("XW {nodes} sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 "
             "nrd=0.14 nrs=0.14 sa=0 sb=0 sd=0 mult=1 m=1")
    points = [Point(0.15, 1.0, 0.9, 0.0, fingers=4, line=fingers), Point(0.15, 1.0, 0.9, 0.0, fingers=4, line=total)]
    separate, joined = measure("nfet_01v8", CORNERS[0], points, tmp_path)
    ratio = joined["id"] / separate["id"]
    print(f"W = 4, nf = 4 against four 1 um fingers: {ratio:.3f} of the current")
    assert not 0.95 < ratio < 1.05


@pytest.mark.parametrize("device,corner", CASES, ids=IDS)
def test_interpolation_in_length_between_grid_points(fresh, device, corner):
    lookup_table = fresh[device, corner]["table"]
    worst = 0.0
    for point, figures in fresh[device, corner]["midpoint"]:
        for name in ("ft", "id_w"):
            value = lookup_table.lookup(name, point.length, point.vgs, point.vds, point.vsb)
            worst = max(worst, abs(error(value, figures[name])))
            assert abs(error(value, figures[name])) < 0.03, (name, point, value, figures[name])
    print(f"{device} at {corner.name}: worst fT or ID/W error midway in L {100 * worst:.2f} percent")


def test_interpolation_in_length_in_weak_inversion(fresh):
    misses = []
    worst = 0.0
    for device, corner in CASES:
        lookup_table = fresh[device, corner]["table"]
        for point, figures in fresh[device, corner]["weak"]:
            for name in ("ft", "id_w"):
                value = lookup_table.lookup(name, point.length, point.vgs, point.vds, point.vsb)
                worst = max(worst, abs(error(value, figures[name])))
                if abs(error(value, figures[name])) >= 0.03:
                    misses.append(f"{device} {corner.name} {name} L={point.length:g} VGS={point.vgs:g}: "
                                  f"{100 * error(value, figures[name]):+.1f} percent")
    print(f"{len(misses)} weak-inversion lookups off by 3 percent or more, worst {100 * worst:.2f} percent")
    assert not misses, "\n".join(misses)


@pytest.mark.parametrize("device,corner", CASES, ids=IDS)
def test_block_biases_lie_inside_the_axes(device, corner):
    lookup_table = table(device, corner)
    for name in QUANTITIES:
        assert math.isfinite(lookup_table.lookup(name, 0.15, 1.95, 1.89, 1.5))


@pytest.mark.parametrize("device,corner", CASES, ids=IDS)
@pytest.mark.parametrize("axis,value", [
    ("l", 0.145), ("l", 20.205), ("vgs", -0.001), ("vgs", 2.001),
    ("vds", -0.001), ("vds", 2.001), ("vsb", -0.001), ("vsb", 1.801),
])
def test_lookup_just_past_an_axis_end_fails(device, corner, axis, value):
    lookup_table = table(device, corner)
    point = {"l": 0.5, "vgs": 1.0, "vds": 0.9, "vsb": 0.4, axis: value}
    with pytest.raises(TableError, match=rf"{axis} = {value:g} .* outside"):
        lookup_table.lookup("id", point["l"], point["vgs"], point["vds"], point["vsb"])


@pytest.mark.parametrize("device,corner", CASES, ids=IDS)
def test_table_record_is_that_of_the_present_kit(device, corner):
    path = table_path(TABLES, DEVICES[device], corner)
    assert stale_reason(path, current_record(DEVICES[device], corner)) is None
    lookup_table = table(device, corner)
    bins = device_bins(DEVICES[device])
    assert lookup_table.record["finger_width"] == DEVICES[device].finger_width
    assert len(set(lookup_table.models_of_l)) == len(bins)
    assert lookup_table.axes["l"][-1] == max(high for _, high in bins)
    print(f"{device} at {corner.name}: bin-edge steps",
          ", ".join(f"{step['edge']:g} um {100 * step['step']:.1f} percent" for step in lookup_table.record["steps"]))


# A listed miss: at ff and 125 C, nfet_01v8 at L = 0.2 um and VGS = 0.4 V lies 4.6 percent off
SHORT_MISS = ("nfet_01v8", "ff_125C")
SHORT_CASES = [pytest.param(device, corner, id=name, marks=pytest.mark.xfail(
    strict=True, reason="fT and ID/W of nfet_01v8 at L = 0.2 um, VGS = 0.4 V, ff and 125 C lie 4.6 percent above a fresh point"))
    if (device, corner.name) == SHORT_MISS else pytest.param(device, corner, id=name) for (device, corner), name in zip(CASES, IDS)]


@pytest.mark.parametrize("device,corner", SHORT_CASES)
def test_interpolation_in_the_short_bin(fresh, device, corner):
    lookup_table = fresh[device, corner]["table"]
    worst, where = 0.0, None
    for point, figures in fresh[device, corner]["short"]:
        for name in ("ft", "id_w"):
            value = lookup_table.lookup(name, point.length, point.vgs, point.vds, point.vsb)
            if abs(error(value, figures[name])) > worst:
                worst, where = abs(error(value, figures[name])), f"{name} at L = {point.length:g} um, VGS = {point.vgs:g} V"
    print(f"{device} at {corner.name}: worst fT or ID/W error in the bin of 0.185 to 0.25 um {100 * worst:.2f} percent, {where}")
    assert worst < 0.03

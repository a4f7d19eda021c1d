"""Gain-stage sizing on the swept tables."""

import math
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from emmfit.lut.sweep import DEVICES, Corner, table_path
from emmfit.lut.table import load_table
from emmfit.sizing import __main__ as command
from emmfit.sizing.cases import load_cases
from emmfit.sizing.gain import (CornerFigures, Request, SizingError, ft_root, length_bins, size, size_by_habit,
                                solve_length, worst_gm_corner)
from emmfit.sizing.report import design_text
from fresh_points import TABLES

REPOSITORY = Path(__file__).resolve().parents[1]
CORNERS = {"tt": Corner("tt", 27), "ss_cold_low": Corner("ss", -40), "ff_hot_high": Corner("ff", 125)}
NAMES = list(CORNERS)
WEAK = Request("weak", "nfet_01v8", 20e-6, 5e6, 0.9, 0.0, margin_pct=3.0)
CHIP_FILE = (REPOSITORY / "chips" / "track_hold_20m.toml").as_posix()


@pytest.fixture(scope="module")
def tables():
    loaded = {}
    for device in DEVICES:
        loaded[device] = {}
        for name, corner in CORNERS.items():
            path = table_path(TABLES, DEVICES[device], corner)
            if not path.is_file():
                pytest.fail(f"{path} missing; run make tables first")
            loaded[device][name] = load_table(path)
    return loaded


def figures(corner, gm):
    return CornerFigures(corner, 0.5, gm, 1e9, 10.0, 100.0, 0.0, 0.0)


# Worst-gm corner
@pytest.mark.parametrize("values, expected", [
    ((3e-5, 2e-5, 1e-5), "ff_hot_high"),
    ((1e-5, 2e-5, 3e-5), "tt"),
    ((2e-5, 1e-5, 3e-5), "ss_cold_low"),
])
def test_worst_gm_corner_is_the_least_gm_in_either_order(values, expected):
    assert worst_gm_corner(tuple(figures(name, gm) for name, gm in zip(NAMES, values))) == expected


def test_worst_gm_corner_of_two_equal_is_the_first():
    entries = (figures("tt", 3e-5), figures("ss_cold_low", 1e-5), figures("ff_hot_high", 1e-5))
    assert worst_gm_corner(entries) == "ss_cold_low"
    assert worst_gm_corner(entries[::-1]) == "ff_hot_high"


def test_worst_gm_corner_of_no_corner_fails():
    with pytest.raises(SizingError, match="no corner"):
        worst_gm_corner(())


# The fT root and the length
def test_ft_root_meets_the_target_on_the_rising_side(tables):
    table = tables["nfet_01v8"]["tt"]
    for length, target in ((0.15, 5e9), (1.25, 1e8), (4.0, 5e6)):
        vgs, _ = ft_root(table, length, target, 0.9, 0.0)
        ft = table.lookup("ft", length, vgs, 0.9, 0.0)
        above = table.lookup("ft", length, vgs + 0.02, 0.9, 0.0)
        print(f"L = {length:g} um: fT {ft:.6g} Hz against {target:.6g} Hz at VGS = {vgs:.4f} V")
        assert ft == pytest.approx(target, rel=1e-6)
        assert above > ft


def test_length_has_the_highest_self_gain_of_every_table_length(tables):
    request = Request("moderate", "nfet_01v8", 100e-6, 1e9, 0.9, 0.0)
    sized = size(request, tables["nfet_01v8"], NAMES, "tt")
    table = tables["nfet_01v8"]["tt"]
    chosen, _ = solve_length(table, sized.length, sized.ft_design, 0.9, 0.0)
    for length in table.axes["l"]:
        solution, _ = solve_length(table, float(length), sized.ft_design, 0.9, 0.0)
        if solution:
            assert chosen.self_gain >= solution.self_gain * (1 - 1e-9), f"L = {length:g} um beats {sized.length:g} um"
    print(f"L = {sized.length:g} um, self-gain {chosen.self_gain:.1f}")


def test_length_bound_between_grid_points_is_taken(tables):
    request = Request("between", "nfet_01v8", 50e-6, 100e6, 0.9, 0.0, l_max=1.25)
    sized = size(request, tables["nfet_01v8"], NAMES, "tt")
    assert sized.length == 1.25
    assert length_bins(tables["nfet_01v8"]["tt"], None, 1.25)[-1] == (1.005, 1.25)


# Corners
def test_hot_corner_in_weak_inversion_is_met_by_raising_the_current(tables):
    sized = size(WEAK, tables["nfet_01v8"], NAMES, "tt")
    typical, hot = sized.at("tt"), sized.at("ff_hot_high")
    print(f"fingers {sized.fingers_at_design} at tt, {sized.fingers} for ff_hot_high; gm/ID {typical.gm_id:.2f} at tt, "
          f"{hot.gm_id:.2f} at ff_hot_high; gm at ff_hot_high {hot.gm * 1e6:.3f} uS")
    assert typical.gm_id > 20
    assert sized.worst_gm_corner == "ff_hot_high"
    assert sized.fingers > sized.fingers_at_design
    assert hot.gm >= WEAK.gm_needed

    # Widening at the design corner's current can't reach the target at 125 C
    design_current = sized.current * sized.fingers_at_design / sized.fingers
    table = tables["nfet_01v8"]["ff_hot_high"]
    largest = max(table.lookup("gm_id", sized.length, float(vgs), 0.9, 0.0) for vgs in table.axes["vgs"][1:])
    print(f"largest gm/ID at ff_hot_high {largest:.2f}, so at most {largest * design_current * 1e6:.3f} uS "
          f"at {design_current * 1e6:.4f} uA")
    assert largest * design_current < WEAK.gm


def test_ft_target_is_raised_until_every_corner_holds_it(tables):
    for device, request in (("nfet_01v8", WEAK), ("pfet_01v8", Request("fast", "pfet_01v8", 500e-6, 10e9, 0.9, 0.0))):
        sized = size(request, tables[device], NAMES, "tt")
        slowest = min(sized.corners, key=lambda entry: entry.ft)
        print(f"{device}: {sized.raises} raises to {sized.ft_design:.4g} Hz, least fT {slowest.ft:.4g} Hz at {slowest.corner}")
        assert sized.raises >= 1
        assert sized.ft_design > request.ft_needed
        assert slowest.ft >= request.ft_needed * (1 - 1e-9)


def test_every_corner_meets_both_targets_with_whole_fingers(tables):
    for request in (WEAK, Request("strong", "nfet_01v8_lvt", 1e-3, 20e9, 0.9, 0.0, margin_pct=3.0)):
        sized = size(request, tables[request.device], NAMES, "tt")
        table = tables[request.device]["tt"]
        density = table.lookup("id_w", sized.length, sized.at("tt").vgs, request.vds, request.vsb)
        assert isinstance(sized.fingers, int)
        assert sized.current == pytest.approx(sized.fingers * sized.finger_width * density, rel=1e-6)
        for entry in sized.corners:
            assert entry.gm >= request.gm_needed * (1 - 1e-9)
            assert entry.ft >= request.ft_needed * (1 - 1e-9)
            assert entry.gm_margin_pct == pytest.approx(100 * (entry.gm / request.gm - 1))


def test_target_above_the_fastest_point_fails_with_its_message(tables):
    request = Request("too_fast", "nfet_01v8", 1e-4, 100e9, 0.9, 0.0)
    with pytest.raises(SizingError) as error:
        size(request, tables["nfet_01v8"], NAMES, "tt")
    print(error.value)
    text = str(error.value)
    assert "case too_fast (nfet_01v8) at tt" in text
    assert "fastest point is 5.6" in text and "L = 0.15 um" in text


def test_gm_beyond_the_finger_limit_fails_with_the_best_reached(tables):
    request = replace(WEAK, max_fingers=4)
    with pytest.raises(SizingError) as error:
        size(request, tables["nfet_01v8"], NAMES, "tt")
    print(error.value)
    assert "at ff_hot_high" in str(error.value) and "most reached" in str(error.value)


def test_design_corner_outside_the_specification_fails(tables):
    with pytest.raises(SizingError, match="design corner"):
        size(WEAK, tables["nfet_01v8"], NAMES, "ss_hot")


def test_habit_sizes_at_gm_id_of_ten_and_half_a_micron(tables):
    habit = size_by_habit(WEAK, tables["nfet_01v8"], NAMES, "tt")
    assert habit.length == 0.5
    assert habit.at("tt").gm_id == pytest.approx(10.0, rel=1e-4)
    assert habit.at("tt").gm == pytest.approx(WEAK.gm_needed, rel=1e-6)
    assert habit.at("ff_hot_high").gm < WEAK.gm


# Request files
def write_cases(folder, text):
    path = folder / "cases.toml"
    path.write_text(f'chip = "{CHIP_FILE}"\n' + text)
    return path


CASE = '[[case]]\nname = "one"\ndevice = "nfet_01v8"\ngm_s = 2e-5\nft_hz = 5e6\nvds_v = 0.9\nvsb_v = 0.0\n'


def test_request_file_is_read(tmp_path):
    cases = load_cases(write_cases(tmp_path, "margin_pct = 2.0\n" + CASE + 'l_max_um = 1.25\n'))
    assert cases.design_corner == "tt"
    assert cases.requests[0] == Request("one", "nfet_01v8", 2e-5, 5e6, 0.9, 0.0, None, 1.25, 2.0, 200)


@pytest.mark.parametrize("text, message", [
    (CASE.replace('gm_s = 2e-5\n', ''), "missing key case.0..gm_s"),
    (CASE.replace('vsb_v = 0.0\n', ''), "missing key case.0..vsb_v"),
    (CASE.replace('name = "one"\n', ''), "missing key case.0..name"),
    (CASE + 'width = 2\n', "unknown key case.0..width"),
    (CASE.replace('"nfet_01v8"', '"nokit"'), "device must be one of"),
    (CASE.replace('2e-5', '-2e-5'), "gm_s must be positive"),
    (CASE.replace('5e6', 'true'), "ft_hz must be a number"),
    (CASE.replace('5e6', '"fast"'), "ft_hz must be a number"),
    (CASE + 'l_min_um = 2.0\nl_max_um = 1.0\n', "l_max_um lies below l_min_um"),
    (CASE + 'max_fingers = 0\n', "max_fingers must be a whole number"),
    (CASE + CASE, "name 'one' is given twice"),
    ('design_corner = "nokit"\n' + CASE, "design_corner 'nokit' is no corner"),
    ('', "case holds no case"),
    (CASE.replace('[[case]]', '[[case]]\n[[case]]'), "missing key"),
    (CASE.replace('gm_s = 2e-5', 'gm_s = 2e-5 2e-5'), "not valid TOML"),
])
def test_garbled_request_file_fails_naming_the_key(tmp_path, text, message):
    with pytest.raises(SizingError, match=message.replace("(", r"\(").replace(")", r"\)")):
        load_cases(write_cases(tmp_path, text))


def test_missing_request_or_chip_file_fails(tmp_path):
    with pytest.raises(SizingError, match="file not found"):
        load_cases(tmp_path / "none.toml")
    path = tmp_path / "cases.toml"
    path.write_text(f'chip = "{(tmp_path / "none.toml").as_posix()}"\n' + CASE)
    with pytest.raises(SizingError, match="key chip: .*file not found"):
        load_cases(path)


# Command and size file
def test_command_writes_a_size_file_that_reads_back(tmp_path):
    cases = write_cases(tmp_path, CASE + CASE.replace('"one"', '"two"').replace('"nfet_01v8"', '"pfet_01v8"'))
    out = tmp_path / "design" / "cases.toml"
    assert command.main([str(cases), "--out", str(out), "--tables", str(TABLES)]) == 0
    text = out.read_text()
    assert text.startswith("# Generated by `emmfit size ")
    data = tomllib.loads(text)
    assert data["format"] == 1 and [device["name"] for device in data["device"]] == ["one", "two"]
    for device in data["device"]:
        assert sorted(device["corner"]) == sorted(NAMES)
        assert device["worst_gm_corner"] in NAMES
        assert isinstance(device["fingers"], int)
        for entry in device["corner"].values():
            assert set(entry) == {"vgs", "gm", "ft", "gm_id", "self_gain", "gm_margin_pct", "ft_margin_pct"}


def test_command_with_a_failing_case_writes_nothing(tmp_path, capsys):
    cases = write_cases(tmp_path, CASE + CASE.replace('"one"', '"two"').replace('5e6', '100e9'))
    out = tmp_path / "cases_out.toml"
    out.write_text("stale\n")
    assert command.main([str(cases), "--out", str(out), "--tables", str(TABLES)]) == 1
    assert not out.exists()
    assert "case two (nfet_01v8) at tt: no length reaches" in capsys.readouterr().err


def test_command_without_tables_fails(tmp_path, capsys):
    cases = write_cases(tmp_path, CASE)
    assert command.main([str(cases), "--out", str(tmp_path / "out.toml"), "--tables", str(tmp_path / "none")]) == 1
    assert "table missing" in capsys.readouterr().err


def test_numbers_in_the_size_file_are_floats(tables):
    cases = load_cases(REPOSITORY / "chips" / "gain_cases.toml")
    sized = [size(WEAK, tables["nfet_01v8"], NAMES, "tt")]
    text = design_text(cases, sized, "emmfit size chips/gain_cases.toml")
    data = tomllib.loads(text)
    entry = data["device"][0]
    assert isinstance(entry["l"], float) and isinstance(entry["vsb"], float)
    assert math.isclose(entry["id"], sized[0].current, rel_tol=1e-5)

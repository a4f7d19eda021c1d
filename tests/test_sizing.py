"""Gain-stage sizing on the swept tables."""

import math
import subprocess
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from emmfit.lut.sweep import DEVICES, Corner, all_corners, table_path
from emmfit.lut.table import load_table
from emmfit.sizing import __main__ as command
from emmfit.sizing.cases import load_cases
from emmfit.sizing.gain import (LIMIT_NAMES, CornerFigures, Request, SizingError, fitted, ft_root, length_bins, size,
                                size_by_habit, solve_length, worst_gm_corner)
from emmfit.sizing.report import design_text, summary
from fresh_points import TABLES

REPOSITORY = Path(__file__).resolve().parents[1]
CORNERS = {"tt": Corner("tt", 27), "ss_cold_low": Corner("ss", -40), "ff_hot_high": Corner("ff", 125)}
NAMES = list(CORNERS)
# Held to 4 um, where the device sits in weak inversion at tt
WEAK = Request("weak", "nfet_01v8", 20e-6, 5e6, 0.9, 0.0, l_max=4.0, margin_pct=3.0)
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


@pytest.mark.parametrize("request_entry", [
    Request("moderate", "nfet_01v8", 100e-6, 1e9, 0.9, 0.0),
    Request("between", "nfet_01v8", 50e-6, 100e6, 0.9, 0.0, l_max=1.25, margin_pct=3.0),
    Request("weak", "nfet_01v8", 20e-6, 5e6, 0.9, 0.0, margin_pct=3.0),
], ids=["moderate", "below_1_25", "weak"])
def test_length_has_the_highest_self_gain_of_every_table_length(tables, request_entry):
    sized = size(request_entry, tables["nfet_01v8"], NAMES, "tt")
    table = tables["nfet_01v8"]["tt"]
    chosen, _ = solve_length(table, sized.length, sized.ft_design, 0.9, 0.0)
    for length in table.axes["l"]:
        if request_entry.l_max is not None and length > request_entry.l_max:
            continue
        solution, _ = solve_length(table, float(length), sized.ft_design, 0.9, 0.0)
        if solution:
            assert chosen.self_gain >= solution.self_gain * (1 - 1e-9), f"L = {length:g} um beats {sized.length:g} um"
    print(f"{request_entry.name}: L = {sized.length:g} um, self-gain {chosen.self_gain:.1f}")


def test_length_bound_between_grid_points_is_taken(tables):
    request = Request("between", "nfet_01v8", 50e-6, 100e6, 0.9, 0.0, l_min=1.1, l_max=1.25)
    sized = size(request, tables["nfet_01v8"], NAMES, "tt")
    assert sized.length == 1.25
    assert sized.length_limit == "l_max_um"
    assert length_bins(tables["nfet_01v8"]["tt"], 1.1, 1.25) == [(1.1, 1.25)]


# Length bounds
@pytest.mark.parametrize("l_min, l_max, bins", [
    (0.201, None, [(0.205, 0.25), (0.255, 0.5)]),
    (None, 0.204, [(0.15, 0.18), (0.185, 0.2)]),
    (0.3, 0.4, [(0.3, 0.4)]),
    (0.18, 0.1851, [(0.18, 0.18), (0.185, 0.185)]),
    (0.201, 0.204, []),
])
def test_length_bins_keep_to_the_bounds_and_the_grid(tables, l_min, l_max, bins):
    found = length_bins(tables["nfet_01v8"]["tt"], l_min, l_max)
    assert found[:len(bins)] == bins if bins else found == []


def test_lower_length_bound_holds(tables):
    free = size(Request("strong", "nfet_01v8", 2e-3, 20e9, 0.9, 0.0, margin_pct=3.0), tables["nfet_01v8"], NAMES, "tt")
    bounded = size(Request("strong", "nfet_01v8", 2e-3, 10e9, 0.9, 0.0, l_min=0.3, margin_pct=3.0),
                   tables["nfet_01v8"], NAMES, "tt")
    print(f"L = {free.length:g} um without a bound, {bounded.length:g} um with l_min_um = 0.3")
    assert free.length < 0.3 <= bounded.length


def test_no_grid_length_between_the_bounds_fails(tables):
    request = Request("tight", "nfet_01v8", 50e-6, 100e6, 0.9, 0.0, l_min=0.201, l_max=0.204)
    with pytest.raises(SizingError, match="no length on the 5 nm grid lies between the bounds"):
        size(request, tables["nfet_01v8"], NAMES, "tt")


# Ends of the L axis and bounds in the result
@pytest.mark.parametrize("request_entry, limit", [
    (Request("slow", "nfet_01v8", 20e-6, 0.2e6, 0.9, 0.0), "axis_end"),
    (Request("fast", "nfet_01v8", 1e-3, 45e9, 0.9, 0.0), "axis_start"),
    (Request("held", "nfet_01v8", 20e-6, 5e6, 0.9, 0.0, l_max=4.0), "l_max_um"),
    (Request("raised", "nfet_01v8", 2e-3, 10e9, 0.9, 0.0, l_min=0.3), "l_min_um"),
    (Request("free", "nfet_01v8", 100e-6, 1e9, 0.9, 0.0), ""),
], ids=["axis_end", "axis_start", "l_max", "l_min", "none"])
def test_length_at_an_axis_end_or_bound_is_named(tables, request_entry, limit):
    sized = size(request_entry, tables["nfet_01v8"], NAMES, "tt")
    line = summary(sized)
    print(line)
    assert sized.length_limit == limit
    if limit:
        assert line.endswith("; L at " + LIMIT_NAMES[limit])
        assert f'l_limit = "{limit}"' in design_text(load_cases(REPOSITORY / "chips" / "gain_cases.toml"), [sized], "t")
    else:
        assert "; L at" not in line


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
    assert "case too_fast (nfet_01v8) at ff_hot_high: no length reaches an fT of 1e+11 Hz" in text
    assert "tt 5.6" in text and "ss_cold_low 6.1" in text and "ff_hot_high 5.1" in text and "L = 0.15 um" in text


@pytest.mark.parametrize("request_entry", [
    Request("one_hertz", "nfet_01v8", 20e-6, 1.0, 0.9, 0.0),
    Request("slow_pfet", "pfet_01v8", 5e-6, 50e3, 0.9, 0.0, l_max=0.15),
], ids=["one_hertz", "slow_pfet"])
def test_target_below_the_ft_at_zero_vgs_names_that_cause(tables, request_entry):
    with pytest.raises(SizingError) as error:
        size(request_entry, tables[request_entry.device], NAMES, "tt")
    text = str(error.value)
    print(text)
    assert f"case {request_entry.name} ({request_entry.device}) at tt: an fT of" in text
    assert "lies below the fT at VGS = 0" in text and "fastest point" not in text


def test_target_that_only_the_hot_corner_misses_names_that_corner(tables):
    request = Request("fifty", "nfet_01v8", 1e-3, 50e9, 0.9, 0.0, margin_pct=3.0)
    with pytest.raises(SizingError) as error:
        size(request, tables["nfet_01v8"], NAMES, "tt")
    text = str(error.value)
    print(text)
    assert text.startswith("case fifty (nfet_01v8) at ff_hot_high: no length reaches an fT of 5.15e+10 Hz")
    assert "ff_hot_high 5.1" in text and "tt 5.6" in text


# Margins and the worst corners
@pytest.mark.parametrize("request_entry", [
    Request("nfet_strong", "nfet_01v8", 2e-3, 20e9, 0.9, 0.0, margin_pct=3.0),
    Request("pfet_strong", "pfet_01v8", 500e-6, 10e9, 0.9, 0.0, margin_pct=3.0),
], ids=["nfet_strong", "pfet_strong"])
def test_every_corner_keeps_the_margin_on_both_targets(tables, request_entry):
    sized = size(request_entry, tables[request_entry.device], NAMES, "tt")
    for entry in sized.corners:
        print(f"{entry.corner}: gm {entry.gm_margin_pct:+.2f} %, fT {entry.ft_margin_pct:+.2f} %")
        assert entry.ft_margin_pct >= request_entry.margin_pct - 1e-6
        assert entry.gm_margin_pct >= request_entry.margin_pct - 1e-6


ORDERS = {"worst_first": ["ff_hot_high", "tt", "ss_cold_low"], "worst_middle": ["tt", "ff_hot_high", "ss_cold_low"],
          "worst_last": ["ss_cold_low", "tt", "ff_hot_high"]}


@pytest.mark.parametrize("order", list(ORDERS))
@pytest.mark.parametrize("request_entry", [
    WEAK,
    Request("nfet_strong", "nfet_01v8", 2e-3, 20e9, 0.9, 0.0, margin_pct=3.0),
], ids=["weak", "nfet_strong"])
def test_worst_corners_are_found_in_any_order(tables, request_entry, order):
    reference = size(request_entry, tables[request_entry.device], NAMES, "tt")
    sized = size(request_entry, tables[request_entry.device], ORDERS[order], "tt")
    gms = {entry.corner: entry.gm for entry in sized.corners}
    fts = {entry.corner: entry.ft for entry in sized.corners}
    print(f"{order}: L = {sized.length:g} um, {sized.fingers} fingers, gm {gms}, fT {fts}")
    assert len(set(gms.values())) == 3 and len(set(fts.values())) == 3
    assert min(gms, key=gms.get) == "ff_hot_high" == sized.worst_gm_corner
    assert (sized.length, sized.fingers, sized.raises) == (reference.length, reference.fingers, reference.raises)
    for entry in sized.corners:
        assert entry.gm >= request_entry.gm_needed * (1 - 1e-9)
        assert entry.ft >= request_entry.ft_needed * (1 - 1e-9)


# Length traded for fingers
FREE = Request("free_weak", "nfet_01v8", 20e-6, 5e6, 0.9, 0.0, margin_pct=3.0)


@pytest.fixture(scope="module")
def untraded(tables):
    return size(FREE, tables["nfet_01v8"], NAMES, "tt")


@pytest.fixture(scope="module")
def traded(tables, untraded):
    return size(replace(FREE, max_fingers=untraded.fingers - 1), tables["nfet_01v8"], NAMES, "tt")


def test_finger_count_just_inside_the_limit_keeps_the_length(tables, untraded):
    sized = size(replace(FREE, max_fingers=untraded.fingers), tables["nfet_01v8"], NAMES, "tt")
    print(summary(sized))
    assert not untraded.traded and not sized.traded
    assert (sized.length, sized.fingers, sized.ft_design) == (untraded.length, untraded.fingers, untraded.ft_design)
    assert "traded" not in summary(sized)
    cases = load_cases(REPOSITORY / "chips" / "gain_cases.toml")
    assert "traded_for_fingers = false" in design_text(cases, [sized], "t")


def test_finger_count_just_past_the_limit_trades_length_for_fingers(traded, untraded):
    request = traded.request
    line = summary(traded)
    print(summary(untraded))
    print(line)
    assert request.max_fingers == untraded.fingers - 1
    assert traded.traded and traded.fingers <= request.max_fingers
    assert traded.length != untraded.length
    assert (traded.untraded_length, traded.untraded_fingers) == (untraded.length, untraded.fingers)
    assert traded.ft_design > untraded.ft_design
    for entry in traded.corners:
        assert entry.gm >= request.gm_needed * (1 - 1e-9)
        assert entry.ft >= request.ft_needed * (1 - 1e-9)
    assert (f"; L traded for fingers, since {untraded.length:g} um needs {untraded.fingers} against "
            f"max_fingers = {request.max_fingers}, and fT raised to {traded.ft_design / 1e6:.4g} MHz at the design "
            f"corner") in line


def test_size_file_says_when_length_was_traded(traded, untraded):
    cases = load_cases(REPOSITORY / "chips" / "gain_cases.toml")
    renamed = replace(traded, request=replace(traded.request, name="two"))
    data = tomllib.loads(design_text(cases, [untraded, renamed], "t"))
    kept, changed = data["device"]
    print({key: changed[key] for key in ("l", "fingers", "max_fingers", "traded_for_fingers", "untraded_l",
                                         "untraded_fingers", "ft_design")})
    assert (kept["traded_for_fingers"], kept["max_fingers"]) == (False, 200)
    assert "untraded_l" not in kept and "untraded_fingers" not in kept
    assert changed["traded_for_fingers"] is True and changed["max_fingers"] == untraded.fingers - 1
    assert (changed["untraded_l"], changed["untraded_fingers"]) == (untraded.length, untraded.fingers)
    assert changed["l"] == traded.length and changed["fingers"] == traded.fingers


def test_traded_length_has_the_highest_self_gain_of_every_table_length_that_fits(tables, traded):
    table = tables["nfet_01v8"]["tt"]
    chosen = fitted(tables["nfet_01v8"], NAMES, traded.request, "tt", traded.length)
    assert chosen.self_gain == pytest.approx(traded.at("tt").self_gain, rel=1e-6)
    fits = 0
    for length in table.axes["l"]:
        solution = fitted(tables["nfet_01v8"], NAMES, traded.request, "tt", float(length))
        if solution:
            fits += 1
            print(f"L = {length:g} um fits at fT {solution.ft / 1e6:.4g} MHz, self-gain {solution.self_gain:.1f}")
            assert chosen.self_gain >= solution.self_gain * (1 - 1e-9), f"L = {length:g} um beats {traded.length:g} um"
    assert fits >= 2


@pytest.mark.parametrize("order", ["worst_first", "worst_middle"])
def test_traded_length_is_found_in_any_order_of_the_corners(tables, traded, order):
    sized = size(traded.request, tables["nfet_01v8"], ORDERS[order], "tt")
    print(f"{order}: {summary(sized)}")
    assert traded.worst_gm_corner == sized.worst_gm_corner == NAMES[-1] == "ff_hot_high"
    assert (sized.length, sized.fingers, sized.ft_design, sized.untraded_length) == (
        traded.length, traded.fingers, traded.ft_design, traded.untraded_length)


def test_gm_that_fits_at_no_length_is_refused_naming_the_case(tables):
    request = Request("no_fit", "nfet_01v8", 20e-3, 5e6, 0.9, 0.0, margin_pct=3.0, max_fingers=2)
    with pytest.raises(SizingError) as error:
        size(request, tables["nfet_01v8"], NAMES, "tt")
    text = str(error.value)
    print(text)
    assert text.startswith("case no_fit (nfet_01v8) at ff_hot_high: gm needs ")
    assert "more than max_fingers = 2" in text and "most reached" in text
    assert "no allowed length fits within max_fingers" in text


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
    assert text.startswith("# Generated by `python3 -m emmfit size ")
    data = tomllib.loads(text)
    assert data["format"] == 1 and [device["name"] for device in data["device"]] == ["one", "two"]
    fifteen = [corner.name for corner in all_corners()]
    for device in data["device"]:
        assert list(device["corner"]) == NAMES + [name for name in fifteen if name not in ("tt_27C", "ss_n40C", "ff_125C")]
        assert device["worst_gm_corner"] in device["corner"]
        assert isinstance(device["fingers"], int)
        for entry in device["corner"].values():
            assert set(entry) == {"vgs", "gm", "ft", "gm_id", "self_gain", "gm_margin_pct", "ft_margin_pct"}


@pytest.mark.parametrize("refused_first", [False, True], ids=["good_first", "refused_first"])
def test_command_with_a_refused_case_writes_the_others_and_fails(tmp_path, capsys, refused_first):
    good, bad = CASE, CASE.replace('"one"', '"two"').replace('5e6', '100e9')
    cases = write_cases(tmp_path, bad + good if refused_first else good + bad)
    out = tmp_path / "cases_out.toml"
    compare = tmp_path / "compare.rst"
    out.write_text("stale\n")
    assert command.main([str(cases), "--out", str(out), "--compare", str(compare), "--tables", str(TABLES)]) == 1
    printed = capsys.readouterr()
    print(printed.err)
    assert "one: nfet_01v8 L = " in printed.out
    assert "emmfit size: refused two: case two (nfet_01v8) at ss_125C: no length reaches" in printed.err
    assert printed.err.strip().splitlines()[-1] == "emmfit size: 1 of 2 cases refused (two); 1 sized"

    # The size file holds the good case and names the refused one with its message
    text = out.read_text()
    assert text.startswith("# Generated by `python3 -m emmfit size ")
    data = tomllib.loads(text)
    assert [device["name"] for device in data["device"]] == ["one"]
    assert [(entry["name"], entry["device"]) for entry in data["refused"]] == [("two", "nfet_01v8")]
    assert data["refused"][0]["message"].startswith("case two (nfet_01v8) at ss_125C: no length reaches an fT of")

    # The comparison holds both, the refused case in one row
    table = compare.read_text()
    assert "   * - one\n" in table and "     - Emmfit\n     - refused\n" in table
    positions = [table.index(f"   * - {name}\n") for name in (("two", "one") if refused_first else ("one", "two"))]
    assert positions == sorted(positions)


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


# Request and output paths
def test_request_inside_design_without_out_is_kept(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    request = tmp_path / "design" / "my_cases.toml"
    request.parent.mkdir()
    request.write_text(f'chip = "{CHIP_FILE}"\n' + CASE)
    text = request.read_text()
    assert command.main(["design/my_cases.toml", "--tables", str(TABLES.resolve())]) == 1
    err = capsys.readouterr().err
    print(err)
    assert request.read_text() == text
    assert "size file design/my_cases.toml is the request file" in err and len(err.strip().splitlines()) == 1


@pytest.mark.parametrize("flag", ["--out", "--compare"])
def test_output_that_is_the_request_is_refused(tmp_path, capsys, flag):
    request = write_cases(tmp_path, CASE)
    text = request.read_text()
    arguments = [str(request), "--tables", str(TABLES), flag, str(tmp_path / "." / "cases.toml")]
    if flag == "--compare":
        arguments += ["--out", str(tmp_path / "out.toml")]
    assert command.main(arguments) == 1
    assert request.read_text() == text
    assert "is the request file" in capsys.readouterr().err


def test_output_linked_to_the_request_is_refused(tmp_path, capsys):
    request = write_cases(tmp_path, CASE)
    link = tmp_path / "link.toml"
    link.hardlink_to(request)
    assert command.main([str(request), "--tables", str(TABLES), "--out", str(link)]) == 1
    assert request.is_file() and "is the request file" in capsys.readouterr().err


def test_old_output_is_removed_after_a_garbled_request_is_read(tmp_path, capsys):
    request = write_cases(tmp_path, CASE.replace("gm_s = 2e-5", "gm_s = 2e-5 2e-5"))
    out = tmp_path / "out.toml"
    out.write_text("stale\n")
    assert command.main([str(request), "--tables", str(TABLES), "--out", str(out)]) == 1
    assert request.is_file() and not out.exists()
    assert "not valid TOML" in capsys.readouterr().err


@pytest.mark.parametrize("where, message", [
    ("folder", "is a folder; name a file"),
    ("under_file", "which is a file"),
])
def test_output_that_is_no_file_fails_in_one_line(tmp_path, capsys, where, message):
    request = write_cases(tmp_path, CASE)
    blocker = tmp_path / "blocker"
    if where == "folder":
        blocker.mkdir()
        out = blocker
    else:
        blocker.write_text("a file\n")
        out = blocker / "sizes.toml"
    assert command.main([str(request), "--tables", str(TABLES), "--out", str(out)]) == 1
    err = capsys.readouterr().err
    print(err)
    assert message in err and len(err.strip().splitlines()) == 1 and "Traceback" not in err


def test_request_with_no_grid_length_between_its_bounds_is_refused(tmp_path, capsys):
    request = write_cases(tmp_path, CASE + "l_min_um = 0.201\nl_max_um = 0.204\n")
    out = tmp_path / "out.toml"
    assert command.main([str(request), "--tables", str(TABLES), "--out", str(out)]) == 1
    assert "no length on the 5 nm grid lies between the bounds" in capsys.readouterr().err
    data = tomllib.loads(out.read_text())
    assert "device" not in data and [entry["name"] for entry in data["refused"]] == ["one"]


@pytest.mark.parametrize("text", ["l_min_um = -0.2\n", "l_min_um = 0.0\n", "l_max_um = -1.0\n"])
def test_length_bound_that_is_not_positive_fails(tmp_path, text):
    with pytest.raises(SizingError, match=r"l_m(in|ax)_um must be positive"):
        load_cases(write_cases(tmp_path, CASE + text))


def test_command_runs_as_python_module():
    result = subprocess.run([sys.executable, "-m", "emmfit", "size", "--help"], cwd=REPOSITORY, capture_output=True,
                            text=True)
    assert result.returncode == 0 and "usage: emmfit size" in result.stdout


# A chip file goes to the switch sizing, a request file of gain cases to the gain sizing
def test_chip_file_is_told_from_a_request_file(tmp_path):
    assert command.is_chip_file(REPOSITORY / "chips" / "track_hold_20m.toml")
    assert not command.is_chip_file(REPOSITORY / "chips" / "gain_cases.toml")
    assert not command.is_chip_file(tmp_path / "none.toml")
    (tmp_path / "commented.toml").write_text("# [hold]\nhold = 1\n")
    assert not command.is_chip_file(tmp_path / "commented.toml")

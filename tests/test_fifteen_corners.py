"""Gain sizing held at all fifteen process and temperature corners."""

from pathlib import Path

import pytest

from emmfit.design import load_chip
from emmfit.lut import table as table_module
from emmfit.lut.current import checked_planes
from emmfit.sizing import __main__ as command
from emmfit.sizing.__main__ import FIGURES, sizing_corners
from emmfit.sizing.gain import CornerFigures, Request, size, worst_gm_corner
from fresh_points import TABLES, Point, measure

REPOSITORY = Path(__file__).resolve().parents[1]
CHIP_FILE = (REPOSITORY / "chips" / "track_hold_20m.toml").as_posix()
CORNERS = sizing_corners(load_chip(CHIP_FILE))
NAMES = [name for name, _ in CORNERS]
STRONG = {
    "nfet_strong": Request("nfet_strong", "nfet_01v8", 2e-3, 20e9, 0.9, 0.0, margin_pct=3.0),
    "lvt_strong": Request("lvt_strong", "nfet_01v8_lvt", 1e-3, 20e9, 0.9, 0.0, margin_pct=3.0),
}
CASE = '[[case]]\nname = "one"\ndevice = "nfet_01v8"\ngm_s = 2e-5\nft_hz = 5e6\nvds_v = 0.9\nvsb_v = 0.0\n'


@pytest.fixture(scope="module")
def planes():
    return {device: {name: checked_planes(TABLES, device, corner, FIGURES, 0.9, 0.0) for name, corner in CORNERS}
            for device in ("nfet_01v8", "nfet_01v8_lvt")}


def test_fifteen_corners_start_with_the_specification():
    assert len(CORNERS) == 15 and len(set(NAMES)) == 15
    assert NAMES[:3] == ["tt", "ss_cold_low", "ff_hot_high"]
    assert {(corner.process, corner.temp) for _, corner in CORNERS} == {
        (process, temp) for process in ("tt", "ss", "ff", "sf", "fs") for temp in (-40, 27, 125)}


# Worst-gm corner of fifteen
def figures(gms):
    return tuple(CornerFigures(name, 0.5, gm, 1e9, 10.0, 100.0, 0.0, 0.0) for name, gm in zip(NAMES, gms))


@pytest.mark.parametrize("position", [0, 7, 14])
def test_worst_gm_corner_of_fifteen_in_any_place(position):
    gms = [1e-4 + 1e-6 * index for index in range(15)]
    gms[position] = 5e-5
    assert worst_gm_corner(figures(gms)) == NAMES[position]
    assert worst_gm_corner(figures(gms)[::-1]) == NAMES[position]


def test_worst_gm_corner_of_fifteen_with_two_equal():
    gms = [1e-4] * 15
    gms[4] = gms[11] = 5e-5
    assert worst_gm_corner(figures(gms)) == NAMES[4]
    assert worst_gm_corner(figures(gms)[::-1]) == NAMES[11]


# Strong inversion at the hot corners that the specification's three leave out
@pytest.mark.parametrize("corner_name", ["ss_125C", "fs_125C"])
@pytest.mark.parametrize("case", list(STRONG))
def test_strong_case_meets_both_targets_at_a_fresh_hot_point(planes, tmp_path, case, corner_name):
    request = STRONG[case]
    sized = size(request, planes[request.device], NAMES, "tt")
    entry = sized.at(corner_name)
    corner = dict(CORNERS)[corner_name]
    fresh, = measure(request.device, corner, [Point(sized.length, entry.vgs, request.vds, request.vsb, sized.fingers)],
                     tmp_path)
    print(f"{case} at {corner_name}, L = {sized.length:g} um, {sized.fingers} fingers, VGS = {entry.vgs:.4f} V: "
          f"ID {fresh['id'] * 1e6:.2f} uA against {sized.current * 1e6:.2f} uA, gm {fresh['gm'] * 1e6:.1f} uS "
          f"against {request.gm * 1e6:.0f} uS, fT {fresh['ft'] / 1e9:.3f} GHz against {request.ft / 1e9:.0f} GHz")
    assert fresh["id"] == pytest.approx(sized.current, rel=0.03)
    assert fresh["gm"] >= request.gm
    assert fresh["ft"] >= request.ft


@pytest.mark.parametrize("order", ["worst_first", "worst_middle", "worst_last"])
def test_worst_of_fifteen_is_found_in_any_order(planes, order):
    request = STRONG["nfet_strong"]
    reference = size(request, planes[request.device], NAMES, "tt")
    worst = reference.worst_gm_corner
    others = [name for name in NAMES if name != worst]
    names = {"worst_first": [worst] + others, "worst_middle": others[:7] + [worst] + others[7:],
             "worst_last": others + [worst]}[order]
    sized = size(request, planes[request.device], names, "tt")
    print(f"{order}: worst gm at {sized.worst_gm_corner}, L = {sized.length:g} um, {sized.fingers} fingers")
    assert sized.worst_gm_corner == worst
    assert (sized.length, sized.fingers, sized.raises) == (reference.length, reference.fingers, reference.raises)
    for entry in sized.corners:
        assert entry.gm >= request.gm_needed * (1 - 1e-9) and entry.ft >= request.ft_needed * (1 - 1e-9)


# What a sizing reads
def test_sizing_reads_four_planes_of_each_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(table_module, "ARRAYS_READ", type(table_module.ARRAYS_READ)())
    cases = tmp_path / "cases.toml"
    cases.write_text(f'chip = "{CHIP_FILE}"\n' + CASE)
    assert command.main([str(cases), "--out", str(tmp_path / "out.toml"), "--tables", str(TABLES)]) == 0
    print(dict(table_module.ARRAYS_READ))
    assert dict(table_module.ARRAYS_READ) == {"id": 15, "gm": 15, "gds": 15, "cgg": 15}


def test_planes_hold_two_points_of_vds_and_vsb(planes):
    table = planes["nfet_01v8"]["tt"]
    assert list(table.axes["vds"]) == [0.85, 0.9] and list(table.axes["vsb"]) == [0.0, 0.2]
    assert len(table.record["axes"]["vds"]) == 42 and len(table.record["axes"]["vsb"]) == 10
    assert {name: array.shape[1:3] for name, array in table.arrays.items()} == {
        name: (2, 2) for name in ("id", "gm", "gds", "cgg", "gm_id", "id_w", "ft", "gm_gds")}


def test_plane_table_refuses_a_figure_it_did_not_read(planes):
    with pytest.raises(table_module.TableError, match="qg was not read"):
        planes["nfet_01v8"]["tt"].lookup("qg", 0.5, 1.0, 0.9, 0.0)

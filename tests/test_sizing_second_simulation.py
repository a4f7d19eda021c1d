"""Sized VGS and self-gain against fresh simulations."""

from pathlib import Path

import pytest

from emmfit.corners import header
from emmfit.design import load_chip
from emmfit.lut.current import checked_planes
from emmfit.lut.sweep import DEVICES
from emmfit.netlist import finger_line
from emmfit.sizing.__main__ import FIGURES, sizing_corners
from emmfit.sizing.gain import Request, size
from fresh_points import CORNERS, FREQUENCY, TABLES, Point, measure, run
from test_sizing import NAMES, tables  # noqa: F401

REPOSITORY = Path(__file__).resolve().parents[1]

CASES = (
    (Request("between", "nfet_01v8", 50e-6, 100e6, 0.9, 0.0, l_min=1.1, l_max=1.25, margin_pct=3.0),
     "ss_cold_low"),
    (Request("pfet_weak", "pfet_01v8", 5e-6, 2e6, 0.9, 0.0, l_max=0.5, margin_pct=3.0), "tt"),
    (Request("nfet_weak", "nfet_01v8", 20e-6, 5e6, 0.9, 0.0, margin_pct=3.0), "ff_hot_high"),
    (Request("lvt_weak", "nfet_01v8_lvt", 20e-6, 5e6, 0.9, 0.0, margin_pct=3.0), "ss_cold_low"),
    (Request("ota_1mhz", "nfet_01v8", 31.4e-6, 10e6, 0.6, 0.3, margin_pct=3.0), "tt"),
    (Request("lvt_strong", "nfet_01v8_lvt", 1e-3, 20e9, 0.6, 0.3, margin_pct=3.0), "ff_hot_high"),
)


def deck(device, corner, length, vgs, vds, vsb):
    """One finger at the sized VGS, with the gate and then the drain driven in AC."""
    sign = DEVICES[device].polarity
    width = DEVICES[device].finger_width
    process, temp = {name: (entry.process, entry.temp) for name, entry in zip(NAMES, CORNERS)}[corner]
    lines = [f"* Sized point of {device} at {corner}", header(process, 1.8, temp).rstrip(),
             ".option reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-18",
             f"Vb b 0 dc {-sign * vsb:g}",
             f"Vg g 0 dc {sign * vgs:.9g} ac 1",
             f"Vd d 0 dc {sign * vds:g}",
             finger_line("G", ("d", "g", "0", "b"), device, width, length),
             f"Vgo go 0 dc {sign * vgs:.9g}",
             f"Vdo do 0 dc {sign * vds:g} ac 1",
             finger_line("O", ("do", "go", "0", "b"), device, width, length),
             ".control", "set num_threads=1", "op", "print i(vd)",
             f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "print real(i(vd)) real(i(vdo))", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("request_entry, corner", CASES, ids=["between", "pfet_weak", "nfet_weak", "lvt_weak", "ota_1mhz", "lvt_strong"])
def test_sized_vgs_and_self_gain_match_a_fresh_point(request_entry, corner, tables, tmp_path):  # noqa: F811
    sized = size(request_entry, tables[request_entry.device], NAMES, "tt")
    entry = sized.at(corner)
    values = run(tmp_path, deck(request_entry.device, corner, sized.length, entry.vgs, request_entry.vds,
                                request_entry.vsb))
    current = abs(values["i(vd)"][0])
    self_gain = abs(values["real(i(vd))"][0]) / abs(values["real(i(vdo))"][0])
    expected_current = sized.current / sized.fingers
    print(f"{request_entry.name} at {corner}, L = {sized.length:g} um, VGS = {entry.vgs:.4f} V: "
          f"ID {current:.5g} A against {expected_current:.5g} A, self-gain {self_gain:.2f} against {entry.self_gain:.2f}")

    # A VGS error of 1 mV moves the current by at most 4 percent in weak inversion
    assert current == pytest.approx(expected_current, rel=0.03)
    assert self_gain == pytest.approx(entry.self_gain, rel=0.05)


# A request whose length of highest self-gain needs 420 fingers against max_fingers = 200
DRAWN = Request("drawn_lvt", "nfet_01v8_lvt", 877.1e-6, 2.365e6, 0.342, 0.169, margin_pct=3.0, max_fingers=200)


@pytest.fixture(scope="module")
def drawn():
    corners = dict(sizing_corners(load_chip(REPOSITORY / "chips" / "track_hold_20m.toml")))
    planes = {name: checked_planes(TABLES, DRAWN.device, corner, FIGURES, DRAWN.vds, DRAWN.vsb)
              for name, corner in corners.items()}
    return size(DRAWN, planes, list(corners), "tt"), corners


@pytest.mark.parametrize("corner_name", ["ss_125C", "ff_hot_high"])
def test_length_traded_for_fingers_meets_both_targets_at_a_fresh_point(drawn, corner_name, tmp_path):
    sized, corners = drawn
    entry = sized.at(corner_name)
    print(f"{DRAWN.name}: L = {sized.length:g} um, {sized.fingers} fingers, ID {sized.current * 1e6:.2f} uA, "
          f"fT {sized.ft_design / 1e6:.4g} MHz at tt, traded from L = {sized.untraded_length:g} um with "
          f"{sized.untraded_fingers} fingers")
    assert sized.traded and sized.untraded_fingers > DRAWN.max_fingers >= sized.fingers
    fresh, = measure(DRAWN.device, corners[corner_name],
                     [Point(sized.length, entry.vgs, DRAWN.vds, DRAWN.vsb, sized.fingers)], tmp_path)
    print(f"{corner_name}, VGS = {entry.vgs:.4f} V: ID {fresh['id'] * 1e6:.2f} uA against "
          f"{sized.current * 1e6:.2f} uA, gm {fresh['gm'] * 1e6:.1f} uS against {DRAWN.gm * 1e6:.1f} uS (table {entry.gm * 1e6:.1f} uS), "
          f"fT {fresh['ft'] / 1e6:.3f} MHz against {DRAWN.ft / 1e6:.3f} MHz (table {entry.ft / 1e6:.3f} MHz)")
    assert fresh["id"] == pytest.approx(sized.current, rel=0.03)
    assert fresh["gm"] >= DRAWN.gm
    assert fresh["ft"] >= DRAWN.ft

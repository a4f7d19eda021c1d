"""Sized VGS and self-gain against fresh simulations."""

import pytest

from emmfit.corners import header
from emmfit.lut.sweep import DEVICES
from emmfit.netlist import finger_line
from emmfit.sizing.gain import Request, size
from fresh_points import CORNERS, FREQUENCY, run
from test_sizing import NAMES, tables  # noqa: F401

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

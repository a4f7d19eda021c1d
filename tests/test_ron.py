"""On-resistance of the sampling switch, predicted against ngspice."""

from dataclasses import replace
from pathlib import Path

import pytest

from emmfit.bench import ron
from emmfit.bench.waveform import MeasurementError
from emmfit.design import load_chip, load_design
from emmfit.extraction import read_extracted
from emmfit.sizing.switch import on_resistance
from test_switch import tables  # noqa: F401

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases"
CHIP = load_chip(REPOSITORY / "chips" / "track_hold_20m.toml")
PRINTED = """ron_low_ohm = 6.754922e+02
boost_low_v = 1.535092e+00
ron_mid_ohm = 6.941185e+02
boost_mid_v = 1.489914e+00
ron_high_ohm = 7.171211e+02
boost_high_v = 1.440870e+00
"""


# Printed figures
def test_printed_figures_are_read():
    found = ron.read_printed(PRINTED)
    assert found == {"low": (675.4922, 1.535092), "mid": (694.1185, 1.489914), "high": (717.1211, 1.44087)}


@pytest.mark.parametrize("text, message", [
    (PRINTED.replace("ron_mid_ohm = 6.941185e+02\n", ""), "no ron_mid"),
    (PRINTED.replace("boost_high_v = 1.440870e+00\n", ""), "no boost_high"),
    (PRINTED.replace("6.754922e+02", "nan"), "not a positive number"),
    (PRINTED.replace("6.754922e+02", "-6.754922e+02"), "not a positive number"),
    (PRINTED.replace("6.754922e+02", "0"), "not a positive number"),
    (PRINTED.replace("6.754922e+02", "6.7x"), "not a number"),
    ("", "no ron_low"),
])
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        ron.read_printed(text)


# The worst level
def level(name, predicted, simulated):
    return ron.Level(name, 0.9, predicted, predicted - 200, 200, 1.5, 1.4, simulated=simulated, simulated_boost=1.5,
                     terms=(("CB", "size file and kit", 270e-15, 270e-15 - 1e-15 * predicted / 700),))


@pytest.mark.parametrize("errors, worst", [
    ((9.0, 1.0, 2.0), "low"),
    ((1.0, 9.0, 2.0), "mid"),
    ((1.0, 2.0, 9.0), "high"),
    ((5.0, 5.0, 1.0), "low"),
])
def test_worst_level_in_any_order(errors, worst):
    levels = [level(name, 700 * (1 + error / 100), 700) for name, error in zip(ron.LEVELS, errors)]
    lines = ron.report(levels)
    assert lines[-4] == f"charge of g, q and n at the {worst} level, fC: hold, track, element (source of the number)"
    assert lines[-3].endswith("CB (size file and kit)")
    assert lines[-2].startswith(f"ron_error_pct comes from the {worst} level")
    assert lines[-1] == f"ron_error_pct = {max(errors):.4f}"


def test_error_is_taken_on_both_sides_of_the_simulation():
    assert level("low", 630, 700).error_pct == pytest.approx(10.0)
    assert level("low", 770, 700).error_pct == pytest.approx(10.0)


def test_no_level_fails():
    with pytest.raises(MeasurementError, match="no input level"):
        ron.report([])


# Deck and timing
def test_current_steps_halfway_through_track_and_is_read_at_its_end():
    hold, track, step, end = ron.timing(CHIP)
    assert (hold, track) == pytest.approx((25e-9, 25e-9))
    assert step == pytest.approx(37.5e-9) and end == pytest.approx(49.9e-9)
    text = ron.deck(Path("header.spice"), Path("cells.spice"), CHIP, 1.8)
    assert text.startswith("* ")
    assert "Vclk clk 0 pulse(0 1.8 2.5e-08 1e-10 1e-10 2.49e-08 1e-07)" in text
    for name, vin in (("low", 0.3), ("mid", 0.9), ("high", 1.5)):
        assert f"V{name} vin_{name} 0 {vin:g}" in text and f"X{name} vin_{name} vout_{name} clk vdd vss track_hold" in text
        assert f"meas tran after_{name} find drop_{name} at=4.99e-08" in text


# Wiring and prediction
def test_wire_resistance_of_the_switch_by_hand():
    device, wiring = ron.switch_wiring(read_extracted(CASES / "ron_block.spice"))
    assert device.name == "X0"
    assert wiring == pytest.approx(40 + 60 + 300 * 600 / (300 + 600), rel=1e-9)


def test_block_without_one_switch_fails(tmp_path):
    text = (CASES / "ron_block.spice").read_text().replace("X0 vout__t1", "X0 vin__n1")
    path = tmp_path / "block.spice"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="0 devices from vin to vout"):
        ron.switch_wiring(read_extracted(path))


def test_prediction_is_the_switch_at_its_boost_plus_the_wires(tables):  # noqa: F811
    design = load_design(REPOSITORY / "design" / "track_hold_20m.toml")
    corner = CHIP.corners[0]
    levels = ron.predict(design, CHIP, corner, read_extracted(CASES / "ron_block.spice"), tables)
    assert [entry.name for entry in levels] == list(ron.LEVELS)
    for entry in levels:
        print(f"{entry.name}: VB {entry.boost:.4f} V, n {entry.keeper:.3f} V, Ron {entry.predicted:.1f} ohm")
        assert ("wiring g to vss", "extraction") in [(name, source) for name, source, _, _ in entry.terms]
        assert abs(sum(hold - track for _, _, hold, track in entry.terms)) < 1e-17
        assert entry.wiring == pytest.approx(300.0)
        assert entry.device == pytest.approx(on_resistance(tables["nfet_01v8"], 0.15, entry.boost, 0.0, 1), rel=1e-12)
        assert entry.predicted == pytest.approx(entry.device + entry.wiring, rel=1e-12)
    assert levels[0].boost > levels[1].boost > levels[2].boost


def test_switch_of_another_finger_width_fails(tables):  # noqa: F811
    design = load_design(REPOSITORY / "design" / "track_hold_20m.toml")
    switch = replace(design.transistors["MS"], finger_width=1.0)
    design = replace(design, transistors={**design.transistors, "MS": switch})
    with pytest.raises(MeasurementError, match="MS fingers of 1 um"):
        ron.predict(design, CHIP, CHIP.corners[0], read_extracted(CASES / "ron_block.spice"), tables)

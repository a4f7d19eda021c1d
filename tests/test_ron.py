"""On-resistance of the sampling switch, predicted against ngspice."""

from dataclasses import replace
from pathlib import Path

import pytest

from emmfit.bench import ron
from emmfit.bench.waveform import MeasurementError
from emmfit.corners import header
from emmfit.design import load_chip, load_design
from emmfit.extraction import read_extracted
from emmfit.ngspice import NgspiceError
from emmfit.sizing.switch import on_resistance
from test_switch import tables  # noqa: F401

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases"
STAND_IN = CASES / "ron_resistor_standin.spice"
CHIP = load_chip(REPOSITORY / "chips" / "track_hold_20m.toml")
PRINTED = """ron_low_ohm = 4.754922e+02
port_low_ohm = 6.754922e+02
boost_low_v = 1.535092e+00
ron_mid_ohm = 4.941185e+02
port_mid_ohm = 6.941185e+02
boost_mid_v = 1.489914e+00
ron_high_ohm = 5.171211e+02
port_high_ohm = 7.171211e+02
boost_high_v = 1.440870e+00
"""

# Stand-in by hand: 4 mS is 250 ohm between MS's pieces, with MS off at VGS = -vin in parallel (far above
# 1 Gohm at a 2.5 mV drop); 40 + 60 = 100 ohm of wire from vin and 225 || 450 = 150 ohm to vout, so 500 ohm
# port to port. 10 uA gives 2.5 mV between the pieces and 5 mV between the ports, vout above vin.
DEVICE_OHM = 250.0
SOURCE_WIRE_OHM = 40 + 60
DRAIN_WIRE_OHM = 225 * 450 / (225 + 450)
PORT_OHM = DEVICE_OHM + SOURCE_WIRE_OHM + DRAIN_WIRE_OHM
STAND_IN_BOOST = 1.5
TIGHT = 1e-4


def edited(text, old, new, count=1):
    assert text.count(old) == count, f"{old!r} is not {count} times in the case"
    return text.replace(old, new)


def wiring(source="vin__t1", drain="vout__t1", source_ohm=100.0, drain_ohm=200.0):
    return ron.Wiring(None, source, drain, source_ohm, drain_ohm)


# Printed figures
def test_printed_figures_are_read():
    found = ron.read_printed(PRINTED)
    assert found == {"low": (475.4922, 675.4922, 1.535092), "mid": (494.1185, 694.1185, 1.489914),
                     "high": (517.1211, 717.1211, 1.44087)}


@pytest.mark.parametrize("text, message", [
    (PRINTED.replace("ron_mid_ohm = 4.941185e+02\n", ""), "no ron_mid"),
    (PRINTED.replace("port_low_ohm = 6.754922e+02\n", ""), "no port_low"),
    (PRINTED.replace("boost_high_v = 1.440870e+00\n", ""), "no boost_high"),
    (PRINTED.replace("4.754922e+02", "nan"), "not a positive number"),
    (PRINTED.replace("4.754922e+02", "-4.754922e+02"), "not a positive number"),
    (PRINTED.replace("6.941185e+02", "-6.941185e+02"), "not a positive number"),
    (PRINTED.replace("4.754922e+02", "0"), "not a positive number"),
    (PRINTED.replace("4.754922e+02", "4.7x"), "not a number"),
    (PRINTED.replace("7.171211e+02", "7.1.7"), "not a number"),
    ("", "no ron_low"),
])
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(MeasurementError, match=message):
        ron.read_printed(text)


# The worst level
def level(name, predicted, simulated):
    return ron.Level(name, 0.9, predicted, 1.5, 1.4, simulated=simulated, simulated_port=simulated + 300,
                     simulated_boost=1.5, terms=(("CB", "size file and kit", 270e-15, 270e-15 - 1e-15 * predicted / 700),))


@pytest.mark.parametrize("errors, worst", [
    ((9.0, 1.0, 2.0), "low"),
    ((1.0, 9.0, 2.0), "mid"),
    ((1.0, 2.0, 9.0), "high"),
    ((5.0, 5.0, 1.0), "low"),
])
def test_worst_level_in_any_order(errors, worst):
    levels = [level(name, 700 * (1 + error / 100), 700) for name, error in zip(ron.LEVELS, errors)]
    lines = ron.report(levels, wiring())
    assert lines[-4] == f"charge of g, q and n at the {worst} level, fC: hold, track, element (source of the number)"
    assert lines[-3].endswith("CB (size file and kit)")
    assert lines[-2].startswith(f"ron_error_pct comes from the {worst} level")
    assert lines[-1] == f"ron_error_pct = {max(errors):.4f}"


def test_error_is_taken_on_both_sides_of_the_simulation():
    assert level("low", 630, 700).error_pct == pytest.approx(10.0)
    assert level("low", 770, 700).error_pct == pytest.approx(10.0)


def test_no_level_fails():
    with pytest.raises(MeasurementError, match="no input level"):
        ron.report([], wiring())


def test_wire_is_printed_apart_and_is_no_figure():
    lines = ron.report([level(name, 500, 450) for name in ron.LEVELS], wiring(source_ohm=100.0, drain_ohm=200.0))
    print("\n".join(lines))
    assert "      100.0  vin to the source piece vin__t1" in lines
    assert "      200.0  the drain piece vout__t1 to vout" in lines
    assert "      300.0  in all" in lines
    assert ("port to port at the mid level, for information: 750.0 ohm simulated, 800.0 ohm predicted with the wire"
            in lines)
    assert [line for line in lines if "=" in line] == ["ron_error_pct = 11.1111"]


# Deck and timing
def test_current_steps_halfway_through_track_and_is_read_at_its_end():
    hold, track, step, end = ron.timing(CHIP)
    assert (hold, track) == pytest.approx((25e-9, 25e-9))
    assert step == pytest.approx(37.5e-9) and end == pytest.approx(49.9e-9)
    text = ron.deck(Path("header.spice"), Path("cells.spice"), CHIP, 1.8, wiring())
    assert text.startswith("* ")
    assert "Vclk clk 0 pulse(0 1.8 2.5e-08 1e-10 1e-10 2.49e-08 1e-07)" in text
    for name, vin in (("low", 0.3), ("mid", 0.9), ("high", 1.5)):
        assert f"V{name} vin_{name} 0 {vin:g}" in text and f"X{name} vin_{name} vout_{name} clk vdd vss track_hold" in text
        for kind in ("ron", "port"):
            assert f"meas tran {kind}_before_{name} find {kind}_drop_{name} at=3.74e-08" in text
            assert f"meas tran {kind}_after_{name} find {kind}_drop_{name} at=4.99e-08" in text


def test_current_of_ten_microamperes_flows_into_vout_and_each_drop_is_divided_by_it():
    text = ron.deck(Path("header.spice"), Path("cells.spice"), CHIP, 1.8, wiring())
    for name in ron.LEVELS:
        source, = [line.split() for line in text.splitlines() if line.startswith(f"I{name} ")]
        print(" ".join(source))
        assert source[1:3] == ["0", f"vout_{name}"], "ngspice drives the current from the first node to the second"
        assert source[3:] == ["pwl(0", "0", "3.75e-08", "0", "3.76e-08", "1e-05)"]
        for kind in ("ron", "port"):
            assert f"let {kind}_{name}_ohm = ({kind}_after_{name} - {kind}_before_{name}) / 1e-05" in text


def test_deck_takes_the_drop_between_the_pieces_of_ms():
    text = ron.deck(Path("header.spice"), Path("cells.spice"), CHIP, 1.8, wiring("vin__a_1_2t1", "vout__a_3_4t2"))
    for name in ron.LEVELS:
        assert f"let ron_drop_{name} = v(x{name}.vout__a_3_4t2) - v(x{name}.vin__a_1_2t1)" in text
        assert f"let port_drop_{name} = v(vout_{name}) - v(vin_{name})" in text


@pytest.mark.parametrize("node, voltage", [
    ("vout__a_3_4t2", "v(xmid.vout__a_3_4t2)"),
    ("vin", "v(vin_mid)"),
    ("vout", "v(vout_mid)"),
    ("vss", "v(vss)"),
    ("vin__d[0]t1", '"xmid.vin__d[0]t1"'),
    ("vout__a-3_4t2", '"xmid.vout__a-3_4t2"'),
    ("vout__vdd!t1", '"xmid.vout__vdd!t1"'),
])
def test_node_voltage_in_the_control_language(node, voltage):
    assert ron.node_voltage("mid", node) == voltage


@pytest.mark.parametrize("node", ['vout__a"b', "vout__a$b", "vout__a'b", "vout__a(b", "vout__a\\b"])
def test_node_name_that_ngspice_cannot_read_fails(node):
    with pytest.raises(MeasurementError, match="can't read"):
        ron.deck(Path("header.spice"), Path("cells.spice"), CHIP, 1.8, wiring(drain=node))


# Wiring and prediction
def test_wire_resistance_of_the_switch_by_hand():
    print("vin: 40 + 60 = 100 ohm to the source piece; vout: 300 || 600 = 200 ohm to the drain piece")
    found = ron.switch_wiring(read_extracted(CASES / "ron_block.spice"))
    assert found.device.name == "X0"
    assert (found.source, found.drain) == ("vin__t1", "vout__t1")
    assert found.source_ohm == pytest.approx(40 + 60, rel=1e-9)
    assert found.drain_ohm == pytest.approx(300 * 600 / (300 + 600), rel=1e-9)
    assert found.total == pytest.approx(300.0, rel=1e-9)


def test_switch_turned_round_keeps_its_pieces(tmp_path):
    path = tmp_path / "block.spice"
    path.write_text(edited((CASES / "ron_block.spice").read_text(), "X0 vout__t1 g__t1 vin__t1", "X0 vin__t1 g__t1 vout__t1"))
    found = ron.switch_wiring(read_extracted(path))
    assert (found.source, found.drain) == ("vin__t1", "vout__t1")
    assert (found.source_ohm, found.drain_ohm) == pytest.approx((100.0, 200.0), rel=1e-9)


@pytest.mark.parametrize("old, new, count", [
    ("X0 vout__t1", "X0 vin__n1", 0),
    ("X0 vout__t1 g__t1 vin__t1 w sky130_fd_pr__nfet_01v8", "X0 vout__t1 q vin__t1 w sky130_fd_pr__nfet_01v8", 0),
    ("X1 q p", "X2 vin__t1 g vout w sky130_fd_pr__nfet_01v8 w=2 l=0.15\nX1 q p", 2),
])
def test_block_without_one_switch_fails(tmp_path, old, new, count):
    path = tmp_path / "block.spice"
    path.write_text(edited((CASES / "ron_block.spice").read_text(), old, new))
    with pytest.raises(MeasurementError, match=f"{count} devices from vin to vout gated by g, not one"):
        ron.switch_wiring(read_extracted(path))


def test_prediction_is_the_switch_alone_at_its_boost(tables):  # noqa: F811
    design = load_design(REPOSITORY / "design" / "track_hold_20m.toml")
    corner = CHIP.corners[0]
    levels = ron.predict(design, CHIP, corner, read_extracted(CASES / "ron_block.spice"), tables)
    assert [entry.name for entry in levels] == list(ron.LEVELS)
    for entry in levels:
        print(f"{entry.name}: VB {entry.boost:.4f} V, n {entry.keeper:.3f} V, Ron {entry.predicted:.1f} ohm")
        assert ("wiring g to vss", "extraction") in [(name, source) for name, source, _, _ in entry.terms]
        assert abs(sum(hold - track for _, _, hold, track in entry.terms)) < 1e-17
        assert entry.predicted == pytest.approx(on_resistance(tables["nfet_01v8"], 0.15, entry.boost, 0.0, 1), rel=1e-12)
    assert levels[0].boost > levels[1].boost > levels[2].boost


def test_switch_of_another_finger_width_fails(tables):  # noqa: F811
    design = load_design(REPOSITORY / "design" / "track_hold_20m.toml")
    switch = replace(design.transistors["MS"], finger_width=1.0)
    design = replace(design, transistors={**design.transistors, "MS": switch})
    with pytest.raises(MeasurementError, match="MS fingers of 1 um"):
        ron.predict(design, CHIP, CHIP.corners[0], read_extracted(CASES / "ron_block.spice"), tables)


# The deck in ngspice on the stand-in
def simulated(tmp_path, text=None, found=None):
    """The stand-in, or an edited copy, through the real deck at tt, with the device predicted at 250 ohm."""
    netlist = STAND_IN
    if text is not None:
        netlist = tmp_path / "standin.spice"
        netlist.write_text(text)
    found = found or ron.switch_wiring(read_extracted(netlist))
    folder = tmp_path / "run"
    folder.mkdir()
    (tmp_path / "header.spice").write_text(header("tt", 1.8, 27))
    levels = [ron.Level(name, vin, DEVICE_OHM, STAND_IN_BOOST, 0.0) for name, vin in ron.input_levels(CHIP).items()]
    print(f"ngspice on {netlist.name}, MS's pieces {found.drain} and {found.source}")
    levels = ron.simulate(levels, found, tmp_path / "header.spice", netlist, CHIP, 1.8, folder)
    for entry in levels:
        print(f"{entry.name}: {entry.simulated:.4f} ohm between the pieces, {entry.simulated_port:.4f} ohm port to port, "
              f"VB {entry.simulated_boost:.4f} V")
    return levels, found


def test_device_alone_and_the_wire_on_the_stand_in_against_the_hand_figures(tmp_path):
    levels, found = simulated(tmp_path)
    assert (found.source, found.drain) == ("vin__a_512_80t1", "vout__a_900_80t2")
    assert found.source_ohm == pytest.approx(SOURCE_WIRE_OHM, rel=1e-9)
    assert found.drain_ohm == pytest.approx(DRAIN_WIRE_OHM, rel=1e-9)
    for entry in levels:
        assert entry.simulated == pytest.approx(DEVICE_OHM, rel=TIGHT)
        assert entry.simulated_port == pytest.approx(PORT_OHM, rel=TIGHT)
        assert entry.simulated_port - entry.simulated == pytest.approx(found.total, rel=TIGHT)
        assert entry.simulated_boost == pytest.approx(STAND_IN_BOOST, rel=TIGHT)

    lines = ron.report(levels, found)
    print("\n".join(lines))
    assert "      100.0  vin to the source piece vin__a_512_80t1" in lines
    assert "      150.0  the drain piece vout__a_900_80t2 to vout" in lines
    assert "      250.0  in all" in lines
    assert float(lines[-1].split("=")[1]) < 100 * TIGHT


def test_pieces_that_v_cannot_read_are_probed(tmp_path):
    text = edited(STAND_IN.read_text(), "vin__a_512_80t1", "vin__d[0]t1", count=4)
    text = edited(text, "vout__a_900_80t2", "vout__a-900_80t2", count=5)
    levels, found = simulated(tmp_path, text)
    assert (found.source, found.drain) == ("vin__d[0]t1", "vout__a-900_80t2")
    for entry in levels:
        assert entry.simulated == pytest.approx(DEVICE_OHM, rel=TIGHT)
        assert entry.simulated_port == pytest.approx(PORT_OHM, rel=TIGHT)


def test_switch_on_the_port_itself(tmp_path):
    print("MS's source on vin: 100 ohm of wire moves into the device, 350 ohm, with none on the source side")
    text = edited(STAND_IN.read_text(), "g__t1 vin__a_512_80t1 vss", "g__t1 vin vss")
    levels, found = simulated(tmp_path, text)
    assert (found.source, found.source_ohm) == ("vin", 0.0)
    for entry in levels:
        assert entry.simulated == pytest.approx(DEVICE_OHM + SOURCE_WIRE_OHM, rel=TIGHT)
        assert entry.simulated_port == pytest.approx(PORT_OHM, rel=TIGHT)


def test_switch_turned_round_on_the_stand_in(tmp_path):
    text = edited(STAND_IN.read_text(), "X0 vout__a_900_80t2 g__t1 vin__a_512_80t1", "X0 vin__a_512_80t1 g__t1 vout__a_900_80t2")
    levels, found = simulated(tmp_path, text)
    assert (found.source, found.drain) == ("vin__a_512_80t1", "vout__a_900_80t2")
    for entry in levels:
        assert entry.simulated == pytest.approx(DEVICE_OHM, rel=TIGHT)


def test_piece_missing_from_the_netlist_fails_the_run(tmp_path):
    found = ron.Wiring(None, "vin__a_512_80t1", "vout__a_900_80t9", SOURCE_WIRE_OHM, DRAIN_WIRE_OHM)
    with pytest.raises(NgspiceError, match=r"v\(xlow\.vout__a_900_80t9\)"):
        simulated(tmp_path, found=found)

"""Switch terms: on-resistance, the boost capacitor and the boosted gate voltage."""

from dataclasses import replace
from pathlib import Path

import pytest

from emmfit.design import load_design
from emmfit.lut.sweep import Corner
from emmfit.sizing import switch
from emmfit.sizing.switch import Bootstrap, Part, SwitchError, boosted_voltage, mim_capacitance, on_resistance
from fresh_points import table

REPOSITORY = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def tables():
    return {name: table(name, Corner("tt", 27)) for name in ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt")}


# On-resistance
@pytest.mark.parametrize("fingers", [1, 3])
def test_on_resistance_is_the_inverse_of_gds_at_zero_drain_bias(tables, fingers):
    table = tables["nfet_01v8"]
    gds = table.lookup("gds", 0.15, 1.5, 0.0, 0.0)
    assert on_resistance(table, 0.15, 1.5, 0.0, fingers) == pytest.approx(1 / (fingers * gds), rel=1e-12, abs=0)


def test_on_resistance_against_the_five_millivolt_figure(tables):
    """The terminal current at 5 mV gives a figure 0 to 1 percent higher, the bend of the I-V over 5 mV."""
    table = tables["nfet_01v8"]
    for vgs in (1.3, 1.5, 1.7):
        ratio = table.lookup("ron", 0.15, vgs, vsb=0.0) / on_resistance(table, 0.15, vgs, 0.0, 1)
        print(f"VGS = {vgs:g} V: ron at 5 mV over 1/gds {ratio:.5f}")
        assert 1.0 <= ratio < 1.01


@pytest.mark.parametrize("fingers", [0, 1.5, -1])
def test_on_resistance_takes_whole_fingers_only(tables, fingers):
    with pytest.raises(SwitchError, match="whole number"):
        on_resistance(tables["nfet_01v8"], 0.15, 1.5, 0.0, fingers)


# Boost capacitor
@pytest.mark.parametrize("level, density, bias", [("nom", 2e-15, 0.15), ("high", 2.23e-15, 0.245), ("low", 1.78e-15, 0.055)])
def test_mim_capacitance_by_hand(level, density, bias):
    assert mim_capacitance(8.5, 8.5, level) == pytest.approx(density * (8.5 + bias) ** 2, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["", ".param sw_cap_mim_ca = 2e-15\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0}\n"])
def test_mim_parameters_missing_or_garbled_fail(tmp_path, monkeypatch, text):
    (tmp_path / "libs.tech/combined/continuous").mkdir(parents=True)
    (tmp_path / "libs.tech/combined/continuous/parameters_cap_nom.spice").write_text(text)
    monkeypatch.setattr(switch, "kit_folder", lambda name: tmp_path / name)
    with pytest.raises(SwitchError, match="no parameter sw_cap_mim_ca"):
        mim_capacitance(8.5, 8.5, "nom")


# Boosted gate voltage
def circuit(tables, wiring, boost=150e-15):
    """The bootstrap with every transistor scaled to nothing, which leaves the capacitors alone."""
    none = Part("none", 0.15, 0.0)
    return Bootstrap(tables["nfet_01v8"], tables["pfet_01v8"], boost, wiring, (none,), none, none, none, none, none)


@pytest.mark.parametrize("vin", [0.3, 1.5])
def test_boost_of_capacitors_by_hand(tables, vin):
    wiring = {"g": {"vss": 3e-15, "phib": 1e-15}, "q": {"vss": 5e-15}, "n": {}}
    voltage, _ = boosted_voltage(circuit(tables, wiring), 1.8, vin, 0.0)

    # q holds vdd on CB and its wiring, g holds nothing, and phib falls from vdd to 0 at track
    charge = 150e-15 * 1.8 + 5e-15 * 1.8 - 1e-15 * 1.8
    expected = (charge + 150e-15 * vin) / (150e-15 + 5e-15 + 3e-15 + 1e-15)
    print(f"vin = {vin:g} V: VB {voltage - vin:.5f} V against {expected - vin:.5f} V by hand")
    assert voltage == pytest.approx(expected, abs=1e-9)


def test_boost_falls_with_ground_referenced_capacitance(tables):
    small, _ = boosted_voltage(circuit(tables, {"g": {"vss": 1e-15}}), 1.8, 0.9, 0.0)
    large, _ = boosted_voltage(circuit(tables, {"g": {"vss": 20e-15}}), 1.8, 0.9, 0.0)
    assert large < small


def test_wiring_to_an_unknown_net_fails(tables):
    with pytest.raises(SwitchError, match="net 'nokit'"):
        boosted_voltage(circuit(tables, {"g": {"nokit": 1e-15}}), 1.8, 0.9, 0.0)


def test_charge_that_no_track_voltage_holds_fails(tables):
    with pytest.raises(SwitchError, match="no track voltage"):
        boosted_voltage(circuit(tables, {}, boost=0.0), 1.8, 0.9, 0.0)


def test_wiring_of_a_net_outside_the_boost_fails(tables):
    design = load_design(REPOSITORY / "design" / "track_hold_20m.toml")
    with pytest.raises(SwitchError, match="wiring of net 'p' given"):
        switch.bootstrap(design, tables, {"p": {"vss": 1e-15}}, "nom")


# The block's own bootstrap with its keeper, follower and low-threshold M7
def test_keeper_hands_n_over_below_vdd(tables):
    design = load_design(REPOSITORY / "design" / "track_hold_20m.toml")
    circuit = switch.bootstrap(design, tables, {}, "nom")
    m7 = design.transistors["M7"]
    handover = 1.8 - tables["nfet_01v8_lvt"].lookup("vth", m7.length, 0.5, 0.05, 0.0)
    voltage, level, terms = switch.boost(circuit, 1.8, 0.9, 25e-9)
    expected, _ = boosted_voltage(circuit, 1.8, 0.9, handover)
    print(f"n handed over at {handover:.4f} V; g at {voltage:.4f} V")
    assert level == 1.8 and voltage == expected
    names = [term.name for term in terms]
    assert "gate of M5B" in names and "overlap of MK" in names and "overlap of MT" in names
    assert circuit.keeper.table is tables["nfet_01v8_lvt"]


def test_follower_puts_x_at_the_input(tables):
    design = load_design(REPOSITORY / "design" / "track_hold_20m.toml")
    circuit = switch.bootstrap(design, tables, {}, "nom")
    assert circuit.gate_of_connect(1.8, 1.5) == 1.5
    alone = replace(circuit, follower=None)
    assert alone.gate_of_connect(1.8, 1.5) < 1.5 and alone.gate_of_connect(1.8, 0.3) == 0.3


def test_device_without_its_table_fails(tables):
    design = load_design(REPOSITORY / "design" / "track_hold_20m.toml")
    partial = {name: tables[name] for name in ("nfet_01v8", "pfet_01v8")}
    with pytest.raises(SwitchError, match="M7 is nfet_01v8_lvt, and no table of it was given"):
        switch.bootstrap(design, partial, {}, "nom")

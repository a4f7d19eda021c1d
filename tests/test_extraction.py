"""Extracted netlist reader"""

from pathlib import Path

import pytest

from emmfit.extraction import (ExtractionError, base, coupling, effective_resistance, find_devices,
                                      read_extracted, value)

CASE = Path(__file__).parent / "cases" / "extraction_block.spice"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


@pytest.fixture(scope="module")
def block():
    return read_extracted(CASE)


def mutated(tmp_path, old, new):
    """The case file with one line changed, and the number of the changed line."""
    text = CASE.read_text()
    assert text.count(old) == 1, old
    text = text.replace(old, new)
    path = tmp_path / "extraction_bad.spice"
    path.write_text(text)
    return path, text[:text.index(new)].count("\n") + 1


def names(devices):
    return [device.name for device in devices]


def test_reads_the_case(block):
    print("expect 12 resistors, 5 capacitors and 5 devices of track_hold, none of the helper cell")
    assert block.ports == ("vin", "vout", "clk", "vdd", "vss")
    assert len(block.resistors) == 12
    assert len(block.capacitors) == 5
    assert names(block.devices) == ["X0", "X1", "X2", "X3", "X4"]
    assert block.resistors[1] == ("Rw1", "vin__n1", "vin__t1", 250.0)
    assert block.devices[3].params == {"ad": 0.145, "pd": 1.58, "as": 0.145, "ps": 1.58, "w": 0.5, "l": 0.5}
    assert block.devices[4].nodes == ("vout", "vss")
    assert block.devices[4].model == "sky130_fd_pr__cap_mim_m3_1"


def test_reads_another_cell():
    helper = read_extracted(CASE, cell="helper")
    assert helper.ports == ("g", "q")
    assert helper.resistors == [("R1", "g", "q", 1.0)]
    assert helper.capacitors == [("C1", "g", "q", 1e-12)]


@pytest.mark.parametrize("text, number", [
    ("1f", 1e-15), ("1F", 1e-15), ("2.5p", 2.5e-12), ("3n", 3e-9), ("4u", 4e-6), ("5m", 5e-3), ("5M", 5e-3),
    ("6k", 6e3), ("7meg", 7e6), ("7MEG", 7e6), ("1.2438e-16", 1.2438e-16), (".5", 0.5), ("1E3", 1e3)])
def test_value_with_suffix(text, number):
    assert value(text, "here") == pytest.approx(number, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2.3", "abc", "1x", "", "nan", "inf", "1e", "--1", "1 f"])
def test_garbled_value_fails(text):
    with pytest.raises(ExtractionError, match="here: .* is not a number"):
        value(text, "here")


def test_base():
    assert base("g__a_2729_827t4") == "g"
    assert base("vin__label0xt1") == "vin"
    assert base("q__w_4205_2790t3") == "q"
    assert base("vdd") == "vdd"


def test_series(block):
    print("vin: 100 + 250 = 350 ohm")
    assert effective_resistance(block, "vin", "vin__t1") == pytest.approx(350.0, rel=1e-9)
    assert effective_resistance(block, "vin__t1", "vin") == pytest.approx(350.0, rel=1e-9)
    assert effective_resistance(block, "vin", "vin__n1") == pytest.approx(100.0, rel=1e-9)


def test_parallel(block):
    print("vout: 300 || 600 = 200 ohm")
    assert effective_resistance(block, "vout", "vout__t1") == pytest.approx(200.0, rel=1e-9)
    assert effective_resistance(block, "vout__t1", "vout") == pytest.approx(200.0, rel=1e-9)


def test_bridge_against_closed_form(block):
    r1, r2, r3, r4, r5 = 100.0, 1000.0, 820.0, 150.0, 47.0
    expected = ((r1 * r2 * (r3 + r4) + r3 * r4 * (r1 + r2) + r5 * (r1 + r3) * (r2 + r4))
                / ((r1 + r2) * (r3 + r4) + r5 * (r1 + r2 + r3 + r4)))
    print(f"clk bridge: expect {expected:.4f} ohm, between 217.7 (bridge shorted) and 511.1 (bridge open)")
    assert expected == pytest.approx(242.23, abs=0.01)
    assert effective_resistance(block, "clk", "clk__t1") == pytest.approx(expected, rel=1e-9)
    assert effective_resistance(block, "clk__t1", "clk") == pytest.approx(expected, rel=1e-9)


def test_branch(block):
    print("g: 10 + 30 = 40 ohm to g__t2, 20 + 30 = 50 ohm between the two ends of the branch")
    assert effective_resistance(block, "g", "g__t2") == pytest.approx(40.0, rel=1e-9)
    assert effective_resistance(block, "g__t2", "g") == pytest.approx(40.0, rel=1e-9)
    assert effective_resistance(block, "g__t1", "g__t2") == pytest.approx(50.0, rel=1e-9)
    assert effective_resistance(block, "g__t2", "g__t1") == pytest.approx(50.0, rel=1e-9)


def test_equal_nodes(block):
    assert effective_resistance(block, "vin__t1", "vin__t1") == 0.0
    assert effective_resistance(block, "vdd", "vdd") == 0.0


@pytest.mark.parametrize("node_a, node_b", [("vin", "vout"), ("vout__t1", "vin__t1"), ("vdd", "vss")])
def test_no_resistor_path_fails(block, node_a, node_b):
    with pytest.raises(ExtractionError, match=f"no wire resistor path joins {node_a} and {node_b}"):
        effective_resistance(block, node_a, node_b)


def test_unknown_node_fails(block):
    with pytest.raises(ExtractionError, match="no node vin__t9"):
        effective_resistance(block, "vin", "vin__t9")


def test_coupling_sums_pieces(block):
    print("g: 1f + 2f to q, 0.5p to vss; q: 3f to g, 3f to vss; 5f inside g left out")
    assert coupling(block, "g") == pytest.approx({"q": 3e-15, "vss": 0.5e-12}, rel=1e-12)
    assert coupling(block, "q") == pytest.approx({"g": 3e-15, "vss": 3e-15}, rel=1e-12)
    assert coupling(block, "vss") == pytest.approx({"g": 0.5e-12, "q": 3e-15}, rel=1e-12)
    assert coupling(block, "g__t1") == coupling(block, "g")


def test_coupling_without_capacitors(block):
    assert coupling(block, "clk") == {}


def test_coupling_of_unknown_net_fails(block):
    with pytest.raises(ExtractionError, match="no net nowhere"):
        coupling(block, "nowhere")


@pytest.mark.parametrize("query, expected", [
    ({"model": NFET, "gate": "g", "drain": "vout", "source": "vin"}, ["X0"]),
    ({"model": NFET, "source": "vin", "drain": "vout", "gate": "g"}, ["X0"]),
    ({"gate": "g", "drain": "vout", "source": "vin"}, ["X0", "X2"]),
    ({"drain": "vin", "source": "vout"}, ["X1"]),
    ({"gate": "g"}, ["X0", "X1", "X2", "X3"]),
    ({"model": PFET, "gate": "g"}, ["X2", "X3"]),
    ({"bulk": "vdd"}, ["X2"]),
    ({"bulk": "vss", "model": PFET}, []),
    ({}, ["X0", "X1", "X2", "X3"])])
def test_find_devices(block, query, expected):
    assert names(find_devices(block, **query)) == expected


def test_find_devices_terminals(block):
    switch, = find_devices(block, model=NFET, gate="g", drain="vout", source="vin")
    assert (switch.terminal("drain"), switch.terminal("gate"), switch.terminal("source")) == (
        "vout__t1", "g__t1", "vin__t1")


def test_find_devices_refuses_bad_questions(block):
    with pytest.raises(ExtractionError, match="no net nowhere"):
        find_devices(block, gate="nowhere")
    with pytest.raises(ExtractionError, match="nokit_nfet is not a kit transistor"):
        find_devices(block, model="nokit_nfet")
    with pytest.raises(TypeError, match="base is not one of"):
        find_devices(block, base="vss")


@pytest.mark.parametrize("old, new, cause", [
    ("Rw0 vin vin__n1 100", "Rw0 vin vin__n1 1O0", "'1O0' is not a number"),
    ("Rw1 vin__n1 vin__t1 0.25k", "Rw1 vin__n1 vin__t1", "Rw1 has 3 fields where a wire resistor has 4"),
    ("Cw4 q vss 3e-15", "Cw4 q vss", "Cw4 has 3 fields where a wire capacitor has 4"),
    ("Cw4 q vss 3e-15", "Cw4 q vss 3e-15 5", "Cw4 has 5 fields"),
    ("Rw2 vout vout__t1 300", "Rw2 vout vout__t1 0", "Rw2 has a resistance of 0, not above zero"),
    ("Rw2 vout vout__t1 300", "Rw2 vout vout__t1 -300", "Rw2 has a resistance of -300"),
    ("Cw3 g__t2 vss 0.5p", "Cw3 g__t2 vss -0.5p", "Cw3 has a negative capacitance"),
    ("Rw3 vout__t1 vout 600", "L1 vout__t1 vout 1n", "L1 is an element that the reader does not know"),
    ("ps=4.58 w=2 l=0.15\nX1", "ps=4.58 l=0.15\nX1", "X0 gives no w"),
    ("l=8.5 w=8.5", "w=8.5", "X4 gives no l"),
    ("ps=4.58 w=2 l=0.15\nX2", "ps=4.58 w=2x l=0.15\nX2", "'2x' is not a number"),
    ("X0 vout__t1 g__t1 vin__t1 vss", "X0 vout__t1 g__t1 vin__t1", "X0 has 3 nodes where a sky130_fd_pr__nfet_01v8"),
    ("vdd sky130_fd_pr__pfet_01v8 ad=0.58", "vdd nokit_pfet ad=0.58", "X2 is a nokit_pfet, not a kit transistor"),
    ("Cw0 g__t1 q 1f", ".param size=1", r"\.param inside \.subckt track_hold is not read"),
    ("Rw1 vin__n1", "Rw0 vin__n1", "Rw0 is already on line"),
])
def test_bad_line_fails_naming_file_and_line(tmp_path, old, new, cause):
    path, number = mutated(tmp_path, old, new)
    with pytest.raises(ExtractionError, match=f"extraction_bad.spice:{number}: {cause}"):
        read_extracted(path)


def test_continuation_joins_to_first_line(tmp_path):
    print("X3 is on line 35 and its sizes on the continuation line 36")
    path, _ = mutated(tmp_path, "+ w=0.5 l=0.5", "+ w=0.5 l=O.5")
    with pytest.raises(ExtractionError, match="extraction_bad.spice:35: 'O.5' is not a number"):
        read_extracted(path)
    path, _ = mutated(tmp_path, "+ w=0.5 l=0.5\n", "")
    with pytest.raises(ExtractionError, match="extraction_bad.spice:35: X3 gives no w or l"):
        read_extracted(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError, match="absent.spice: file not found"):
        read_extracted(tmp_path / "absent.spice")


def test_missing_subcircuit_fails(tmp_path):
    path, _ = mutated(tmp_path, ".subckt track_hold vin", ".subckt track_hold_old vin")
    with pytest.raises(ExtractionError, match="extraction_bad.spice: no .subckt track_hold"):
        read_extracted(path)


def test_missing_ends_fails(tmp_path):
    path, _ = mutated(tmp_path, ".ends track_hold\n", "")
    with pytest.raises(ExtractionError, match="extraction_bad.spice: .subckt track_hold has no .ends"):
        read_extracted(path)


def test_second_subcircuit_fails(tmp_path):
    path = tmp_path / "extraction_bad.spice"
    path.write_text(CASE.read_text() + ".subckt track_hold a b\nR1 a b 1\n.ends\n")
    with pytest.raises(ExtractionError, match="extraction_bad.spice:39: a second .subckt track_hold, "
                                              "the first is on line 8"):
        read_extracted(path)
